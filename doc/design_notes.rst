Design notes
============

Each entry is a failure met while designing, with its cause and the fix.
The figures are from single-bench runs at the corner named, with the command
``signoff sim signoff/keisrmod.toml BENCH --corner CORNER``.

Loop
----

- The plan's c2 of 0.25 let x2 reach 0.98 V differential after reset at
  -0.9 V input when RC is 20% low, beyond the second op-amp's swing at
  1.62 V. Cause: the post-reset peak of x2 scales with c1*c2, so with 1/RC^2.
  Fix: c2 = 0.15 with k2 = 7.63, which keeps k2*c1*c2 = 0.2288 and the NTF.
  An ideal time-stepped run of the loop then peaks at 0.59 V in that case and
  0.075 V at +0.3 V input.

Bias
----

- The beta-multiplier core moved 10% between 1.62 and 1.98 V (0.475 to
  0.524 uA at tt), which moved gm1 and the trim step with it, and the trim
  step drift came to 6.3%. Cause: no cascodes, so the core mirrors saw drain
  voltages that followed the supply. Fix: cascodes on both core branches and
  on the outputs, biased from two small diode stacks. The core now moves
  0.3% over the supply range, and R_B was shortened from l=185 to l=155 to
  bring the core back to 0.48 uA.
- With the cascodes in place the core did not start after a 10 ms ramp at
  ss, -20 C. Cause: the NMOS cascode's gate is biased from a copy of the
  core, so while the core is off the cascode is off too and the kick into ng
  cannot pull pg down. Fix: a second kick device, gated by the same arm node,
  lifts the cascode gate during start-up.
- A start-up made of an always-on weak PMOS drew 690 nA. Fix: an armed
  start-up whose MIM-held node releases once a tenth-size copy of the core
  runs. The start-up branch then carries 0.7% of the core current.
- nfet_01v8 at L = 25 um has no model in the kit. Fix: L = 20 um, with series
  stacks where a longer channel was wanted.

First op-amp
------------

- PMOS mirror ratios set by width gave 1.5 uA where 2 uA was meant, because
  narrow pfet_01v8 devices shift their threshold. The CMFB ran out of range
  and the outputs railed. Fix: every PMOS source is one unit device with m.
- At ss, 1.62 V, -20 C the outputs sat at vdd, because pfet_01v8 diodes
  needed 1.24 to 1.33 V of Vsg. Fix: pfet_01v8_lvt for the sources and CMFB
  loads.
- Both outputs could latch at vdd, a second stable state found by held-phase
  .op runs and by a transient started from a high point at ss. Cause: with
  the sensed common mode near vdd the CMFB pair's common source rose above
  the drain of its PMOS diode, the pair cut off and the loop lost its gain.
  Fix: the sensed common mode is divided to two thirds and compared with
  vdd/3 from a resistor divider, which also replaced a reference that ran on
  tens of pA and settled slowly.
- The folding nodes sat at 0.19 V at ss, cold, with the sinks near triode.
  Fix: a three-device cascode-gate stack, which puts them at 0.28 to 0.43 V.

Trim DAC
--------

- With pfet_01v8 mirrors the stacked reference diode and cascode diode
  needed more than 1.8 V and the DAC gave 2% of its current at tt and
  nothing at ss. Fix: pfet_01v8_lvt for the mirror, its cascode and the
  units.
- The first LSB came to 1.3 mV, because gm1 of the finished op-amp is 18 uS,
  not the 60 uS assumed. Fix: R_T of five 1 Meg units and a 16-unit reference
  diode, for 3.6 nA a unit and 0.42 mV at the input.
- With a 28 dB V-to-I loop the step drifted 2.6% at ff, 1.62 V, 85 C.
  Fix: an 8 um input pair and 16 um loads in its amplifier.
- One .op of the step bench at ss landed 2% off after failed gmin stepping.
  Fix: ``rshunt=1e12`` in that bench, which converges every point.

Switched-resistor integrator and held-phase benches
---------------------------------------------------

- In the held-phase benches the first op-amp showed a DC gain near 550. Cause:
  the second integrator has no DC feedback, so in a DC or low-frequency
  analysis its output follows x1 with its open-loop gain and, through the
  summer, loads x1 like a kilohm resistor. Fix: these benches hold the second
  integrator in reset, where it loads x1 as it does in operation.
- The loop, noise and trim-DAC loop benches printed their operating-point
  figures, rail_margin_v among them, even when the point had been rejected,
  so a rejected point still gave the rail rows a value. Fix: those figures
  are printed only from an accepted point, and the trim DAC's loop data is
  written only when R_T's top sits within 10 mV of its tap and the
  follower's gate is at least 0.1 V from a rail.
- The held-phase .op failed gmin and source stepping and fell back to a
  transient op that settled with both outputs at vdd. With Cint open the
  first op-amp has no differential DC feedback in a held phase. Fix: a
  bench-only servo that closes that loop, .nodeset hints, and
  ``rshunt=1e12``.
- At ss, 85 C that servo, with a DC gain of 1e6 and no bound, let the .op
  settle with the servo node at 2.6e5 V and x1 held above the supply
  through junctions. Fix: the correction is bounded to 40 mV by a tanh, and
  the rail check reads the virtual grounds, the inputs and the servo as well
  as x1.
- With the bound in place the .op at ss, 85 C found no DC solution at all and
  fell back to a transient op that ended with x1 and both virtual grounds
  near vdd. That end point is no DC point, because at DC the virtual grounds
  are held within millivolts of common mode by the 1 MOhm resistors. Taking
  out the phase generator, or the summer, comparator and second integrator,
  let it converge, and so did other gmin values, so Newton's start was the
  cause and not a second state of the circuit. Fix: the .op is retried with
  junction gmin values of 1e-12, 1e-10, 1e-9 and 1e-11 S until the virtual
  grounds sit within 50 mV of common mode, and the AC and noise runs keep the
  gmin that worked. A point that none of them solves prints no margin and no
  noise. In the CI run of commit 13a82a0 the run logs of both benches show
  transient ops only in rejected attempts, and every AC and noise run on a
  converged DC point.
- opamp1_gain printed no gain on 6 of 40 mismatch runs at ss in the CI run
  of commit f4fea15, once the second integrator's cell in reset loaded x1:
  Newton fell back to a transient op, which ended in the op-amp's second DC
  state with both outputs at vdd, and hints for the op-amp, the bias and the
  comparator's latch made it worse (4 of 40). With R2 and Ra to mid-rail
  instead, one run in 40 still fell back, and its ac run read -69 dB. Fix:
  the bench keeps R2 and Ra to mid-rail, sized as in the cells, and retries
  its .op over four gmin values until the point is off the rails and the ac
  run shows more than 40 dB. All 40 runs then gave 104.3 to 108.7 dB.
- The op-amp benches copied their loads from the cells, and the copies had
  drifted: R2 was l=6686 against 6693 in the second integrator, Ra 2118
  against 2119, and Cint 39 by 39.1 um against 38.9 by 38.9 um. Fix:
  opamp1_loop and startup load opamp1 with the second integrator, summer and
  comparator cells themselves (opamp1_gain could not, as the entry above
  says), core_loop takes the integrator with the bias cell and
  phase generator instead of ideal currents and controlled phase sources, and
  the integrator's own network, which the op-amp benches still need because
  their rows judge the schematic, is one file whose sizes a test compares
  with the cell's.
- With the reset closed, the .op at ss, 85 C converged with x1 and both
  virtual grounds at 1.619 V on a 1.62 V supply. Cause: with the inputs near
  vdd the input pair's tail leaves saturation, the folding sinks pull the
  first stage low, the output stage drives high, and the closed reset holds
  the inputs there. This is a DC state of the op-amp in unity feedback. The
  modulator at ss, 85 C and 1.62 V started from EN low and reached the
  right density (crossed-corner record), so the start-up does not enter it.
  A transient does enter it: with x1 and both virtual grounds preset at the
  supply and the reset closed (benches/integrator1_latch.sp, 16 periods),
  the output common mode stayed at 1.619 V at ss and 1.979 V at ff. Fix: the
  reset shorts vgp to vgn and x1p to x1n instead of each output to its
  virtual ground, so the resistors hold the input common mode at 0.6 V and
  the common-mode loop sets the output. The same start then reads 0.872 V at
  ss, 0.919 V at tt and 0.990 V at ff. At ss the virtual grounds must first
  discharge through the resistors before the pair conducts, which takes
  about ten periods, and they still sit at 0.47 V in the sixteenth.
- After the reset was made differential and the core got its antenna diodes
  and fill blocks, integrator1_loop and core_loop printed no margin at ss,
  85 C. The .op was accepted at gmin 1e-10, but each ac sweep builds its own
  operating point, and those fell back to a transient op, so the
  differential loop gain peaked at 0.0025 (phi1) and 0.46 (phi2) and never
  crossed 0 dB. Fix: a gmin is kept only if both sweeps show a live op-amp,
  a differential loop gain above 10 somewhere and a common-mode loop gain
  above 100 at 10 mHz. At ss, 85 C gmin 1e-10 is now rejected for phi1 and
  1e-9 kept (78.7 and 75.2 degrees). The noise bench's .noise runs in the
  same run converged by gmin stepping, as the log shows, but that bench has
  no such check on phi2.
- Once the margin script took the worst of every falling 0 dB crossing, the
  1 uS servo showed up as a crossing at 0.02 Hz with 89 degrees. Fix: the
  servo's transconductance is 1 nS, which moves its crossing near 20 uHz,
  below the sweep.
- ``wrdata dm_phi$phase.dat`` failed with "phase.dat: no such variable",
  because ngspice reads the dot as part of the name. Fix: ``{$phase}``.
- A ``save`` list in the noise bench left .noise with no data to write. Fix:
  the noise bench saves everything.

Phase generator and control
---------------------------

- The dead time first spread from 13.5 to 26.2 ns over the corners, too
  close to 30 ns at ss. Fix: the delay resistor from l=80 to l=73, which
  gives 12.1 to 24.5 ns.
- Yosys mapped some gates to lpflow isolation cells, which need supplies the
  macro lacks. Fix: those cells are excluded from mapping.
- Yosys lists module ports in alphabetical order in its JSON. Fix: the
  netlist generator takes the intended port order and checks it.
- At ff, 85 C, with steps of 1 ns or more, ngspice's trapezoidal rule let the
  falling-edge flip-flop that makes DOUT miss captures. Fix: ``trtol=1`` in
  the benches that simulate the control logic.

Second op-amp, integrator and comparator
----------------------------------------

- With a fixed output-stage sink, the reset-closed second integrator had a
  second stable state with both outputs near vss. Fix: the output sinks mirror
  the CMFB current, so a low output turns its own sink off.
- The comparator's first NAND latch loaded its internal nodes unevenly
  depending on the held state. Fix: two matched inverters, both low during
  reset, drive a NOR SR latch.
- The second op-amp first gave 57 dB at tt and 50.5 dB at ff. Fix: longer
  devices and 8 Meg sensing resistors, for 62 to 65 dB.

Benches and simulation time
---------------------------

- The comparator still flipped back after a correct decision in a few of the
  300 decisions of a modulator run, when the trapezoidal rule took 7 ns
  steps over the latch and rang. The density drifted (0.6075 at tt, 0.191 at
  -0.6 V) and x1 and x2 ran out for a few periods. Gear integration removed
  the ringing but took more than 17 minutes a run, and xmu=0.4 left DOUT stuck
  at ff. Fix: a bench-only PWL source with corners 1 to 128 ns after each
  clock edge, which makes ngspice shorten its steps there. Every density row
  then met, and x2's peak came within its band.
- The modulator bench takes about 11 minutes a run alone at tt, and about 14
  with four runs sharing the machine, against a budget of 8. Looser tolerances brought it to 7.5 minutes but let the
  comparator decide 100 mV inputs wrongly at ff.
- The plan's trim search (a binary search over the DC offset bench, 25
  periods of settling and 8 of measurement a step) came to about 18
  transients a sample, far over 2.5 minutes. The bench now measures the
  offset at codes 0 and +16 in one run, predicts the zero, measures the two
  codes around it in a second run and keeps the better one, then confirms it
  at the four supply and temperature ends. It waits 10 periods and measures
  over 6, and it takes about 2.6 minutes a sample.

- With the extracted first integrator the modulator takes about 23 minutes a
  run with four sharing the machine, against 12 to 15 on the schematic, and
  CI took 31.9 minutes. Settling for 32 periods instead of 64 saved 3
  minutes at tt but moved the density from 0.6114 to 0.6153, so the count
  stays at 64. The sign-off time-outs are doubled (``patience = 2``), because
  a modulator run came within a minute of its old 25-minute time-out.

- On the extracted core the modulator at tt and +0.3 V read 0.6114, against
  0.6251 on the schematic, while ss, ff and -0.6 V stayed near their ideal
  values. Runs of the same deck with every node saved showed the cause. At
  the rising clock edge of period 287 ngspice took one 1 ns step across the
  top of the 2 ns ramp, and in it the reset flop of the control logic was set
  and the DOUT flop cleared, with every input of both clean (EN above 1.799
  V, the supply within 0.6 mV). The false reset held DOUT low and shorted
  both integrators for five periods, and those periods are the whole
  deficit: every clean 256-period window of a 512-period run holds exactly
  160 ones. ngspice dropped the bench's time marks inside the ramp at 54
  rising edges of that run, and only this one flipped a flop. With EN's
  source resistor at 1 Ohm the step at that edge was finer and nothing
  flipped (0.6251 over 200 periods), and with a second, non-repeating mark
  source of 0.2 to 3 ns into every edge no edge was stepped coarsely and the
  density was 0.6251 over the standard window, at about 25% more run time.
  The cause of the lost marks is not found; the mark source repeated from
  time 0, which is a rising edge. Fix: five pulse sources mark 0.2 to 128 ns
  after every edge (ngspice sets a breakpoint at each corner of a pulse in
  every period), and the bench measures the reset over its window and prints
  no figure if it rose. Every edge of a tt run then held 17 or more points in
  its 2 ns ramp, the largest step touching a ramp was 0.3 ns, and the run
  took about 3% longer. A pulse of zero width marked its first period only,
  and a set of seven marks gave a 2.5 ns DOUT glitch at ff, so ten are used.
- The modulator's window opened 66.5 periods and 3 ns after EN, which rises
  2 us after the clock starts, so it began 2 us after a falling edge and
  held 255 whole bits and parts of two more. Fix: the window opens 3 ns
  after the falling edge at 67.5 periods and holds exactly 256 bits.

- ngspice limits its step to the print step of ``tran`` when no maximum is
  given, so a 20 ns print step forced 570 points a period. Fix: a 500 ns
  print step, which lets the truncation error set the step.
- In ``.control`` a ``<`` or ``>`` inside ``let`` is taken as a redirection.
  Fix: ``lt`` and ``gt``.
- In the modulator bench at the default reltol of 1e-3 the comparator decided
  inputs of up to 40 mV wrongly, although its own bench, at reltol 1e-5,
  resolved 1 mV. Cause: with 1 to 2 fF on its internal nodes the StrongARM
  integrated and regenerated within 0.3 ns, less than one time step, so the
  decision followed the solver's error. A resistor-loaded preamplifier did
  not cure it. Fix: a weaker tail and 30 fF and 20 fF on the integrating and
  latch nodes, which stretch the decision to 17 ns at tt and 36 ns at ss and
  make it follow the input at every corner.
- One trim sample chose code -6 and still read 1.7 mV. Cause: a bench slip.
  An edit that changed the drift windows from 8 to 6 periods also changed
  the division by 8 that split the code into bits, so codes such as -6 and -7
  drove bit 2 to -1.8 V. Fix: the bits are taken by comparison, with no
  division.

- The first ``make range`` run met every row and goal of the rated range
  and still ended SIGNOFF FAIL. Cause: its configuration was named
  keisrmod-range, which signoff takes as a variant of keisrmod, so the
  pending row keisrmod:spec:x1_peak_tt applied to it with nothing failing
  under it. Fix: the one-off configurations are named rated_range and
  crossings.

Drawn core
----------

- The kit's standard cells in the trim DAC and the reset inverter needed taps
  and li routing inside a hand-drawn block. Fix: the trim DAC steers with its
  own transistors (a switch per bit to one shared node, two sign switches and
  an inverter, pfet dumps to vss), and the reset inverter is two own
  transistors. The step and its drift moved by less than 0.0001 mV.
- Magic extracts a two-segment snaked resistor about 4 um short. Fix: the
  op-amp's zero resistors are drawn as two 27 um segments for 50 um.
- Every series unit of res_high_po carries its own end resistance in the
  model, so Rin and Rdac drawn as ten units simulate 1.1% higher than one
  device, and R_T 0.46% higher. Both sides of each pair move together, so
  c1 drops by 1.1% and the ones density does not move.
- Magic adds a met3 to met4 parasitic across the area of every MIM capacitor,
  about 0.087 fF/um2, on top of the device, although capm shields the two.
  The extracted Cint is therefore 1.07 pF (4.4%) above its drawn value, and
  each Miller capacitor 0.19 pF above. It is left as extracted, which lowers
  the extracted c1 by 4.4%.
- The first full DRC of the top level failed on off-grid vertices (x.1b)
  inside the trim DAC. Fix: its placement pitches and pin points are snapped
  to the 5 nm grid.
- Magic's antenna check found four met3 violations (ratios 625 to 1224
  against 400) on the gates of the trim switches xsb0 to xsb3, at the end of
  long met3 tracks from TRIM0 to TRIM3. A met4 hop did not help, because the
  trim DAC's own met3 track alone gave a ratio of 594. Fix: a
  diode_pw2nd_05v5 at each trim line, in the schematic too. Its area was
  first given in m2 scaled as um2 (2.025e11), which drew 25 kA in ngspice.
  It is area=0.2025 and perim=1.8, as Magic extracts it.
- The diffusion and poly fill blocks, drawn over the whole core, wiped out
  every device in Magic's extraction, which reads them as obstructions that
  replace poly. Fix: they are drawn clear of every diffusion, tap and poly
  shape by 0.5 um.
- met1 to met4 fill blocks over the whole core took most of a wire's
  capacitance away in Magic's extraction (da 68 to 6 fF, vgp 2298 to
  1878 fF), and with a 0.5 um halo da still fell 3.5% and the coupling
  between the virtual grounds 28%, because the obstruction types sit on the
  metal planes and shield a wire's side. Fix: each block is the core less
  its own layer's shapes grown by 0.5 um (met1, met2) or 1.0 um (met3,
  met4), with the gaps that could still take the finest fill closed on met1
  to met3. Every net of the integrator then moves by at most 0.62%. On met4,
  61 gaps between Cint's top plates and 6 others (1031 um2) are left open,
  because blocking them moved vgn by 1.1% and vgp by 0.02%.
- The virtual-ground collectors of Cint, moved from met5 to met4 under a
  grounded met5 plate, broke capm.2b_a and capm.11 inside the array. Fix:
  they run on met4 outside the dummy ring.
- The ground track added between db and x1p in the bus first did nothing,
  because ground tracks without stubs were drawn 2 um long. Fix: every
  ground track runs the bus's whole length. db to x1p fell from 13 fF to
  0.075 fF.
- The schematic's multiplied devices (m=8 tail, m=3 sinks) share one mismatch
  draw, while each drawn unit in the extracted netlist draws its own, so
  mismatch figures from the schematic and the extracted core differ by
  sample.

Behavioural model and trim
--------------------------

- A cold .op of the first integrator with the reset asserted landed in the
  second DC state, with x1 at vdd, even at tt. Fix: each block run of the
  model starts its integrator from EN low in a short transient and uses the
  end point as .nodeset for the decks that follow.
- With the reset asserted the virtual grounds sit near vdd/2, where a reset
  switch conducts poorly (about 188 kOhm at ss), so Rin measured through it
  read high. Fix: each resistance is measured as its resistor string plus its
  own dump switch, which is the same size as the phase switch and sits at the
  same common mode in operation. Part of the reference current feeds the
  trim DAC, and taking the phi1 and phi2 points together removes it.
- The hints in benches/held_phase.spice name nets inside the schematic op-amp.
  signoff renames them for the extracted netlist in deck benches only, so the
  model's noise decks, which a command runs, carry the renamed hints
  themselves. Without them phi1 was accepted at gmin 1e-9 with the virtual
  ground 3.6 mV off, and the noise total read 10.3 uVrms against 8.15 uVrms
  with them, which equals integrator1_noise at tt, 27 C. The model's loop
  deck carries no renamed hints, because with them no gmin gave a phi1
  point at tt, 27 C.
- A phi2 .noise run after the phi1 run in one session built its own operating
  point without op-amp gain, although the .op just accepted was sound. Fix:
  each phase's noise runs in its own deck, which checks its signal gain
  against 1/(2 pi f R Cint) within 25%.
- integrator1_loop found no DC point in phi1 at tt, 27 C (the locked rows run
  it at -20 and 85 C only). The model's own loop deck, without the hints,
  converges at every corner. With the live-sweep check of the held-phase
  benches, a run at tt, 27 C on commit f4fea15 gave 77.3 and 71.5 degrees
  in both phases, and the crossing ss, 1.98 V, -20 C (X1) gave 81.8 and
  75.1 degrees. The crossing X5 still gives none.
- With the differential reset, the model's block runs stopped at tt and ss
  in the clean-clone CI run of commit f4fea15: the start-up from EN low had
  not settled after 80 us (x1p still moved 3.8 mV a microsecond at tt, a
  virtual ground 12 mV at ss). Cause: in reset the virtual grounds' common
  mode now settles through the resistors and Cint, with a time constant near
  60 us at ss, instead of through the op-amp. Fix: the start-up runs 400 us
  with a 500 ns step limit, since ngspice's default limit, a fiftieth of the
  saved span, had held every step to 20 ns.
- Then the noise decks failed their signal-gain check at tt and ss by 26%,
  because the block run read Cint as 32.8 pF at tt. Cause: the differential
  reset leaves a kick on x1 at its release that still decayed 2 us later,
  inside the window from 3 to 23 us over which Cint is measured. Fix: the
  window runs from 10 to 24 us, which reads 25.4 pF at tt and leaves ff
  (22.65 pF) as it was.
- In the trim bench, ``load`` of a missing rawfile only prints "no data
  read" and the deck carried on, so a failed search would have been
  confirmed at the previous code. Fix: a placeholder code is set in the
  current plot before the load, and no confirmation runs while it is there.
- ngspice's ``shell`` does not pass quotes or a second command after a
  semicolon intact. The model is called with plain arguments only.
- With C2 drawn at twice its value, the block run of the second integrator
  failed at ff instead of reading a low c2, because x2 ramped at half the
  rate and had not clipped when its 300 us hold of each polarity ended, so
  no swing plateau was found. Fix: each polarity is held until 430 and
  930 us, long enough for x2 to clip with twice the design R2*C2.
- In the 200-seed mismatch record, sample 111 read 0.589 mV after trim,
  over the 0.5 mV stretch limit, where its code-0 offset (2.065 mV) and step
  (0.464 mV at code +16) predict 0.21 mV at code -4. Cause: the model takes
  the step as linear, and with mismatch the units that make code 4 are not a
  quarter of those that make code 16, while a tester reading the bit stream
  at each code sees the real step of that code. No fix is applied, since every sample meets the 1.0 mV row. Measuring the
  step with the chosen code's own bits would remove the error at the cost of
  one more transient a sample.

Control logic and power-on clear
--------------------------------

- From a supply ramp with EN tied to VDD, the reset pulsed while VDD was at
  1.35 V at ff and never rose at ss, because nothing cleared the flops and
  EN gave their asynchronous clear no edge. Fix: a detector cell (por) clears
  the logic through a new input, por_n, until the supply is above about
  1.45 V and the bias current flows, and the reset then holds four periods
  as before.
- The detector's first supply check tripped at 1.1 to 1.3 V instead of
  1.45 V, because a w=5 diode mirrored into a w=1 copy did not give 5:1
  (narrow-width effect). Fix: the diode is five copies of the unit.
- On ordinary-threshold devices the detector's output gates could not switch
  at 0.6 V, so por_n stayed high through a dip to 0.6 V and fell only on the
  way back up at 0.8 V. Fix: low-threshold devices in the output gates.
  por_n now sits near 0 V during the dip at every corner.
- The bias-present threshold was first about 30% of nominal, and at tt the
  detector released with the bias core at 0.22 uA. Fix: a shorter sink
  (l=8) puts the threshold near half, and the release at 0.40 uA.
- A stronger bias-present leg gave extra output transitions at ff below
  0.8 V and was dropped. At ff, 85 C the output can still follow the supply
  for a moment below 0.84 V, before the bias copies conduct. It falls again
  long before the real trip, so the logic is cleared before it is released,
  and the detector's bench counts crossings above 0.9 V only.
- The detector copies the bias current from the gate of the trim DAC's input
  diode (w=4, l=4). A change to that device moves the trip, and R_S must
  follow it.
- The entries above concern the first detector. The bandgap detector of the
  next section replaced it.

- Under Icarus 13, ``$isunknown`` on a concatenation kept returning 1 after
  both bits had become known. The reset test checks ``(rst ^ dout) === 1'bx``
  instead.

Power-on detector
-----------------

The figures here are from ngspice runs of the detector with the bias cell, the
trim DAC at code 0, both op-amps and the control logic, the circuit of the por
and por_ramp benches, at the corner named.

- On many fast and slow dies the first detector never released at 1.62 V (7
  of 20 mismatch samples at ff, -20 and 85 C, and 2 of 20 at ss, -20 C). Its
  trip was Vsg of a small low-threshold PMOS stack plus five times a copy of
  the bias current times R_S. The copy came through w=1 l=4 devices, the
  bias itself spreads by 5% over mismatch, and the trip sat only 30 to 80 mV
  under 1.62 V, or above it at the slow-NMOS, fast-PMOS corner. The por
  bench and rows that now hold the release, run on that cell at ff, -20 C
  over their 20 samples (signoff sim, outside CI), found 6 samples with
  por_n near 0 V at the end of the hold and gave no value on any sample: on
  13 of the others por_n crossed half the supply five times instead of
  three, and on one no rising trip was found. Fix: the
  trip is now a bandgap comparison. Two PNP branches, of one unit and of 24,
  carry equal currents only where the divided supply equals Vbe1 plus a
  multiple of their dVbe, so the trip is set by resistor ratios, the PNPs and
  the offset of one comparator, with no MOS threshold in it. Each mV of
  comparator offset is about 12 mV of trip, so the input pair is large and
  the loads are long. In the CI run of 13d67bb, over 20 samples at each of
  tt, ss and ff at -20 and 85 C, the rising trip at 1 mV/us spans 1.462 to
  1.517 V with a sigma of 10 to 11 mV at each of the six points (signoff sim
  of the same bench and seeds), so 1.62 V is about 12 sigma above the mean
  trip, and every sample is released at 1.62 V.
- The first comparator released the logic for a few microseconds when the
  bias started below the trip (tt, 1.15 V). Cause: the tail's first current
  pulled the output side low before the mirror's diode, with all four load
  gates on it, followed, and the output read as past the trip. Fix:
  the output is taken on the side that a starting tail pulls towards below
  the trip.
- With a second stage matched to the long loads, the comparator took about
  90 us to decide on a 1 mV/us ramp, and the trip came 80 to 120 mV late.
  With a small second stage the first stage had to swing 0.35 V from its
  balanced level instead. Fix: a 0.12 uA tail, loads of two l=20 devices in
  series, and a small second stage five times as strong as a matched copy of
  the load. The trip on a 1 mV/us ramp is now 10 to 17 mV above the static
  one at the nine process and temperature corners.
- A dip of the supply to 0.6 V did not clear the logic. The trim DAC's diode
  holds its gate near 0.56 V through a 20 us dip, so the bias copies kept
  conducting and the bias-present check read present, and at -20 C the PNPs
  are off at 0.6 V, so the comparator's inputs were equal and its output
  followed its leakage. Fix: a supply-alive check, a long PMOS against a bias
  copy, which is low below about 1.05 to 1.25 V, on the output NAND and on a
  direct path to por_n.
- On the way back from the dip, and where the supply-alive check first rose
  on a 10 ms ramp at ff and sf, -20 C, por_n rose for 1 to 4 us at 1.23 to
  1.27 V. Cause: the check reset the comparator by pulling its output to
  ground, which reversed the output transistor and let the pair's whole tail
  pull the mirror's diode down; when released, the mirror drove the output
  past the trip. Fix: the reset shorts the output to the mirror's diode, so
  the stage restarts balanced. A slow release also keeps por_n low for 10 to
  15 us after the four conditions agree, because a comparator of tens of nA
  cannot follow a supply edge of 3 us.
- After EN was low for 100 us with the supply up, por_n pulsed high for about
  1 us when EN rose at tt. With EN low the network is switched off, so e5
  could not rise and the bias-present check still read present. Fix: the
  same short of the comparator's output while EN is low, and the slow
  release.
- At fs, 85 C the release node stopped near 0.7 V and the detector drew
  3.1 uA. Cause: four low-threshold PMOS in the NAND leaked more than its
  25 nA release sink. Fix: ordinary-threshold PMOS on the inputs that need
  not switch at 0.6 V, and a 90 nA sink. The detector draws 0.59 to 1.03 uA.
- At ss, -20 C the dip cleared por_n only 3 us into the dip, because the
  supply-alive check had to charge the 0.8 pF release capacitor at 0.6 V.
  Fix: por_n is a NOR of the release node and the inverted supply-alive
  check.
- The benches with the op-amps as bias loads took 2,000 time steps, and up to
  4 minutes, below 0.2 V of supply at ff, 85 C and at tt. Fix: the supply
  steps to 0.3 V in 2 us before its ramp, where nothing in the macro
  conducts yet, and the op-amps' inputs ramp with the supply through 1 MOhm.
- On fast supply ramps at ss and sf, -20 C, the detector released early: for
  18 us from 0.80 V on a 200 us ramp at ss, and for 1.3 us from 1.00 V on a
  20 us ramp at sf. Cause: the bias had not started, so the supply-alive
  check read alive, while the release node started at ground on its
  capacitor to ground and the NAND's ordinary PMOS charged it slowly, so both
  inputs of the output NOR were low. Fix: the 0.8 pF release capacitor goes
  to VDD, so the release node starts with the supply and stays with it.
- On the return from a 1 us dip to 0 V at tt, por_n rose to 1.44 V for about
  0.12 us (1.22 V for 0.23 us with 1 us edges). Cause: the output NOR's
  low-threshold PMOS pulled por_n up before the release node and the
  supply-alive check had risen again. Fix: por_n is pulled up only through a
  45 nA bias copy, which gives nothing while the bias restarts. It now rises
  in 1 to 2 us, into the logic's AND gate with EN, and stays under 0.15 V on
  the return from such dips at tt, ss, ff and sf. After a 1 us dip to 0.3 V
  at ss and sf, -20 C, nothing powered pulls por_n down during the dip, and
  it falls from about 0.5 V on the return, before the supply reaches 1.2 V.
- With this detector the whole-macro benches start their loop at another
  moment. At tt the rms of x1 over the modulator window moved from 0.1418 V
  (CI run of f4fea15) to 0.1301 V (CI run of 13d67bb), so its agreement with
  the model's 0.1213 V went from 0.169 to 0.072, within the goal of 0.14,
  and the pending row on it was removed. In the same runs the density at ff
  moved from 0.62499 to 0.62889 (161 ones in the 256-bit window instead of
  160), and the power_up density after the dip at ss from 0.62498 to
  0.61722. Nothing in the loop changed; the start state of its limit cycle
  at a DC input is the likely cause of the rms, not analysed further here.
- The 0.61722 is 39.5 ones in 64 periods. The ss power_up deck of that run,
  rerun outside CI with DOUT, b and clear_n written out, shows DOUT falling
  once, 34 ns after a rising clock edge while the clock sat high, with the
  flop's D, reset and supply steady. Rerun with method=gear, the same fall
  came in the first window instead (0.61722 there, 0.62498 after the dip),
  and with the DOUT flop's nodes written out the flop's slave latch
  (sky130_fd_sc_hd__dfrtn_1) went from 1.62 V to 0.11 V in one time step,
  with its clock, D, reset and supply all steady, just as the comparator
  began its decision. A held latch cannot flip with no input, so this is
  ngspice's solution jumping to the latch's other state at that step, not
  the circuit. Not changed here: the benches' solver settings are as before.
  Whether the ff density's extra one has the same cause was not checked.
- The bias core starts slowly at ss, -20 C. On a 1 ms ramp it stayed near
  5 nA up to 1.55 V and started at 1.58 V, and held at a fixed supply it
  starts after 10 us at 1.62 V, 0.1 ms at 1.4 V and 0.4 ms at 1.2 V. So on a
  fast ramp at ss the detector's release comes with the bias, near 1.6 V, and
  the por bench measures the trip on a slow rise with the bias already
  running. Not changed here: the bias cell is unchanged.

Crossed corners
---------------

The locked corners pair slow transistors with low supply and fast ones with
high supply. Each block's benches were run once more, outside CI, at the
crossings that the specification's ranges allow, by ``make crossings``
(crossings/run.sh on crossings/keisrmod.toml). Its record is
crossings/record.md, made from the work tree of commit dc3205c with the
first integrator extracted.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
     - Result
   * - X1
     - ss, 1.98 V, -20 C, high
     - all blocks pass but integrator1_loop, which prints no margin
   * - X2
     - ss, 1.62 V, 85 C, high
     - all blocks pass; modulator 0.62128 at +0.3 V, 19.77 uW, x1 peak
       0.325 V
   * - X3
     - ff, 1.62 V, 85 C, low
     - all blocks pass; trim DAC loop gain only 14 dB
   * - X4
     - ff, 1.98 V, 85 C, high
     - all blocks pass
   * - X5
     - ss, 1.62 V, -20 C, low
     - all blocks pass but integrator1_loop, which prints no margin

- At X1 and X5 every held-phase .op, at all four gmin values, failed Newton
  and fell back to a transient op whose virtual grounds sat 445 mV (X1) and
  140 mV (X5) off common mode, and the bench rejected them. A temperature
  sweep from 27 C down to -20 C on the same decks reached a smooth DC point
  in both phases (x1 at 0.99 V and 0.894 V, virtual grounds at 0.59999 V),
  and with every node preset from that sweep the loop gave 85.7 and 75.7
  degrees at X1 and 83.0 and 74.5 degrees in phi1 at X5. So the circuit is
  sound there and the bench's .op is not. A 1 GOhm bench resistor across each
  Cint, tried to condition the .op, broke convergence at the locked ss corner
  and put a false common-mode crossing at 3 kHz, so it was dropped. The two
  crossings stand in signoff/pending.
- Two more tries at those crossings, kept out of the benches. Hints taken
  from an 80 us start-up from EN low (servo held at zero by .ic, then
  ``alterparam`` and ``reset`` to load them) gave a DC point at tt, 27 C and
  in phi2 at the first crossing, but not in phi1 there nor at the second.
  Whether the .op converged from such hints depended on their sixth digit,
  and a repeated .op in one session gave another answer. Hints on all 57
  named nodes of the integrator converged at the first crossing in six of six
  tries and at the second in none. An .op right after a transient does not
  start from its end state, because ngspice clears the solution before each
  analysis.
- At X3 the trim DAC's V-to-I loop has only 14 dB of gain, because its input
  device sits at the edge of saturation (Vds 0.115 V against Vdsat 0.098 V)
  at 1.62 V with low resistors. The step drift is still 1.57%.
- The modulator at X2 started from EN low and reached the right density, so
  the reset-closed DC state with x1 at vdd (first integrator notes above) is
  not entered at start-up there.

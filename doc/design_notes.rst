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
- The held-phase .op failed gmin and source stepping and fell back to a
  transient op that settled with both outputs at vdd. With Cint open the
  first op-amp has no differential DC feedback in a held phase. Fix: a
  bench-only servo that closes that loop below 1 uHz, .nodeset hints, and
  ``rshunt=1e12``. At some ss points the .op still lands on a solution with
  the virtual grounds near 1.65 V and the outputs at vdd. The rail check
  catches it, and those points stand in signoff/pending.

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

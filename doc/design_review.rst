Design review
=============

The plan was reviewed before any circuit was drawn, and again from a second
reading of the plan and the specification. Each fault below was shown by a
worked case. The table keeps the failing case, how serious it is, the fix or
the reason for none, what covers it, and where it stands now.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 1
     - Held-phase benches rail opamp1, because the DAC or trim current has no
       DC return through Cint.
     - serious
     - In the held-phase benches VREFP, VREFN and the inputs sit at common
       mode and the trim code is 0.
     - integrator1_noise and integrator1_loop print the output operating point
       and rail_margin_v, held by a project row at 0.2 V or more. The noise
       total is withheld when it fails. The servo is bounded since the third
       review below.
     - in place
   * - 2
     - The CMFB loop was measured without the CMFB, because the sensing
       resistors sat on the op-amp side of the probe.
     - serious
     - Each op-amp has output-stage drains (od) apart from its loaded outputs
       (out). The sensing resistors and every load sit on out, and keisrmod
       joins them.
     - integrator1_loop and integrator2_loop open the loop between od and out
       and print both margins with their unity-gain frequencies.
     - in place
   * - 3
     - The trim step drifted with temperature through a diode in series with
       R_T and a strong-inversion bias core.
     - serious
     - An amplifier forces a quarter of the reference across R_T, and the bias
       core runs the input pair's device at its current density.
     - trim_dac (step_drift_pct at most 2) and trim_dac_loop (phase margin at
       least 45 degrees at both temperature ends), project rows.
     - in place
   * - 4
     - A binary search on the sign of the density error leaves a one-sided
       error, and a plain mean over N periods has an end error.
     - serious
     - The search compares its last two codes and keeps the one nearer zero.
       The tester's window rule goes with the model.
     - The tester's search on the model (model/tester_trim.py) takes a
       sinc2-weighted window of two 8,192-period boxcars and ends on the
       better of its last code and the next. tests/test_tester_trim.py holds
       known answers on both sides of a step, a reversed trim sign and an
       offset beyond the range that must fail, and garbled or missing records
       that must fail. The trim bench calls it for every sample.
     - in place
   * - 5
     - Mismatch draws follow netlist order, so an offset from one deck is not
       the offset inside sr_integrator.
     - serious
     - Search and confirmation run in one ngspice session on one netlist.
     - The trim bench prints offset_code0_mv and trim_code for every sample.
     - in place
   * - 6
     - The DC offset bench could read a dead or railed integrator as zero
       offset.
     - serious
     - Release the reset, let the common mode settle, measure the drift, and
       check that x1 moves by c1 per volt per period within 20%.
     - The trim bench waits 10 periods (four R*Cint, where the plan asked for
       25, to fit its CPU budget) and measures over 6. It checks the slope
       against the test voltage at 27 C and 1.8 V, and at the supply and
       temperature ends it checks the DAC step of x1 against its nominal size
       within 20%. It withholds offset_mv when a check fails and says why.
     - in place, with the shorter wait
   * - 7
     - The whole-circuit density cannot see a dead second integrator.
     - serious
     - The modulator bench prints the peak states over its window.
     - Project rows x1_peak_tt and x2_peak_tt hold them within 30% of the
       ideal loop's values. x2_peak_tt is met. x1_peak_tt is unmet and stands
       in signoff/pending with its analysis. The model prints its own peaks
       at every corner beside the transistors' (README), and its coefficient
       rows model_c1, model_c2 and model_k1_over_k2 fail on a wrong R2 or C2.
       The planted fault with C2 drawn at twice its value fails model_c2.
     - in place, x1 row unmet
   * - 8
     - A start-up device that never turns off passes.
     - minor
     - The startup bench prints the start-up branch share and toggles EN.
     - Project row startup_share below 1%.
     - in place
   * - 9
     - The 10 kOhm source lowers the input gain by 1%.
     - minor
     - Rin is 990 kOhm.
     - The ones-density rows.
     - in place
   * - 10
     - A 256-period window eats the model agreement goal.
     - minor
     - The model reports its density over at least 16,384 periods.
     - The model's ones density is taken over 16,384 periods after 256 of
       settling, and the density_agreement goals compare it with the
       transistors at each corner.
     - in place
   * - 11
     - CI time fills the 30-minute aim.
     - minor
     - Capped bench times, faults on short benches.
     - CI's own time, recorded in the README.
     - in place
   * - 12
     - The dynamic-range stretch row has about 1 dB of margin.
     - minor
     - dr_db against a 1.2 V sine with the quantisation floor from small
       inputs, circuit noise aimed at 12 uVrms.
     - The model's dr_db refers a 1.2 V sine to the in-band noise of a run
       at -60 dBFS at each corner, with the circuit noise of the held-phase
       .noise runs shaped into the input. The dynamic_range stretch row.
     - in place
   * - 13
     - The core area is nearer 0.06 mm2.
     - minor
     - The area is quoted as 0.06 mm2.
     - sr_integrator.area_um2 in the analog configuration. The drawn core
       came to 0.227 mm2, nearly four times the estimate, mostly the op-amp's
       21 mm of common-mode sensing and reference resistors, the Cint dummy
       ring of full-size units, and the routing bus.
     - drawn, over the estimate

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 1
     - The comparator's latch drove the DAC steering directly, so a fast
       decision could change the DAC bit before phi2 had ended, and the DAC
       charge would depend on decision time.
     - serious
     - The DAC is steered by DOUT, the copy of b that the control logic takes
       on the falling edge of CLK. It settles within the dead time before phi2
       starts and holds until the next falling edge.
     - The modulator bench runs that wiring. The control bench, run by hand
       at tt, ss and ff and not by CI, counted no DOUT error against b on the
       falling edge.
     - fixed
   * - 2
     - A dead or miswired second integrator passes every density row.
     - serious
     - Project rows on the peak states, as first review item 7.
     - x2_peak_tt would read near zero with a dead second integrator. The
       model's c2 row fails on a C2 drawn at twice its value, and that slip
       is a planted fault.
     - fixed
   * - 3
     - The tester's trim procedure on the bitstream is never built or run.
     - serious
     - It belongs to the model, with a window of at least 32,768 periods.
     - The trim bench runs the tester's search on the model for every
       sample, with the window of first review item 4 (two cascaded
       8,192-period boxcars, whose end error is far below a plain mean's of
       32,768 periods), and confirms the code on transistors.
     - in place
   * - 4
     - With RC 20% low at 1.62 V, x2 reaches 0.98 V differential after reset
       at -0.9 V input, which op-amp 2 cannot swing.
     - serious
     - c2 is 0.15 (R2 6.66 MOhm, C2 9.77 pF), and k2 rises to 7.63 to keep
       the NTF. The ideal loop then peaks at 0.59 V differential in that case.
       At +0.3 V the ideal x2 peak becomes 0.075 V.
     - x2_peak_tt holds the new value. The model's stable_input_v is the
       smaller of the runs with the measured RC and with RC 20% low, each
       integrator clipped at the swing measured at that corner, so at ss it
       covers the low-RC, 1.62 V case.
     - fixed
   * - 5
     - No row judges the stability of the trim DAC's V-to-I amplifier.
     - serious
     - Project rows on its phase margin and on the step drift.
     - trim_dac_loop.phase_margin_deg at least 45 degrees at every corner and
       both temperature ends (worst 81.9 degrees), trim_dac.step_drift_pct at
       most 2 at every corner (worst 1.69%).
     - fixed

Review of the first cut on transistors
--------------------------------------

Held after the whole circuit first ran on transistors, from the modulator at
tt with its states written out, integrator1_loop at ss, 85 C, and the
README's commands tried on a fresh clone.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 1
     - The held-phase .op at ss, 85 C settled with the servo node at 2.6e5 V,
       the inputs at +-1.3e5 V and x1p at 2.12 V on a 1.62 V supply, because
       the bench's servo had a DC gain of 1e6 and no bound.
     - serious
     - The servo's correction is bounded to 40 mV by a tanh. The rail check
       reads x1, both virtual grounds and both inputs, and rejects a point
       whose servo sits at its bound. The bounded .op then found no DC
       solution at ss, 85 C and fell back to a transient op, so the .op is
       retried over four junction gmin values until the virtual grounds sit
       within 50 mV of common mode, which only a DC point does.
     - integrator1_loop, integrator1_noise and core_loop give margins, noise
       and rail margins at every corner and temperature end, on the
       extracted core.
     - fixed
   * - 2
     - x1_peak_tt cannot tell a healthy loop from a faulty one. The virtual
       ground steps by -38 and +31 mV at the phase edges and Cint carries the
       step to x1, and a DC input holds the loop in a limit cycle whose peaks
       jump with millivolts at the quantiser.
     - serious
     - The row stays printed as unmet with this analysis as its reason. The
       modulator prints the peak differential virtual-ground excursion
       (vg_peak_mv).
     - The modulator bench. A dead second integrator is still caught by
       x2_peak_tt's lower bound and a wrong R2 or C2 by the model's c2 row.
       The model, with opamp1's measured dynamics, reads 0.334 V at tt
       against the transistors' 0.385 V in the CI run of commit 5c1403e.
     - unmet, analysed
   * - 3
     - The modulator took about 2.2 s a period at tt, 12 minutes a run, and
       the extracted core slows it further.
     - serious
     - The whole CI run is the budget, aimed at 30 minutes on 8 cores. Limits
       stay counts.
     - CI's time and each bench's time, recorded in the README. The CI run
       of commit 13a82a0 took 31.9 minutes, with four modulator runs of up to
       24.4 minutes on the extracted core. Later clean-clone runs took 33.8
       minutes with other simulations on the machine and 25.0 minutes alone.
       With the modulator's marks kept at every edge, the model, the logic
       flow and two more planted faults, the CI run of commit 5c1403e took
       27.9 minutes, the modulator runs 18 to 19.5 minutes each.
     - within the aim in the last run
   * - 4
     - The loop benches held the same unity-gain crossing search six times.
     - minor
     - scripts/loop_margin.py takes the worst margin over every falling
       crossing of every loop file, and runs as the post of integrator1_loop,
       core_loop, integrator2_loop, trim_dac_loop and opamp1_loop.
     - tests/test_loop_margin.py: known margins and crossings, an inverted
       loop and a lag past 180 degrees, the worst of two files in both
       orders, and missing, garbled and never-crossing files that must fail.
     - fixed
   * - 5
     - ``make test`` failed on a fresh clone with "No module named pytest".
     - minor
     - ``make test`` builds build/venv from requirements.txt (pinned), and
       .ci/run calls ``make test``.
     - CI itself, on a fresh clone with an empty HOME.
     - fixed

Review of the built specification
---------------------------------

Held after every binding row was met. The macro was read four times, each
time for one kind of fault: in the circuits, in the model and its figures, in
the layout, and in the project's files. The runs were a clean-clone CI run,
the whole macro from a 100 us supply ramp with EN tied to VDD at ss and ff,
the model at tt and ss with its SNDR and DR recomputed by other FFT code,
slips of the model's code tried on copies, Magic's antenna check, and area
and metal-density scripts on the drawn core.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 1
     - From a supply ramp with EN tied to VDD, the reset pulsed while VDD was
       at 1.35 V at ff and never rose at ss, because nothing cleared the
       flops. With the reset closed, the first op-amp also held both outputs
       at VDD from a start there (ss and ff).
     - serious
     - A detector cell (por) clears the logic until the supply is above
       about 1.45 V and the bias current flows, and the reset then holds four
       periods. The reset shorts vgp to vgn and x1p to x1n, so the resistors
       hold the input common mode at 0.6 V.
     - power_up (whole macro from zero with uic, EN tied high through 1 kOhm,
       ss and ff, the late clock at ff, a dip to 0.6 V in both) with rows on
       the supply and bias at each release and the density after each. por
       with rows on trip, hysteresis, dip and current. integrator1_latch with
       the row integrator1_reset_cm, which the old reset missed at ss
       (+0.81 V) and ff (+0.99 V). The logic benches start the flops unknown.
     - met in the CI run of f4fea15
   * - 2
     - The model's one comparison is blind: at +0.3 V the density reads
       0.62500 with the summer swapped, noise x100, C2 halved, opamp2's gain
       at 10 or 20 mV of comparator offset, and no transistor run used the
       rated range.
     - serious
     - The model carries the phase-edge charge, measured by a block run. The
       modulator prints x1 and x2 rms, the range bench runs +0.9 V and -0.9 V
       at ss, and the model prints the same figures with its own spread.
     - Goals on x1 and x2 rms against the model at each corner, and, in
       ``make range`` outside CI, at both range ends, on the range densities,
       and on the range peaks against the swings that the block runs
       measure. The summer swap, tried on a
       copy of the model's loop, misses the x2 agreement by 77% at tt and
       340% or more at ss. Noise x100 and opamp2's gain at 10 stay inside
       the bands.
     - x1 rms at tt open
   * - 3
     - Over 8 signal frequencies, phases and seeds at ss the dynamic range
       spans 89.9 to 96.0 dB, and the figure of 92.6 dB was one run.
     - serious
     - sndr_db and dr_db are power means of the in-band noise over 8 fixed
       runs, and the worst run is printed beside each.
     - The model bench, with the spread of the runs drawn in the datasheet.
     - in place
   * - 4
     - 14 slips of the model's code (a doubled SNDR, a DR against 2.4 V,
       flicker without its square root, block reductions and the time loop)
       left every test passing.
     - serious
     - Known-answer tests: a synthetic stream of known SNDR, the DR of a
       known floor, the noise band-power ratio, signed density shifts from an
       offset and a DAC-width error, block reductions on rawfiles written by
       the test, and worst-of-two picks in both orders.
     - tests/test_model_answers.py and tests/test_model.py, each slip tried
       on a copy and caught.
     - fixed
   * - 5
     - Magic's antenna check found four met3 violations (625 to 1224 against
       400) at the trim switches, and signoff does not check antennas on a
       drawn block.
     - serious
     - A diode_pw2nd_05v5 on each trim line, in the schematic too.
     - The antenna bench of signoff/sr_integrator.toml (Magic's check, which
       fails unless it finishes on the netlist's own devices) and its row
       antenna_violations. A 'tool:' row in signoff/pending says that signoff
       does not check antennas.
     - met in the CI run of f4fea15
   * - 6
     - No fill blocking over the core, and nothing above Cint's virtual
       grounds on met5, where a chip strap would add about 25 fF to one
       side.
     - serious
     - Fill blocks on diffusion, poly and met1 to met5, each clear of its
       own layer's shapes. The virtual grounds are on met4 under a grounded
       met5 plate.
     - tests/test_layout_gds.py reads the GDS for each block and the plate.
       On met4, 67 gaps of 1031 um2 stay open, because a block there moved
       vgn by 1.1% in Magic's extraction, and stand in signoff/pending.
     - met4 gaps open
   * - 7
     - Matching was drawn but untested, and db coupled 13 fF to x1p in the
       bus.
     - minor
     - A ground track between db and x1p, whole-length ground tracks.
     - tests/test_layout_match.py: A and B centroids for Cint, the input
       pair, both resistor chains and the trim groups, virtual-ground
       imbalance (0.16%), phase-line coupling (0.60 fF at most) and DAC-node
       coupling on the extracted netlist.
     - fixed
   * - 8
     - scripts/mismatch_record.py judged again what signoff judges, with its
       own copy of signoff's error patterns, and crossings/run.sh decided
       pass and fail by itself.
     - minor
     - Both records quote signoff's verdicts and values and add only
       statistics and run times. The crossed-corner configuration includes
       signoff/keisrmod.toml, so its runs are judged by the same rows.
     - tests/test_mismatch_record.py. The committed records are from the
       earlier scripts and are not regenerated yet.
     - fixed, records older
   * - 9
     - swap_phases in the model existed only so that a test could plant
       swapped phases.
     - minor
     - tests/faults/model_swap_phases.patch, applied by a test to a copy.
     - tests/test_model.py.
     - fixed
   * - 10
     - Operating-point figures were printed from rejected points, and
       core_loop fed the core from ideal current sources and controlled phase
       sources.
     - minor
     - Figures only from accepted points. core_loop takes the integrator
       with the bias cell, phase generator and next stages.
     - integrator1_loop, integrator1_noise, trim_dac_loop and core_loop.
       The live-sweep check added here also fixed ss, 85 C, where an ac sweep
       had rebuilt its own point by transient fallback.
     - fixed
   * - 11
     - The tester's search ran on the ideal loop.
     - minor
     - The search runs on a loop with the sample's own c1 from the slope
       check, its offset and its step.
     - tests/test_tester_trim.py and the trim bench.
     - met in the CI run of f4fea15
   * - 12
     - Benches copied their loads from the cells, and the copies had drifted
       (R2, Ra and Cint).
     - minor
     - opamp1_loop, startup and core_loop instantiate the next stages'
       cells, and the op-amp benches the trim DAC cell. The integrator's own
       network is one file. opamp1_gain keeps R2 and Ra to mid-rail, sized as
       in the cells, because with the second integrator's cell as its load
       Newton lost the op-amp on 6 of 40 mismatch runs.
     - tests/test_network_sizes.py compares the network file with the cell.
     - open for opamp1_gain
   * - 13
     - The documents disagreed on the modulator's run time, on the model's
       hints, and left out the phi1 point at tt, 27 C.
     - minor
     - The documents take their figures from the clean-clone CI run of the
       final code and name it.
     - This table, the README and the datasheet.
     - fixed
   * - 14
     - Found later: detector stuck in reset on 7 of 20 ff and 2 of 20 ss
       samples at 1.62 V.
     - serious
     - Bandgap trip without MOS thresholds.
     - por rows: 20 samples, three corners, two temperatures.
     - met in the CI run of 13d67bb

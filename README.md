# keisrmod

keisrmod is a second-order, single-bit, continuous-time delta-sigma modulator on SKY130, built as a hard macro for the battery-current and temperature channels of a low-bandwidth sensor chip. It aims at 80 dB SNDR at −6 dBFS in a 200 Hz band with OSR 256 at 102.4 kHz, within 45 µW, with its offset trimmed once in production.

Its first integrator is a time-interleaved switched-resistor integrator. The input resistors reach the virtual ground while CLK is high (φ1) and the resistive feedback DAC while CLK is low (φ2), each for half the period, so the DAC pulse is framed by the clock and not by the comparator. The loop is CIFF with c1 = 0.2, c2 = 0.15 and resistive feedforward summing into a StrongARM comparator. The DAC is steered by DOUT, the copy of the decision taken on the falling edge of CLK, so the DAC charge never depends on when the comparator settled.

```
 INP ── 10k source ── Rin 990k ──┬─ φ1 ─────┐
                                 └─ φ2: dump │
 VREFP ── Rdac 1M ──┐                        │
 VREFN ── Rdac 1M ──┴─ φ2, steered by DOUT ──┤
                       φ1: dump              │
                                            VG± ──[ opamp1 ]── x1 ──┬── R2 6.66M ──[ opamp2, C2 ]── x2
                                             └──── Cint 24.4p ───┘  │                              │
 TRIM[5:0] ──[ trim DAC ]──► opamp1 folding nodes                   └─ Ra 2.11M ─┬─ sum ─ Rb 1M ──┘
                                                                                 ▼
 CLK ──[ phasegen ]──► φ1, φ2, φ2·DOUT, φ2·~DOUT              [ StrongARM + SR latch ] ── b
 EN, CLK, b ──[ keisrmod_ctrl ]──► DOUT, integrator reset      EN ──[ bias ]──► every block
 VDD, bias copy ──[ por ]──► por_n ──► keisrmod_ctrl (clears it until the supply and the bias are up)
```

## Results

The figures below come from one run of `.ci/run` on a fresh clone of commit 13d67bb (2026-12-21, empty HOME, 8 cores), which ran `signoff run` on signoff/keisrmod.toml and signoff/sr_integrator.toml side by side. That run passed: sr_integrator ended SIGNOFF PASS, and keisrmod ended SIGNOFF OPEN, open only for x1_peak_tt, which stands in signoff/pending. The first integrator (sr_integrator, with opamp1 and the trim DAC inside it) is drawn, and every bench that includes it simulates its extracted netlist (capacitance only). The other blocks, and opamp1 and the trim DAC in their own benches, are schematics with estimated wire loads. Model rows come from the behavioural model, whose parameters are measured by block runs at the same corner inside the model's own bench. The worst point of each row is given. Rows marked unmet stand in `signoff/pending` with their reason.

| Row | Limit | Value | Worst point | Source | Run | State |
|---|---|---|---|---|---|---|
| ones_density_tt | 0.610 to 0.640 | 0.62499 | tt, +0.3 V | extracted core | CI 13d67bb | met |
| ones_density_ss | 0.610 to 0.640 | 0.62498 | ss, +0.3 V | extracted core | CI 13d67bb | met |
| ones_density_ff | 0.610 to 0.640 | 0.62889 | ff, +0.3 V | extracted core | CI 13d67bb | met |
| ones_density_negative | 0.235 to 0.265 | 0.24999 | tt, −0.6 V | extracted core | CI 13d67bb | met |
| power | ≤ 45 µW | 25.3 µW | tt, +0.3 V | extracted core | CI 13d67bb | met |
| opamp1_phase_margin | ≥ 55° | 75.0° | ff, 85 C | extracted core | CI 13d67bb | met |
| opamp1_cmfb_phase_margin | ≥ 45° | 66.5° | ff, 85 C | extracted core | CI 13d67bb | met |
| opamp2_phase_margin | ≥ 45° | 73.5° | ff, 85 C | schematic | CI 13d67bb | met |
| opamp2_cmfb_phase_margin | ≥ 45° | 72.4° | ff, 85 C | schematic | CI 13d67bb | met |
| bias_startup | ≥ 0.3 µA | 0.405 µA | ss, −20 C | schematic | CI 13d67bb | met |
| bias_startup_match | 0.98 to 1.02 | 0.99998 | ff, 85 C | schematic | CI 13d67bb | met |
| opamp1_dc_gain | ≥ 70 dB | 104.3 dB, 20 samples | ss, −20 C, sample 16 | schematic | CI 13d67bb | met |
| input_noise | ≤ 30 µVrms | 8.89 µVrms | ss, 85 C | extracted core (.noise estimate) | CI 13d67bb | met |
| offset_after_trim | ≤ 1.0 mV | 0.290 mV, 20 samples | tt, sample 13 | model search, extracted core | CI 13d67bb | met |
| offset_after_trim_stretch | ≤ 0.5 mV | 0.290 mV | tt, sample 13 | model search, extracted core | CI 13d67bb | met (stretch) |
| sndr | ≥ 80 dB | 92.4 dB (worst of 8 runs 91.4 dB) | ss | model | CI 13d67bb | met |
| dynamic_range | ≥ 92 dB | 97.7 dB (worst of 8 runs 96.7 dB) | tt | model | CI 13d67bb | met (stretch) |
| loop_stability | ≥ 0.9 V | 1.05 V | tt and ff, RC 20% low | model | CI 13d67bb | met |
| model_density_tt, _ss, _ff | 0.610 to 0.640 | 0.62421, 0.62213, 0.62415 | | model, 16,384 periods | CI 13d67bb | met |
| density_agreement_tt, _ss, _ff (goals) | ≤ 0.01 | 0.00078, 0.00285, 0.00475 | | model against transistors | as the two rows above | met |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | | Icarus | CI 13d67bb | met |
| logic_routing | 0 | 0 | | stock flow, sky130hd | CI 13d67bb | met |
| logic_setup_slack, logic_hold_slack | ≥ 0 ns | 96.9 ns, 0.204 ns | slow and fast, 5% derate | stock flow, sky130hd | CI 13d67bb | met |
| x1_peak_tt (project) | 0.168 to 0.312 V | 0.371 V | tt, +0.3 V | extracted core | CI 13d67bb | unmet, out of reach |
| x2_peak_tt (project) | 0.0525 to 0.0975 V | 0.0788 V | tt, +0.3 V | extracted core | CI 13d67bb | met |
| x1_rms and x2_rms, tt, ss, ff (project) | ≥ 0.05 V and ≥ 0.01 V | x1 0.130, 0.100, 0.170 V; x2 0.0369, 0.0249, 0.0488 V | +0.3 V | extracted core | CI 13d67bb | met |
| model_x1_rms and model_x2_rms, tt, ss, ff (project) | ≥ 0.05 V and ≥ 0.01 V | x1 0.121, 0.0986, 0.158 V; x2 0.0364, 0.0289, 0.0489 V | +0.3 V | model | CI 13d67bb | met |
| x1_rms_agreement_tt, _ss, _ff (goals) | ≤ 0.14 | 0.072, 0.017, 0.076 | | model against transistors | as the two rows above | met |
| x2_rms_agreement_tt, _ss, _ff (goals) | ≤ 0.27 | 0.012, 0.139, 0.0037 | | model against transistors | as the two rows above | met |
| model_c1, model_c2, model_k1_over_k2 (project) | 0.148 to 0.286, 0.111 to 0.214, 0.460 to 0.488 | 0.158, 0.124, 0.474 | ss | model block runs | CI 13d67bb | met |
| trim_range (project) | −12.4 to 12.4 mV | −3.77 mV, 20 samples (−3.77 to 2.78) | tt, sample 10 | extracted core | CI 13d67bb | met |
| trim_step_drift (project) | ≤ 2% | 1.69% | tt | schematic | CI 13d67bb | met |
| trim_dac_phase_margin (project) | ≥ 45° | 81.9° | ff, −20 C | schematic | CI 13d67bb | met |
| startup_share (project) | ≤ 0.01 | 0.0080 | ff, −20 C | schematic | CI 13d67bb | met |
| integrator1_loop_rails, integrator1_noise_rails (project) | ≥ 0.2 V | 0.600 V, 0.600 V | ss, 85 C and tt, 85 C | extracted core | CI 13d67bb | met |
| integrator1_reset_cm (project) | −0.15 to 0.15 V | 0.062 V | ss | extracted core | CI 13d67bb | met |
| power_up_release_vdd (project) | ≥ 1.40 V | 1.620 V | ss | extracted core, whole macro | CI 13d67bb | met |
| power_up_reset_vdd, _reset_vdd_dip (project) | ≥ 1.60 V | 1.6197 V, 1.6196 V | ss | extracted core, whole macro | CI 13d67bb | met |
| power_up_bias, _reset_bias, _bias_dip (project) | ≥ 0.2, ≥ 0.3, ≥ 0.2 µA | 0.405, 0.405, 0.405 µA | ss | extracted core, whole macro | CI 13d67bb | met |
| power_up_density, _density_dip (project) | 0.610 to 0.640 | 0.62498, 0.61722 | ss (ff with the late clock: 0.62499, 0.62499) | extracted core, whole macro | CI 13d67bb | met |
| por_trip, por_release (project) | 1.40 to 1.58 V; ≥ 0.9 of VDD | 1.462 to 1.517 V; 0.99996, all 120 samples released | tt, ss and ff at −20 and 85 C, 20 samples each | schematic | CI 13d67bb | met |
| por_hysteresis, por_current (project) | ≥ 80 mV, ≤ 1.5 µA | 108 mV, 1.114 µA | ff, −20 C, sample 3; ff, 85 C, sample 9 | schematic | CI 13d67bb | met |
| por_slow_ramp, por_enable, por_dip, por_ramp_current (project) | 1.40 to 1.58 V, ≤ 0.1 V, ≤ 0.1 V, ≤ 1.5 µA | 1.469 to 1.476 V, 0.00006 V, 0.0003 V, 1.081 µA | tt, ss and ff (worst ff, ss, ss, ff) | schematic | CI 13d67bb | met |
| held_phase_margin, held_phase_cmfb_margin (drawn core alone) | ≥ 55°, ≥ 45° | 75.0°, 66.5° | ff, 85 C | extracted | CI 13d67bb | met |
| antenna_violations (project, drawn core) | 0 | 0 of 387 nets | | Magic's antenna check | CI 13d67bb | met |
| sr_integrator DRC, LVS, extraction | zero errors, match | 0 errors in KLayout and Magic, 220 devices and 27 ports match | | drawn | CI 13d67bb | met |

The planted faults were run in the same CI run, and each was caught: the start-up device's gate on the wrong net fails bias_startup (0.012 nA at ss, −20 C), the reset hold released one period early fails logic_bench (44 failures), C2 drawn at twice its value fails model_c2 (0.062 to 0.093 at the three corners against at least 0.111), and a via left out of one Cint unit fails the LVS of sr_integrator. A test applies a patch that swaps the model's phases to a copy of the model, and it is caught.

CI took 59.3 minutes (3559 s) in the run of 13d67bb, against an aim of 30. The whole of `.ci/run` used 358.0 CPU-minutes (355.1 user, 2.9 system), against a budget of 240: signoff/keisrmod.toml took 3408 s of wall time and 342.7 CPU-minutes (20,410 s user and 155 s system), and signoff/sr_integrator.toml, beside it, 286 s and 11.9 CPU-minutes. The table gives each bench's minutes in that run, read from its run folders as the time from each run's deck to its last written file, summed over the runs. Every run is one single-threaded ngspice or one command, so these minutes stand for CPU-minutes; they sum to 358.9. The locked modulator and trim runs alone take 194 of them.

| Configuration | Bench | Runs | Minutes |
|---|---|---|---|
| keisrmod | modulator | 4 | 109.1 |
| keisrmod | trim | 20 | 84.9 |
| keisrmod | por | 120 | 38.7 |
| keisrmod | power_up | 2 | 32.2 |
| keisrmod | model | 3 | 17.5 |
| keisrmod | integrator1_loop | 6 | 13.5 |
| keisrmod | integrator1_latch | 3 | 6.8 |
| keisrmod | startup | 6 | 5.5 |
| keisrmod | integrator1_noise | 6 | 4.8 |
| keisrmod | logic_flow | 1 | 2.9 |
| keisrmod | por_ramp | 3 | 2.1 |
| keisrmod | opamp1_gain | 40 | 1.8 |
| keisrmod | trim_dac | 3 | 1.2 |
| keisrmod | trim_dac_loop | 6 | 0.3 |
| keisrmod | integrator2_loop | 6 | 0.2 |
| keisrmod | logic | 1 | under 0.1 |
| keisrmod | faults: model with C2 doubled | 3 | 15.8 |
| keisrmod | faults: startup with the gate moved | 6 | 5.4 |
| keisrmod | faults: logic with the early reset | 1 | under 0.1 |
| sr_integrator | core_loop | 6 | 14.6 |
| sr_integrator | antenna | 1 | 1.4 |

The rated-range run, which is the modulator at other inputs, runs outside CI by `make range` (range/keisrmod.toml, record in range/record.md).

## The drawn core

sr_integrator measures 406.6 µm by 559.8 µm (0.228 mm², against the plan's 0.06 mm²). The picture below is made by `make plots` from the layout, with the fill-block layers hidden.

![sr_integrator layout](doc/sr_integrator_layout.png)

- Cint is a 4 by 4 checkerboard of its sixteen 3.05 pF units inside a ring of twenty grounded dummies. The virtual grounds are collected on met4 outside the dummy ring, under a grounded met5 plate that covers the array, and the outputs run on met2.
- Rin and Rdac are each an array of ten series units a side, interleaved with the other side (ABBA) between end dummies.
- opamp1's input pair is two rows of ten fingers (AABBBBAA over BBAAAABB) in a well of its own tied to the tail, with dummy fingers at the ends; the folding and output sinks alternate pairwise.
- The trim DAC's 31 unit sources and 16 reference diodes sit in a 4 by 12 array, point-symmetric about its centre, inside a ring of dummies.
- The virtual-ground tracks are equal in length (160 µm) and each runs between two ground tracks, and grounded met3 runs between each switch's phase stub and its virtual-ground stub. Every ground track of the bus runs its whole length, and one separates db from x1p.
- The reset switches short vgp to vgn and x1p to x1n, so that the resistors hold the op-amp's input common mode at 0.6 V while the reset is closed.
- Each trim line carries a diode_pw2nd_05v5 antenna diode at the trim DAC, which Magic's antenna check needs on the long met3 tracks from TRIM0 to TRIM3.
- The kit's fill-block layers cover the core on diffusion, poly and met1 to met5, each kept clear of its own layer's shapes, because Magic reads a block as metal that shields a wire's side. On met4, 67 narrow gaps (1031 µm², most of them between Cint's top plates) stay open, since blocking them moved vgn by 1.1% in the extraction. That is listed in signoff/pending.

The devices come from the PDK's Magic generators (layout/devices.tcl and one device list a block), and klayout.db scripts place and wire them (layout/opamp1.py, layout/trim_dac.py and layout/sr_integrator.py, which imports the other two). `make layout` writes build/gds/sr_integrator.gds.

`make test` also checks the drawing. tests/test_layout_gds.py reads the GDS for the fill blocks and the met5 plate. tests/test_layout_match.py takes Magic's flat extraction and signoff's extracted netlist (`make extractions`) and checks that the A and B centroids coincide for Cint, the input pair, both resistor chains and the trim groups, that the virtual grounds' capacitances differ by at most 1%, that each phase line couples at most 1 fF to a virtual ground, and that the DAC nodes couple to x1p and x1n alike. signoff does not check antennas on a drawn block, so the antenna bench of signoff/sr_integrator.toml runs Magic's check on the flattened core, and fails unless the check finishes on the netlist's own devices.

## Crossed corners

Every block's benches were also run once outside CI at five crossings of process, supply, temperature and passives, and the modulator at slow, 85 C and 1.62 V (`make crossings`). The committed record, crossings/record.md, is from commit dc3205c and the earlier version of crossings/run.sh, which judged the runs itself. The script now quotes signoff's own verdicts, since crossings/keisrmod.toml includes signoff/keisrmod.toml and its rows, but the crossings have not been run again with it. In that record every block worked except the first integrator's held-phase bench at the two slow, cold crossings. With the held-phase benches' live-sweep check, single runs on commit f4fea15 gave margins at the first of them (ss, 1.98 V, -20 C: 81.8 and 75.1 degrees) and at tt, 27 C (77.3 and 71.5 degrees), and still none at ss, 1.62 V, -20 C with low passives. doc/design_notes.rst gives the table and the causes.

## The behavioural model

model/keisrmod_model.py is the loop in the time domain, 512 steps a clock period, with numba. It carries the input and DAC resistors with their switches and the phase widths and dead times of the phase generator, so a phase-width error or an edge asymmetry of the DAC moves the density as it does on silicon. opamp1 is one pole at its measured unity-gain frequency in the integrator, with its DC gain and its input pair's tanh compression. Integrator 2 has its finite gain, and each integrator is clipped at the swing measured at that corner. The comparator has its offset and hysteresis, and the circuit noise of the held-phase .noise runs is shaped (white plus flicker) into an input sequence with a fixed seed.

The switches' charge at each phase edge is measured by a block run of its own (model/decks/integrator1_edges.sp): a line is fitted to x1 in each phase, opamp1's lag is put back from its measured unity-gain frequency, and what is left is a step of x1 for each edge and each DAC bit, which the model adds at the edge. It comes to 0.1 to 1.1 mV, so it moves the rms states by a few per cent and does not close the gap of the x1 peaks.

The model bench (`model`, run by `build/venv/bin/python model/run.py`) first makes the block runs in model/blocks.py, from $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the drawn core enters as extracted: the resistors, Cint and the op-amp offset with the reset closed, opamp1's loop gain and the noise in each held phase, the phase-edge steps, the phase generator's widths, R2, C2, opamp2's gain and both swings, the summing resistors and the comparator's trip points. It then prints the coefficients it measured and every figure. The SNDR and the dynamic range are power means of the in-band noise over eight fixed runs (signal frequency, phase and seed), with the worst run printed beside each. The rms of x1 and x2 at +0.3 V and at ±0.9 V are means of six fixed runs, printed with their spread, and are held against the transistors' by goals whose bands are three times the largest spread. The bench writes the spectrum, SNDR, density and sine-run curves that the datasheet draws. No value is typed in from an earlier run.

The rms comparison is what the density cannot see. With the summing resistors swapped on a copy of the model's measured loop, the x2 rms missed the transistors' by 77% at tt and by 340% or more at ss, while the density still read 0.625. Noise a hundred times too high and opamp2's gain at 10 stay inside the bands.

## Trimming

The trim bench runs, for every mismatch sample, one ngspice session on the extracted core. It measures the offset at code 0, the step at code +16 and c1 (the slope check) with the DC offset bench, hands all three to the tester's search on the model (model/tester_trim.py), and confirms the code that the search chose at 27 C and 1.8 V and at the four supply and temperature ends. The search runs on the plan's loop with the sample's own c1, offset and step. Block runs are not repeated for each sample, so the other coefficients keep their design values. The search is the one a tester runs: inputs at common mode, the bit stream averaged over a sinc2 window of two 8,192-period boxcars, the sign from code 0, five bits from the top, and the better of the last code and the next. `make mismatch` runs the trim bench and opamp1_gain over 200 fixed seeds and writes mismatch/record.md with scripts/mismatch_record.py, which quotes signoff's table and values and adds only statistics. The committed record is older. It was written on commit 269afc9 by the earlier version of the script, before the reset repair, the antenna diodes and the search on the sample's own c1, and has not been made again. It holds 200 complete samples of each. The offset at code 0 has a mean of 0.58 mV and a sigma of 1.66 mV (-3.04 to 4.63 mV). After trim every sample is within 1.0 mV, and 199 of 200 are within the 0.5 mV stretch; the worst, sample 111, reads 0.589 mV at -20 C and 1.62 V, because its step at code -4 is not four times the step measured at code +16, which the search assumes. The first op-amp's DC gain is at least 105.0 dB on every sample at both temperature ends.

## Power-up and the rated range

The power_up bench starts the whole macro from zero with `uic`: VDD, VREFP and the inputs ramp over 100 µs through their source resistances, EN is tied to VDD through 1 kΩ, and DOUT drives a dfxtp_1. It runs at ss and at ff, where the flops misbehaved before the power-on clear, with the clock starting 50 µs after the ramp at ff. After a density window the supply dips to 0.6 V and returns, and a second window follows. It prints the supply and the bias current at the detector's release and at the reset's release, and the ones density after each start. integrator1_latch starts the first integrator with its outputs and virtual grounds at the supply and the reset closed, the state in which the earlier reset held both outputs at VDD, and prints the output common mode in the sixteenth period.

The rated range's ends run outside CI, by `make range`: the modulator at +0.9 V, then stepped to −0.9 V, at ss, where the swings are least, with the model bench at the same corner. range/keisrmod.toml holds its rows and goals: the densities, the x1 and x2 rms against the model's, the densities against the model's, and each state's peak under 0.9 of the swing that the model's block runs measure. range/record.md quotes signoff's output. The record's run (commit 8010a85) met every row and goal of the range: densities 0.87499 and 0.12499 against the model's 0.86719 and 0.125, x1 rms 0.1149 and 0.1152 V against 0.1096 and 0.1102 V (agreement 0.048 and 0.045), x2 rms 0.0999 and 0.0981 V against 0.0991 and 0.0989 V (0.008), and peaks at 0.19 (x1) and 0.09 (x2) of the swings at ss. It still ended SIGNOFF FAIL, because the configuration was then named keisrmod-range, so signoff applied signoff/pending's x1_peak_tt row to it and found nothing failing under it. The configuration is now named rated_range, and the crossings configuration crossings, for the same reason. Neither has been run again since.

## Control logic

The power-on clear comes from cells/por.spice. Its trip is a bandgap comparison. A divider from VDD feeds two PNP branches, of one unit and of 24 with R3 in series, whose currents are equal only where the divided supply equals Vbe1 plus (R1/R3)·ΔVbe, and a comparator on the two branch nodes decides. The trip therefore rests on resistor ratios, the PNPs and one comparator offset, and on no MOS threshold. por_n rises once the supply is past that trip, the bias runs at a third of its nominal value or more, EN is high and the supply is above a coarse supply-alive level of about 1.05 to 1.25 V, and only after all four have held for 10 to 25 µs, so the comparator's errors during a fast supply edge cannot release the logic. On release a part of the divider's top resistor is shorted, which gives the hysteresis. por_n is pulled up only through a 45 nA copy of the bias current, so it cannot rise while the bias restarts after a short dip, and it rises in 1 to 2 µs into the logic's AND gate with EN. Its output joins EN on every asynchronous clear of the logic, so the integrators stay in reset until the supply is past the trip and the bias is up, and then for four periods after the synchroniser. A dip of the supply to 0.6 V clears the logic at once through the supply-alive check. The detector's figures are in the table of results.

rtl/keisrmod_ctrl.sv is checked by a self-checking Icarus testbench against a reference model of its behaviour (benches/logic/keisrmod_ctrl_tb.sv, with EN dropped and raised five times close to clock edges, the flops started unknown and cleared by por_n alone, and supply dips) and by a reset test that counts unknown outputs (benches/logic/keisrmod_ctrl_reset_tb.sv). `make flow` runs the stock OpenROAD flow on sky130hd (flow/config.mk, flow/constraint.sdc) with slow and fast corners, and times each corner alone with a 5% derate (flow/sta.tcl). Both are command benches of the sign-off.

## Setting up

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice, Yosys with read_slang, Magic, Netgen, KLayout with its Python module (`$PYTHON_EXE`), Icarus Verilog, OpenROAD with OpenROAD-flow-scripts (`$FLOW_HOME`, /opt/orfs/flow by default), and `signoff`, the project's sign-off tool, which judges every figure against the locked limits. The model's and the tests' packages (numpy, scipy, numba, matplotlib, gdstk and pytest, pinned in requirements.txt) are installed into build/venv by `make test`. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Build the control logic and the drawn core, then run the modulator at the typical corner and print its ones density and power (about 20 minutes alone on the machine, with the extracted core):

```
make && signoff sim signoff/keisrmod.toml modulator --corner tt --at vin=0.3
```

Run the tests (the first run makes build/venv with the pinned packages of requirements.txt):

```
make test
```

CI (`.ci/run`) installs what it uses, builds the control logic and the layout from source, runs `make test`, runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending`, and fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`. `make crossings`, `make mismatch`, `make range`, `make flow`, `make plots` and `make datasheet` are one-off runs outside CI.

## Layout of the repository

| Path | Content |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block |
| layout/ | device lists, the Magic device generator script and the klayout.db scripts of the drawn core |
| rtl/keisrmod_ctrl.sv | enable synchroniser, power-on clear, reset hold and DOUT retiming |
| scripts/cells_netlist.py | writes the control logic's cell-level SPICE from Yosys's JSON, with the kit's port order |
| scripts/noise_total.py | input noise from the held-phase .noise runs |
| scripts/loop_margin.py | phase margin and unity-gain frequency from the loop benches' data |
| scripts/mismatch_record.py | the mismatch record from a 200-seed run, quoting signoff's verdicts |
| scripts/network_sizes.py | compares the op-amp benches' copy of the integrator's network with the cell |
| scripts/layout_match.py | centroids and coupling of the drawn core from Magic's flat extraction and the extracted netlist |
| scripts/datasheet_plots.py | the datasheet's curves from a sign-off run |
| model/ | the behavioural model, its block runs and decks, and the tester's trim search |
| flow/ | the stock-flow configuration, constraints and timing script of the control logic |
| mismatch/ | the mismatch record and its per-sample offsets |
| benches/ | ngspice decks, one a bench, the antenna check in benches/antenna/ and the logic testbenches in benches/logic/ |
| signoff/ | the locked limits, the project's two configurations and the pending list |
| crossings/ | the crossed-corner configuration, its script and its record |
| range/ | the configuration of the rated range's ends at ss, run by `make range`, and its record |
| tests/ | pytest cases, their inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | the datasheet with its curves, design notes, the design-review table and the layout picture |

## Ports

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VREFP, VREFN | input | reference pair 1.2 V apart |
| INP, INN | input | differential input through a 10 kΩ source, common mode 0.6 V, full scale ±1.2 V, rated ±0.9 V |
| CLK | input | 102.4 kHz, 50% duty; high is φ1, and the comparator decides on the rising edge |
| EN | input, static | high runs the macro; low turns the bias off, shorts both integrating capacitors and holds DOUT low |
| TRIM[5:0] | input, static | TRIM5 set makes the correction negative, TRIM4..0 is its size in steps of about 0.4 mV at the input; code 0 injects no current |
| DOUT | output | one bit a period, changed on the falling edge of CLK |

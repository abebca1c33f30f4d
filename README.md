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
```

## Results

All figures below come from one run of `.ci/run` on a fresh clone of commit 13a82a0 (2026-12-20, 1912 s on 8 cores, empty HOME), which ran `signoff run` on signoff/keisrmod.toml and signoff/sr_integrator.toml. The first integrator (sr_integrator, with opamp1 and the trim DAC inside it) is drawn, and every bench that includes it simulates its extracted netlist (capacitance only). The other blocks, and opamp1 and the trim DAC in their own benches, are schematics with estimated wire loads. The worst point of each row is given. Rows marked unmet stand in `signoff/pending` with their reason.

| Row | Limit | Value | Worst point | Netlist | State |
|---|---|---|---|---|---|
| ones_density_tt | 0.610 to 0.640 | 0.6114 | tt, +0.3 V | extracted core | met |
| ones_density_ss | 0.610 to 0.640 | 0.6210 | ss, +0.3 V | extracted core | met |
| ones_density_ff | 0.610 to 0.640 | 0.6251 | ff, +0.3 V | extracted core | met |
| ones_density_negative | 0.235 to 0.265 | 0.2501 | tt, −0.6 V | extracted core | met |
| power | ≤ 45 µW | 23.8 µW | tt, +0.3 V | extracted core | met |
| opamp1_phase_margin | ≥ 55° | 79.0° | ff, 85 C | extracted core | met |
| opamp1_cmfb_phase_margin | ≥ 45° | 67.1° | ff, 85 C | extracted core | met |
| opamp2_phase_margin | ≥ 45° | 73.5° | ff, 85 C | schematic | met |
| opamp2_cmfb_phase_margin | ≥ 45° | 72.4° | ff, 85 C | schematic | met |
| bias_startup | ≥ 0.3 µA | 0.405 µA | ss, −20 C | schematic | met |
| bias_startup_match | 0.98 to 1.02 | 0.998 | ff, 85 C | schematic | met |
| opamp1_dc_gain | ≥ 70 dB | 105.2 dB, 20 samples | ss, −20 C | schematic | met |
| input_noise | ≤ 30 µVrms | 8.86 µVrms | ss, 85 C | extracted core (.noise estimate) | met |
| offset_after_trim | ≤ 1.0 mV | 0.294 mV, 20 samples | tt, sample 10 | extracted core | met |
| offset_after_trim_stretch | ≤ 0.5 mV | 0.294 mV | tt, sample 10 | extracted core | met (stretch) |
| x1_peak_tt (project) | 0.168 to 0.312 V | 0.385 V | tt, +0.3 V | extracted core | unmet |
| x2_peak_tt (project) | 0.0525 to 0.0975 V | 0.0794 V | tt, +0.3 V | extracted core | met |
| trim_step_drift (project) | ≤ 2% | 1.69% | tt | schematic | met |
| trim_dac_phase_margin (project) | ≥ 45° | 81.9° | ff, −20 C | schematic | met |
| startup_share (project) | ≤ 0.01 | 0.0080 | ff, −20 C | schematic | met |
| integrator1_loop_rails (project) | ≥ 0.2 V | 0.600 V | ss, −20 C | extracted core | met |
| integrator1_noise_rails (project) | ≥ 0.2 V | 0.600 V | ss, −20 C | extracted core | met |
| held_phase_margin (drawn core alone) | ≥ 55° | 73.8° | ff | extracted | met |
| sr_integrator DRC, LVS, extraction | zero errors, match | 0 errors in KLayout and Magic, 214 devices and 27 ports match | | drawn | met |
| sndr, dynamic_range, loop_stability, model_density_* | | not built | | model | pending |
| logic_* | | not built | | | pending |

The planted faults are caught in the same run: the start-up device's gate on the wrong net fails bias_startup, and a via left out of one Cint unit fails the LVS of sr_integrator. signoff/keisrmod.toml ends SIGNOFF OPEN and signoff/sr_integrator.toml SIGNOFF PASS.

The ones density at tt and +0.3 V reads 0.6114 on the extracted core, against 0.6251 on the schematic. The cause is in the simulation, not the circuit: at the rising clock edge of period 287 ngspice stepped across the clock ramp in one 1 ns step, two flip-flops of the control logic changed state with clean inputs, and the false reset held DOUT low and shorted both integrators for five periods. In a longer run of the same deck every 8-period block outside that event holds 5 ones, and with extra time marks kept at every edge the density came to 0.6251 (doc/design_notes.rst). The vg peak of 58 mV at tt is that event's transient; outside it the peak is 38 mV. The bench fix is not applied yet and is listed in `signoff/pending`.

CI took 31.9 minutes, against an aim of 30. Two more runs of `.ci/run` on fresh clones, of commit 6d6ca3a (documents, the pending list and a plot target changed) and of commit e55904b (documents and the pending list), gave the same figures in 33.8 minutes, while two other simulations shared the machine, and in 25.0 minutes on an otherwise idle machine. The longest runs were the modulator (four runs of up to 24.4 minutes each, with the extracted core) and the trim bench (20 samples of up to 5.2 minutes each). The held-phase benches took up to 2.6 minutes a run, and every other bench less than 2.5 minutes.

## The drawn core

sr_integrator measures 406.6 µm by 559.0 µm (0.227 mm², against the plan's 0.06 mm²). The picture below is made by `make plots` from the layout.

![sr_integrator layout](doc/sr_integrator_layout.png)

- Cint is a 4 by 4 checkerboard of its sixteen 3.05 pF units inside a ring of twenty grounded dummies, with the virtual grounds on met5 and the outputs on met2.
- Rin and Rdac are each an array of ten series units a side, interleaved with the other side (ABBA) between end dummies.
- opamp1's input pair is two rows of ten fingers (AABBBBAA over BBAAAABB) in a well of its own tied to the tail, with dummy fingers at the ends; the folding and output sinks alternate pairwise.
- The trim DAC's 31 unit sources and 16 reference diodes sit in a 4 by 12 array, point-symmetric about its centre, inside a ring of dummies.
- The virtual-ground tracks are equal in length (160 µm) and each runs between two ground tracks, and grounded met3 runs between each switch's phase stub and its virtual-ground stub.

The devices come from the PDK's Magic generators (layout/devices.tcl and one device list a block), and klayout.db scripts place and wire them (layout/opamp1.py, layout/trim_dac.py and layout/sr_integrator.py, which imports the other two). `make layout` writes build/gds/sr_integrator.gds.

## Crossed corners

Every block's benches were also run once outside CI at five crossings of process, supply, temperature and passives, and the modulator at slow, 85 C and 1.62 V (`make crossings`, record in crossings/record.md). Every block worked except the first integrator's held-phase bench at the two slow, cold crossings, whose operating point does not converge there. doc/design_notes.rst gives the table and the cause.

## Not built yet

The behavioural model, the tester's trim procedure on the model, the logic bench and flow, and the datasheet do not exist yet. Until the model exists, the SNDR, stability and agreement rows cannot be judged. The trim search on transistors predicts the zero from the offsets at codes 0 and +16, measures the two codes around it and keeps the better one, then confirms it at the four supply and temperature ends in the same ngspice session. `signoff/pending` lists each of these, and every unmet row, with its reason.

## Setting up

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice, Yosys with read_slang, Magic, Netgen, KLayout with its Python module (`$PYTHON_EXE`), and `signoff`, the project's sign-off tool, which judges every figure against the locked limits. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Build the control logic and the drawn core, then run the modulator at the typical corner and print its ones density and power (about 24 minutes, with the extracted core):

```
make && signoff sim signoff/keisrmod.toml modulator --corner tt --at vin=0.3
```

Run the tests (the first run makes build/venv with the pinned packages of requirements.txt):

```
make test
```

CI (`.ci/run`) installs what it uses, builds the control logic and the layout from source, runs `make test`, runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending`, and fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`. `make crossings` and `make plots` are one-off runs outside CI.

## Layout of the repository

| Path | Content |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block |
| layout/ | device lists, the Magic device generator script and the klayout.db scripts of the drawn core |
| rtl/keisrmod_ctrl.sv | enable synchroniser, reset hold and DOUT retiming |
| scripts/cells_netlist.py | writes the control logic's cell-level SPICE from Yosys's JSON, with the kit's port order |
| scripts/noise_total.py | input noise from the held-phase .noise runs |
| scripts/loop_margin.py | phase margin and unity-gain frequency from the loop benches' data |
| benches/ | ngspice decks, one a bench |
| signoff/ | the locked limits, the project's two configurations and the pending list |
| crossings/ | the crossed-corner configuration, its script and its record |
| tests/ | pytest cases, their inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | design notes, the design-review table and the layout picture |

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

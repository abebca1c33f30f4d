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

All figures below come from one local run of `signoff run signoff/keisrmod.toml` on the sources of commit c1620b5 (2026-12-19, 16.5 minutes on 8 cores). Every figure is from the schematic netlists, with estimated wire loads. The worst point of each row is given. Rows marked unmet stand in `signoff/pending` with their reason.

| Row | Limit | Value | Worst point | Netlist | State |
|---|---|---|---|---|---|
| ones_density_tt | 0.610 to 0.640 | 0.6251 | tt, +0.3 V | schematic | met |
| ones_density_ss | 0.610 to 0.640 | 0.6210 | ss, +0.3 V | schematic | met |
| ones_density_ff | 0.610 to 0.640 | 0.6251 | ff, +0.3 V | schematic | met |
| ones_density_negative | 0.235 to 0.265 | 0.2501 | tt, −0.6 V | schematic | met |
| power | ≤ 45 µW | 23.7 µW | tt, +0.3 V | schematic | met |
| opamp1_phase_margin | ≥ 55° | 87.5° at five points, none at ss 85 C | ff, 85 C | schematic (row asks for extracted) | unmet |
| opamp1_cmfb_phase_margin | ≥ 45° | 69.2° at five points, none at ss 85 C | ff, 85 C | schematic | unmet |
| opamp2_phase_margin | ≥ 45° | 73.5° | ff, 85 C | schematic | met |
| opamp2_cmfb_phase_margin | ≥ 45° | 72.4° | ff, 85 C | schematic | met |
| bias_startup | ≥ 0.3 µA | 0.405 µA | ss, −20 C | schematic | met |
| bias_startup_match | 0.98 to 1.02 | 0.998 | ff, 85 C | schematic | met |
| opamp1_dc_gain | ≥ 70 dB | 105.2 dB, 20 samples | ss, 1.62 V | schematic | met |
| input_noise | ≤ 30 µVrms | 7.8 to 9.7 µVrms at five points, none at ss 85 C | ff, −20 C | schematic (.noise estimate) | unmet |
| offset_after_trim | ≤ 1.0 mV | 0.471 mV, 20 samples | tt, sample 7 | schematic | met |
| offset_after_trim_stretch | ≤ 0.5 mV | 0.471 mV | tt, sample 7 | schematic | met (stretch) |
| x1_peak_tt (project) | 0.168 to 0.312 V | 0.417 V | tt, +0.3 V | schematic | unmet |
| x2_peak_tt (project) | 0.0525 to 0.0975 V | 0.0822 V | tt, +0.3 V | schematic | met |
| trim_step_drift (project) | ≤ 2% | 1.69% | tt | schematic | met |
| trim_dac_phase_margin (project) | ≥ 45° | 81.9° | ff, −20 C | schematic | met |
| startup_share (project) | ≤ 0.01 | 0.0080 | ff, −20 C | schematic | met |
| integrator1_loop_rails (project) | ≥ 0.2 V | −0.50 V | ss, 85 C | schematic | unmet |
| integrator1_noise_rails (project) | ≥ 0.2 V | no figure | ss, 85 C | schematic | unmet |
| sndr, dynamic_range, loop_stability, model_density_* | | not built | | model | pending |
| logic_* | | not built | | | pending |

The planted fault (the start-up device's gate on the wrong net) is caught by bias_startup in the same run. The whole of `.ci/run` on a fresh clone of commit dab6949 took 1007 s (16.8 minutes) on 8 cores with an empty HOME, and gave the same figures.

## Not built yet

The behavioural model, the tester's trim procedure on the model, the logic bench and flow, the drawn core and the datasheet do not exist yet. Until the model exists, the SNDR, stability and agreement rows cannot be judged. The trim search on transistors predicts the zero from the offsets at codes 0 and +16, measures the two codes around it and keeps the better one, then confirms it at the four supply and temperature ends in the same ngspice session. `signoff/pending` lists each of these, and every unmet row, with its reason.

## Setting up

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice, Yosys with read_slang, and `signoff`, the project's sign-off tool, which judges every figure against the locked limits. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Run the modulator at the typical corner and print its ones density and power:

```
make && signoff sim signoff/keisrmod.toml modulator --corner tt --at vin=0.3
```

Run the tests:

```
make test
```

CI (`.ci/run`) installs what it uses, builds the control logic from source, runs `make test`, runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending`, and fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`.

## Layout of the repository

| Path | Content |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block |
| rtl/keisrmod_ctrl.sv | enable synchroniser, reset hold and DOUT retiming |
| scripts/cells_netlist.py | writes the control logic's cell-level SPICE from Yosys's JSON, with the kit's port order |
| scripts/noise_total.py | input noise from the held-phase .noise runs |
| benches/ | ngspice decks, one a bench |
| signoff/ | the locked limits, the project's configuration and the pending list |
| tests/ | pytest cases, their inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | design notes and the design-review table |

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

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

RESULTS_TABLE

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

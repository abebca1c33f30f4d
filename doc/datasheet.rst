keisrmod datasheet
==================

keisrmod is a second-order, single-bit, continuous-time delta-sigma modulator
for SKY130, delivered as a hard macro. It converts a differential sensor
voltage into a one-bit stream at 102.4 kHz for a decimator on the same chip,
with an oversampling ratio of 256 for a 200 Hz band. It serves the
battery-current and temperature channels of a low-bandwidth sensor chip.

The first integrator is a time-interleaved switched-resistor integrator. The
input resistors reach the virtual grounds while CLK is high (phi1) and the
resistive feedback DAC while CLK is low (phi2), each for half the period, so
the DAC pulse is framed by the clock and not by the comparator. The loop is
CIFF with c1 = 0.2, c2 = 0.15 and k1:k2 = 3.62:7.63, summed by resistors into
a StrongARM comparator. The offset is trimmed once in production by a
sign-plus-five-bit code that steers unit currents into the first op-amp.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 60

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - VREFP, VREFN
     - input
     - reference pair 1.2 V apart (1.2 V and 0 V), full scale is ±1.2 V
       differential
   * - INP, INN
     - input
     - differential input, common mode 0.6 V, rated ±0.9 V, driven through a
       10 kOhm source
   * - CLK
     - input
     - 102.4 kHz, 50% duty, 2 ns edges. The comparator decides on the rising
       edge
   * - EN
     - input, static
     - high runs the macro. Low turns the bias off, shorts both integrating
       capacitors and holds DOUT low
   * - TRIM[5:0]
     - input, static
     - TRIM[5] set makes the correction negative, TRIM[4:0] is its size in
       steps of about 0.4 mV at the input. Code 0 injects no current
   * - DOUT
     - output
     - one bit a period, changed just after the falling edge of CLK, for a
       sky130_fd_sc_hd__dfxtp_1 clocked on the rising edge

The ones density of DOUT is 0.5 + Vin/2.4 V. After EN rises, the integrators
are held in reset for four clock periods after the two-flop synchroniser, and
DOUT stays low until the reset is released.

Power-up
--------

EN may be tied to VDD. A power-on detector inside the macro clears the
control logic until the supply is past its trip of about 1.48 V, the bias
current is at least about a third of its nominal value and EN is high, and
then for another 10 to 25 us, so the integrators stay in reset through the
ramp whatever state the flops power up in. The trip is a bandgap comparison
of two PNP branches, so it follows resistor ratios and not MOS thresholds.
The table below gives its spread over mismatch. On a fast ramp at the slow
corner the bias starts late, near 1.6 V, and the release comes with it. The
four-period hold then starts once the clock runs. A dip of the supply to
0.6 V clears the logic at once, and the macro starts afresh when the supply
returns. While the reset is closed,
the first integrator's virtual grounds are shorted together and its outputs
together, so the op-amp cannot hold a state with both outputs at the supply.
From such a start the integrator needs about ten periods at ss before its
common mode settles, which the power-up sequence covers.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 20 40

   * - Quantity
     - Range
     - Note
   * - Supply
     - 1.62 to 1.98 V
     -
   * - Temperature
     - -20 to 85 C
     -
   * - Clock
     - 102.4 kHz
     - OSR 256 for 200 Hz
   * - Input common mode
     - 0.6 V
     - the virtual grounds settle at the mean of the input and reference
       common modes
   * - Source impedance
     - 10 kOhm a side
     - Rin is 990 kOhm so that the source and Rin make the DAC's 1 MOhm

Trimming the offset
-------------------

The tester shorts INP and INN to the 0.6 V common mode, runs the macro and
averages DOUT over a fixed window. The window is weighted as sinc2 (two
cascaded boxcars of 8,192 periods) because a plain mean over N periods
leaves an end error of about 1.8 V/N at the input. The offset follows as
(0.5 - density) x 2.4 V. The search takes the sign from code 0, sets the five
size bits from the top, and ends on the better of its last code and the next
larger one, so the residual is within half a step plus the drift of the step.
The same procedure is run for every mismatch sample on the behavioural loop
with the plan's coefficients and the sample's own c1, offset at code 0 and
step at code +16, all three measured on transistors by the DC bench in the
sample's own session. The DC bench then confirms the chosen code at 27 C and
1.8 V and at the four supply and temperature ends.

Performance
-----------

The figures below come from one run of ``.ci/run`` on a fresh clone of
commit 13d67bb, which ran ``signoff run`` on the project's configurations
and passed, except where the source names another run. The first
integrator (sr_integrator, with opamp1 and the trim DAC inside it) is
simulated as extracted from its layout (capacitance only) wherever it
appears. The other analog blocks are schematics with junction areas and
estimated wire loads, and the control logic is its synthesised
sky130_fd_sc_hd netlist. The model's figures come from the behavioural model
of the loop, whose every parameter is measured by block runs at the same
corner in the same command. Noise is a .noise estimate in each held phase,
because ngspice has no periodic noise analysis. The worst point is given.

Corners: tt (1.8 V, 27 C), ss (1.62 V, -20 C, resistors and capacitors
high) and ff (1.98 V, 85 C, low), each also at -20 and 85 C where a row
names both temperature ends. Mismatch rows use 20 fixed seeds at the corner
named.

.. list-table::
   :header-rows: 1
   :widths: 34 16 14 16 20

   * - Row
     - Limit
     - Value
     - Worst point
     - Source
   * - Ones density at +0.3 V DC
     - 0.610 to 0.640
     - 0.62889
     - ff
     - transistors, extracted core
   * - Ones density at -0.6 V DC
     - 0.235 to 0.265
     - 0.24999
     - tt
     - transistors, extracted core
   * - Power at 1.8 V, 27 C, VDD and VREFP
     - at most 45 uW
     - 25.3 uW
     - tt
     - transistors, extracted core
   * - SNDR at -6 dBFS in 200 Hz, power mean of 8 runs
     - at least 80 dB
     - 92.4 dB (worst run 91.4 dB)
     - ss
     - model
   * - Dynamic range in 200 Hz (stretch), power mean of 8 runs
     - at least 92 dB
     - 97.7 dB (worst run 96.7 dB)
     - tt
     - model
   * - Largest stable DC input
     - at least 0.9 V
     - 1.05 V
     - tt and ff, RC 20% low
     - model, integrators clipped at their measured swing
   * - Input noise, 0.5 to 200 Hz
     - at most 30 uVrms
     - 8.89 uVrms
     - ss, 85 C
     - .noise estimate, extracted core
   * - Input offset after trim, 20 samples
     - at most 1.0 mV (0.5 mV stretch)
     - 0.290 mV
     - tt, sample 13
     - model search, transistor confirmation, extracted core
   * - First op-amp DC gain, 20 samples
     - at least 70 dB
     - 104.3 dB
     - ss, -20 C, sample 16
     - schematic
   * - First op-amp phase margin in its integrator
     - at least 55 deg
     - 75.0 deg
     - ff, 85 C
     - extracted core
   * - First op-amp common-mode loop phase margin
     - at least 45 deg
     - 66.5 deg
     - ff, 85 C
     - extracted core
   * - Second op-amp phase margin, differential and common mode
     - at least 45 deg
     - 73.5 and 72.4 deg
     - ff, 85 C
     - schematic
   * - Bias current after a 10 ms supply ramp
     - at least 0.3 uA
     - 0.405 uA
     - ss, -20 C
     - schematic
   * - Bias after a ramp over bias after EN
     - 0.98 to 1.02
     - 0.99998
     - ff, 85 C
     - schematic
   * - Model ones density at +0.3 V, 16,384 periods
     - 0.610 to 0.640, within 0.01 of the transistors
     - 0.62213; agreement 0.0047
     - ss; ff
     - model
   * - Logic bench failures and unknown outputs after reset
     - 0 and 0
     - 0 and 0
     - RTL
     - Icarus
   * - Logic routing violations, setup and hold slack
     - 0, at least 0 ns, at least 0 ns
     - 0, 96.9 ns, 0.204 ns
     - slow and fast corners, 5% derate
     - stock OpenROAD flow on sky130hd

Power-up, from the whole macro started from zero with EN tied to VDD (the
late clock at ff), and the first integrator started with its outputs and
virtual grounds at the supply:

.. list-table::
   :header-rows: 1
   :widths: 34 16 14 16 20

   * - Row
     - Limit
     - Value
     - Worst point
     - Source
   * - Supply at the detector's release, after the ramp
     - at least 1.40 V
     - 1.620 V
     - ss
     - transistors, extracted core
   * - Supply at the reset's release, after the ramp and after a dip to 0.6 V
     - at least 1.60 V
     - 1.6196 V
     - ss
     - transistors, extracted core
   * - Bias at the detector's release, after the ramp and after the dip
     - at least 0.2 uA
     - 0.405 uA
     - ss
     - transistors, extracted core
   * - Ones density at +0.3 V after start-up and after the dip
     - 0.610 to 0.640
     - 0.61722
     - ss, after the dip
     - transistors, extracted core
   * - Detector trip rising at 1 mV/us, 20 samples at each corner at -20
       and 85 C
     - 1.40 to 1.58 V
     - 1.462 to 1.517 V
     - ff, 85 C and ss, -20 C
     - schematic
   * - Detector output at the end of 0.3 ms at 1.62 V after a 1 ms ramp,
       same samples
     - at least 0.9 of VDD
     - 0.99996, every sample released
     - ff, 85 C
     - schematic
   * - Detector hysteresis, same samples
     - at least 80 mV
     - 108 mV
     - ff, -20 C
     - schematic
   * - Detector trip on a 10 ms ramp
     - 1.40 to 1.58 V
     - 1.469 to 1.476 V
     - ff, ss
     - schematic
   * - Detector current, same samples and on the 10 ms ramp
     - at most 1.5 uA
     - 1.114 uA
     - ff, 85 C
     - schematic
   * - Output common mode in reset from a start at the supply
     - within 0.15 V of vdd/2
     - +0.062 V
     - ss
     - extracted core

The model and the transistors at +0.3 V (the transistors over the 256-period
window of the modulator bench, the model's rms as the mean of six fixed runs
over the same window):

.. list-table::
   :header-rows: 1

   * - Corner
     - Density, transistors
     - Density, model
     - x1 rms, transistors
     - x1 rms, model
     - x2 rms, transistors
     - x2 rms, model
   * - tt
     - 0.62499
     - 0.62421
     - 0.1301 V
     - 0.1213 V
     - 0.0369 V
     - 0.0364 V
   * - ss
     - 0.62498
     - 0.62213
     - 0.1002 V
     - 0.0986 V
     - 0.0249 V
     - 0.0289 V
   * - ff
     - 0.62889
     - 0.62415
     - 0.1695 V
     - 0.1576 V
     - 0.0488 V
     - 0.0489 V

The rms agree within the bands of three times the model's own spread (0.14
for x1, 0.27 for x2) at every corner: x1 within 7.6% and x2 within 14%. The
peaks of x1 disagree more (0.371 V against 0.318 V at tt), because a peak
picks one limit cycle. The model carries the switches' charge at each phase
edge, measured by its own block run, and that charge comes to 0.1 to 1.1 mV
of x1 an edge. The coefficients that the model measured:

.. list-table::
   :header-rows: 1

   * - Corner
     - c1
     - c2
     - k1/k2
     - opamp1 DC gain
     - opamp1 unity-gain frequency in the loop
     - SNDR at -6 dBFS
     - Dynamic range
   * - tt
     - 0.190
     - 0.150
     - 0.474
     - 100.9 dB
     - 0.47 MHz
     - 92.9 dB
     - 97.7 dB
   * - ss
     - 0.158
     - 0.124
     - 0.474
     - 100.6 dB
     - 0.41 MHz
     - 92.4 dB
     - 98.8 dB
   * - ff
     - 0.234
     - 0.185
     - 0.474
     - 109.5 dB
     - 0.57 MHz
     - 93.6 dB
     - 99.1 dB

Curves
------

The curves are drawn by scripts/datasheet_plots.py from the run named under
each picture.

.. image:: datasheet_spectrum.png

.. image:: datasheet_sndr.png

.. image:: datasheet_density.png

.. image:: datasheet_sine_runs.png

.. image:: datasheet_noise.png

.. image:: datasheet_offset.png

The offset histogram is drawn from the mismatch record (``make mismatch``,
mismatch/record.md), 200 fixed seeds on commit 269afc9. That record is older
than the reset repair, the antenna diodes and the search on each sample's own
c1, and has not been made again. In it every sample is within 1.0 mV after
trim and 199 of 200 within the 0.5 mV stretch limit. The worst, 0.589 mV,
comes from a sample whose trim step at code -4 is not four times its step at
code +16, which the search assumes. The first op-amp's DC gain is at least
105.0 dB on all 200 samples at -20 and 85 C.

.. image:: sr_integrator_layout.png

Layout
------

The drawn core measures 406.6 um by 559.8 um (0.228 mm2). Its input pair is
common-centroid, Rin and Rdac are interleaved series units with end dummies,
Cint is a 4 by 4 checkerboard in a ring of dummies under a grounded met5
plate, and the trim DAC's unit sources are point-symmetric about their
reference diodes. The kit's fill-block layers cover it on diffusion, poly and
met1 to met5, except 67 narrow gaps on met4 (1031 um2), where the chip's fill
step must place no met4 fill. It has zero DRC errors in Magic and in the
PDK's KLayout deck, no violation in Magic's antenna check, and its LVS
matches (220 devices, 27 ports).

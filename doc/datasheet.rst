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
The same procedure is run on the behavioural model for every mismatch sample,
and the transistor DC bench confirms the chosen code at 27 C and 1.8 V and at
the four supply and temperature ends.

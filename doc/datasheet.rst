rimcalamp
=========

Current-feedback ADC driver with power-up offset calibration
-------------------------------------------------------------

rimcalamp drives the ADC of an image sensor's column readout. It amplifies
by 4 V/V with at least 50 MHz of closed-loop bandwidth into 2 pF and
10 kOhm, from one 4.5 to 5.5 V supply over -40 to 85 C, in SKY130 with the
5 V g5v0d10v5 devices. At power-up it opens its input and ties the
amplifier's input to the reference, and a successive-approximation search
on the 1.8 V rail sets a sign and 10-bit current trim at the Z node until
the output sits on the reference. The search takes 62 cycles of the 20 MHz
clock after reset release, 3.1 us, and it can be run again at any time
without a power cycle, for instance in a row or frame blanking interval.

Block diagram
-------------

::

            vref                                              vref
             |                                                 |
 inp --[series switch]--+-- Y  input diamond  X --+---[Rg]-----+
                        |                         |
             [shunt switch to vref]             [Rf]
                                                  |
           translinear mirrors copy I(X) into Z   |
                        |                         |
       trim DAC ------- Z -- Cz, output diamond --+-- out --> 2 pF, 10 kOhm
                                                  |
                         comparator (out - vref) -+
                                   |
     level shifters (5 V and 1.8 V) <-> rimcalamp_cal (clk, rst_n,
                               recalibrate, done, code, full_scale)
       bias: beta multiplier with start-up, feeding every analog block,
             and an RC filter ahead of the core's and the DAC's mirrors

The input diamond carries Y to X as two chains of one device type each.
Y goes down an NMOS follower and up two NMOS diodes to the gate of the X
pair's NMOS, and up a PMOS follower and down two PMOS diodes to the gate of
the X pair's PMOS. Every device pairs with one of equal length, current
density and finger width on the other side of its chain, so the untrimmed
offset holds no PMOS less NMOS threshold. It is at most 12 mV (sf_cold)
without mismatch and lies within -10.9 to 25.4 mV over the ``trim`` bench's
mismatch samples with the extracted core.

The X pair's currents are copied into Z by cascoded NMOS and PMOS mirrors,
so that Z integrates the error current at X on its capacitance (a 12 um
MIM and the devices' own), and the output diamond buffers Z to out. The
mirrors' gate lines are decoupled by MOS capacitors, and the output
diamond's sources have a line of their own. Rf is one res_high_po unit of
5.73 by 46.8 um (2.67 kOhm) and Rg three equal units in parallel, so the
ratio is exactly 3 by units. The trim DAC steers a current of either sign
into Z, which moves out by that current times Rf + G rx over the mirror
gain. Its LSB is 0.54 uA at Z, 0.47 mV input-referred at tt, and its full
scale 297 to 710 mV input-referred over the corners and mismatch samples,
half that at gain 8. Nine array followers hold each of its gate lines
after calibration. Nine helpers run at their own node during calibration,
join the line when cal falls, while it recovers from the cells that leave
the dump, and leave over about 0.3 us. The comparator compares out with
vref while the controller searches.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Kind
     - Description
   * - vdda
     - supply
     - 4.5 to 5.5 V analog supply
   * - vccd
     - supply
     - 1.8 V logic rail (1.6 to 1.95 V)
   * - vss
     - ground
     - common ground and substrate
   * - inp
     - analog in
     - signal input, through the series switch to Y
   * - inm
     - analog
     - X node, for test only
   * - out
     - analog out
     - 1 Vpp around vref
   * - vref
     - analog in
     - mid-rail reference, vdda/2; Rg returns here
   * - clk
     - 1.8 V in
     - 20 MHz calibration clock
   * - rst_n
     - 1.8 V in
     - asynchronous reset, active low; calibration starts on its release
   * - recalibrate
     - 1.8 V in
     - a rising edge reruns the search
   * - done
     - 1.8 V out
     - high once the trim code is final
   * - code[10:0]
     - 1.8 V out
     - last final code, sign in bit 10 and magnitude below
   * - full_scale
     - 1.8 V out
     - the last search ended at full scale, so the offset was out of range

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - vdda
     - 4.5
     - 5.0
     - 5.5
     - V
   * - vccd
     - 1.6
     - 1.8
     - 1.95
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - clk frequency
     -
     - 20
     -
     - MHz
   * - Source resistance at inp
     -
     - 1
     -
     - kOhm
   * - Load at out
     -
     - 2 pF and 10 kOhm to vref
     -
     -
   * - Output swing
     -
     - 1
     -
     - Vpp

Electrical characteristics
--------------------------

Minimum and maximum are taken over the six corners (tt, ss_cold, ss_hot,
ff_hot, sf_cold and fs_hot) and, for the extracted rows of the whole
circuit, over the fixed-seed mismatch samples: 8 at the first four corners
and 4 at sf_cold and fs_hot for ``cal``, 8 at every corner for ``trim``
and 16 at every corner for ``gain``. Typical is tt without mismatch, at 5 V
and 27 C, and the extracted trim rows and the gain's spread have no run
without mismatch, so their typical is blank or the mean at tt. The extracted
figures come from ``signoff run signoff/rimcalamp.toml`` of commit 3dcb9dd
on a clean clone, with the CFOA core drawn in Magic and extracted and every
other block a schematic. The schematic figures come from ``signoff sim
signoff/rimcalamp.toml ac bias cal thd trim dac_loops noise model drift
gain --schematic --samples 0`` at the six corners of the same commit,
without mismatch. The model rows come from the model bench in the
extracted run. A signed offset is out against vref divided by 4. The
supply current and the noise are judged at tt only, and their spread over
the corners is given for reading.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Netlist
     - Min
     - Typ
     - Max
     - Limit
     - Unit
   * - Closed-loop gain
     - after calibration
     - extracted
     - 3.913
     - 3.948
     - 3.964
     - 3.92 to 4.08
     - V/V
   * -
     -
     - schematic
     - 3.917
     - 3.948
     - 3.956
     -
     -
   * - Gain, mean less and plus 3 sigma
     - 16 samples a corner, DC
     - extracted
     - 3.904
     - 3.949
     - 3.974
     - inside 3.92 to 4.08
     - V/V
   * - -3 dB bandwidth
     - gain 4, 2 pF and 10 kOhm
     - extracted
     - 66.2
     - 84.8
     - 102.0
     - at least 50
     - MHz
   * -
     -
     - schematic
     - 87.5
     - 115.7
     - 140.7
     -
     -
   * - Gain flatness
     - within 0.1 dB of 100 kHz, up to
     - extracted
     - 5.59
     - 7.31
     - 9.55
     - at least 10
     - MHz
   * -
     -
     - schematic
     - 17.74
     - 27.47
     - 43.50
     -
     -
   * - Peaking
     - above the 100 kHz gain
     - extracted
     - 0.0000
     - 0.0003
     - 0.0003
     -
     - dB
   * -
     -
     - schematic
     - 0.0000
     - 0.0010
     - 0.0010
     -
     -
   * - Loop phase margin
     -
     - extracted
     - 56.8
     - 58.3
     - 60.5
     - at least 50
     - deg
   * -
     -
     - schematic
     - 60.0
     - 61.7
     - 64.0
     -
     -
   * - THD
     - 1 Vpp, 1 MHz, vdda 4.5 V
     - extracted
     - -78.9
     - -77.7
     - -68.7
     - at most -60
     - dBc
   * -
     -
     - schematic
     - -79.9
     - -78.2
     - -68.6
     -
     -
   * - Offset before calibration
     - input-referred
     - extracted
     - -5.29
     - 2.74
     - 18.36
     - reported
     - mV
   * -
     -
     - schematic
     - -0.22
     - 2.74
     - 11.88
     -
     -
   * - Offset after calibration
     - input-referred
     - extracted
     - -0.26
     - 0.21
     - 0.34
     - within 2
     - mV
   * -
     -
     - schematic
     - -0.11
     - 0.20
     - 0.20
     -
     -
   * - Offset drift
     - code held, 5 K either side
     - extracted
     - -110.1
     - -46.2
     - -25.4
     - within 250
     - uV/K
   * -
     -
     - schematic
     - -111.0
     - -46.2
     - -23.3
     -
     -
   * - Offset supply sensitivity
     - code held, vdda 4.5 to 5.5 V
     - extracted
     - -6.76
     - -5.28
     - -4.04
     - reported
     - mV/V
   * -
     -
     - schematic
     - -6.76
     - -5.28
     - -4.00
     -
     -
   * - Calibration time
     - reset release to done
     - extracted
     - 62
     - 62
     - 62
     - at most 64
     - cycles
   * -
     -
     - schematic
     - 62
     - 62
     - 62
     -
     -
   * - Drift of out after calibration
     - idle window, 0.35 us
     - extracted
     - 25.5
     - 119.2
     - 342.1
     - at most 400
     - uV
   * -
     -
     - schematic
     - 1.3
     - 27.9
     - 128.7
     -
     -
   * - Step settling to 0.1%
     - 0.4 V step at out
     - extracted
     - 52.7
     - 59.7
     - 72.5
     - reported
     - ns
   * -
     -
     - schematic
     - 24.6
     - 29.2
     - 46.6
     -
     -
   * - Step settling to 0.01%
     - 0.4 V step at out
     - extracted
     - 175.0
     - 235.7
     - 271.1
     - reported
     - ns
   * -
     -
     - schematic
     - 95.4
     - 148.9
     - 158.4
     -
     -
   * - Trim range beyond the untrimmed offset
     - input-referred
     - extracted
     - 220.7
     -
     - 407.6
     - at least 0
     - mV
   * -
     -
     - schematic
     - 221.3
     - 321.6
     - 402.7
     -
     -
   * - Trim LSB
     - input-referred
     - extracted
     - 0.290
     -
     - 0.694
     -
     - mV
   * -
     -
     - schematic
     - 0.305
     - 0.468
     - 0.687
     -
     -
   * - Analog supply current
     - after calibration
     - extracted
     - 1.25
     - 2.36
     - 4.15
     - at most 3 at tt
     - mA
   * -
     -
     - schematic
     - 1.35
     - 2.36
     - 4.01
     -
     -
   * - Analog supply current, tt
     - 8 mismatch samples and nominal
     - extracted
     - 2.26
     - 2.36
     - 2.48
     - at most 3
     - mA
   * - Input-referred noise
     - 1 MHz, from .noise
     - extracted
     -
     - 41.3
     -
     - at most 10 at tt (stretch)
     - nV/rtHz
   * -
     -
     - schematic
     - 36.9
     - 41.3
     - 47.4
     -
     -
   * - Bias settling
     - to 5%, after a 1 us ramp
     - extracted
     - 0.26
     - 0.65
     - 1.35
     - at most 2
     - us
   * -
     -
     - schematic
     - 0.26
     - 0.64
     - 1.32
     -
     -
   * - Model bandwidth
     - from the block runs
     - model
     - 66.7
     - 86.2
     - 105.3
     - at least 50
     - MHz
   * - Model bandwidth error
     - against the transistors
     - model
     - 0.43
     - 1.47
     - 3.06
     - at most 10
     - %

Four rows are missed. They stand in the pending list with their attempts
in the document Design failures.

- Gain flatness. With the extracted core the gain stays within 0.1 dB of
  its 100 kHz value only up to 5.59 MHz (ss_cold) to 9.55 MHz (ff_hot),
  against the project's 10 MHz, while the schematic holds it to 17.7 MHz
  or more. The extracted core loses gain in its X-to-Z current path below
  2 MHz, and the cause is not found yet (section Gain droop on the
  extracted core).
- Gain at the skewed corners. The extracted fs_hot samples read 3.913 to
  3.921, and the schematic 3.917 at fs_hot without mismatch, under the
  specification's 3.92. Rf and Rg hold an exact ratio of 3, and the X pair
  loses 1.5% to channel-length modulation and the loop gain 0.5% (section
  Closed-loop gain under 3.92 at fs_hot).
- Gain spread. Over 16 mismatch samples a corner the gain's sigma is
  0.0054 to 0.0056, and its mean less 3 sigma falls under 3.92 at ss_hot
  (3.917), ff_hot (3.917) and fs_hot (3.904), that is 0.6 to 3.0 sigma
  short. The mean is low for the cause above, and the spread itself is
  small.
- Noise. 41.3 nV/rtHz at 1 MHz at tt against the stretch limit of 10,
  98% of it from the core's own devices (see the document Noise). The
  stretch row gates nothing.

Every other row is met at every corner and sample. THD is -68.7 dBc at
ff_hot at worst, 8.7 dB inside its limit. The calibrated offset stays
within 0.35 mV of zero at every corner and sample, so the stretch limit of
1 mV is met as well. The supply current at tt reads 2.36 mA without
mismatch and 2.26 to 2.48 mA over its 8 samples, against 3 mA. It reaches
4.15 mA at ff_hot, where the specification does not bound it. The
bandwidth keeps 66.2 MHz at ss_hot. On the schematic gain 8 keeps 0.72 to
0.74 of gain 4's bandwidth (see the document Crossings, section Gain 8 on
the schematic), so with the extracted core gain 8 would reach about 49 MHz
at ss_hot, under 50 MHz. That is an estimate, not a run.

Offset drift and recalibration
------------------------------

The trim is found once and then held, so the offset moves as the die warms
and as the supply moves. The ``drift`` bench finds the trim code by its DC
search at the corner's temperature, holds it, and reads the offset 5 K
above and below that temperature, and at 4.5 and 5.5 V with vref and the
input at mid-rail.

.. list-table::
   :header-rows: 1

   * - Corner
     - Drift, extracted (uV/K)
     - Drift, schematic (uV/K)
     - Supply, extracted (mV/V)
     - Supply, schematic (mV/V)
     - Offset at 4.5 V, extracted (mV)
     - Offset at 5.5 V, extracted (mV)
   * - tt
     - -46.2
     - -46.2
     - -5.28
     - -5.28
     - 2.82
     - -2.46
   * - ss_cold
     - -25.4
     - -23.3
     - -4.04
     - -4.00
     - -0.11
     - -4.15
   * - ss_hot
     - -42.7
     - -42.7
     - -5.54
     - -5.53
     - 0.18
     - -5.35
   * - ff_hot
     - -41.6
     - -41.3
     - -6.76
     - -6.76
     - 6.69
     - -0.07
   * - sf_cold
     - -110.1
     - -111.0
     - -5.15
     - -5.18
     - 0.09
     - -5.06
   * - fs_hot
     - -28.4
     - -28.6
     - -6.35
     - -6.34
     - -0.21
     - -6.56

Signs are those of the offset's change per kelvin of warming and per volt
of supply. Each corner is calibrated at its own supply (5 V at tt, 4.5 V
at ss_cold, ss_hot, sf_cold and fs_hot, 5.5 V at ff_hot), so one of the
last two columns is its calibrated offset and the other the offset after
the supply has crossed the whole range. The extracted core and the
schematic agree within 2.1 uV/K and 0.04 mV/V.

With the extracted core the offset moves by at most 110.1 uV/K (sf_cold)
and 46.2 uV/K at tt, against the project's 250 uV/K. The drift alone
therefore uses the 2 mV limit after 2 mV / 110 uV/K, about 18 K of warming
at sf_cold, and 43 K at tt. The supply moves the offset by 4.0 to 6.8 mV/V
(5.3 at tt), so a supply change of 0.30 V at ff_hot, and 0.38 V at tt,
uses the same 2 mV. A supply that crosses the whole range after
calibration leaves the offset past 2 mV at every corner, up to 6.69 mV at
ff_hot. The calibrated residual, at most 0.35 mV over the corners and
samples, leaves 1.65 mV of the limit, that is about 15 K of warming or
0.24 V of supply at the worst corners.

The search takes 62 cycles, 3.1 us at 20 MHz, from reset release and 63
cycles from a rising edge on recalibrate, short enough for a row or frame
blanking interval. A recalibration whenever the die may have warmed by
about 15 K or the supply moved by about 0.25 V since the last search keeps
the offset within 2 mV. The simplest rule is to raise recalibrate in every
frame blanking interval. done is low and out follows the trial codes during
the search, so the ADC must ignore out until done rises.

Settling and flatness
---------------------

The ``cal`` bench steps the input by 100 mV after calibration, 0.4 V at
out, and prints the time from the input's step until out stays within 0.1%
and 0.01% of its final level. With the extracted core out settles to 0.1%
in 52.7 to 72.5 ns and to 0.01% in 175 to 271 ns over the corners and
samples (59.7 and 235.7 ns at tt). The schematic settles in 24.6 to 46.6
and 95.4 to 158.4 ns. No corner peaks. The largest rise above the 100 kHz
gain is 0.0003 dB with the extracted core and 0.0010 dB on the schematic.


Calibration sequence
--------------------

.. list-table::
   :header-rows: 1

   * - Step
     - Clock cycles
     - What happens
   * - Reset
     - asynchronous
     - rst_n low clears the search at once. cal is high, so the shunt switch
       ties Y to vref, the series switch is open, the comparator is powered,
       the bias filter is bypassed and the trim is zero.
   * - Release
     - 2
     - rst_n rises and passes through a two-flop synchroniser.
   * - Wait
     - 8
     - the DAC's reference and the comparator settle
   * - Sign
     - 4
     - one decision at code zero gives the sign
   * - Magnitude, bits 9 to 2
     - 32
     - eight decisions of four clocks (set, settle, strobe, capture), MSB
       first, each bit kept while out stays on the sign's side of vref
   * - Magnitude, bits 1 and 0
     - 16
     - two decisions of eight clocks, each the majority of three strobes,
       the second and third two clocks after the one before
   * - Done
     -
     - done rises, cal falls, the shunt switch opens, the series switch
       closes, the comparator powers down, the bias filter's bypass opens
       and a half-LSB source in the direction of the sign centres the
       residual. code and full_scale take the result.

Reset release to done takes 62 cycles, 3.1 us at 20 MHz, against the
specification's 64. A rising edge on recalibrate, synchronised like rst_n,
restarts the sequence from the wait and ends in 63 cycles, also in the
middle of a search. Through a recalibration done is low, out follows the
trial codes and code and full_scale keep the last result until the new one
is final.

The last two bits are where the comparator's noise decides most often, as
out then sits within a few LSB of vref. Their majority of three strobes
cuts the chance of a wrong decision there at the cost of 8 cycles. The
model's search takes the same majority (see Calibration of 10,000 offsets
below).

Bias and start-up
-----------------

The beta multiplier's output reaches the core's 20 uA line and the DAC's
reference through an RC filter of 2 MOhm (ten res_high_po units of 200
kOhm) and 5.4 pF (three 30 um MIM squares), a corner near 15 kHz, driven by
a diode of its own so that the capacitor does not load the beta
multiplier's loop at start-up. The resistor carries no DC current, so the
mirrors copy exactly. A transmission gate bypasses the resistor while
``calh`` is high, through reset and calibration, so that the search sees
the final currents. Its PMOS half cancels the NMOS half's gate charge when
calibration ends. The comparator's mirror stays on the unfiltered line, as
the comparator is off in use. The filter takes the bias block's share of the
noise at 1 MHz from 76% to under 1% (see the document Noise).

After a 1 us supply ramp the bias current is within 5% of its final value
0.26 to 1.35 us after the ramp's end and within 0.5% 0.38 to 1.92 us after
it, the longest at ss_cold, against 2 us for 5%. These figures need vccd
up and rst_n low by the end of the vdda ramp, so that ``calh`` is high.
With vccd later than vdda nothing holds ``calh`` high, so the core's and
the DAC's bias currents can follow the filter's time constant of about
11 us until vccd arrives. The benches release rst_n 3 us after the ramp's
end. A slow ramp of 100 us ends settled at every corner.

Application circuit
-------------------

::

            column signal, 1 kOhm          ADC input
                  |                           ^
                  +---- inp      out ---------+--- 2 pF to vss
                                              +--- 10 kOhm to vref
   vdda/2 reference, low impedance ---- vref
   4.5 to 5.5 V ----------------------- vdda
   1.8 V logic rail ------------------- vccd
   20 MHz clock, reset after settling - clk, rst_n
   rising edge in frame blanking ------ recalibrate

Drive vref from a low-impedance mid-rail source, since Rg and the load
return to it. The input need not sit at vref during calibration, because
the series switch opens. out leaves vref by the trial codes during the
search, so the ADC should ignore it until done rises.

Typical curves
--------------

The curves are drawn by ``make datasheet-plots`` (``scripts/datasheet_plots.py``)
from the run folder of the extracted run above, and each names that run.

.. image:: datasheet/closed_loop.png

The closed-loop response at each corner, from the ``ac`` bench after its DC
trim search. It falls 3 dB at 66.2 MHz at ss_hot and 102.0 MHz at ff_hot,
and it never rises more than 0.0003 dB above its 100 kHz value. It droops
0.1 dB by 5.6 MHz (ss_cold) to 9.5 MHz (ff_hot), under the project's 10
MHz (see the missed rows above).

.. image:: datasheet/loop_gain.png

Loop gain and phase from the Tian probe between the output diamond and the
feedback network. The loop crosses over at 42.6 to 62.3 MHz with 56.8 to
60.5 degrees of margin. The model places the output pole at 188 to 252 MHz
and the Z mirrors' pole at 248 to 309 MHz.

.. image:: datasheet/thd_spectrum.png

The output spectrum at ff_hot and 4.5 V, the worst corner, at 1.04 Vpp and
1 MHz after a calibration, -68.7 dBc. HD2 (-70.1 dBc) dominates HD3 (-74.1
dBc).

.. image:: datasheet/calibration.png

The calibration at tt without mismatch. out swings to its negative limit
and back while the supply ramps, then sits 11 mV above vref in reset with
the trim at zero, and follows the trial codes from 4.7 us. The dotted line
is done. The search ends on code +5. Once the series switch closes, out
follows the input, which the bench holds away from vref until 7.25 us, so
out sits at its negative limit until then. The bench steps the input by
100 mV at 7.95 us.

.. image:: datasheet/offset.png

The input-referred offset of every mismatch sample of the ``cal`` bench,
before and after calibration. The untrimmed offsets lie within -5.3 to
18.4 mV, and the residuals within 0.35 mV of zero in both signs.

.. image:: datasheet/noise.png

The input-referred noise density at tt from ``.noise`` on the calibrated
circuit in normal mode. It falls from 78.0 nV/rtHz at 100 kHz to 41.3 at
1 MHz and about 20 from 30 to 100 MHz. The core's own current sources set
it, above all the nb line of the chains' sinks and the NMOS Z mirror's
flicker noise (see the document Noise).

Model
-----

``model/rimcalamp_model.py`` holds the error and noise model. The ``model``
bench runs short decks of the blocks at each corner, with the same netlist
as the other benches. The whole top, trimmed by its DC search, gives only
the levels, the trim code and the transistors' figures. The loop's
responses come from the core alone (``model/decks/loop.sp``), with its
neighbours lumped from their own block runs: Y's source and the series
switch, Rf and Rg from the passives' run, and the DAC's trimmed current and
admittance at Z from the DAC's run. From these the bench reads the input
diamond's gain and its resistance rx at X, the Z mirrors' current gain, the
output diamond's gain, the Z node's impedance, the DAC's currents bit by
bit and the comparator's offset and noise. The closed loop is G alpha over
1 + (Rf + G rx)/(k beta Zt), evaluated over frequency from those responses,
and its -3 dB point is compared with the ``ac`` bench's circuit simulated
in the same run. The offset before calibration is the diamond's offset at
an open X times G plus the current into a held Z times (Rf + G rx)/k. The
offset after calibration plays the controller's search on that offset and
the DAC's measured steps, and its bound adds half a step of the worst DNL,
the comparator's offset and three sigma of its noise. The noise sums each
block's part of ``.noise`` as referred to out, with the resistors' and the
switch's thermal noise, over the closed-loop gain at 1 MHz. The figures
below come from the extracted run above.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bandwidth, model (MHz)
     - Transistors (MHz)
     - Error (%)
     - Offset before, model (mV)
     - Transistors (mV)
     - Offset after, model (mV)
     - Transistors (mV)
     - Bound after, model (mV)
     - Noise, model (nV/rtHz)
     - Transistors (nV/rtHz)
   * - tt
     - 86.2
     - 84.9
     - 1.47
     - 2.75
     - 2.74
     - 0.20
     - 0.20
     - 0.31
     - 41.3
     - 41.3
   * - ss_cold
     - 71.7
     - 71.4
     - 0.43
     - 4.26
     - 4.25
     - -0.11
     - -0.11
     - 0.24
     - 37.3
     - 37.4
   * - ss_hot
     - 66.7
     - 66.3
     - 0.53
     - 1.49
     - 1.49
     - 0.18
     - 0.18
     - 0.38
     - 47.4
     - 47.3
   * - ff_hot
     - 105.3
     - 102.2
     - 3.06
     - -0.41
     - -0.41
     - -0.07
     - -0.07
     - 0.39
     - 43.6
     - 43.5
   * - sf_cold
     - 86.9
     - 85.7
     - 1.45
     - 11.98
     - 11.96
     - 0.09
     - 0.09
     - 0.21
     - 36.8
     - 36.9
   * - fs_hot
     - 81.2
     - 80.1
     - 1.39
     - 1.81
     - 1.80
     - -0.21
     - -0.21
     - 0.43
     - 45.5
     - 45.4

Only the bandwidth error is a limit of the specification, at most 10% at
every corner, and the project holds the model's own bandwidth to at least
50 MHz. The model reads the bandwidth 0.4 to 3.1% high, most at ff_hot,
and the offsets before and after calibration within 0.03 mV of the
transistors at every corner, with the same trim code. The transistors'
calibrated offset stays within the model's bound at every corner. The
noise agrees within 0.1 nV/rtHz. The model places the output pole at 188
to 252 MHz and the Z mirrors' pole at 248 to 309 MHz.

Calibration of 10,000 offsets
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make calibration`` runs the model bench at the six corners of commit
42f1ee6, whose circuits are those of this tree, with the extracted core,
and passes 10,000 untrimmed offsets a corner through the controller's
search on the model, with the comparator's offset and a seeded draw of its
noise at every strobe and the majority of three on the last two bits. The
offsets spread evenly over the DAC's full scale and a fifth beyond it. That
full scale is 312 to 705 mV input-referred, far past the few mV that the
transistors meet, so most offsets exercise only the search and the DAC's
steps. The trim_range row holds the transistors to the offsets they meet.

.. list-table::
   :header-rows: 1

   * - Corner
     - Full scale (mV)
     - Worst residual (mV)
     - Over 1 mV
     - Over 2 mV
     - Sign 0 mean and sigma (mV)
     - Sign 1 mean and sigma (mV)
     - Full scale inside the range
   * - tt
     - 480
     - 0.33
     - 0
     - 0
     - -0.011, 0.136
     - +0.012, 0.137
     - 0
   * - ss_cold
     - 311
     - 0.28
     - 0
     - 0
     - -0.006, 0.089
     - +0.017, 0.090
     - 0
   * - ss_hot
     - 547
     - 0.42
     - 0
     - 0
     - -0.013, 0.155
     - +0.018, 0.154
     - 0
   * - ff_hot
     - 705
     - 0.39
     - 0
     - 0
     - -0.011, 0.199
     - +0.008, 0.197
     - 0
   * - sf_cold
     - 324
     - 0.19
     - 0
     - 0
     - -0.000, 0.093
     - +0.003, 0.092
     - 0
   * - fs_hot
     - 610
     - 0.51
     - 0
     - 0
     - -0.016, 0.173
     - +0.024, 0.176
     - 0

No offset within the range ends over 1 mV or at full scale. The worst
residual is 0.51 mV at fs_hot, whose LSB is 0.60 mV. Offsets past full
scale (1585 to 1610 of each corner's 10,000) end at code 1023, which the
controller reports on full_scale, as the logic bench checks.

.. image:: datasheet/model_calibration.png

THD against swing
~~~~~~~~~~~~~~~~~

``make distortion`` sweeps the trimmed top slowly at 4.5 V at each corner,
fits out, X and Z to polynomials, and splits the static nonlinearity into
the input diamond's transfer, which is outside the loop, the current the Z
node needs, and the output diamond, whose harmonics the loop gain at 2 and
3 MHz divides. The transistors' column is the ``thd`` bench at 1 Vpp in the
same record. Both ran on commit 42f1ee6, with the extracted core.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model, 1 Vpp (dBc)
     - Input diamond (dBc)
     - Z current (dBc)
     - Output diamond (dBc)
     - Transistors, 1 Vpp (dBc)
   * - tt
     - -80.8
     - -91.2
     - -83.3
     - -97.9
     - -77.7
   * - ss_cold
     - not run
     -
     -
     -
     - -78.9
   * - ss_hot
     - -78.8
     - -90.8
     - -79.8
     - -113.9
     - -75.8
   * - ff_hot
     - -72.2
     - -84.1
     - -72.6
     - -96.3
     - -68.7
   * - sf_cold
     - not run
     -
     -
     -
     - -78.9
   * - fs_hot
     - -79.3
     - -80.7
     - -74.7
     - -92.1
     - -71.3

At the cold corners the record's slow sweep (``model_transfer.sp``) ran
over its 20 minutes and was stopped, so the model has no figure there. The
transistors read -78.9 dBc at both. With the second core the input
diamond's own transfer is no longer the largest part at any corner. The
current that the Z node needs sets the model's THD, -72.6 dBc of the -72.2
at ff_hot. The model reads 3.0 to 3.5 dB better than the transistors at
tt, ss_hot and ff_hot, and 8.0 dB better at fs_hot, so the static sweep
accounts for only part of the distortion at 1 MHz. Below 1.6 Vpp the model keeps every corner it
ran under -60 dBc.

.. image:: datasheet/model_distortion.png

Calibration logic
-----------------

rimcalamp_cal is synthesisable SystemVerilog on the 1.8 V rail. Its 47
flip-flops drive every output directly. The ``logic`` bench closes the loop
around a behavioural model of the analog side in Icarus (offset, LSB,
comparator offset and seeded noise, the DAC's sign convention and its
half-LSB source), and the ``flow`` bench runs the kit's stock OpenROAD flow
on sky130hd with ``flow/flow.sh``. Both run in the extracted run above.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
     - Limit
   * - Failed cases of the self-checking bench
     - 0 of 4437
     - 0
   * - Outputs unknown after reset, 362 samples of 26 output bits
     - 0
     - 0
   * - Worst setup slack, ss_n40C_1v60 and ff_n40C_1v95, 5% derate
     - 35.82 ns
     - at least 0
   * - Worst hold slack, same corners
     - 0.116 ns
     - at least 0
   * - Detailed-routing, antenna and DRC violations
     - 0
     - 0
   * - Cells after synthesis
     - 242
     -
   * - Design area and die
     - 2928 um2 in 95.75 by 95.75 um
     -

The bench's cases cover every magnitude at k + 0.05 and k + 0.95 LSB in
both signs, zero, full scale and beyond it, noisy comparators, resets in
the middle of a search and recalibrations as levels and pulses, also in the
middle of a search. It checks the final code against a reference model,
the cycle count against 64 and against the exact 62 from reset release and
63 from a recalibrate edge, the full-scale flag, done, cal and the held
result. For the averaged decisions, 256 offsets sit one noise sigma (a fifth
of an LSB) from a threshold of bit 1 or bit 0. One strobe would err on
about 16% of them and the majority of three on about 7%, and the bench
fails above 28 wrong codes. The extracted run's bench read 16 of 256.

The routed controller, from ``make flow-png``:

.. image:: datasheet/controller_layout.png

Layout
------

The CFOA core is drawn in Magic by ``layout/rimcalamp_cfoa.tcl`` from the
kit's device generators. The Z mirror pairs are in common centroid, each
current-source group of one gate line, length and well takes a pair of rows
in common centroid, and each matched pair of a chain (xmn1d2 with xmn2,
xmp1d2 with xmp2) sits in wells of common centroid, as a device whose body
is tied to its source needs a well of its own. Its
configuration of kind analog, ``signoff/rimcalamp_cfoa.toml``, checks DRC,
LVS and extraction and holds the core alone to the bandwidth at every
corner. The other analog blocks are schematics with estimated wire loads.

.. image:: rimcalamp_cfoa_layout.png


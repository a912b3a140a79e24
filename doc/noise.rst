Noise
=====

The input-referred noise at 1 MHz is 33.7 nV/rtHz at tt on the schematic,
down from 66.0 nV/rtHz before the bias lines were filtered. The
specification's stretch limit is 10 nV/rtHz. Nearly all that is left comes
from the core's own current sources, most of it the flicker noise of the
NMOS Z mirror.

Every figure here comes from the ``noise`` bench at tt on the schematic,
with the old core of this tree (its follower gain of about 0.98 gives an
out-to-input gain of 3.93). The bench finds the trim code by its DC search,
puts the circuit in normal mode and runs ``.noise`` at 1 MHz. ngspice
writes each device's part (channel thermal ``id``, flicker ``1overf``, and
each poly resistor's body and head) to ``noise_parts.txt``. The figures
below are those parts divided by the out-to-input gain. The run is::

    signoff sim signoff/rimcalamp.toml noise --corner tt --schematic --samples 0 -j 1

on commit f549e6c. The figure before the filter is the same command on
commit c06d5ab.

The bias filter
---------------

The beta multiplier's noise reached the input through the core's 20 uA
line and the DAC's reference line in roughly equal parts. It is now
filtered ahead of the two output mirrors. A diode of its own (xmn5, fed by
xmp4 at the density and drain voltage of the beta multiplier's own branch)
drives the filter, so that the capacitor does not load the beta
multiplier's loop at start-up. The filter is 2 MOhm of res_high_po (ten
200 kOhm units, 0.35 um wide) and 5.4 pF of MIM (three 30 um squares), a
corner near 15 kHz. The resistor carries no DC current, so the mirrors copy
exactly as before. The bench bias reads the same 20.52 uA at tt with and
without the filter.

A transmission gate bypasses the resistor while ``calh`` is high, from
power-up until calibration is done, so that the search sees the final
currents. The ``bias`` bench, with ``calh`` held high as the controller's
reset holds it, reads at most 0.81 us from the end of a 1 us ramp to 5% of
the final current (ss_cold, against at most 2 us), and at most 1.95 us to
0.5%. Both halves of the gate are off in use, where ``.noise`` reads them.
The PMOS half is sized so that its gate charge cancels that of the NMOS half
when ``calh`` falls. In ngspice runs of the bias deck by hand, outside
signoff, with ``calh`` stepped low at 4 us, the NMOS alone left the filtered
line 0.29 mV low at tt. With the gate it moved by 8 uV at tt and at most
22 uV over the corners (0.012% of the bias current, at sf_cold), and the
filter then removes that step with its 11 us time constant. The ``cal``
run at tt reads 3.3 uV of drift across its idle window.

.. list-table:: Bias filter
   :header-rows: 1

   * - Part
     - Size
     - Reason
   * - xmp4, xmn5
     - 28/7 and 12/4, two fingers each, 20 uA
     - the filter's own diode
   * - xrf1 to xrf10
     - res_high_po 0.35 by 204.6 um, 200 kOhm each
     - 2 MOhm in all
   * - xcf1 to xcf3
     - MIM 30 by 30 um, 1.8 pF each
     - 5.4 pF in all
   * - xmbn
     - NMOS 0.42/0.5, gate on ``calh``
     - bypass while calibrating
   * - xmbp
     - PMOS 1.3/0.5, gate on ``calh_b``
     - cancels the NMOS's charge at the end of calibration

The filter costs the 20 uA of its diode. The comparator's mirror stays on
the unfiltered line, as the comparator is off in use.

Contributors at 1 MHz
---------------------

.. list-table:: Input-referred noise at 1 MHz, tt, schematic (nV/rtHz)
   :header-rows: 1

   * - Device
     - Block and role
     - Share of the power
     - Total
     - Thermal
     - Flicker
   * - xmn3
     - core, NMOS Z mirror
     - 26.4%
     - 17.3
     - 7.6
     - 15.6
   * - xmn4
     - core, NMOS Z mirror
     - 24.3%
     - 16.6
     - 7.7
     - 14.7
   * - xmnb
     - core, NMOS reference diode of the follower sink
     - 11.5%
     - 11.4
     - 10.5
     - 4.6
   * - xmpr
     - core, PMOS copy into xmnb
     - 4.1%
     - 6.9
     - 6.3
     - 2.7
   * - xmn1
     - core, input diamond's NMOS follower
     - 4.1%
     - 6.8
     - 4.1
     - 5.4
   * - xmp4
     - core, PMOS Z mirror
     - 3.7%
     - 6.5
     - 5.3
     - 3.7
   * - xmp3
     - core, PMOS Z mirror
     - 3.5%
     - 6.3
     - 5.0
     - 3.7
   * - xmo2
     - bias, DAC output mirror
     - 3.2%
     - 6.1
     - 5.5
     - 2.6
   * - xmo1
     - bias, core output mirror
     - 2.8%
     - 5.6
     - 5.1
     - 2.5
   * - xmn1s
     - core, NMOS follower's sink
     - 2.4%
     - 5.2
     - 4.7
     - 2.1
   * - xmncs
     - core, cascode reference sink
     - 1.7%
     - 4.3
     - 3.7
     - 2.3
   * - xmnd
     - core, NMOS diode of the sinks' line
     - 1.6%
     - 4.2
     - 3.7
     - 2.1
   * - xmpb
     - core, PMOS diode of the 20 uA line
     - 1.1%
     - 3.6
     - 3.3
     - 1.3

By block, the core holds 86% of the power (31.2 nV/rtHz), the DAC 6.5%
(8.6), the bias 6.3% (8.5), the feedback network 1.0% (3.4) and the series
switch 0.2% (1.5). Channel thermal noise makes 46% of the power, flicker
noise 52% and the poly resistors 1.3%.

Before the filter the bias block held 76% of 66.0 nV/rtHz. The beta
multiplier's NMOS unit xmn1 alone gave 41.0 nV/rtHz (37.0 thermal, 17.8
flicker), its resistor 23.4, its PMOS mirror 18.6 and 18.5 and its K = 4
device 18.0. After the filter each of these is under 0.4 nV/rtHz. The
filter's own ten resistors give 1.7 nV/rtHz together (0.25% of the power),
so the poly resistor's noise is read and is small. The kit's res_high_po
does make thermal noise in these runs: each unit's body has its own line in
``noise_parts.txt``, and before the filter the beta multiplier's resistor
held 12.6% of the power. What the bias still adds comes from its two output
mirrors, whose own channel noise is downstream of the filter.

Over frequency the density reads 74.5 nV/rtHz at 100 kHz, 33.7 at 1 MHz,
24.3 at 5 MHz, 22.2 at 10 MHz and 20.1 at 20 MHz, so the white floor is
about 20 nV/rtHz and flicker noise still lifts the 1 MHz figure by about
two thirds.

What the stretch limit would cost
---------------------------------

The remaining noise is set by the core's current sources, so these are
estimates from the figures above, not runs.

- Flicker at 1 MHz. The NMOS Z mirror gives 21.4 nV/rtHz of flicker noise
  (xmn3 and xmn4 together). To bring it under 5 nV/rtHz its gate area must
  grow about 18 times at the same current density. Its devices then add
  their gate and drain capacitance to Z, and the bandwidth falls as the Z
  capacitance (0.58 pF at tt) grows. The mirror is at 1 um already because
  its own pole left 51 degrees of phase margin at ff_hot at 2 um. The same
  holds, less sharply, for the follower sink's reference and the input
  diamond.
- The white floor. At a fixed bandwidth, scaling every current and width of
  the core by N, Rf and Rg by 1/N and the Z capacitance by N lowers every
  noise voltage by the square root of N. A floor of 20 nV/rtHz needs N of
  about 4 for 10 nV/rtHz with no flicker noise left, and about 11 for the
  whole 33.7. That is 7.6 to 22 mA of core current against the
  specification's 3 mA for the whole circuit.
- At the core's present current the Z currents' noise is referred to the
  input through about (Rf + 4 rx)/4, 834 Ohm at tt. A smaller Rf lowers
  that, but raises the trim current for the same offset by the same factor
  and the output's load, and rx (167 Ohm) is left as a floor.

So the stretch limit is out of reach within the specification's supply
current. The next steps that do not cost current are the NMOS Z mirror's
flicker noise (longer devices, at some Z capacitance) and the bias's output
mirrors at a lower gm for the same current (6% of the power).

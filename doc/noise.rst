Noise
=====

The input-referred noise at 1 MHz is 41.3 nV/rtHz at tt, both with the
extracted core and on the schematic, against the specification's stretch
limit of 10 nV/rtHz. The bias block, which held 76% of 66.0 nV/rtHz before
its output was filtered, now holds under 1%. Nearly all that is left comes
from the core's own devices, above all the reference line nb of the input
chains' sinks and the NMOS Z mirror's flicker noise. This is the stretch
row's fourth attempt, and the row stays missed.

The figures come from the ``noise`` bench at tt. It finds the trim code by
its DC search, puts the circuit in normal mode and runs ``.noise`` at 1 MHz.
ngspice writes each device's part (channel thermal ``id``, flicker
``1overf``, and each poly resistor's body and head) to ``noise_parts.txt``.
The figures below are those parts divided by the out-to-input gain, 3.947 in
both runs. The extracted figures come from ``signoff run
signoff/rimcalamp.toml`` of commit 3dcb9dd, and the schematic figures from
``signoff sim signoff/rimcalamp.toml noise --schematic --samples 0`` at the
six corners of the same commit. The extraction splits each core device into
its fingers, and its parts are summed here over the fingers of each device
of the schematic. The figure before the filter is the noise bench on commit
c06d5ab, with the old core.

The bias filter
---------------

The beta multiplier's noise reached the input through the core's 20 uA
line and the DAC's reference line. Both are now filtered ahead of their
output mirrors. A diode of its own (xmn5, fed by xmp4 at the density and
drain voltage of the beta multiplier's own branch) drives the filter, so
that the capacitor does not load the beta multiplier's loop at start-up.
The filter is 2 MOhm of res_high_po (ten 200 kOhm units, 0.35 um wide) and
5.4 pF of MIM (three 30 um squares), a corner near 15 kHz. The resistor
carries no DC current, so the mirrors copy exactly as before.

A transmission gate bypasses the resistor while ``calh`` is high, from
power-up until calibration is done, so that the search sees the final
currents. Both halves of the gate are off in use, where ``.noise`` reads
them. The PMOS half is sized so that its gate charge cancels that of the
NMOS half when ``calh`` falls. In ngspice runs of the bias deck by hand,
outside signoff, with ``calh`` stepped low at 4 us, the NMOS alone left the
filtered line 0.29 mV low at tt. With the gate it moved by 8 uV at tt and at
most 22 uV over the corners, and the filter then removes that step with its
11 us time constant.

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

At tt the whole bias block now gives 3.4 nV/rtHz on the schematic and 4.0
with the extracted core, 0.7% and 0.9% of the power, nearly all of it from
the core's output mirror xmo1, whose own channel noise is downstream of the
filter. The beta multiplier's devices and its resistor give at most 0.12
nV/rtHz each, against 41.0 nV/rtHz from its NMOS unit alone before the
filter. The filter's ten resistors give 0.5 nV/rtHz together. The DAC's
output mirror xmo2 gives 0.2 nV/rtHz, as the trim code is small.

Contributors at 1 MHz
---------------------

.. list-table:: Input-referred noise at 1 MHz, tt (nV/rtHz)
   :header-rows: 1

   * - Device
     - Role in the core
     - Share, extracted
     - Total, extracted
     - Thermal, extracted
     - Flicker, extracted
     - Total, schematic
   * - xmnb
     - NMOS diode of the nb line
     - 32.1%
     - 23.4
     - 21.4
     - 9.5
     - 23.5
   * - xmn4
     - NMOS Z mirror, output
     - 12.9%
     - 14.8
     - 7.0
     - 13.1
     - 14.8
   * - xmn3
     - NMOS Z mirror, input
     - 12.8%
     - 14.8
     - 6.9
     - 13.0
     - 14.8
   * - xmpr
     - PMOS copy of ibias into xmnb
     - 11.6%
     - 14.1
     - 13.9
     - 2.5
     - 14.2
   * - xmp1k
     - PMOS chain's sink, on nb
     - 6.3%
     - 10.4
     - 9.9
     - 3.3
     - 10.4
   * - xmn1d2
     - NMOS chain's upper diode
     - 6.3%
     - 10.3
     - 3.8
     - 9.6
     - 10.3
   * - xmntr
     - NMOS diode of the cascode line nt
     - 3.9%
     - 8.2
     - 2.3
     - 7.9
     - 8.1
   * - xmp4
     - PMOS Z mirror, output
     - 2.1%
     - 5.9
     - 4.9
     - 3.3
     - 5.9
   * - xmp3
     - PMOS Z mirror, input
     - 2.1%
     - 5.9
     - 4.9
     - 3.3
     - 5.9
   * - xmn1t
     - NMOS chain's source, on ibias
     - 2.0%
     - 5.9
     - 5.8
     - 0.9
     - 5.9
   * - xmn1
     - NMOS chain's follower
     - 0.8%
     - 3.8
     - 3.1
     - 2.2
     - 3.8
   * - xmn1d1
     - NMOS chain's lower diode
     - 0.8%
     - 3.7
     - 3.1
     - 2.1
     - 3.7
   * - xmp1d2
     - PMOS chain's lower diode
     - 0.8%
     - 3.6
     - 3.0
     - 2.1
     - 3.6
   * - xmn1s
     - NMOS chain's sink, on nb
     - 0.7%
     - 3.5
     - 3.3
     - 1.1
     - 3.5
   * - xmn2
     - X pair, NMOS
     - 0.6%
     - 3.3
     - 1.2
     - 3.1
     - 3.3

By block, with the extracted core, the core holds 98.2% of the power (40.9
nV/rtHz), the bias 0.9% (4.0), the feedback network 0.7% (3.4), the series
switch 0.1% (1.5) and the DAC under 0.1% (0.6). The schematic run gives the
same to within 0.3% of the power. Channel thermal noise makes 61% of the
power, flicker noise 38% and the poly resistors 0.7%.

The nb line is the largest part, 27.3 nV/rtHz from xmnb and xmpr together.
It sets the NMOS chain's sink xmn1s, which carries that chain's follower,
and the PMOS chain's sink xmp1k, which carries that chain's diodes. A rise
in the nb current raises the NMOS follower's Vgs and the PMOS diodes' Vsg
together, and both move X down, so the two copies add at X. The ibias line
feeds the two chains' sources xmn1t and xmp1s, which move X up, and also
feeds nb through xmpr, so its own diode xmpb gives only 2.4 nV/rtHz. The
NMOS Z mirror (xmn3 and xmn4) gives 20.9 nV/rtHz, most of it flicker noise,
and the small NMOS diode xmn1d2, drawn at the finger width of the X pair's
NMOS that it matches, 9.6 nV/rtHz of flicker noise.

Over frequency the schematic density reads 78.0 nV/rtHz at 100 kHz, 41.3 at
1 MHz, 32.9 at 5 MHz, 27.1 at 10 MHz, 22.2 at 20 MHz and 19.3 at 50 MHz,
and the extracted one 78.0, 41.3, 32.1, 26.3, 22.0 and 20.1 at the same
frequencies. The white floor is thus about 20 nV/rtHz, half the 1 MHz
figure. The thermal
part alone at 1 MHz, 32.2 nV/rtHz, lies above that floor, so some of the
thermal noise at 1 MHz rolls off before 50 MHz. Over the six corners the
schematic reads 36.9 (sf_cold) to 47.4 nV/rtHz (ss_hot) at 1 MHz.

What the stretch limit would cost
---------------------------------

These are estimates from the figures above, not runs.

- The nb line. Without xmnb's and xmpr's parts the figure would be 31.0
  nV/rtHz. An RC filter on nb, bypassed while ``calh`` is high like the
  bias filter, or xmnb and xmpr at a lower gm for the same current, would
  take most of it, at the cost of the line's settling at reset release and
  of area.
- Flicker noise of the NMOS Z mirror, of xmn1d2 and of xmntr. Without these
  and the nb line the figure would be 21.5 nV/rtHz. The Z mirror's gate
  area would have to grow about 14 times at the same density for its
  flicker part (18.5 nV/rtHz) to fall under 5 nV/rtHz, and its gate and
  drain capacitance add to Z, whose 0.64 pF at tt on the schematic sets the
  bandwidth with Rf.
- The white floor. At a fixed bandwidth, scaling every current and width of
  the core by N, Rf and Rg by 1/N and the Z capacitance by N lowers every
  noise voltage by the square root of N. The 21.5 nV/rtHz left above needs
  N of about 4.6 for 10 nV/rtHz. The X pair and the output pair alone carry
  0.5 mA each, so that is at least 4.6 mA against the specification's 3 mA
  for the whole circuit.

So the stretch limit is out of reach within the specification's supply
current. The next step that costs no current is the nb line, worth about a
quarter of the 1 MHz figure.

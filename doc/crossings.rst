Crossings
=========

The specification's ranges of process, supply, temperature and passives
allow corners that the locked list leaves out. Each block's shortest bench
was run once at those crossings, and a headroom bench reads how far every
core device and the DAC's output devices stay from the edge of saturation at
the low supply. None of these runs is part of CI. The figures below come
from ``make crossings``, ``make headroom`` and ``make gain8``, run on
commit 42f1ee6, whose circuits are those of this tree, and from ``make
core-thd`` on commit 76916f1.
``make crossings`` uses the extracted core. The other three use the
schematic, since device probes need it. None of them takes mismatch
samples.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_cold
     - ss
     - 4.5
     - -40
     - high
   * - cross_ff_hot_4v5
     - ff
     - 4.5
     - 85
     - low
   * - cross_ss_cold_rc_low
     - ss
     - 4.5
     - -40
     - low
   * - cross_ff_hot_rc_high
     - ff
     - 4.5
     - 85
     - high

ss_cold is a locked corner and stands for slow and cold. The other three
are defined in ``records/rimcalamp_records.toml``, with the logic rail at
1.6 V.

Blocks at the crossings
-----------------------

The benches are ``ac`` (the core in the whole circuit), ``bias``, ``trim``
and ``dac_loops`` (the DAC), and ``cal``, the whole calibration, which is
the only bench of the comparator, the level shifters and the input switches.
Offsets are input-referred.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold
     - cross_ff_hot_4v5
     - cross_ss_cold_rc_low
     - cross_ff_hot_rc_high
   * - Closed-loop bandwidth (MHz)
     - at least 50
     - 71.3
     - 97.7
     - 107.6
     - 65.9
   * - Loop phase margin (deg)
     - at least 50
     - 59.4
     - 56.7
     - 55.5
     - 60.2
   * - Loop crossover (MHz)
     -
     - 45.3
     - 60.3
     - 65.0
     - 42.6
   * - Gain flat to 0.1 dB up to (MHz)
     - at least 10
     - 5.59
     - 8.30
     - 9.02
     - 5.60
   * - rx (Ohm)
     -
     - 181
     - 145
     - 141
     - 183
   * - Capacitance at Z (pF)
     -
     - 0.656
     - 0.645
     - 0.641
     - 0.653
   * - Bias settling to 5% after a 1 us ramp (us)
     - at most 2
     - 1.35
     - 0.41
     - 0.86
     - 0.70
   * - Bias settling to 0.5% after a 1 us ramp (us)
     -
     - 1.92
     - 0.51
     - 1.05
     - 1.02
   * - Bias settling after a 100 us ramp (us)
     - at most 2
     - 0
     - 0
     - 0
     - 0
   * - Core bias current (uA)
     -
     - 12.0
     - 32.9
     - 20.2
     - 18.9
   * - Untrimmed offset (mV)
     - reported
     - 4.25
     - 6.37
     - 5.47
     - 4.92
   * - Trim LSB (mV)
     -
     - 0.305
     - 0.660
     - 0.386
     - 0.502
   * - Trim full scale at gain 4 (mV)
     -
     - 312
     - 675
     - 394
     - 514
   * - Trim range margin (mV)
     - at least 0
     - 230.3
     - 293.4
     - 227.7
     - 298.4
   * - NMOS reference loop margin (deg)
     - at least 50
     - 65.9
     - 64.5
     - 61.8
     - 68.6
   * - PMOS reference loop margin (deg)
     - at least 50
     - 60.7
     - 56.8
     - 55.9
     - 61.6
   * - Trim sign and code after calibration
     -
     - 1, 14
     - 1, 9
     - 1, 14
     - 1, 9
   * - Gain after calibration (V/V)
     - 3.92 to 4.08
     - 3.956
     - 3.898
     - 3.942
     - 3.935
   * - Offset after calibration (mV)
     - at most 2
     - 0.092
     - 0.140
     - 0.046
     - 0.186
   * - Calibration cycles
     - at most 64
     - 62
     - 62
     - 62
     - 62
   * - Drift of out, idle window (uV)
     - at most 400
     - 263.5
     - 86.9
     - 99.0
     - 313.3
   * - Drift of out, step window (uV)
     - at most 400
     - 140.6
     - 70.2
     - 75.3
     - 159.3
   * - Step settling to 0.1% (ns)
     - reported
     - 70.4
     - 54.8
     - 51.8
     - 72.1
   * - Step settling to 0.01% (ns)
     - reported
     - 252.7
     - 200.3
     - 204.2
     - 266.4
   * - Supply current after calibration (mA)
     - at most 3, tt only
     - 1.34
     - 3.76
     - 2.26
     - 2.17

Every block works at every crossing. Three rows are missed there:

- The gain after calibration reads 3.898 at cross_ff_hot_4v5, under the
  3.92 that the specification holds at every corner. The records
  configuration prints it against the typical row, gain_typical, because a
  ``signoff sim`` run judges every row it measures. The ac gain at 100 kHz
  of the same corner is 3.900. The same shortfall keeps the rows gain_skewed
  and gain_spread open (see Design failures, section Closed-loop gain under
  3.92 at fs_hot), and this crossing adds low resistors and the low supply
  to fast devices at 85 C.
- The gain stays within 0.1 dB of its 100 kHz value up to 5.59 to 9.02 MHz
  only, against the project's 10 MHz. The extracted core's droop is the
  open row gain_flatness (see Design failures, section Gain droop on the
  extracted core). No crossing peaks, and the largest rise over the 100 kHz
  value is 0.0003 dB.
- The supply current reads 3.76 mA at cross_ff_hot_4v5. The specification
  bounds it at typical only, and the row is printed as missed for the same
  reason as the gain. The beta multiplier's resistor sets the bias, so the
  supply current follows the resistor corner as much as the devices, from
  1.34 mA with slow devices and high resistors to 3.76 mA with fast devices
  and low resistors.

Low passives give the widest bandwidth, 107.6 MHz with slow devices, and
high passives the narrowest, 65.9 MHz with fast devices. The untrimmed
offset stays within 4.3 to 6.4 mV at every crossing, so the search ends on
codes 9 and 14 and the trim range keeps at least 227 mV. The slowest bias
settling is 1.35 us at ss_cold, with its filter bypassed as the controller's
reset holds it. The idle window's drift is largest with high passives, 263.5
uV at ss_cold and 313.3 uV at cross_ff_hot_rc_high, and stays under its
limit of 400 uV.

Headroom at 4.5 V
-----------------

``headroom`` sets out at rest and at both peaks of a 1 Vpp swing, about
0.51 V either side of vref, after the DC trim search, and prints Z and Vds
less Vdsat of each of the core's 49 transistors and of the DAC's output
devices in one cell of every bit and of the half LSB. Devices of bits that
are off carry no current and their margins mean nothing, so the bench
prints each DAC device's current beside it, and the table counts only
those that carry more than 10 nA. Margins are in volts, with the device of
the least in brackets.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim sign and code
     - Core, rest
     - Core, high peak
     - Core, low peak
     - DAC, least of the three
     - Z from low to high peak (V)
   * - tt
     - 1, 11
     - 0.076 (xmp1k)
     - 0.077 (xmp1k)
     - 0.075 (xmp1k)
     - 0.118 (xcsn0)
     - 1.61 to 2.69
   * - ss_cold
     - 1, 13
     - 0.043 (xmp1s)
     - 0.042 (xmp1s)
     - 0.044 (xmp1s)
     - 0.120 (xcsn2)
     - 1.50 to 2.59
   * - ss_hot
     - 1, 2
     - 0.126 (xmp1k)
     - 0.127 (xmp1k)
     - 0.125 (xmp1k)
     - 0.145 (xcsn1)
     - 1.65 to 2.73
   * - ff_hot
     - 1, 9
     - 0.090 (xmp3c)
     - 0.054 (xmn1tc)
     - 0.090 (xmp3c)
     - 0.106 (xcsn0)
     - 1.72 to 2.79
   * - sf_cold
     - 1, 37
     - 0.020 (xmp1k)
     - 0.020 (xmp1k)
     - 0.019 (xmp1k)
     - 0.083 (xcsn0)
     - 1.36 to 2.44
   * - fs_hot
     - 1, 3
     - 0.134 (xmn1t)
     - 0.113 (xmn1tc)
     - 0.137 (xmn1t)
     - 0.145 (xcsn1)
     - 1.85 to 2.93

Every core device stays in saturation at every corner and peak. The least
margins belong to the input chains' cascoded current sources, whose
cascode references (pt and nt) are sized for about 0.1 V over Vdsat at
ff_hot. The PMOS chain's sink xmp1k and the NMOS chain's sink xmn1s keep
0.019 to 0.022 V at sf_cold, and the chains' sources xmp1s and xmn1t 0.042
to 0.053 V at ss_cold and sf_cold. These margins hardly move with the
swing, as the chains follow Y, which the bench holds at vref. At ff_hot and
fs_hot the NMOS chain's source cascode xmn1tc has the least at the high
peak (0.054 and 0.113 V), and the PMOS Z mirror's input cascode xmp3c 0.090
V at ff_hot. The devices that the old core ran short of now keep more. The
X pair's NMOS xmn2 keeps at least 0.51 V (ff_hot, high peak), and the Z
mirrors' output devices xmn4 and xmp4 at least 0.15 V (sf_cold, low peak)
and 0.18 V (ss_cold, high peak).

Sign 1 sinks the trim current at every corner, so only the NMOS half of the
DAC conducts. Its least margin is 0.083 V at sf_cold, in the LSB's current
source xcsn0.

``dac_headroom`` holds Z with a source swept over 1.0 to 3.2 V, which takes
in Z at both peaks at every corner above, and checks one cell of every bit
in five states. Its worst conducting device in each state is below, in
volts with the device in brackets.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sink, full scale
     - Source, full scale
     - Sink, mid code
     - Source, mid code
     - Calibration, mid code
   * - tt
     - 0.117 (csn0)
     - 0.093 (csp0)
     - 0.175 (csn9)
     - 0.121 (csp9)
     - 0.097 (csp0)
   * - ss_cold
     - 0.119 (csn2)
     - 0.111 (csp6)
     - 0.156 (csn9)
     - 0.111 (csp9)
     - 0.115 (csp0)
   * - ss_hot
     - 0.104 (snh)
     - 0.078 (csp0)
     - 0.104 (snh)
     - 0.122 (csp9)
     - 0.083 (csp0)
   * - ff_hot
     - -0.043 (snh)
     - -0.062 (spz2)
     - -0.043 (snh)
     - -0.058 (sph)
     - 0.020 (snz9)
   * - sf_cold
     - 0.083 (csn0)
     - 0.107 (csp6)
     - 0.162 (csn9)
     - 0.107 (csp9)
     - 0.084 (csn0)
   * - fs_hot
     - 0.038 (snh)
     - 0.071 (spz2)
     - 0.038 (snh)
     - 0.079 (sph)
     - 0.085 (csp0)

The negative margins at ff_hot belong to the steering switches at the ends
of the sweep: the half-LSB NMOS switch (snh) at the low end and the PMOS
switches of bit 2 and the half LSB (spz2, sph) at the high end. In the
whole circuit Z stays within 1.72 to 2.79 V at ff_hot, and the headroom
bench reads every conducting DAC device there at 0.106 V or more.

Gain 8 on the schematic
-----------------------

``make gain8`` runs the ``ac`` bench at a gain of 8, with four more of the
feedback network's res_high_po units from X to vref and as much X wire
again as the network has. It has no switch in the added legs, so it reads
the core's response at gain 8 before the switched network exists. The
gain-4 column is the ``ac`` bench of the schematic run of commit 3dcb9dd,
the same circuits.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bandwidth, gain 8 (MHz)
     - Bandwidth, gain 4 (MHz)
     - Ratio
     - Phase margin, gain 8 (deg)
     - Flat to 0.1 dB up to (MHz)
     - Peaking (dB)
     - Gain at 100 kHz (V/V)
   * - tt
     - 84.5
     - 115.7
     - 0.730
     - 63.2
     - 29.3
     - 0.004
     - 7.875
   * - ss_cold
     - 69.6
     - 95.8
     - 0.726
     - 64.5
     - 20.3
     - 0.001
     - 7.894
   * - ss_hot
     - 64.4
     - 87.5
     - 0.736
     - 65.3
     - 19.6
     - 0.003
     - 7.843
   * - ff_hot
     - 103.6
     - 140.7
     - 0.736
     - 61.6
     - 41.8
     - 0.049
     - 7.839
   * - sf_cold
     - 84.9
     - 118.2
     - 0.718
     - 62.4
     - 29.1
     - 0.000
     - 7.884
   * - fs_hot
     - 79.1
     - 107.9
     - 0.734
     - 63.8
     - 27.1
     - 0.003
     - 7.814

Gain 8 keeps at least 64.4 MHz (ss_hot) and 61.6 degrees (ff_hot) on the
schematic, and its gain is flat to 0.1 dB well past 10 MHz at every corner.
The bandwidth falls to 0.72 to 0.74 of gain 4's, more than the 0.84 that
(Rf + 4 rx)/(Rf + 8 rx) gives at tt with Rf of 2.67 kOhm and rx of 158 Ohm.
The gain at 100 kHz is 0.977 to 0.987 of 8, against 0.979 to 0.989 of 4 at
gain 4 in the same runs, so gain 8 shares gain 4's shortfall. It lies under
the 7.84 that the gain-8 rows would take at ff_hot (7.839) and fs_hot
(7.814). The extracted core has less bandwidth than its schematic (71.3
against 95.8 MHz at ss_cold at gain 4), so these margins shrink once gain 8
runs on it.

The core alone at 4.5 V
-----------------------

``make core-thd`` runs the core's schematic alone at 4.5 V with a 20 uA
bench bias, a feedback network of kit resistors (three units in parallel
for Rg, the network's 5.73 um units) and the 2 pF and 10 kOhm load. An
offset servo finds the current into Z that holds out at vref, which is then
held, and a 1 MHz sine of 0.13 V peak at the input gives 1.04 Vpp at out.
The bench prints THD and the drain margins of the X pair and the Z mirrors
at both peaks. The table comes from ``make core-thd`` on commit
76916f1, rerun after the bench took the network's units.

.. list-table::
   :header-rows: 1

   * - Corner
     - THD (dBc)
     - HD2 (dBc)
     - HD3 (dBc)
     - Trim current (uA)
     - xmn2, high peak (V)
     - xmp4, high peak (V)
     - Least margin (V)
   * - tt
     - -78.7
     - -80.2
     - -84.1
     - -6.3
     - 0.584
     - 0.299
     - 0.207 (xmn3)
   * - ss_cold
     - -76.9
     - -78.0
     - -83.4
     - -6.0
     - 0.498
     - 0.263
     - 0.208 (xmn3)
   * - ss_hot
     - -76.7
     - -78.5
     - -81.3
     - -1.4
     - 0.569
     - 0.346
     - 0.256 (xmn3)
   * - ff_hot
     - -79.2
     - -81.0
     - -84.1
     - -6.7
     - 0.668
     - 0.322
     - 0.198 (xmn3)
   * - sf_cold
     - -76.6
     - -77.7
     - -83.2
     - -14.0
     - 0.457
     - 0.261
     - 0.181 (xmn3)
   * - fs_hot
     - -76.4
     - -77.6
     - -82.3
     - -0.8
     - 0.707
     - 0.328
     - 0.219 (xmp3c)

The core alone reads -76.4 to -79.2 dBc over the corners, at least 16 dB
inside the specification's -60 dBc. The trim current is at most 14.0 uA (sf_cold),
against 0.39 mA in the X pair of the old core at that corner, and the X
pair's NMOS keeps at least 0.46 V at the high peak, against 0.16 V before.
The whole circuit's ``thd`` bench on the schematic of commit 3dcb9dd reads
-78.2 dBc at tt, -79.9 at sf_cold and -68.6 at ff_hot, its worst. The whole
circuit thus loses 10 dB to the core alone at ff_hot, and these runs do not
show where.

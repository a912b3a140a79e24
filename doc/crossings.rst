Crossings
=========

The specification's ranges of process, supply, temperature and passives
allow corners that the locked list leaves out. Each block's shortest bench
was run once at those crossings, and a headroom bench reads how far the
core's and the DAC's output devices stay from the edge of saturation at the
low supply. Neither run is part of CI. The figures below come from ``make
crossings`` and ``make headroom``, run on commit 1da2453. ``make crossings``
uses the extracted core, and ``make headroom`` the schematic, since device
probes need it. Neither takes mismatch samples.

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
     - 74.6
     - 112.9
     - 119.2
     - 74.8
   * - Loop phase margin (deg)
     - at least 50
     - 67.6
     - 64.3
     - 64.0
     - 66.7
   * - rx (Ohm)
     -
     - 201
     - 149
     - 151
     - 188
   * - Capacitance at Z (pF)
     -
     - 0.98
     - 0.78
     - 0.79
     - 0.98
   * - Bias settling after a 1 us ramp (us)
     - at most 2
     - 0.027
     - 0
     - 0
     - 0.006
   * - Bias settling after a 100 us ramp (us)
     - at most 2
     - 0
     - 0
     - 0
     - 0
   * - Core bias current (uA)
     -
     - 12.1
     - 32.8
     - 20.2
     - 18.8
   * - Untrimmed offset at out (mV)
     - reported
     - 180.9
     - -40.3
     - 157.4
     - 6.0
   * - Trim range margin (mV)
     - at least 0
     - 231.3
     - 299.7
     - 227.1
     - 299.4
   * - NMOS reference loop margin (deg)
     - at least 50
     - 65.7
     - 64.9
     - 62.8
     - 68.9
   * - PMOS reference loop margin (deg)
     - at least 50
     - 64.0
     - 58.6
     - 58.0
     - 64.4
   * - Gain after calibration (V/V)
     - 3.92 to 4.08
     - 4.012
     - 3.949
     - 3.993
     - 3.995
   * - Offset after calibration (mV)
     - at most 2
     - 0.70
     - 0.25
     - 0.20
     - 0.22
   * - Calibration cycles
     - at most 64
     - 52
     - 52
     - 52
     - 52
   * - Drift of out, idle window (uV)
     - at most 400
     - 9.7
     - 0.3
     - 2.5
     - 0.04
   * - Drift of out, step window (uV)
     - at most 400
     - 10.8
     - 0.07
     - 1.3
     - 0.02
   * - Supply current after calibration (mA)
     - at most 3, tt only
     - 1.85
     - 4.48
     - 2.98
     - 2.63

Every block works at every crossing and meets every row that applies
there. The beta multiplier's resistor sets the bias, so the supply current
follows the resistor corner as much as the devices. The specification
bounds it at typical only, and the 4.48 mA at fast, hot and low
resistance is the largest of these runs. The records configuration still
prints the typical row as missed at cross_ff_hot_4v5, because a ``signoff
sim`` run judges every row it measures. Low passives give the widest
bandwidth, 119 MHz with slow devices, and high passives the narrowest, 74.6
and 74.8 MHz. The capacitance at Z moves with the capacitor corner, from
0.78 to 0.98 pF.

Headroom at 4.5 V
-----------------

``headroom`` sets out at rest and at both peaks of a 1 Vpp swing, about
0.52 V either side of vref, after the DC trim search, and prints Z and Vds
less Vdsat of each of the core's 27 devices and of the DAC's output devices
in one cell of every bit and of the half LSB. Devices of bits that are off
carry no current and their margins mean nothing, so the bench prints each
DAC device's current beside it, and the table counts only those that
conduct.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim sign and code
     - Core, rest
     - Core, high peak
     - Core, low peak
     - DAC, worst of the three
     - Z from low to high peak (V)
   * - tt
     - 1, 65
     - 0.356 (mp4)
     - 0.352 (mp4)
     - 0.358 (mp4)
     - 0.098 (csn0)
     - 1.60 to 2.69
   * - ss_cold
     - 1, 218
     - 0.236 (mp4)
     - 0.234 (mp4)
     - 0.237 (mp4)
     - 0.097 (csn1)
     - 1.50 to 2.60
   * - ss_hot
     - 1, 13
     - 0.476 (mp4)
     - 0.298 (mp6s)
     - 0.386 (mn6s)
     - 0.105 (csn0)
     - 1.66 to 2.76
   * - ff_hot
     - 0, 23
     - 0.549 (mn4)
     - 0.219 (mp6s)
     - 0.414 (mn6s)
     - -0.010 (spz2)
     - 1.71 to 2.80
   * - sf_cold
     - 1, 377
     - 0.176 (mp4)
     - 0.164 (mn2)
     - 0.178 (mp4)
     - 0.094 (csn0)
     - 1.34 to 2.44
   * - fs_hot
     - 0, 98
     - 0.484 (mn4)
     - 0.197 (mp6s)
     - 0.482 (mn4)
     - 0.027 (sph)
     - 1.85 to 2.94

Margins are in volts, with the worst device in brackets. Every core device
keeps at least 0.16 V. The least is the X pair's NMOS (mn2) and the Z
mirror's PMOS (mp4) at sf_cold, where thd_4v5 is still missed (see Design
failures, section Core headroom at the hot and skewed corners). The DAC's
smallest conducting sources keep about 0.1 V at tt, the cold corners and
ss_hot, 0.04 V at fs_hot and none at ff_hot, and at ff_hot's positive peak,
with Z at 2.80 V, bit 2's PMOS switch is 10 mV into triode. The row thd_4v5
still reads -71.8 dBc at ff_hot with the extracted core, and the calibrated
offset there stays within 0.81 mV over mismatch, both in the whole run that
the README names.

``dac_headroom`` holds Z with a source swept over 1.0 to 3.2 V, which takes
in Z at both peaks at every corner above, and checks one cell of every bit
in five states. Its worst conducting device in each state is below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sink, full scale
     - Source, full scale
     - Sink, mid code
     - Source, mid code
     - Calibration, mid code
   * - tt
     - 0.051
     - 0.045
     - 0.051
     - 0.054
     - 0.053
   * - ss_cold
     - 0.095
     - 0.087
     - 0.144
     - 0.103
     - 0.090
   * - ss_hot
     - -0.108
     - -0.123
     - -0.108
     - -0.109
     - 0.003
   * - ff_hot
     - -0.329
     - -0.410
     - -0.329
     - -0.403
     - -0.145
   * - sf_cold
     - 0.093
     - 0.081
     - 0.175
     - 0.093
     - 0.084
   * - fs_hot
     - -0.194
     - -0.248
     - -0.194
     - -0.237
     - -0.048

The negative margins at the hot corners belong to the switches at the ends
of the sweep. The same bench in 10 mV steps at ff_hot shows that the half-
LSB NMOS switch (snh) keeps a positive margin for Z above 1.33 V and the
PMOS switch of bit 2 (spz2) for Z below 2.79 V. In the whole circuit Z
reaches 2.80 V at ff_hot's positive peak, where the headroom bench reads
that switch 10 mV into triode. Beyond the sweep, Z goes where out's limits
put it. The ``cal`` run of sf_cold sample 3 in the CI run of commit 3ab84a0,
repeated with its waveforms written, holds Z at 0.50 V while out sits at its
negative limit before the input returns, and out then comes within 1.4 mV of
its final level in 0.15 us.

The first ``dac_headroom`` run read margins of -0.25 to -0.53 V in the mid
states outside calibration. The bench took its LSB from bit 0, which is off
at mid code, so leakage passed its test for conduction and the current
sources of bits that were off were counted. It now reads the LSB at full
scale.

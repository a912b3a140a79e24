Design failures
===============

Each entry is a failure met while the first cut was designed, with its cause
and fix.

Input diamond gain of 0.93
--------------------------

The first core used 0.5 um followers and X pair. The closed-loop gain at tt
was 3.72. The 5 V devices have a gm/gds near 30 at 0.5 um, so each diamond
stage lost 3 to 4% of its gain. All diamond devices moved to 1 um, where
gm/gds is 90 to 700, and the current sources to 2 um. The gain rose to 3.92.

Remaining diamond gain of 0.976
-------------------------------

With 1 um devices the input diamond still has a gain of about 0.976, from
the X pair's output conductance at 1 V of drain-source voltage, which has no
room for a cascode. The gain read 3.88 to 3.92 over the corners, against a
lower limit of 3.92. Rg is built from units 0.19 um shorter than the Rf unit,
which sets Rf/Rg to 3.09 and the gain to 3.97 to 4.01 on the core bench. The
ratio now rests on unit matching and on the diamond's gain.

Low Z-node resistance
---------------------

The cascode gate references first ran at the mirrors' own density and left
the Z mirrors 0.5 V of drain-source voltage. Zt was 190 kOhm. The references
now run eight times the mirrors' current density at 2 um, the cascodes at
1 um, and the ``ac`` run reads 1.0 MOhm at tt on the schematic.

Phase margin of 45 degrees at ff_hot
------------------------------------

With a 0.45 pF MIM the Z node held only about 0.53 pF in all, and the
bandwidth was 190 MHz at tt. The loop crossed over near 105 MHz at ff_hot
with 45 degrees of margin. A 0.8 pF MIM brings the crossover to 47 to 67 MHz
and the margin to 62 to 71 degrees, with 79 MHz of bandwidth at ss_hot.

Comparisons in the control language
-----------------------------------

In an ngspice ``let`` line, ``>`` redirects the output to a file, so
``let flag = a > b`` silently wrote a file. The benches use ``gt`` in ``let``
lines. Inside ``if`` the operator works as expected.

Vectors lost between operating points
-------------------------------------

The DC trim search first kept its code in vectors. Each ``op`` starts a new
plot, so the next trial could not see them. The search keeps its state in
control variables.

Slow whole-circuit transient
----------------------------

The first ``cal`` run took 13 minutes on one core. Its time step of 0.5 ns
also capped the internal step, the sparse solver was in use, and the XSPICE
devices had cut trtol to 1. A 10 ns step, KLU and ``xtrtol=7`` bring it down
(see the README's results for the time now).

Bias noise at 1 MHz
-------------------

The noise bench read 58 nV/rtHz at tt against the stretch limit of 10. About
three quarters came from the flicker noise of the bias block and the core's
reference diodes, which reaches X through the followers' current sources.
The core's NMOS follower and sinks were made longer. A 125 kOhm and 4 pF
filter on the core's gate lines brought the figure to 28 nV/rtHz, but the
search's full-scale trials then kicked the filtered lines, and out recovered
with the filter's 0.5 us time constant, longer than a decision. The filter
was taken out, and the figure is 53 nV/rtHz. The two followers' currents
come from the same reference, so their noise cancels at X when the two
followers have equal gm. The NMOS follower has about half the PMOS
follower's gm, which is where the next attempt should start.

Thick NMOS switches in .noise
-----------------------------

Every fully-on nfet_g5v0d10v5 (the comparator's and the DAC's logic, the
level shifters' pull-downs) gives an undefined noise density, so the noise
bench stops on them, as it should. The row stays unmet until the bench can
tell those devices from the signal path.

THD of -57 dBc at 4.5 V
-----------------------

The whole-circuit ``thd`` run read -56.9 dBc at tt and 4.5 V. A core bench
(core, feedback network, bias and load, with the offset nulled by a current
into Z) read -56.3 dBc. With the fundamental fitted out of each node, Y was
clean but X, the input diamond's NMOS source and the NMOS gate line held 0.4
to 0.6 mV of harmonics. The output diamond's sink shared that gate line with
the input diamond's sink. Its drain swings 0.55 V and comes within 0.2 V of
triode at the negative peak, and its gate-drain capacitance put the
harmonics on the line and so into the input diamond. A PMOS Z mirror of
twice the width changed nothing, and sinks at half the density, with twice
the gate-drain capacitance, read -56.5 dBc. The output diamond's sink and
the PMOS cascode reference now have their own line from a second 20 uA copy.
The core bench reads -67.1 dBc, and ``signoff sim thd --corner tt`` on the
schematic reads -70.3 dBc, for 20 uA more supply current.

THD at hot corners
------------------

After that fix the schematic reads -63.5 dBc at ss_cold, -57.1 dBc at ss_hot
and -39.5 dBc at ff_hot, all at 4.5 V. At ff_hot the beta-multiplier gives
twice its typical current, the trim holds 0.47 mA of imbalance in the X
pair, and the Z mirrors run 0.84 and 1.3 mA. The PMOS cascode's reference
then sits 3.5 V under vdda, and the cascode is within 45 mV of triode with Z
at its resting level, so the positive peak is compressed and the gain falls
to 3.78. Cascode references at half the density cut HD2 at ff_hot from 2.2
to 1.3 mV on the core bench but raised HD3 at ss_cold from 0.16 to 0.36 mV. References from a
resistor and a replica diode gave the PMOS mirror 1.6 V at ff_hot, as the
resistor's drop grows with the bias current. The core bench reads -72 dBc
at ss_hot, so the rest of that corner's loss lies in the DAC's loading of Z.
The row stays open.

Further attempts at the hot and skewed corners
----------------------------------------------

The whole run after the gate-line fix also missed the THD row at sf_cold
(-40.7 dBc) and fs_hot (-38.9 dBc), and the gain row at ff_hot, 3.86 to 3.94
over the samples, lower where the raw offset and so the trim code is larger.
These attempts were made on the core bench and were not taken.

- The input diamond's NMOS sink copied from the PMOS follower's own current
  through a diode in its drain, which removes the follower currents'
  mismatch. The trim current needed at ff_hot fell by a quarter, and THD did
  not improve.
- The NMOS follower at 1 um, the X pair's length. It changed the trim
  current by 10 to 20% and did not improve THD.
- The offset nulled by a current into X in place of Z, which leaves the X
  pair balanced. On the core bench the gain at ff_hot went from 3.78 to 3.80
  at 4.5 V and from 3.92 to 3.93 at 5.5 V, so the imbalance is not what
  lowers it there.
- Cascode references from a triode device and a replica of the cascode at
  its density. HD2 at ff_hot fell from 2.2 to 1.2 mV, but at fs_hot it rose
  from 0.9 to 1.7 mV and the PMOS mirror kept only 0.13 V over its
  saturation voltage at ss_cold.

At sf_cold the X pair's NMOS has 0.12 V over its saturation voltage with
the signal at rest, as the cold PMOS threshold lifts its drain, and HD2 is
4.7 mV. The bias current runs from 12 uA at ss_cold to 34 uA at ff_hot in
the ``bias`` run, and the X pair and the Z mirrors follow it, so that spread
is where the next attempt starts.

Output level read before it settled
-----------------------------------

The ``thd`` run read out_dc_mv of 19.1 mV at ss_hot, where ``cal`` reads an
offset of a fraction of a mV. The waveform of that run shows out moving by
0.13 V when the DAC leaves its calibration steering at done, near 6.6 us,
and coming within 0.1 mV of its final level only at about 8 us, while the
level was read from 6.9 to 7.15 us and the sine began at 7.2 us. The sine
now begins at 8.2 us, after the level is read from 7.9 to 8.15 us. The run
at ss_hot reads 1.1 mV and the same THD, -57.1 dBc, as the two analysed
cycles were already settled.

Core headroom at the hot and skewed corners
-------------------------------------------

The review of the first cut found THD of -39 to -41 dBc at ff_hot, fs_hot
and sf_cold. A core bench outside the project (the core, the feedback
network, the bias and the load, with the offset nulled by an ideal current
into Z) read -53.5 dBc at ff_hot, -51.8 at fs_hot and -39.9 at sf_cold at
4.5 V, so the core alone missed too. Four attempts were made on that bench.

1. The PMOS Z mirror three times and the NMOS mirror twice as wide, and
   cascode references at ten times the mirrors' density, so that the
   mirrors and their cascodes keep their saturation voltage at ff_hot. ff_hot read -59.5 dBc and fs_hot -56.2.
2. Rf from 1.5 to 2.7 kOhm, with Rg scaled to keep the ratio, and the Z MIM
   from 20 to 15 um square to keep the bandwidth. The trim current that the
   X pair holds fell by 35%. ff_hot read -62.5 dBc and sf_cold -53.1.
3. The X pair at 5 and 3.75 times its followers' W/L, which centres the
   untrimmed offset between sf_cold and fs_hot. fs_hot read -66 dBc, ff_hot
   -69 and sf_cold -52.6.
4. The output diamond's sink and PMOS pair wider, for the negative peak.
   sf_cold read -56.2 dBc.

At sf_cold the operating points show two limits at once. The X pair's NMOS
drain sits a cold PMOS diode drop under vdda, with 0.16 V over its
saturation voltage at the positive peak, and the output sink comes within
0.1 V of triode at the negative peak. Given 0.5 V more on both, through
ideal sources in the bench, the core read -80 dBc, and with the trim
current put into X in place of Z it read -59.5 dBc. A level-shifted input
to the PMOS Z mirror, through a native follower, would lift the X pair's
drain, but it adds a pole inside the loop and was not tried. The row
thd_4v5 stays open at sf_cold, and the core was drawn from attempt 4.
With that core in the whole circuit, the headroom bench on the schematic
reads 0.16 V over saturation for the X pair's NMOS at the positive peak and
0.26 V for the output sink at the negative peak, at sf_cold and 4.5 V (see
Crossings, section Headroom at 4.5 V).

The trim DAC's output out of saturation
---------------------------------------

The first DAC's PMOS units ran 1.4 V of overdrive with their common node
1.2 V under vdda, in triode at ff_hot, so Z above 2.3 V collapsed them and
Zt fell. The DAC was rebuilt. Its units are 4 by 14 um (NMOS) and 5 by
12 um (PMOS), at about a third of the old overdrive, and their common
nodes sit a weakly inverted gate-source voltage above the units' own, so
that the floor tracks their saturation voltage. The switches run at one
density. The reference loops regulate a quiet copy of each gate line that
carries only reference and bias units, and the array's line follows it
open loop. On the schematic at 4.5 V, THD went from -38.9 to -66.8 dBc at
fs_hot, from -39.5 to -72.4 at ff_hot and from -57.1 to -75.1 at ss_hot.

Slow recovery from the output's limit
-------------------------------------

With that DAC, ``cal`` at sf_cold read an offset of 18 mV and a gain of
4.64, as out was still settling 0.3 us after it left its limit. The
waveform showed the reference loops steady to 0.1 mV. The array's NMOS gate
line, though, rose 31 mV when out left its limit and came back with a time
constant of 0.25 us. While Z sits near ground the selected cells are in
triode, and as they return to saturation their gate-drain capacitance
kicks the 170 pF line, which only six follower copies pulled back.
Thirty copies brought the idle-window drift of out from 104 mV to 0.71 mV at
sf_cold and 1.36 mV at ss_cold. Units of half the length, for half the line
capacitance, lost the common-node floor at the cold corners, where the
full scale fell to 146 uA. Forty-five copies read 111 uV at sf_cold and
172 uV at ss_cold, for 2.87 mA of supply current at tt.

NMOS reference loop at 44 degrees
---------------------------------

The stability bench read 43 to 47 degrees for the NMOS loop. The quiet
line carries 55 units, and its one follower put a pole near the loop's
1.6 MHz crossover. Three follower copies bring it to 62 to 66 degrees.

Whole-circuit runs too slow for CI
----------------------------------

The rebuilt DAC drew each unit as its own instance, 2,700 devices in all,
and one ``cal`` run at tt took 190 s of CPU. Each bit is now drawn from
instances of four unit fingers, which signoff's HSPICE-mode runs bin by
their finger, and the same run takes 114 s.

With the denser switches and the 45 array followers, two CI runs of the
same tree took 164 and 211 min of CPU, against the budget of 200. Each bit
is now drawn from instances of sixteen unit fingers and each array follower
is one instance of 45 fingers, which cuts the whole circuit from 1,560
devices to 1,004. The kit scales an instance's mismatch by its whole area,
so the bits spread as before. The ``cal`` run at tt went from 138 to 109 s
of CPU, with the same trim code, gain and supply current. The regrouping
changes which random draws each device takes, and the stretch row
offset_calibrated_1mv, met with the earlier draws at 0.86 mV, reads 1.19 mV
at ss_cold sample 3. It is listed as missed.

Noise, second attempt
---------------------

With the core redrawn, the core bench read 42 nV/rtHz at 1 MHz, 46% from
the bias lines and 31% from the NMOS Z mirror. An RC filter of a
res_high_po unit and a 30 um square MIM on the core's PMOS gate line read
33 nV/rtHz, but THD at ff_hot went from -73.3 to -65.2 dBc and at tt from
-79.6 to -72.5, and the gain moved. The filter was not taken, and the
stretch row stays missed.

Noise, third attempt
--------------------

At tt the noise bench read 66.0 nV/rtHz, 76% of it from the bias block and
most of that the channel thermal noise of the beta multiplier's unit, not
its flicker noise. Current injected at 1 MHz showed the path. Per ampere on
the core's 20 uA reference line, out moved 12.5 kV, and per ampere on the
DAC's line 13.7 kV, so half the bias noise reaches the input through the
DAC. In the core the NMOS follower's sink weighs 4.7 kV/A against 1.6 kV/A
for the PMOS follower's source, with opposite signs, so the two cancel only
a third. The PMOS cascode's reference line adds 6.2 kV/A, and the output
diamond's sources under 20 V/A. A beta multiplier with its units at 2/12,
45 kOhm and its PMOS mirror at 7/14, a third and a half of the old gm for
the same current, read 39.9 nV/rtHz, with the NMOS Z mirror then the
largest part. Settling after a 1 us ramp went from at most 0.03 us to 0.68
to 0.99 us, as the reference followed the supply up to 4.2 V with a slower
loop. The bias current spread from 11.4 to 36.6 uA over the corners, THD at
ff_hot went from -71.8 to -68.8 dBc and bandwidth at sf_cold from 70.5 to
68.8 MHz. The sizes were not taken. The rest of the circuit alone holds
about 32 nV/rtHz, so the row stays out of reach of the bias block, and the
change spent most of the settling margin.

Noise, fourth attempt
---------------------

A 2 MOhm and 5.4 pF filter between the beta multiplier and the core's and
the DAC's output mirrors, bypassed while calh is high, took the bias
block's share from 76% to under 1%. With the first core the noise bench
read 33.7 nV/rtHz at tt on the schematic. The second core's chains carry
their own sinks on the nb line, and the noise bench reads 41.3 nV/rtHz at
tt on the schematic and on the extracted core, 98% of it from the core's
devices: 27.3 nV/rtHz from the nb line (xmnb and xmpr) and 20.9 nV/rtHz
from the NMOS Z mirror, most of that flicker noise. The document Noise
gives each part and what 10 nV/rtHz would cost. The row stays missed.

Bandwidth lost to the DAC at Z
------------------------------

With the extracted core and the rebuilt DAC in the whole circuit, ``ac``
read 30.9 MHz at sf_cold and 46.3 at tt, against at least 50. The Z node
read 1.63 pF at sf_cold and 1.29 pF at tt. A bench that drove Z from a
source with the DAC alone read 0.52 pF from the DAC at sf_cold at code
376, most of it from the drains and overlaps of the steering switches at Z.
The switches ran at the density of a 64 LSB switch of 14.4 by 0.9 um, about
6 uA per um of width.

1. Switches at half the width of the PMOS side only read 32.4 MHz at
   sf_cold.
2. All switches at four times the density (a 256 LSB switch of the same
   size), with the replica that sets vcasn drawn at that density, read
   0.18 pF from the DAC and 47.2 MHz at sf_cold.
3. With that DAC and the Z MIM from 15 to 10 um square, the six corners read
   75.3 to 124 MHz with at least 63 degrees of phase margin. A 6 um MIM read
   105 MHz at sf_cold but 57 degrees at ff_hot, and was not taken.

The design keeps step 3.

Slow recovery with the denser switches
--------------------------------------

With the switches at four times the density, ``cal`` read an idle-window
drift of 834 uV at sf_cold and 456 uV at ss_cold, against at most 400 (the
earlier DAC read 106 and 182). The waveform showed out following the DAC's
current error through Rf for 0.3 us after it left its limit. A bench that
stepped Z from 0.03 to 1.9 V with the DAC alone gave the same tail. While Z
sits near ground the selected cells are in triode, and their channel charge
leaves through the switches, whose gm is half the old one, and kicks the
gate line and the NMOS reference loop. Switches at twice the density read
612 uV, and sixty array followers in place of forty-five read 573 uV.
Clamps at Z now stop the overload before the cells leave saturation. An
NMOS follower from vdda, whose gate sits two NMOS gate-source drops above
ground, holds Z at about 0.5 V while out sits at its negative limit, and a
PMOS follower to ground holds it under about 3.2 V at sf_cold once the
DAC's gate lines are up. Those levels come from the ``cal`` runs of tt and
of sf_cold sample 3 in CI, repeated with their waveforms written. At 4.5 V and tt they carry under 1 nA between
1.4 and 3.0 V. sf_cold read 67 uV and ss_cold 10 uV.

The first PMOS clamp had its well at Z. Its gate-body capacitance changed
with the swing, and ``thd`` read HD2 of -71.3 dBc at tt against -92.7
without the clamps. The clamp and its replica now have their wells at
vdda.

Bias settling kicked by the DAC's start
---------------------------------------

``bias`` read 2.2 us at ss_cold, against at most 2. The currents into the
blocks settled within 11 ns. One unit mirror on the core's bias line dipped
by 6% at 3.1 us, as Z jumped from 2.9 to 4.4 V when the DAC's reference
loops came up. The bench had loaded the DAC at midscale in calibration,
which put 0.6 mA into Z, a state that the controller never sets at
power-up, where its reset holds the code at zero. The bench now loads the
DAC in its reset state and the core with the feedback cell, and reads
0.03 us at ss_cold.

Calibrated offset leaning positive
----------------------------------

The stretch row offset_calibrated_1mv read 1.03 mV at ss_cold sample 1,
and the eight samples at ss_cold leaned positive by 0.31 mV on average,
where the half-LSB source should centre them on zero. That sample ended at
code 212. With the code forced and held in calibration, out settled 6.29 mV
above vref at 212 and 3.04 mV at 213, an LSB of 3.25 mV at out, so 213 was
the right code. The search had read out 0.84 mV below vref at its bit-0
trial, 100 ns after the code changed, and dropped the bit. The comparator
decided as out stood at every strobe, and its strobes moved the settled out
by 1 uV. Y sat within 1 uV of vref in calibration, and the series switch
dropped under 1 nV in use. The half-LSB source and the change to normal mode
moved out by 0.46 LSB, as intended. The error came from vcasn. A switch that
turns on takes its gate charge from that line, which fell 12 mV on its
40 um MIM. The common nodes of every cell fell with it, and the NMOS
reference loop, whose cascodes and sinks sit on vcasn, lifted the array's
gate line 0.27 mV above its level for about 300 ns. At the strobe the array
carried about one LSB too much, so that the trial read as overcorrected.
Two attempts were measured with ``cal`` at ss_cold over eight samples.

1. Four 40 um MIMs on each of vcasn and vcasp. The dip fell to 4 mV and the
   samples read 0.06 to 0.42 mV, with a mean of +0.14 mV. The added
   instances take their own random draws, which moved the other devices'
   draws, so these are not the same samples.
2. One 80 um MIM on each line, which keeps every device's draws. Samples 1,
   3 and 8 and the run without mismatch moved up by one code and the rest
   kept theirs. The samples read 0.01 to 0.44 mV, with a mean of -0.06 mV,
   and the row is met. At tt they read 0.10 to 0.52 mV, with a mean of
   +0.07 mV.

The design keeps step 2 on vcasn. The MIM stands in the schematic as one
instance. A layout would draw it as an array of 30 um units, the largest
that the kit's generator draws.

The line voltages of the whole-circuit run at ss_cold sample 1 showed what
the larger MIMs cost. At start-up each line is charged by its eight-unit
source alone, about 10 uA. vcasn came within 1.3 mV of its level only at
5.0 us, 1 us after reset release, while the sign and the MSB were decided.
vcasp rose at 0.48 V/us through the whole search and reached its level
only at the end of the run, 8.4 us. The p-side's dip had never been
measured as a cause, and with vcasp back on 40 um the same run settled it
by 4.5 us and gave the same code and offset, since its sign uses the NMOS
array. vcasp is back on 40 um, and only vcasn keeps 80 um.

Bias filter on the beta multiplier's own line
---------------------------------------------

The first bias filter hung 9 pF on the beta multiplier's gate line vn
through its bypass. bias_settle read 2.57 us at tt, against at most 2. The
waveform showed vn crawling from 0.92 to 1.16 V over 3 us, because only the
loop's own few microamps charged the capacitor while the loop regenerated.
A separate 20 uA diode (xmp4 and xmn5) now drives a 5.4 pF filter, which
settles in 0.38 us at tt and 0.81 us at ss_cold.

Charge from the filter's bypass at the end of calibration
---------------------------------------------------------

With an NMOS bypass alone, the filtered line fell 0.29 mV at tt when calh
fell. That moved the core's and the DAC's bias currents by about 0.1%, and
the line took 11 us to recover. A 1.3 um PMOS on calh_b beside it takes the
opposite charge and leaves 8 uV at tt and at most 22 uV over the corners.
These figures come from hand runs of the bias deck outside signoff, with
calh stepped low at 4 us.

Gate-line kick at the end of calibration
----------------------------------------

With most of the DAC's array followers powered down after calibration, the
cells that leave the dump when cal falls go into triode and take channel
charge from the gate lines. ngate dropped 104 mV and pgate rose 100 mV, and
with four followers left the line came back within 1 mV only at 7.7 us, so
the idle drift read 7.2 mV. Helper followers now join the lines for the
recovery after cal falls, and then leave.

Helper followers cut at their drains
------------------------------------

The first helpers were switched off at their drains. They went into triode
and their channel charge kicked ndrive, so nquiet dipped 16 mV and the idle
drift read 6.8 mV. A pull-off to vss then reopened the gate switch. The
helper gates now leave ndrive through a small switch and are pulled to their
own source, and their ramps use long devices rather than units of the quiet
line. Both changes were made at once, so their shares are not known apart.

Helper join switch too small
----------------------------

At 2/0.5 um the switch that joins the helpers to the line limited their
recovery current. ngate was still 7.7 mV low at 7.25 us and the idle drift
read 412 uV. At 14/0.5 um the drift is 23 uV.

Helper mismatch leaving with the helpers
----------------------------------------

When the helpers drove the line during calibration as well, the trim
current shifted by 0.41% sigma (six holding followers) or 0.29% (nine) when
they left, and sf_cold samples reached 2.71 mV of calibrated offset.
Followers of four times the area halved the shift, but their gate
capacitance coupled the kicks into the reference loops (799 uV of idle
drift at fs_hot). The helpers now join only after calibration, so the line
in use sits where the search saw it, and the sf_cold samples read 0.05 to
0.26 mV.

Diamond offset of a PMOS less an NMOS gate-source voltage
---------------------------------------------------------

The first core's input diamond set X from a PMOS follower and an NMOS X pair
device on one side and the opposite types on the other, at unequal lengths
and densities. On the core bench with the bench's bias and the trim at zero
its offset read -122 mV at fs_hot to +315 mV at sf_cold, and +90 mV at tt.
The skew between PMOS and NMOS thresholds gave about +-150 mV, the
temperature about 1.1 mV/K, and the Z mirrors' unequal drain voltages put
25 uA into X, about -15 mV at the input. The second core builds each side of
the diamond from one device type (a follower and two diodes into the X pair
device), so that every device pairs with one of equal length, density and
finger width, and cascodes both sides of each Z mirror. Its offset on the
core bench is -0.9 to +11 mV, with under 1 uA in X.

Drain leakage of the thick PMOS at the slow corners
---------------------------------------------------

The first chain design still read -30 to -106 mV, worst at the ss corners.
The gate-line reference xmpr, with its gate 1.9 V above its drain, passed
23.9 uA at its terminal against 21.1 uA in its channel (gate-induced drain
leakage), so the chains' sinks ran 21% high, and the PMOS follower with its
drain at vss lost current the same way. Each NMOS diode of a gate line now
has a second diode on top, and the followers' drains are bootstrapped one
gate-source voltage from the opposite chain, so that no PMOS of the input
side has its drain far under its gate.

Gain lost to Miller coupling on the bias lines
----------------------------------------------

With the output diamond's sources on the input side's gate line, their
drain-gate capacitance from node c, which swings with out, took 3.3% off the
followers' gain at 10 MHz. The output sources have their own line, po. With
the chains' sources uncascoded the chain's gain at 10 MHz was 0.965 against
0.993 with ideal sources, and the schematic's gain fell 0.28 dB by 10 MHz.
Cascoded sources bring that to 0.03 dB.

Chain cascodes out of saturation at the hot corners
---------------------------------------------------

The chains' source cascodes first took their gates from the Z mirrors'
cascode reference pc. Where the bias runs 1.7 times its tt value they left
saturation by 0.06 to 0.39 V, and THD at ff_hot read -60.7 dBc. They now have
their own reference lines, pt and nt, at about 0.1 V over the sources'
saturation voltage at ff_hot, and ff_hot reads -68.6 dBc.

Phase margin lost to the diodes at the X pair's gates
-----------------------------------------------------

The two diodes of each chain put about 6 kOhm at the X pair's gates, and
the phase margin read 52 to 56 degrees on the schematic. A 0.5 pF MIM across
each diode pair and a 12 um square MIM at Z bring it to 60 to 64 degrees on
the schematic.

Layout slips of the second core
-------------------------------

The port spine of y ended at its top track and the label's box hung past
it, so LVS split the port. Port spines now run 1.5 um past their last track.
Two MIMs placed in one row had the second one's straps across the first, so
each MIM now has its own row. The schematic first gave the chain diodes
other finger widths than the layout, and the extracted offset read 8 to
10 mV above the schematic's. The schematic now takes its finger counts from
the layout, with each chain pair at equal finger width.

Closed-loop gain under 3.92 at fs_hot
-------------------------------------

With Rf and Rg now equal units in an exact ratio of 3, the gain no longer
borrows from a shorter Rg, and the whole loss of the core shows. At fs_hot
the gain bench reads 3.918. A DC sweep of Y at fs_hot on the schematic puts
1.5% of the loss in the X pair, whose drains sit at fixed mirror nodes while
x swings (gds/gm of 0.012 for xmn2 and 0.016 for xmp2 at 1.1 V), and about
0.5% in the loop gain, limited by the PMOS side of the Z mirror (about
0.9 MOhm against 2.9 MOhm on the NMOS side). The chains themselves pass Y at
0.999. Three attempts were made, each on the schematic at fs_hot (gain) and
ss_hot (bandwidth, phase margin and flatness) and then dropped.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Gain
     - Bandwidth (MHz)
     - Phase margin (deg)
     - Flat to 0.1 dB (MHz)
   * - The second core as it stands
     - 3.918
     - 87.5
     - 64.0
     - 18.0
   * - X pair 150/2 and 900/3 with Z mirror inputs 600/2
     - 3.962
     - 69.1
     - 43.5
     - 6.4
   * - X pair 150/2 and 900/3 alone
     - 3.954
     - 67.0
     - 55.1
     - 8.9
   * - Z mirror inputs 600/2 alone
     - 3.925
     - 88.2
     - 54.1
     - 15.9
   * - X pair 150/2 and 600/1 with Z mirror inputs 600/2
     - 3.949
     - 79.0
     - 52.5
     - 11.3
   * - X pair cascodes gated from a ladder on each chain
     - 3.955
     - 86.0
     - 57.9
     - 36.9

The longer X pairs buy gm/gds with gate capacitance that the bandwidth and
phase margin cannot spare. The cascodes were first gated from chain nodes
shifted by resistors in the chains' source path, which took the sources'
headroom (alpha 0.956 at 4.5 V), then from triode devices gated at vss,
whose resistance moved with Y so that the cascode gates followed at only
0.80. The final ladder gates each triode device from the other follower's
source. It was drawn and passed drc, lvs and pex, and on the extracted core
its gain read 3.955 to 3.978 at the six corners. But its ladder levels are
80 kOhm nodes, and with about 0.1 pF of extracted capacitance to ground
against the 0.5 pF bypass they fell 1.4 to 2.0 dB by 10 MHz. The extracted
core then read 59.3 MHz at ss_hot, 2.9 to 4.5 MHz of flat band, 50.3 to
54.1 degrees of phase margin and -57.2 dBc of THD at ff_hot, with an
untrimmed offset of 20 to 93 mV at out. It was not taken. The rows
gain_skewed and gain_spread stay open, with the best figures of the landed
core.

Gain droop on the extracted core
--------------------------------

On the schematic the closed-loop gain stays within 0.1 dB up to 18 MHz at
ss_hot, and on the extracted core only up to 6.2 MHz. At ss_hot and 10 MHz
out falls 0.166 dB on the extracted core against 0.037 dB on the schematic.
Y follows the input pin within 0.006 dB, and cz and rz read the same in both
runs, so neither the source and switch nor the Z node's capacitance is the
cause. X against Y in closed loop falls 0.241 dB (0.063 on the schematic),
and the extracted loop gain is already 1.8 dB lower at 2 MHz, which places
the loss in the current path from X to Z below 2 MHz, most likely a
pole-zero doublet at the X pair's gates or in the mirrors. The doublet's node
has not been found. The attempts of the section above moved the flat band
between 6.4 and 36.9 MHz on the schematic, and the one that was drawn read
2.9 to 4.5 MHz on the extracted core, so the row gain_flatness stays open.

The same loss shows as a slow tail in the whole-circuit ``cal`` run. In the
CI run of commit 0a99323, ss_hot sample 7 has out 0.37 mV below vref at the
start of the idle window (7.55 us) and 0.76 mV below at its end (7.9 us),
after the input is released at 7.25 us, so cal_idle_drift reads 342 uV
against its limit of 400. On the schematic that corner reads 129 uV. The
row is met, with the least margin of the cal rows, and the tail will shrink
with the droop's cause.

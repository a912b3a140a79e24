Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan, and it was fixed before the circuits were drawn.
A second reading of the corrected plan and the specification added the cases
from R9 on. Each row gives the failing case, its severity, the fix, and the
bench or run that now covers it. A row whose test does not exist yet says so.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case in the plan
     - Severity
     - Fix
     - Covered by
   * - R1
     - rx of 50 Ohm needed a gm/Id above the weak-inversion ceiling. At a
       realistic rx the bandwidth fell to 48 MHz at ss_hot before any Z
       parasitics.
     - serious
     - Rf of 1.5 kOhm, a wide X pair at 500 uA, and a budget for the whole
       Z capacitance.
     - ``ac`` at every corner prints rx_ohm and cz_pf beside bw_mhz.
   * - R2
     - The diamond's PMOS-less-NMOS offset drifts by about 130 mV to ss_cold
       and ff_hot, beyond an 8-bit DAC's range at its ss_cold LSB.
     - serious
     - A sign and more magnitude bits (see R9 for the final count).
     - ``cal`` prints offset_raw_mv, the final code and full_scale at every
       corner and sample. ``trim`` checks the full scale against the raw
       offset.
   * - R3
     - THD was budgeted with the loop gain at 1 MHz, but HD3 sits at 3 MHz
       where the loop gain is 27 to 30 dB.
     - serious
     - Each harmonic is budgeted with the loop gain at its own frequency.
     - ``thd`` at 4.5 V at every corner prints hd2_dbc and hd3_dbc. ``ac``
       prints loop_gain_2mhz_db and loop_gain_3mhz_db. The row is met at tt
       and ss_cold and still missed at the other corners (pending).
   * - R4
     - ``thd``, ``ac`` and ``noise`` ran untrimmed, with the output up to
       0.56 V off vref, which the calibrated product never shows.
     - serious
     - ``thd`` calibrates first. ``ac`` and ``noise`` run a DC trim search.
     - Each prints out_dc_mv before its analysis.
   * - R5
     - Headroom was checked at ss_cold only. At ff_hot and 4.5 V the output
       diamond's NMOS follower ran out of room at the negative peak.
     - serious
     - Headroom at both ends at 4.5 V, with wide output pairs.
     - ``thd`` at ff_hot and 4.5 V. ``make headroom`` reads each output
       device's margin on the schematic outside CI, since device operating
       points are not readable in signoff's extracted runs (document
       Crossings).
   * - R6
     - The MSB decision needs the DAC reference within about 0.6%, which a
       few uA into several pF could not reach by reset release.
     - moderate
     - Every bias output on its real load, a DAC reference of 20 uA with a
       follower on its gate line, and an 8-cycle wait.
     - ``bias`` with the real loads. ``cal`` prints the drift of the DAC
       reference node from reset release to the idle window.
   * - R7
     - The search leaves 0 to 1 LSB of one sign, 1.82 mV at ff_hot.
     - moderate
     - A half-LSB source in the sign's direction after the search.
     - ``cal`` offset_mv at every corner and sample, and the logic bench's
       offsets of (k + 0.95) and (k + 0.05) LSB in both signs.
   * - R8
     - The noise budget left out rx and the source resistor, and a fully-on
       NMOS switch gave negative noise in .noise.
     - moderate
     - A PMOS series switch, a noiseless source resistor in the noise deck,
       and DAC switches in saturation.
     - ``noise`` prints each device's share and fails on a negative one.
   * - R9
     - The trim range was sized from ss and ff, which hide the skew between
       NMOS and PMOS thresholds. Simulated on the diamond alone with equal
       bias, the offset moves by +229 mV at sf and -40 C and by -227 mV at
       fs and 85 C from its typical value, against 179 mV of range.
     - serious
     - Ten magnitude bits, 1023 LSB, at the same LSB.
     - ``trim`` at every corner and at sf_cold and fs_hot, with mismatch,
       in the row trim_range.
   * - R10
     - DAC cells that are off at code zero collapse their drains, and
       switching many of them on kicks the shared gate line for longer than
       a decision lasts.
     - serious
     - Every cell conducts during calibration and is steered between Z and
       a dump node near Z's voltage. Unselected cells turn off after the
       search.
     - ``cal`` at every corner and sample.
   * - R11
     - A bias that never starts passes a settle-time check against the
       record's own last value.
     - serious
     - The final currents come from an operating point in the started
       state, and the bench fails when an output ends the ramp more than 5%
       away from it.
     - ``bias`` at both ramps. A copy with the start-up disabled failed as
       it should, outside CI.
   * - R12
     - With inp at vref through the whole search, a series switch that
       never opens, or whose well is tied to inp, stays hidden.
     - serious
     - The series PMOS has its well at vdda. ``cal`` holds inp well away
       from vref until calibration is over.
     - ``cal`` draws the input level per sample: near ground, a volt below
       vref or a volt above it (inp_hold_v).

The first cut was then reviewed by reading its netlists, benches, documents
and CI logs and by simulating it. Rows R13 to R29 give its findings in
order, with the fix and the run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case in the first cut
     - Severity
     - Fix
     - Covered by
   * - R13
     - The DAC's PMOS units ran in triode at ff_hot, so Z above 2.3 V
       collapsed them and Zt fell from 260 to 79 kOhm. THD was -39.5 dBc at
       ff_hot and the gain 3.86.
     - serious
     - A DAC whose units run at a third of the overdrive, with common nodes
       on a floor that tracks their saturation voltage.
     - ``thd`` at every corner. ``make headroom`` prints Vds less Vdsat of
       the core's and the DAC's output devices at rest and at both peaks
       (``headroom``), and of every DAC bit over the Z swing
       (``dac_headroom``).
   * - R14
     - At sf_cold the X pair's NMOS ran out of drain voltage, and THD was
       -40.7 dBc.
     - serious
     - Wider Z mirrors, cascode references for headroom, and less trim
       current. THD at sf_cold is still missed and pending.
     - ``thd`` at sf_cold, and ``make headroom``.
   * - R15
     - The trim held up to 0.5 mA of imbalance in the X pair at sf_cold and
       fs_hot.
     - serious
     - Rf of 2.7 kOhm, and X pair ratios that centre the untrimmed offset
       between sf_cold and fs_hot.
     - ``cal`` prints the trim code, ``trim`` the range with mismatch, and
       ``make headroom`` the margins at the trimmed point.
   * - R16
     - Gain and offset ran at the locked corners only, and at sf_cold the
       gain was 3.52 with the DAC's gate line drifting 30 mV.
     - serious
     - The rows gain_skewed and offset_calibrated_skewed at sf_cold and
       fs_hot with 8 samples, and the drift mended (R17).
     - Those rows.
   * - R17
     - ``cal`` read its windows while out still settled from its limit.
     - serious
     - ``cal`` prints out's drift across each window. The cause, the
       array's gate line kicked as the selected cells leave triode, is
       mended by clamps that limit how far Z falls when out overloads, a
       follower of 45 fingers on each line, and reference loops that run
       on quiet copies of the lines.
     - The rows cal_idle_drift and cal_step_drift at every corner and
       sample.
   * - R18
     - The noise row was listed as not measured, though the data gave a
       figure.
     - serious
     - ``noise`` bounds the combined share of the devices whose noise the
       kit leaves undefined, names them, fails above 1e-3 of the total,
       and prints en_nv.
     - ``noise`` at tt. The stretch row is recorded as missed.
   * - R19
     - The measurement script's tests missed 10 of 25 planted mutations.
     - serious
     - Tests with known answers for each figure, in both orders where a
       worst or first is picked, and bad files that must fail.
     - ``make unit``.
   * - R20
     - THD was read below 1 Vpp at ff_hot and fs_hot.
     - moderate
     - An input of 133 mV peak, and the swing printed.
     - The row thd_swing at every corner.
   * - R21
     - The ``ac`` deck copied the top's wiring, and the 5 V fan-out and Y
       had no wire loads.
     - moderate
     - The top is split into rimcalamp_analog_inner, with out and the top
       of the feedback network as separate ports, which ``ac`` includes
       with its probe between them. The fan-out nets and Y carry wire
       loads.
     - ``ac``.
   * - R22
     - The isolated p-wells' junctions at X, out and the followers' sources
       were not modelled.
     - moderate
     - They stood in an include of the top while the core was a schematic.
       The extracted core now carries them.
     - ``ac`` and ``thd`` on the extracted core.
   * - R23
     - The DAC's reference loops had no stability result.
     - moderate
     - ``dac_loops`` opens each loop at its follower's gate, with the real
       gate-line load.
     - ``dac_loops`` at every corner.
   * - R24
     - Documents disagreed with the netlists and the CI run.
     - moderate
     - Each figure is written from the run that makes it, and names it.
     - Reading.
   * - R25
     - A model-moving fault planted in the drawn core cannot fail the
       model's row.
     - serious
     - The slip goes into a block that stays a schematic, with two fault
       entries on one patch.
     - ``feedback_rf_long_bandwidth`` and ``feedback_rf_long_model``, Rf
       drawn half as long again, fail bw_closed_loop and model_bw.
   * - R26
     - A finger swap between equal devices is invisible to lvs, and a wait
       one cycle short passes a bound of 64 cycles.
     - serious
     - The layout fault leaves one drain strip floating. The logic fault
       comes with the logic bench.
     - The fault of ``signoff/rimcalamp_cfoa.toml`` fails lvs.
       ``logic_keep_ignores_sign`` fails the logic bench, which also checks
       the exact done cycle.
   * - R27
     - CI time was budgeted before the skewed rows, the extracted core and
       the layout checks were added.
     - serious
     - ``cal`` and ``thd`` were timed with the extracted core before it
       went into the models configuration.
     - The CI time in the README.
   * - R28
     - The DAC loops' bench had no row.
     - serious
     - Rows of at least 50 degrees for each loop.
     - dac_loop_margin_nmos and dac_loop_margin_pmos.
   * - R29
     - Well junctions in the core's schematic would be ideal elements in
       the lvs reference, and dummies with gates at vss are not dropped.
     - serious
     - The core's cell holds devices only, and its dummies are shorted to
       their own well's source.
     - lvs in ``signoff/rimcalamp_cfoa.toml``.

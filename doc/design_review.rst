.. ------------------------------------------------------------------------------
.. design_review.rst -- findings of the plan reviews and what covers them
.. ------------------------------------------------------------------------------

====================
bobpga design review
====================

1. Plan review
==============

The plan was read by reviewers who had no part in it. They worked concrete cases
through it by hand, recomputed its budgets and reported only faults that they could
show. No circuit was simulated in the review. The plan was then fixed, and each
finding below is covered by a bench or a run of the project.

The following table lists the findings with their severity, the fix and the bench or
run that covers them. Status gives the last result of that bench on the schematic;
the figures are those of ``signoff run signoff/bobpga.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 18 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - A constant-gm reference lets the tail current fall by a third at slow, so the
       single G2 unit at 7/1 runs out of linear range (IM3 near -38 dBc).
     - row fails
     - Tail current held constant over temperature by a PTAT plus CTAT reference;
       degenerated pair.
     - im3 row at every corner; unit bench prints the tail current
     - met at tt, slow and fast
   * - 2
     - Output capacitance at 7/1 with every load drain and six idle G2 gates on the
       outputs: 0.5 to 0.8 pF, so the bandwidth falls below 20 MHz at slow.
     - row fails
     - Cout budgeted per unit with idle units included; shared drain fingers; idle
       pairs' gates switched off their inputs and held at vss. The unit bench gives
       321 to 452 fF at 7/1 before wiring.
     - bandwidth row at every corner; unit bench prints Cout
     - met at tt, slow and fast
   * - 3
     - Degeneration divides gm and the pair's output conductance alike, so an
       uncascoded pair leaves about 1 dB of gain error at 7/1.
     - row fails
     - Cascoded pair; bleeders below the cascode; a weak cross-coupled pair per unit
       that cancels most of the remaining conductance; idle pairs' gates at vss, so
       that idle units add no leakage transconductance at fast.
     - gain row at every corner; unit bench prints g / Gmu
     - met at tt, slow and fast
   * - 4
     - One injector pair for the whole output must change its current 7:1 with the
       code, so the output common mode moves 55 to 85 mV.
     - block fails its window
     - An injector pair in every unit for 12 % of its current.
     - stability row at 1/1 and 7/7; function bench prints the common-mode error
     - met at tt, slow and fast
   * - 5
     - Load headroom at 85 C and 1.08 V, a crossing that CI does not run.
     - row fails at a crossing
     - Constant-current bias; vocm at the centre of the window measured at slow and at
       85 C, 1.08 V.
     - ``make crossings``
     - gain missed at 85 C and 1.08 V (-0.81 dB at ff, -0.51 dB at ss), listed
   * - 6
     - A code step charges idle gates from the bias lines, and minimum-length switches
       passing 0.5 V are off at slow, so the units stay off for 1 to 1.5 us.
     - rows at risk
     - Line drivers, decoupling of ten times the largest group on vbn, vbp and vcas,
       L=0.5u switches. Charge caps in each unit later took over most of the gate
       charge, and vbp's decoupling was halved to 16.5 pF with twice the replica
       current, so the line recovers about four times faster.
     - function row (1 us per code step); startup row
     - met at tt, slow and fast
   * - 7
     - Bandwidth bought with current alone passes 1.1 mW.
     - row fails if repaired by current
     - Always-connected capacitance reduced first; 50 uA per unit.
     - power row
     - met at tt
   * - 8
     - A start-up that senses an inverter threshold never releases a long-channel
       reference.
     - block fails
     - Start-up compares the core current against a weak fixed sink.
     - startup row; bias bench prints the start-up branch current
     - met at tt, slow and fast

2. Second review
================

A second reading of the plan and the specification found two more cases. Both held
for the plan and are kept here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 18 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 9
     - Start-up timed to the run's own final value passes a dead reference, whose
       final tail current is leakage and whose outputs float at a constant level. No
       bench measured gain after a supply ramp.
     - row passes wrongly
     - The output common mode is timed to within 15 mV of vocm. The supply current is
       timed to its own final level only where that level lies within 30 % of the
       design value for its code (the reference spreads by -16 to +19 % over the
       corners the ranges allow); otherwise the window reads 1000 us, so a dead or
       half-current reference never settles. The function bench starts with a 1 us
       supply ramp at pd low and measures gain after it.
     - startup and function rows; test cases ``startup_dead_bias``,
       ``startup_half_bias``, ``startup_far_bias`` and ``startup_ramp_last``
     - met at tt, slow and fast
   * - 10
     - vcp is the control node of the common-mode loop. Decoupling it like a bias
       line would lower its pole to about 15 MHz and the phase margin to about 35
       degrees at 7/7.
     - row fails
     - vcp has no decoupling. The total capacitance on vcp must stay below 1.9 pF
       for 55 degrees at 7/7, from the cmfb bench at fast with 4.2 uA injectors. The
       loop restores vcp after a code change.
     - stability row at 7/7; cmfb bench
     - met at tt, slow and fast

3. Review of the unit as built
==============================

The unit as built departs from the plan in three ways: bleeders into the cascode
sources, a weak cross-coupled pair that cancels output conductance, and switches that
hold an idle pair's gates at vss. A reviewer who had no part in the design read the
netlists, benches and design notes, worked cases by hand and read the waveforms of
the function bench at slow. No failing case was found in the cross-coupled pair at any
legal code or in the bias start-up itself. The cases below were found instead, and
each was then run and mended as the table gives. Status is the last result on the
core as extracted, from ``signoff run signoff/bobpga.toml`` and ``signoff run
signoff/crossings.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 18 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 11
     - The stability bench broke the common-mode loop with a voltage source alone
       between the vcp follower and the injector gates, so the vcp pole never entered
       the reading.
     - row passes wrongly
     - Both loops are read by double injection (Middlebrook) at their breaks.
     - stability rows; test cases ``stability_cm_low``, ``stability_cm_high`` and
       ``stability_no_crossing`` on a stand-in with a second pole behind each break
     - met, 84.0 to 111.5 degrees (cm) and 71.9 to 73.0 (dm), extracted
   * - 12
     - The stability bench assembled its own core from the schematic, so it would
       never see the extracted netlist.
     - row passes wrongly after layout
     - core keeps its two loop-closing connections as pin pairs (fbp, fbn against the
       outputs; cmo against vcp) that bobpga joins, and the bench breaks the loops
       between them on the core as listed. The drawn G2 input buses run beside the
       outputs and put 51 and 53 fF across the two G2 breaks. The same tt deck with
       both caps deleted gave the same margins to 0.001 degree.
     - both stability rows
     - met
   * - 13
     - The start-up bench read a tail current by device name, which the extracted
       netlist renames.
     - row fails after layout
     - The bench times the supply current to its own final level and holds that
       level within 30 % of the design value for its code.
     - startup row; flat stand-in ``stand_in_startup.sp`` and its cases, among them
       ``startup_high_bias`` and ``startup_far_bias`` for the range
     - met, 1.72 to 2.28 us, extracted
   * - 14
     - Start-up was timed only at 7/1 and 7/7. At slow the 1/1 common mode sat 17.8 mV
       off vocm in the function bench's first window.
     - row passes wrongly
     - Supply ramp and pd release are timed at 1/1, 7/1 and 7/7, worst case reported.
       The 17.8 mV was start-up still settling in that window. With the faster
       common-mode loop of case 15 the window reads 6.4 mV at slow.
     - startup row; case ``startup_stuck_1_1``
     - met
   * - 15
     - A code step moved the output common mode by up to 345 mV at slow and left it
       45 mV off 1 us later. A newly enabled unit took about 220 fC from vbp for its
       load and bleeder gates, and vbp needed 1 us to recover.
     - at risk (the ADC's common-mode range)
     - Each unit supplies its gate charge from its enable edges through two MIM caps,
       and the vcp follower is faster. The two caps were sized over all eight
       corners, because the balance moves with vdd and the resistor corner, and the
       vbp line was made four times faster for the residue. The function bench prints the
       settling time to 15 mV after each step.
     - function bench, figure cm_settle_us and the project row cm_step_settling
       (at most 1 us after a code step)
     - met, 0.45 to 0.61 us, extracted, and 0.29 to 0.64 us at the crossings
   * - 16
     - At ss and ff, 85 C, 1.08 V the pair and cascode lacked about 0.1 V of room, and
       the gain at 7/1 was -0.51 and -0.81 dB.
     - row fails at a corner the ranges allow
     - Short-channel pair, wider cascode and tails, replica tail at its own VDS, and a
       canceller whose strength follows Gmu over temperature.
     - crossing rows of ``signoff/crossings.toml`` in CI; unit bench at every corner
     - met, -0.33 to +0.38 dB

4. Review of the drawn core, the model and the release
======================================================

The whole specification had been met on the extracted core at tt, slow and fast and
at the five crossing corners. A reviewer who had no part in the design read the
netlists, the layout script and its GDS, the model and its bench, the datasheet and
the design notes, and worked cases by hand. Runs beyond the sign-off were then made
on the same revision: ``.ci/run`` on a clean clone with an empty HOME, the IM3 bench
at slow over 30 mismatch samples, the gain and bandwidth benches with the core
extracted with wire resistance, and stress benches on output amplitude and on the
input and reference common mode. The table below gives the circuit cases of that
review. Cases 21 and 22 (the model) and the model's part of case 19 stand in
signoff/pending. Status is the last result on the extracted
core, from ``signoff run signoff/bobpga.toml`` and ``signoff run
signoff/crossings.toml`` of this revision unless it names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 18 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 17
     - ``.ci/run`` on a clean clone ended SIGNOFF FAIL on a revision that had passed.
       The kit's PCell library writes each device module to the system temporary
       folder and deletes it after loading, so two layout builds at once (a fault's
       build and another configuration's) took each other's file.
     - CI verdict not repeatable
     - Every layout run gets a private temporary folder (Design notes, section 2.12).
     - ``tests/test_layout_builds.py`` in ``make tests`` (three copies, 30 rounds of
       builds at once); clean-clone CI
     - met, 90 of 90 builds with the fix, 8 of 90 failed without it
   * - 17
     - The same clean-clone run took 30.0 minutes and 189 CPU-minutes, most of it in
       the gain bench, whose 49 operating points each took hundreds of Newton
       iterations of gmin stepping. The sources of idle units were reached by
       leakage alone, so operating points left them wherever gmin did.
     - CI over its time
     - Idle units hold their pair and canceller sources at vdd. The gain bench starts
       each code pair from clamps that four reference operating points predict, and
       takes the gain from two operating points about vocm (Design notes, section
       2.18).
     - ``tests/test_gain_bench.py`` in ``make tests``; clean-clone CI, which prints
       its CPU time
     - met, ``.ci/run`` on a clean clone of the two-row core with the drawn bias and
       nine crossing corners, alone on 8 cores: 187.5 CPU-minutes and 28.2 minutes,
       against 200 CPU-minutes and 30 minutes
   * - 18
     - IM3 at 7/1 and slow over 30 mismatch samples read -42.7 to -36.2 dBc, 6 samples
       above -40 dBc. The one G2 unit carried the signal current and G1's offset
       current on a cascode current of 17.5 uA, the tail less the bleeder.
     - a fifth of the parts at slow miss a row
     - Tails 17 % stronger (28.6 uA at tt), bleeders cut to 5.5 uA so the cascode
       carries 23 uA, degeneration resistor 16u (Design notes, sections 2.13 and
       2.14).
     - project row ``im3_mismatch`` (30 samples at slow, every sample at most -40
       dBc); IM3 row at the crossings
     - met, -47.7 to -43.4 dBc over the 30 samples; -45.3 to -49.4 dBc at the crossings
   * - 19
     - The linear range ended just past the IM3 test level. No full scale was stated,
       and at 1/7 the output is limited by G1 whatever the input.
     - integrator misled; row at risk
     - Full scale measured per code and corner by ``bench/fullscale.sp`` and stated
       in the datasheet with the input amplitude, 1/7 included. The unit's range grew
       with the tail current (section 2.14), but full scale times the 7/1 bandwidth
       is bounded by the tail current over the output capacitance (section 2.15).
     - project row ``full_scale`` (at least 280 mVpp at 7/1 and 1/1, every corner)
     - missed, 242 mVpp at slow and 236 to 279 mVpp at the crossings; in signoff/pending
   * - 20
     - vdd and vss were Metal4 buses 0.6 um wide and 520 to 585 um long, fed from one
       end, with one via3 a unit. By hand vss rose 4 to 26 mV along the row at 7/7,
       and each unit's tail follows its local rail. With the core extracted with wire
       resistance the gain error at tt read 0.259 dB (0.149 dB with capacitance only),
       the bandwidth at ff with wcs resistors 18.74 MHz, and the output common mode
       never settled after a code step.
     - row fails with wire resistance
     - The core is redrawn in two rows around a bus channel, common-centroid in both
       directions, with TopMetal1 straps over the tails and the loads, TopMetal2
       spines at both ends and 5 to 8 via stacks a unit to each strap. The worst drop
       by hand is 0.66 mV from both ends, 0.94 mV from one (Design notes, section
       2.19).
     - ``make rc``, outside CI: gain, bandwidth and function benches at tt, fast and
       ff with wcs resistors with the core and the bias extracted with and without
       wire resistance
     - met: every row holds with wire resistance, gain error moves by at most
       0.008 dB, bandwidth by at most 1.7 % (20.33 MHz at ff with wcs resistors);
       record PASS
   * - 23
     - vocm = 0.78 V, inside the stated window, gave -1.08 dB at 7/1 at ff, 85 C,
       1.08 V, and the nominal 0.72 V was outside the window at ss with bcs
       resistors. The input common mode was stated as vocm only.
     - row fails inside the stated window
     - The window was measured by gain on the extracted core at all eight corners
       (Design notes, section 2.16). vocm is 0.69 V, and the datasheet states 0.67 to
       0.71 V with the input common mode within 35 mV of vocm. The +-50 mV and
       +-100 mV aimed at are not reached on a 1.08 V supply.
     - project row ``common_mode_window`` from ``bench/window.sp``, which sets vocm
       and the input common mode at each edge itself
     - met, -0.40 to +0.39 dB at every corner
   * - 24
     - Past full scale the gain expanded and the output ran rail to rail at 7/1 and
       1/1.
     - overload drives the ADC rail to rail
     - At a > b, G1 can deliver a times the current that G2 can take, so past full
       scale the outputs leave the linear range whatever the canceller does. The
       canceller's negative conductance is limited by its own tail and falls away at
       large swing, so nothing latches. The datasheet states the swing under overload
       (each output from 0.15 V to vdd - 0.1 V), and the gain is back 1 us after the
       overload ends.
     - project rows ``overload_recovery`` (within 0.1 dB 1 us after a burst of 3 times
       the full-scale input at 7/1) and ``overload_swing_low``,
       ``overload_swing_high``
     - met, outputs 0.259 V to vdd - 0.133 V, gain back within 0.001 dB

5. Review of the two-row core, the drawn bias and the windows
=============================================================

After the two-row core and the drawn bias were signed off, a reviewer who had no part
in the design read the unit, core and bias netlists, the layout scripts, the window,
full-scale and overload benches, the model bench and the datasheet, and ran benches of
their own on the extracted core and bias. Cases 25 to 28 are not built yet and stand
in signoff/pending. Status is the last result on the extracted core and bias unless
it names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 18 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 25
     - The window row moves one edge at a time. With vocm 0.71 V and the input 35 mV
       above it, a bench of the reviewer's read -0.554 dB at ss, 85 C, 1.08 V and
       -0.631 dB at ff, 85 C, 1.08 V.
     - row fails inside the stated window
     - Judge the window as a rectangle, its four corners and four edges at every
       corner, and narrow or recentre it until all eight hold.
     - the window row with eight edges
     - not built in CI; both edges at once on this revision read -0.584 dB at ss,
       -40 C, 1.08 V with bcs passives, vocm 0.67 V and the input 35 mV below it, so
       the datasheet bounds the input at 0.655 V
   * - 26
     - Full scale is stated for the nominal part. THD at 7/1, 1 MHz and 200 mVpp
       reached -33.6 dB over 30 mismatch samples at slow, mostly second order from
       G1's offset current in the one G2 unit.
     - a part in ten misses its stated full scale
     - THD at the test level judged over mismatch at slow, HD2 and HD3 printed apart,
       median and worst in the datasheet.
     - a project row on THD at 7/1 over 30 samples at slow
     - not built
   * - 27
     - The overload bench drives three times full scale at the input, a quarter of
       G1's range. Driven harder, the outputs reach 0.064 V at slow, below the 0.15
       V that the datasheet states for any overload.
     - datasheet wrong
     - Overload at ten times full scale and with a hard step to both input rails, at
       7/1 and 7/7 at every corner; state the swing that results.
     - the overload rows at the larger drives
     - not built
   * - 28
     - The amplifier has never been drawn as one cell. The loop joins and the bias
       lines exist only in netlist/bobpga.sp, and no LEF is given.
     - IP not deliverable as a block
     - A drawn top cell with the loop joins, bias lines and pins, checked by LVS
       against netlist/bobpga.sp and extracted as one, and its LEF.
     - DRC, LVS and a bandwidth row on the drawn top
     - not built
   * - 29
     - The datasheet's model table gave the figures of an earlier run.
     - datasheet figure without its run
     - Every datasheet figure is regenerated from the run that it names.
     - ``make datasheet`` and the tables from ``signoff run`` in ``.ci/run``
     - met on this revision

6. Later findings
=================

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 18 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 30
     - 7/1 gain -0.549 dB at ss bcs, 85 C, 1.08 V, +0.516 dB at ff wcs, -40 C,
       1.32 V.
     - row fails
     - Wider injectors, longer canceller tail, XMP2 26u (Design notes, section 2.20).
     - crossing rows
     - met, -0.329 to +0.375 dB
   * - 31
     - The datasheet stated its window, the output conductance row and every figure
       at every corner, beyond what was run.
     - datasheet wrong
     - Window bounded from both-edge runs, conductance and scope stated.
     - datasheet, sections 3 and 4.1
     - stated
   * - 32
     - In the bias, part of an XCN piece lay 20.6 um and the middle of XMSREF up to
       24 um from a ptap (LU.b); the kit's deck tests whole shapes and passed both.
     - layout rule
     - A ptap between XCN and XCC and one on each side of XMREF (Design notes,
       section 6.5).
     - KLayout region measurement of each part, run by hand; no check in CI
     - met, at most 17 um
   * - 33
     - The core's vdd and vss TopMetal2 spines, 6 um wide, stood 3 um apart over
       54.6 um of run (TM2.bR asks 5 um); the kit's deck did not flag it.
     - layout rule
     - The spines stand 5 um apart (Design notes, section 2.19).
     - the space is set in ``layout/core.py``; no check in CI
     - met, 5 um

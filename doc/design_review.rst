=============
Design review
=============

joltune builds a complementary body-driven OTA with a gain-boosted cascode
output, after Fig. 4c of "On the Feasibility of Cascode and Regulated Cascode
Amplifier Stages in ULV Circuits Exploiting MOS Transistors in Deep
Subthreshold Operation" (the regulated-cascode paper below, which the equation
numbers follow), and a nanowatt relaxation wake-up timer. This release draws
the two input cells of the OTA. ``ota_input_n`` holds Mn1 and Mn3 and
``ota_input_p`` holds Mp1 and Mp3. Each device is split into two halves in
wells of their own, placed A B B A, where A has its body on ``inp`` and B on
``inn``. Each well holds two fingers of W = 0.3 um and L = 2 um with a dummy at
each end on the rail. The four isolated p-wells of ``ota_input_n`` measure
10.60 by 1.74 um and share one nBuLay of 158 um2, closed by NWell walls of
0.62 um and a frame tied to ``vdd``. The n-wells of ``ota_input_p`` measure
10.44 by 1.51 um. A p+ guard ring tied to ``vss`` surrounds each cell.

The OTA itself is sized at schematic level by ``joltune size ota`` with the
differential booster form that the booster study chose (doc/ota_sizing.rst).
In ``signoff run signoff/ota.toml --only spec`` on the sizes of commit e202fbf
every binding row holds on the OTA's schematic at all 45 corners and in the 40
mismatch samples at tt, 0 C, 0.475 V (least gain 71.7 dB at ss, 80 C, 0.475 V,
least GBW 6.27 kHz, least phase margin 67.8 deg, at most 46.6 nA), while the
gain row fails in mismatch at the 0.475 V corners of ss, ff and sf in 1 of 360
samples (69.96 dB at ss, 80 C, the own row ``dc_gain_mismatch_low_supply``).
In ``signoff run signoff/ota.toml`` at commit 0320f6e, as ``.ci/run`` runs it
on a clean clone, the drc, lvs and pex items of both input cells pass, the own rows on the booster loops' margin and both start runs hold
except for the diode side's nmos loop, which rails at 11 corners, while the
own rows on the loops' DC gain miss at up to 21 corners, and the four planted
faults of the structure check (``guard_ring_deleted``, ``dummy_deleted``,
``guard_ring_floating`` and ``contact_shrunk``) and the bias mirror fault are
caught. The run ends in SIGNOFF OPEN, because the OTA has no layout, and only
SIGNOFF PASS is signed off. The structure check
of joltune reads the GDS and fails on an open or missing guard ring, a ring not
tied to ``vss``, a missing dummy, a shared or open isolated well, a cut that is
not its rule's square, or input centroids that differ. Each case below whose
test or run is not built yet keeps a row of ``signoff/pending``.

Review of the plan
==================

R1 to R9 come from "Design review of the architecture", where they were shown
with hand calculations and single ngspice operating points on the kit's
models, and were not run again here. P1 and P2 were measured on this machine
with an nmos in its own isolated p-well. S1 to S4 come from the section "Second
review of the plan" of that document. They were found by reading, nothing was
simulated, and their figures are estimates.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 33 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ``joltune size ota`` at tt, 27 C refuses Mn1, Mn3, Mp5 and Mn6, whose
       inversion coefficients of 0.3 to 4.5 lie outside a weak-inversion fit,
       and eq. 16 overstates GBW 1.4 to 1.5 times at 80 C.
     - critical
     - The sizer uses an all-region EKV fit valid up to an inversion
       coefficient of 10.
     - ``test_fit_checks_pass_or_stand_listed`` in ``tests/test_model.py``
       compares the fit's gm/ID and gmb/ID with ngspice near IC 0.01, 0.3 and
       3 at Vbs of 0 and 0.25 V, at all 15 corners. In ``make fit`` at commit
       8514f4c all were within 10% (worst 4.1%, ``pmos_w0.15_l1`` at ss,
       0 C). ``joltune size ota`` sizes with the all-region fits and refuses,
       naming the device and corner, a geometry that was not fitted, a Vbs or
       Vds outside the fitted range, or an IC above 10
       (``test_a_device_outside_the_fitted_geometries_is_refused``,
       ``test_a_body_bias_outside_the_fit_is_refused`` in
       ``tests/test_size.py``).
   * - R2
     - With a sizing made at ss, 0 C, Mn4 gets a Vds of 204 less 237.5 mV at
       ff, 80 C, 0.475 V, because Vsg5 at 1 nA spans 204 to 412 mV against a
       30 to 50 mV window.
     - critical
     - The booster loads are biased from replicas, and the sizer checks the
       node windows at all 45 corners.
     - The loads are replica-biased in every form. ``joltune size ota``
       checks every stacked device's Vds against its Vds,sat at all 45 corners,
       ``test_nodes_inside_their_windows_at_the_extremes`` holds X, Y and
       ``out`` at ff, 80 C, 0.475 V and ss, 0 C, 0.475 V, and the op bench
       prints ``vds_margin_mv``. The mirror gate A stays below its window at
       most corners (B1). Row ``joltune:review:r2_node_windows``.
   * - R3
     - The regulated-cascode paper's 1 nA booster needs Mn6 as about 91
       devices of 0.15/10 um, whose 1.4 pF puts the pole of Y at 7.7 kHz with
       a damping near 0.25.
     - major
     - I6 of 2.3 nA or more puts that pole 4 times above GBW, with
       compensation where damping falls below 0.5.
     - The sizer predicts each booster's unity-gain frequency, its cascode
       node's pole and its damping, with the gate capacitance of the cascode
       and of any compensation, and the same form puts a pmos gate on gn
       against a ringing nmos loop. The ac bench fails a gain that comes back
       above 0 dB (``test_a_gain_that_comes_back_above_0_db_fails``). The
       boost bench breaks each booster loop at its sense device, and own rows
       hold its margin at 45 deg and its loop gain at 20 dB at every corner
       (V1 to V3 below). Rows ``joltune:size:ota_booster_*`` and the
       ``ota:spec:boost_*`` rows.
   * - R4
     - At L = 10 um a 0.15 um device carries 0.38 to 7.1 times the current per
       width of a 1 um one, so a 1 um fit sets gates up to 58 mV wrong.
     - major
     - Fits are made at W = 0.15, 0.3 and 1 um for each L, and each mirror
       uses one unit width.
     - ``joltune fit`` fits every width apart. In ``make fit`` at commit
       8514f4c, checked again by ``tests/test_model.py``, the W = 0.15 um
       fits set the gate voltage within 4.3 mV of ngspice for the nmos and
       7.4 to 8.4 mV off for the pmos, past the 5 mV limit at every corner
       (rows ``joltune:model:narrow_fit_*``), and within 5 mV below IC 6.4.
       The W = 1 um fit scaled by width would set it 9.7 to 84 mV wrong.
       ``joltune size ota`` refuses a leg of the reference mirror that is not
       copies of its unit (``test_a_mirror_leg_of_another_width_is_refused``
       in ``tests/test_size.py``), and every other mirror of each form draws
       all its devices from one size entry of ``joltune/size/forms.py``.
   * - R5
     - At 11 to 15 nA, mirrored legs multiplied by 4 draw only 35 to 51 nA,
       inside the 60 nA row, and a layout patch with no build step is judged
       on the clean GDS.
     - major
     - Robust targets bring the total near 20 nA, and every layout or sizing
       fault has ``build = "make ota"``.
     - The four structure-check faults redraw with ``make -B gds``. The bias
       mirror fault ``tests/faults/bias_mirror_w4.patch`` makes the netlist
       again from the patched sizes with the committed codes and must fail
       ``spec:supply_current/schematic``; ``signoff run`` catches it. The
       layout faults wait for the OTA layout. Row
       ``joltune:review:r5_fault_build``.
   * - R6
     - At ff, 80 C an nmos reset switch of W = 0.15 um leaks 1.3 to 4.0 nA,
       more than the 1 nA charge current, so the ramp stops.
     - major
     - The reset path leaks below 1% of the charge current, and the period
       equation includes it.
     - Not built yet. Row ``joltune:review:r6_reset_leakage``.
   * - R7
     - The first own miss in a pending list locked with explicit rows makes
       ``signoff lock`` fail.
     - major
     - The locked list holds the wildcard ``joltune:*`` for own rows.
     - Covered. The lock item of ``signoff run signoff/ota.toml`` passes.
   * - R8
     - Corners written with ``at`` share one SIGNOFF_CORNER value, so a code
       table keyed by corner name finds no code, and CI never rebuilds it.
     - major
     - Codes are keyed by SIGNOFF_PROCESS, SIGNOFF_TEMP and SIGNOFF_VDD, and a
       ``[[rebuilt]]`` entry checks the table.
     - A bench looks its code up by SIGNOFF_PROCESS, SIGNOFF_TEMP and
       SIGNOFF_VDD, and by point alone where the table does not hold the
       corner's name, as for a corner written with ``at``
       (``test_a_corner_written_with_at_is_found_by_its_point`` in
       ``tests/test_trim.py``). The ``[[rebuilt]]`` entry of
       ``signoff/ota.toml`` compares ``trim/ota_codes.csv`` with the table
       that the build writes. The codes are the sizer's, and ``joltune trim``
       is not built (row ``joltune:trim:ota``).
   * - R9
     - The feedback inductor shorts the open-loop bench at DC, so the DC slope
       reads A/(1 + A), near 0 dB.
     - minor
     - The gain is taken from two operating points with a DC source in series
       with the inductor, resolved to 0.2 uV.
     - Not built yet. Row ``joltune:review:r9_dc_gain_crosscheck``.
   * - P1
     - An isolated well with one NWell side removed passes DRC and LVS,
       because Magic takes all p-well over nBuLay as isolated.
     - major
     - The structure check fails on an isolated well not closed by NWell. The
       gap stays on row ``joltune:tool:open_isolation_ring``.
     - Built. ``test_isolation_gap_to_outside`` and
       ``test_isolation_outer_side_removed``.
   * - P2
     - The extraction holds no junction of the isolated wells, so the input
       capacitance and leakage are missing.
     - minor
     - The benches add the kit's isolbox per well (sizes under C2), under row
       ``joltune:tool:isolated_well_junctions``.
     - The op and ac benches add the kit's isolbox inside the ``ota``
       subcircuit for each isolated p-well and its ddnwpsub for each n-well, at
       the sizer's estimate of each well
       (``test_a_well_on_an_inner_net_goes_inside_the_subcircuit`` in
       ``tests/test_bench.py``), under row
       ``joltune:tool:isolated_well_junctions``.
   * - S1
     - Each corner passes with its own code, but a die keeps one, and an ss
       die on the 0 C code falls below 3 kHz GBW at 80 C.
     - critical
     - ``joltune trim`` picks one code per process that holds every binding
       row at all nine of its points.
     - ``joltune size ota`` writes one code per process, the same on its nine
       lines of ``trim/ota_codes.csv``, chosen from the fits; every bench looks
       it up (``tests/test_bench.py``). The choice by simulation,
       ``joltune trim``, is not built. Row ``joltune:review:s1_static_trim_code``.
   * - S2
     - No limit reads the boost and start benches, and about 400 fF at Y
       leaves about 25 deg of booster phase margin.
     - major
     - An own check fails when a booster loop has less than 45 deg or the
       start bench does not settle, at all 45 corners after extraction.
     - Own rows of ``signoff/ota.toml`` on the boost and start benches,
       judged on the schematic until the OTA layout is drawn. Row
       ``joltune:review:s2_booster_stability_limit``.
   * - S3
     - The timer row trims each corner with its own code, which hides a drift
       of about 5% in period from a threshold proportional to VDD.
     - major
     - One code per process and MIM corner, chosen at 27 C and 0.5 V, is also
       held over temperature and supply against 5%.
     - Not built yet. Row ``joltune:review:s3_timer_fixed_code_drift``.
   * - S4
     - The 10 us start ramp injects up to about 20 nA and the ideal ``iref``
       forces full bias from VDD = 0, either of which can hide a stuck state.
     - major
     - A 100 ms ramp runs beside it with an ``iref`` that rises only once VDD
       can carry it, and both must settle.
     - The start bench runs both ramps with an ``iref`` sink that carries
       nothing below 0.25 V of VDD and all of it from 0.45 V, and never pulls
       ``iref`` below ``vss``. Row ``joltune:review:s4_slow_ramp_start``.

Review of the booster study
===========================

These cases come from the section "Review of the booster study" of "Design
review of the architecture", where they were worked through with ngspice on the
kit's models. Their figures were not run again here.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 33 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The mirror gate A spans 198 mV over the corners against a 151 mV
       window, and the least-current code leaves it 46 mV low at ff, 80 C.
     - major
     - Codes are first filtered by the node windows at all nine points, and
       the ratio spans at least 4.4 times.
     - The sizer keeps only codes that hold every node window and binding row
       at all nine points before it looks at current
       (``test_the_least_current_code_that_breaks_a_window_is_not_picked``),
       and the ratio spans 4.5 times. A cannot be held at most corners in any
       form; the op bench prints ``vos_mv``. Row
       ``joltune:review:b1_trim_mirror_gate_window``.
   * - B2
     - At a fixed 0.12 V drive the same-type sense current spreads 406 times
       (nmos) and 3400 times (pmos) over the corners.
     - major
     - That form gets a load that tracks every corner, and the study prints
       each form's spread.
     - The booster study (``make booster-study``) prints each form's booster
       current spread from the sizer's predictions in doc/ota_sizing.rst.
       Row ``joltune:review:b2_same_type_booster_spread``.
   * - B3
     - A differential booster with a pmos pair at X near 0.12 V stays
       saturated only if its reference rises at least 11 mV from 0 to 80 C.
     - medium
     - The reference comes from a replica of the stack, and the study prints
       each form's headroom.
     - The study prints each form's headroom at ff, 80 C, 0.475 V and ss,
       0 C, 0.475 V. The differential form takes each pair's gate bias from a
       replica of pair and tail fed from the reference mirror. Row
       ``joltune:review:b3_differential_booster_headroom``.
   * - B4
     - At ff, 80 C an nmos of 0.3/10 um gives 29 dB at 2 nA and 22 dB at
       20 nA, so more current does not buy gain.
     - medium
     - Current above the 20 nA aim is spent only against leakage or to hold a
       node.
     - The sizer checks the current at every corner against a 45 nA aim. Row
       ``joltune:review:b4_current_not_gain``.
   * - B5
     - The leakage rule counted only gates longer than 20 um, but a 10 by
       10 um nmos leaks 188 pA at ff, 80 C, 5% of a 3.8 nA node.
     - low
     - Every gate's leakage is counted at every corner.
     - ``joltune size ota`` counts every gate's tunnelling and overlap current
       and every drain junction against 5% of each net's bias current at every
       corner (``test_a_net_at_5_1_percent_is_refused_and_at_4_9_accepted``,
       ``test_a_short_wide_gate_is_counted_as_well_as_a_long_one``). Forward
       junctions and wells are not counted. Rows
       ``joltune:review:b5_gate_leakage_every_gate`` and
       ``joltune:size:leakage_not_counted``.

Review of the timer
===================

These cases come from the section "Review of the timer" of "Design review of
the architecture", where they were worked through with the kit's models (T6 by
logic only). Their figures were not run again here.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 33 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The n-to-p threshold spreads 2.4 times over process, and a
       difference-of-Vgs threshold moves the frequency by +10% and -15% over
       0 to 80 C.
     - major
     - A difference-of-Vgs threshold gets a charge current of the same
       temperature law.
     - Not built yet. Row ``joltune:review:t1_threshold_temperature_law``.
   * - T2
     - A binary ladder with steps of at most 4% spans 1.6 times, not 1.8, and
       4% steps use the whole 2% row.
     - major
     - Half the largest step is at most 1.5%, so a binary ladder spans 1.44
       times and a geometric one 1.56 times.
     - Not built yet. Row ``joltune:review:t2_trim_span_steps``.
   * - T3
     - The swing read from the transient already holds the overshoot, so
       adding t_d put the period 5.9% off at sf, 0 C.
     - major
     - The period uses the static trip voltage from a DC sweep of the
       comparator and then matches within 0.7%.
     - Not built yet. Row ``joltune:review:t3_period_static_trip``.
   * - T4
     - At sf the swing is only 85 mV and moves by 3.4% over the supply range,
       which fails the static-code row.
     - major
     - The threshold moves the period by at most 1% over supply, with a swing
       of at least 150 mV at every corner.
     - Not built yet. Row ``joltune:review:t4_threshold_supply_swing``.
   * - T5
     - Two comparators differ by about 2.8 mV at one sigma, 3.3% of an 85 mV
       swing, so the half periods alternate.
     - medium
     - One comparator is shared through pmos-gated switches.
     - Not built yet. Row ``joltune:review:t5_shared_comparator``.
   * - T6
     - At power-up both capacitors are past the threshold, and a latch in its
       forbidden state could hold both resets off.
     - medium
     - The logic is reset-dominant, and the start bench ramps VDD in 10 us and
       100 ms.
     - Not built yet. Row ``joltune:review:t6_reset_dominant_start``.

Review of the input-pair placement
==================================

One well per device cannot give a common centroid in a single row, hence the
split into A B B A. The change was read against the plan and the
specification. The figures of C1 and C3 are estimates and short ngspice runs
that are not kept in the project. The two isolbox figures of C2 were run again
at tt, 27 C in a scratch ngspice run of the kit's isolbox model, whose deck is
not kept either.

Each input device has 2.4 um2 of gate. The kit's mismatch coefficients give
about 3.6 mV of threshold mismatch for the nmos pair and 2.0 mV for the pmos
pair, or about 12 and 7 mV seen from the body with gmb/gm near 0.3. Together
the pairs give a 3-sigma offset near 21 mV (C1).

The kit's isolbox takes the size of the NWell ring and subtracts 2.1 um in each
direction for the inner junction. At the drawn 10.60 by 1.74 um its inner area
is negative and ngspice finds no operating point. At 12.70 by 3.84 um one well
loads its input by 24.7 fF (well at 0.25 V, nBuLay at 0.5 V), about 49 fF for
the two wells of an input, and about 80 fF with the pmos n-wells added (C2).

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 33 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - 2.4 um2 of gate per device gives a 3-sigma offset near 21 mV against
       the 10 mV stretch row.
     - major
     - The sizer gives each device 10 um2 or more, and the layout takes its
       sizes from the sizer.
     - Not built yet. Row ``joltune:review:c1_input_size_offset``.
   * - C2
     - The isolbox fails at the drawn p-well size, four instances count the
       one nBuLay diode four times, and nothing models the pmos n-wells.
     - major
     - The benches place one isolbox per well at the p-well size plus 2.1 um,
       one nBuLay diode and one diode per n-well.
     - Not built yet. Row ``joltune:review:c2_well_junction_model``.
   * - C3
     - Each dummy, with gate, source and drain on the rail and its body on the
       input, adds about 13 fF per input over both cells and roughly doubles
       the bipolar emitter area.
     - minor
     - Each dummy gets a diffusion of its own on the body net, or becomes a
       poly dummy over field.
     - Not built yet. Row ``joltune:review:c3_dummy_input_load``.
   * - C4
     - The A wells border the frame and the B wells share a wall, so edge
       effects differ between ``inp`` and ``inn``, and A B B A does not cancel
       them.
     - minor
     - A dummy well is placed at each row end (D A B B A D), and the structure
       check compares edge distances.
     - Not built yet. Row ``joltune:review:c4_well_edge_symmetry``.
   * - C5
     - ``inp`` on Metal3 runs above ``inn`` on Metal2, which couples the
       inputs by about 1 fF and loads ``inp`` more.
     - minor
     - Both bodies run mirrored on one metal, and their extracted capacitances
       agree within 2%.
     - Not built yet. Row ``joltune:review:c5_body_route_symmetry``.
   * - C6
     - The shared nBuLay on ``vdd`` couples to each input through about 49 fF,
       and the specification has no PSRR row.
     - minor
     - The datasheet states that coupling from an AC run with the source on
       ``vdd``.
     - Not built yet. Row ``joltune:review:c6_nbulay_supply_coupling``.
   * - C7
     - Each device spans two wells, which the plan did not foresee.
     - minor
     - The plan now states the split, and the structure check takes each half
       as a well of its own.
     - Handled. ``test_isolation_wall_removed_between_devices`` (A-B wall),
       ``test_isolation_wall_removed`` (B-B wall) and
       ``test_isolation_outer_side_removed`` (frame side).

Review of the landed input cells
================================

A review of the cells as taken through ``signoff run signoff/ota.toml`` found
the cases below. L1 and L2 were run on a changed ``ota_input_n`` (L2 with
``--only drc,lvs``), and the L3 figures and the dummy junction areas come from
the pex netlists of a whole ``signoff run signoff/ota.toml`` on the cells as
drawn today, with W = 0.3 um, L = 2 um and four fingers per device. The
L4 figure comes from the review. The kit's models have junction diodes but no
bipolar action, so a scratch ngspice operating point at ff, 80 C (deck not
kept) gave only the junction current at 0.5 V of forward body bias: 3.3 nA for
the four active nmos fingers of one device and 2.4 nA for the pmos.

Every finger at W = 0.3 um hangs on one 0.16 um cut, so a lost cut (L2) costs
a 25 to 50% current error in one half. Two cuts need W of at least 0.64 um. In
the extracted cells ``inn`` couples 2.43 fF to ``g`` against 1.76 fF for
``inp`` (2.39 and 1.67 fF in ``ota_input_p``), and the two drain buses couple
to each other by 6.7 fF (7.1 fF in ``ota_input_p``). Magic also gives one
rail dummy per cell a junction that is not on silicon. It keeps one side of the
dummy's diffusion, and ext2spice fills the other terminal with the area and
perimeter of the rail's Metal1 (41.08 um2 and 288 um of ``vss`` in
``ota_input_n``, 8.54 um2 and 71.04 um of ``vdd`` in ``ota_input_p``), as
``make junctions`` found at commit bf9fb44. ``joltune junctions`` names the
artefact where it is expected and fails where it shows on any other device,
under row ``joltune:tool:ring_area_on_dummy``.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 33 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - With the ``vss`` strap to the ring and its two Via1 cuts deleted in
       ``ota_input_n``, the structure check, DRC and LVS pass. The ring floats,
       because every device sits in an isolated well and none ties the
       substrate.
     - major
     - The structure check follows the ring through Cont, metal and via to
       the port labelled ``vss``.
     - ``test_guard_ring_strap_to_vss_removed`` and the planted fault
       ``guard_ring_floating``.
   * - L2
     - A Cont shrunk to 0.16 x 0.04, 0.12 x 0.16 or 0.15 x 0.16 um passes DRC
       and LVS, because the deck takes it as a ContBar, which has no width
       rule.
     - major
     - The structure check fails on any Cont, Via1 or Via2 that is not its
       rule's square (Cnt.a, V1.a, Vn.a). The deck's gap stays on row
       ``joltune:tool:contact_bar_size``.
     - ``test_cut_size`` and the planted fault ``contact_shrunk``.
   * - L3
     - d1 carries 14.6 fF against 9.6 fF for d3 in ``ota_input_n`` (15.6 and
       10.4 fF in ``ota_input_p``), because the d1 bus runs beside the source
       rail.
     - minor
     - The drain buses get equal length and neighbours, and the body routes
       equal coupling to ``g`` (with C5).
     - Not built yet. Row ``joltune:review:l3_drain_bus_balance``.
   * - L4
     - The vertical bipolars under the body-driven devices draw about 1 nA of
       base current at 80 C once an input is 0.5 V from its source rail.
     - major
     - The datasheet states the input common-mode range that keeps this
       current below a stated value at ff, 80 C.
     - Not built yet. Row ``joltune:review:l4_bipolar_input_range``.

Review of the OTA schematic
===========================

The OTA as built at schematic level (the differential booster form, the four
diode divider for the targets, boosters of its own on the diode side, MIM
capacitors on the cascode gates, the trimmed reference diode) was given to one
reviewer with the specification and the change only. The reviewer ran the
sizer, the op and ac benches at all 45 corners, ``signoff sim`` with 40
mismatch samples at the extreme corners, a sweep of the trim codes, a loop
probe broken at each cascode gate and start-up transients, in a scratch copy.
The figures below are the reviewer's from those runs and were not run again
here, except for O4, whose fix is in the benches. Layout, CMRR, the MIM's
corners and booster loops under mismatch were not checked.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 33 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - In 40 mismatch samples the gain row fails at ff, 80 C, 0.475 V (12 of
       40, least 65.4 dB), ss, 80 C, 0.475 V (15 of 40) and ss, 0 C, 0.475 V
       (9 of 40), from the offset of X that the nmos pair booster leaves
       (sigma 17 to 19 mV). The gain row binds in mismatch at every corner.
     - major
     - Each n pair in eight fingers of 0.15/40 um: sigma(X) 6.2 mV at ss,
       80 C; one sample of 360 still misses.
     - Own row ``dc_gain_mismatch_low_supply``; row
       ``ota:spec:dc_gain_mismatch_low_supply``.
   * - O2
     - The sizer predicts 60.1 dB at ss, 0 C, 0.475 V where the ac bench gives
       72.1 dB, so its codes for ss and fs are not the best by simulation
       (ss code 3 gives 75.0 dB at least over its nine points).
     - major
     - Codes chosen from simulated figures, which is ``joltune trim``.
     - Not built. Rows ``joltune:review:o2_codes_by_simulation`` and
       ``joltune:trim:ota``.
   * - O3
     - The p booster's loop gain is 0.4 dB at ss, 0 C, 0.475 V: gp = 378 -
       323 = 55 mV leaves its nmos load below saturation.
     - medium
     - A lower Vsg for Mp4 or a higher target for Y, with the ff, 80 C gain
       checked again.
     - Not mended. Rows ``joltune:review:o3_cold_p_booster`` and
       ``joltune:size:ota_booster_p_headroom``.
   * - O4
     - ngspice's default gmin of 1 pS across each isolbox diode injects 8.3 pA
       into xt at ss, 0 C, 0.475 V, 55% of the divider's 15 pA, where the
       kit's junctions carry fA.
     - medium
     - ``.option gmin=1e-15`` in both bench decks.
     - Mended: ``benches/ota_op.sp`` and ``benches/ota_ac.sp`` set it, and
       ``signoff run signoff/ota.toml`` meets every row on the schematic with
       it.
   * - O5
     - 40 samples of the op bench at tt, 27 C, 0.5 V give a 3-sigma offset of
       13.2 mV against the 10 mV stretch row.
     - low
     - About 1.8 times the input devices' area, checked against the gain at
       ff, 80 C.
     - Not mended. The offset bench gives 14.3 mV above and 13.5 mV below
       the mean over 40 samples at tt, 0 C, 0.475 V in ``signoff run signoff/ota.toml`` at commit 127904f. Rows
       ``joltune:stretch:offset_3sigma`` and
       ``joltune:stretch:offset_3sigma_low``.
   * - O6
     - The diode side's boosters rail at 13 of 45 corners, where A leaves Mn2
       about 1 mV, which gives the systematic offset of up to -10 mV at ff
       and fs, 80 C.
     - low
     - A larger Vgs for Mn1, or a mirror whose gate does not stack two
       saturation voltages.
     - Not mended. Rows ``joltune:review:o6_diode_side_booster_railed`` and
       ``joltune:size:ota_mirror_gate_window``.
   * - O7
     - At ff, 80 C, 0.475 V the n tail carries 1.42 units where its replica
       carries 1.00, because the diode-connected replica pair runs at about
       1.5 UT of Vds.
     - low
     - Hold the replica's drains near the pair's Vds.
     - Not mended. Row ``joltune:review:o7_replica_tail_current``.

Review of the same booster form
===============================

Before the booster study settled on the differential form, the same form (an
nmos sensing X from vss, a pmos sensing Y from vdd, loads from replicas, a pmos
gate on gn) was given to another reviewer in the same way. Its findings are
kept because they weighed in the choice. The figures are the reviewer's, from
loop probes, current steps, start-up transients and code sweeps in a scratch
copy at commit effc161, and were not run again here. No finding is mended in
the same form, which is not the form in use.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 47

   * - ID
     - Failing case
     - Severity
     - Bearing on the form in use
   * - Q1
     - Both pmos booster loops have about 30 deg of phase margin at ff, 80 C,
       0.525 V and less than 45 deg at 13 of 45 corners, where the sizer
       predicted a damping of 1.09, because it left Mp4's own gate and the
       n-well out of the capacitance at Y.
     - critical
     - The differential form's loops have at least 72 deg in the review of
       the OTA schematic (O-table above). The sizer's capacitance at X and Y
       still leaves the cascode's gate and well out.
   * - Q2
     - ngspice's default gmin across the well diodes sets the divider's taps
       at ss, 0 C, 0.475 V, where the divider carries 2.4 pA.
     - major
     - Mended in the benches (O4).
   * - Q3
     - The sizer's ss code fails; codes 3 to 7 hold all nine ss points.
     - major
     - The same holds for the differential form (O2).
   * - Q4
     - After a 10 us VDD ramp the amplifier has not settled at 5 ms at ss,
       0 C, 0.475 V: the divider's wells couple its taps to vdd.
     - major
     - The start bench settles the differential form within 256 us of the
       start of a 10 us ramp and by 99.65 ms on a 100 ms ramp at all 45
       corners (``signoff run signoff/ota.toml`` at commit 127904f).
   * - Q5
     - Leakage into gp is 5.3% of its bias current at ss, 0 C, which the
       sizer does not flag.
     - medium
     - The differential form's booster carries nA at every corner.
   * - Q6
     - The diode-side nmos booster has no loop gain at fs, 80 C.
     - medium
     - The same mechanism rails the differential form's diode side (O6).
   * - Q7
     - 3-sigma offset 15.9 mV against the 10 mV stretch row.
     - low
     - 13.2 mV in the differential form (O5).

Review of the OTA benches
=========================

The cm, offset, step, boost and start benches and their own rows were given to
one reviewer with the requirements and the change only. The reviewer ran all
of them at every one of the 45 corners on the schematic, offset and cm over 40
mismatch samples at three corners, a loop broken between ``out`` and ``inn``
with the same double injection, and planted capacitors and a removed booster
load in scratch copies. The figures are the reviewer's from those runs. The
reviewer did not run signoff itself, the benches under mismatch for step, boost
and start, or any layout. Removing ``ccn`` gives loop n 21 deg, which only the
boost bench catches, and a netlist without ``mp5b`` fails the start, cm and
offset benches.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 33 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - A booster stuck at its rail passes its margin row: loop p at ss, 0 C,
       0.475 V has 0.78 dB of loop gain and 161.5 deg, with gp at 55 mV and
       its nmos load in triode, and loop nl gives 150.8 deg on 1.2 dB at fs,
       27 C, 0.525 V.
     - major
     - Own rows on each loop's DC gain, at least 20 dB.
     - Mended. Rows ``boost_*_gain`` of ``signoff/ota.toml``; the loops of
       Mp4 and Mp2 miss at 17 and 16 corners and that of Mn2 at 21, each a
       ``/schematic`` row of ``signoff/pending``.
   * - V2
     - The ac bench drives ``inp``, whose path reaches ``out`` through the
       mirror gate a only, while a loop closed through ``inn`` sees ``y``:
       10 pF from ``y`` to ``vdd`` leaves 67.9 deg from ``inp`` and 5.6 deg in
       the buffer's own loop.
     - major
     - Judge the loop through ``inn`` as well.
     - Mended. The ac bench runs both inputs and prints the least gain, GBW
       and margin of the two paths with each path's own figures
       (``test_a_pole_on_the_inverting_path_fails_the_margin``).
   * - V3
     - The phase margin folded the lag into one turn, so five equal poles at
       1 kHz behind 60 dB, 377 deg of lag at unity, read +162.8 deg.
     - major
     - Take the margin from the phase unwrapped from the first point.
     - Mended in the ac and boost benches
       (``test_a_loop_lagging_past_a_turn_keeps_its_negative_margin``).
   * - V4
     - The step's 50% to 5% time reads 1.65 times the unity frequency of a
       two-pole buffer at 75 deg and 2.69 times at 60 deg, without overshoot
       at 75 deg.
     - medium
     - Refuse a step whose early and late decay differ.
     - Mended for the direction that overstates GBW: a step whose decay from
       50% to 20% is more than 10% slower than from 20% to 5% is refused
       (``test_a_step_that_is_not_first_order_is_refused``). A doublet's
       slow tail reads low and is kept.
   * - V5
     - The cm row is judged at nominal only: over 40 samples at tt, 27 C,
       0.5 V the rejection has a mean of 50.9 dB and a least of 35.7 dB
       against 64.9 dB at nominal.
     - medium
     - Run the cm bench over the mismatch samples.
     - An own stretch row ``cmrr_mismatch`` over 40 samples, beside the
       locked row. Row ``joltune:stretch:cmrr_mismatch``.
   * - V6
     - The offset row has a maximum only, so a negative mean passes on its
       low side: at ff, 80 C, 0.525 V mean less three sigma is -21.2 mV.
     - low
     - A minimum of -10 mV as well.
     - An own stretch row ``offset_3sigma_low``, beside the locked row. Row
       ``joltune:stretch:offset_3sigma_low``.

Review of the sizer, the device tables and the mirror change
============================================================

These cases come from the section "Review of the sizer, the device tables and
the mirror change" and from "Review of the regulated mirror" of "Design review
of the architecture". The reviewer's figures were not run again here. Only M4
is built in this release.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 33 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Referencing X to the diode side's cascode source leaves the mirror gate
       A outside its window at 39 of 45 corners and costs gain (66.7 dB at
       ff, 80 C, 0.475 V).
     - major
     - A regulated mirror: Mn2 and its booster dropped, an error amplifier
       holding xl at the VDD/4 tap by driving the mirror gate.
     - Not built. Row ``joltune:size:regulated_mirror``.
   * - M2
     - A global search inside CI costs some 38 core-minutes a generation and
       gives other sizes with 1 and 2 workers.
     - major
     - The search runs outside CI with fixed workers and seed, and commits
       its knob vector.
     - Not built. Row ``joltune:size:sizer_search``.
   * - M3
     - The fits sweep Vgs by Vds at Vbs = 0 only and save no capacitances,
       while the input devices sit near Vbs = 0.24 V.
     - major
     - Device tables over Vgs, Vds and Vbs with the gate capacitances, kept
       in build/.
     - Not built. Row ``joltune:tables:device_tables``.
   * - M4
     - ``-D form=same`` empties the chosen form's report, and the benches
       read fixed paths, so a rival runs on the chosen form's codes, wells and
       loop names.
     - major
     - ``name = "ota-$form"``, and the variant reaches the schematic path and
       every bench's code table and sizing; the rebuilt pairs hold for the
       chosen form only.
     - Built. ``signoff/ota.toml`` takes the netlist, sizing and codes of
       ``build/size/$form/`` and runs into ``build/signoff/ota-$form/``;
       ``make booster-study`` runs each form so
       (``test_the_variant_reaches_the_command`` in ``tests/test_study.py``),
       and a bench refuses a sizing of another form than its netlist
       (``test_a_sizing_of_another_form_fails_naming_both`` in
       ``tests/test_ota_benches.py``).
   * - M5
     - The error amplifier's output g leaves its window at 11 of 45 corners
       at 80 C.
     - major
     - The sizer holds the amplifier's devices to the stack's saturation
       rule and raises g.
     - Not built. Row ``joltune:size:regulated_mirror``.
   * - M6
     - The least gain over 45 corners is 71.2 dB at ss, 80 C, 0.475 V, not
       the 73.3 dB of six corners.
     - major
     - Figures are quoted over all 45 corners, and the output boosters raise
       the gain at ss, 80 C.
     - Every figure of the sign-off and the study is over all 45 corners.
       The regulated mirror is not built (row
       ``joltune:size:regulated_mirror``).
   * - M7
     - Over 40 samples X - xt has a sigma of 13.7 mV, so Mn1 and Mn3 differ in
       Vds by up to 38 mV.
     - major
     - The booster's sense and replica devices are sized for mismatch, and X
       is checked at 3 sigma.
     - Not built. Rows ``joltune:size:regulated_mirror`` and
       ``joltune:review:o1_mismatch_at_extremes``.
   * - M8
     - 3 sigma plus the mean is 12.8 mV, so a gate area of about 10 um2 is too
       little.
     - minor
     - The sizer takes the input area from the kit's mismatch data.
     - Not built. Rows ``joltune:review:c1_input_size_offset`` and
       ``joltune:stretch:offset_3sigma``.

Third review of the project
===========================

A third review read the sign-off configuration, CI, the pending list, the
benches, the sizer and their tests at commit 6863e56, ran CI on a clean clone,
a fixed-seed draw of 80 mutants of the own checks (13 survived, 6 of them real
gaps) and 40 of the input cells' layout, and compared the device model with
points it was never fitted on. The reviewer's figures were not run again here
unless the row says so. Every new test below was seen failing on the code
before its repair, or on a planted mutant where the test guards code that was
already right.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 33 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The rows ``ota:spec:boost_*`` and ``ota:spec:start_*`` began with
       'tool:' only to pass the lock, where the sign-off was not at fault.
     - medium
     - The locked list now carries both wildcards, so the rows say what was
       measured.
     - The lock item of ``signoff run signoff/ota.toml``.
   * - W2
     - ``joltune:tool:ring_area_on_dummy`` had no own check standing in, and
       the rail dummy of ``ota_input_p`` is forward biased by 0.25 V into an
       input.
     - medium
     - An own check of every extracted junction against the drawn diffusion,
       and the artefact's current simulated.
     - ``joltune junctions`` in ``make`` (``tests/test_junctions.py``). The
       artefact is the rail's Metal1 on one dummy and draws 96.3 pA more out
       of ``inn`` at ff, 80 C (ngspice operating point of
       ``tests/cases/dummy_junction.sp`` at commit bf9fb44).
   * - W3
     - Reasons of rows that were no longer true: sizer or study not built,
       2.4 um2 of input gate, the op and ac benches only with wells.
     - low
     - Each row says what is true, and a row under which nothing fails is
       dropped (r4, r8).
     - Read against the code; no test reads row texts.
   * - W4
     - The booster study and the tests copied the sign-off's corner and
       mismatch header and ran the benches beside it.
     - major
     - Each form a variant of the sign-off (M4); tests take the kit's own
       corner sections.
     - ``tests/test_study.py``; ``tests/conftest.py`` ``corner_header``.
   * - W5
     - The attempts table of the sizing page quoted runs that were not kept.
     - low
     - The table is dropped, and the page says in its first lines that it is
       generated and by what.
     - ``test_the_page_says_it_is_generated``.
   * - W6
     - The offset was held against the bench within 0.5 to 2, which passes a
       halved prediction; the two lay 1.53 apart at ff, 80 C, 0.525 V.
     - medium
     - The railed diode-side cascode is taken as a switch of a few mV, so the
       prediction is -8.98 mV against -10.04 mV (``joltune size ota`` and the
       op bench at commit 44ac22c); held within 1.4 times.
     - ``test_offset_predicted_where_the_mirror_gate_leaves_its_window``,
       ``test_offset_hand_calculation_on_each_side``.
   * - W7
     - ``vds_margin_mv`` had hand checks of its helpers only.
     - medium
     - One hand calculation of the figure for an nmos and a pmos.
     - ``test_vds_margin_hand_calculation`` (a swapped pmos Vds fails it).
   * - W8
     - The sizer's nodes and booster figures were compared with nothing.
     - medium
     - Compared with the op and boost benches at tt, 27 C, 0.5 V within 10 mV
       and 1.4 times.
     - ``test_nodes_and_boosters_against_the_op_and_boost_benches_or_listed``.
       The n booster's unity frequency (9.96 against 22.31 kHz, the sizer and
       the boost bench at commit 44ac22c) and damping miss, rows ``joltune:size:bench_boost_n_unity`` and
       ``joltune:size:bench_boost_n_damping``.
   * - W9
     - Figure tests passed a 1 deg margin or a 1 dB gain, and one test of the
       soft load read only its own helper.
     - medium
     - Each figure held at its fixture within 2 dB, 10% and 3 deg; the soft
       load read through ``loop_margin``.
     - ``test_ac_prints_its_figures``,
       ``test_each_booster_loop_prints_its_figures``,
       ``test_a_load_as_stiff_as_the_driver_halves_the_loop_gain``.
   * - W10
     - A sizing without the corner gave no nodesets, so a bench could start
       from zero in the second DC state; the benches read tables of the run
       before.
     - major
     - A missing corner fails, and every table is deleted before its run
       (the study's run folders too).
     - ``test_a_sizing_without_the_corner_fails``,
       ``test_a_run_that_writes_nothing_leaves_no_table_of_the_run_before``,
       ``test_a_run_that_writes_nothing_is_not_read_from_the_one_before``.
   * - W11
     - Limits without a case past them (``START_PHASE``, the output-moved
       window, ``slope_factor`` at any distance), and mutants of
       ``REGION_VBS``, ``bench.corner``, the figure readers, ``inversion`` and
       the bench name that survived.
     - medium
     - A case on each side of each limit, ``slope_factor`` bounded to the
       fitted grid, and each survivor killed by a test.
     - ``test_phase_at_the_first_frequency_within_90_deg``,
       ``test_output_moves_between_half_and_one_and_a_half_steps``,
       ``test_slope_factor_outside_the_fitted_grid_fails``,
       ``test_region_check_includes_half_the_supply_as_body_bias``,
       ``test_each_variable_of_the_corner_unset_or_empty_fails``,
       ``test_a_print_that_is_not_a_finite_number_fails``,
       ``test_inversion_without_gm_fails``, ``test_unknown_bench_fails``.
   * - W12
     - The all-region pmos gain lay up to 10.7 dB high at IC below 1e-3, and
       the page said no pmos point was more than 3 dB high.
     - major
     - ngspice's drain leakage conductance is taken into the model as a
       table over Vdg, the fitted range starts at IC 2e-5, and an all-region
       gain check with its rows.
     - ``test_region_gain_holds_to_the_fitted_range``,
       ``test_sizer_refuses_a_device_just_below_the_fitted_range``. The
       model still lies up to 23.5 dB high near IC 10 (``make fit`` at commit
       6c1656e, rows
       ``joltune:model:region_gain_fit_*``).
   * - W13
     - eq. 9 misses 3 dB for the pmos at every corner and the attempts were
       not recorded.
     - medium
     - Three attempts at lambda_D computed at every fit, the best on each row.
     - The section on eq. 9 of the Device model manual;
       ``test_best_attempt_in_both_orders``; rows
       ``joltune:model:gain_fit_*``.
   * - W14
     - The sizer never judged the supply current row, a nan bound dropped a
       miss, and a text bound failed without naming file or row.
     - major
     - Every bound a finite number with file and row named, and every row
       the sizer reads is judged (it reads no phase margin row).
     - ``test_a_bound_that_is_not_a_finite_number_fails``,
       ``test_a_row_just_past_reach_is_reported``.
   * - W15
     - ``make fit PDK=nokit`` deleted the stamp of a good fit, ``fit --kit
       nokit`` left an empty runs folder, and fit and study printed nothing
       for minutes.
     - low
     - The fit runs in a staging folder and replaces the earlier one only
       when every corner is fitted, and each step prints its progress.
     - ``test_make_fit_of_nokit_keeps_the_stamp``,
       ``test_fit_of_nokit_leaves_the_earlier_fit``,
       ``test_fit_command_prints_progress``,
       ``test_study_names_each_file_it_writes``.
   * - W16
     - Outside the sign-off a bench listed unset variables, a ramp of 50 us
       was answered in seconds, a corner at 50 C was told to fit, and a
       sizing of another form ended in an ngspice error.
     - low
     - Each message says what is wrong in the user's terms and how to run one
       bench (``signoff sim``).
     - ``test_outside_the_signoff_names_the_command_that_runs_one_bench``,
       ``test_start_without_a_known_ramp_fails``,
       ``test_a_corner_between_the_fitted_temperatures_fails_naming_them``,
       ``test_a_sizing_of_another_form_fails_naming_both``.
   * - W17
     - A clean ``make`` ends with many miss lines and exit 0, which the
       README did not explain.
     - low
     - The README says these are the listed misses and gives the OTA's
       headline figures with the run that made them.
     - The README's section OTA.

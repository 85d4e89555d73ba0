=============
Design review
=============

The plan of joltune was reviewed before design work began, and nine faults
(R1 to R9) were found in it. Two more (P1 and P2) were measured on this machine
with an nmos drawn in its own isolated p-well. Each fault is fixed in the plan,
and no requirement was eased. The figures of R1 to R9 are those of "Design
review of the architecture", where they were shown with hand calculations and
single ngspice operating points on the kit's models. They have not been run
again in this project. Equation numbers refer to "On the Feasibility of
Cascode and Regulated Cascode Amplifier Stages in ULV Circuits Exploiting MOS
Transistors in Deep Subthreshold Operation".

Most of the tests that cover these findings are not built yet. This release
contains the layout primitives and two layout cells. ``ota_input_n`` holds the
body-driven input nmos Mn1 and Mn3, each in its own p-well isolated by nBuLay
and enclosed by an NWell ring tied to ``vdd``. ``ota_input_p`` holds the input
pmos Mp1 and Mp3, each in its own n-well. Both cells are signed off for DRC, LVS
and extraction by ``signoff run signoff/ota.toml``. The structure check of
joltune reads their GDS and fails when a guard ring is open or missing, a dummy
is missing, an isolated well is shared or open, or the input centroids differ.
Its tests plant faults in the GDS, an open isolation ring among them. A
finding whose test is not built yet keeps a row of ``signoff/pending``.

Findings
========

.. list-table::
   :header-rows: 1
   :widths: 6 26 9 32 27

   * - ID
     - Finding
     - Severity
     - Covered by
     - Status
   * - R1
     - Sizing refuses the typical design
     - critical
     - Model tests of all-region gm/ID and body gm/ID against ngspice at
       inversion coefficients 0.01, 0.3 and 3. Sizing at all 45 corners, naming
       any device outside its fitted range.
     - Not built yet. Row ``joltune:review:r1_all_region_fit``.
   * - R2
     - Booster sense nodes leave their window
     - critical
     - ``vds_margin_mv`` of the op bench at all 45 corners in sign-off. Sizer
       tests at ff, 80 C, 0.475 V and at ss, 0 C, 0.475 V.
     - Not built yet. Row ``joltune:review:r2_node_windows``.
   * - R3
     - Booster loop damping and the Mn6 gate load
     - major
     - Loop phase margin of each booster on the boost bench and overshoot on
       the step bench, at all 45 corners.
     - Not built yet. Row ``joltune:review:r3_booster_damping``.
   * - R4
     - The fit uses one width
     - major
     - Model test at W = 0.15 um against ngspice at every corner.
     - Not built yet. Row ``joltune:review:r4_narrow_width_fit``.
   * - R5
     - The bias mirror fault is not caught at minimum current, and faults need
       a build
     - major
     - The ``[[fault]]`` entries of every sign-off run.
     - Partly built. The two structure-check faults redraw the cells with
       ``make -B gds`` and are caught in ``signoff run signoff/ota.toml``. The
       bias mirror and OTA layout faults are not built yet. Row
       ``joltune:review:r5_fault_build``.
   * - R6
     - The timer stops at ff, 80 C
     - major
     - Timer transient at all 91 timer corners in sign-off. Crossing study at
       ff, 80 C, 0.475 V, cap_wcs and at ss, 0 C, 0.475 V, cap_bcs.
     - Not built yet. Row ``joltune:review:r6_reset_leakage``.
   * - R7
     - Own rows break a locked pending list
     - major
     - The lock check inside every ``signoff run``.
     - Covered. The lock item of ``signoff run signoff/ota.toml`` passes with
       the project's narrowed list and its own rows.
   * - R8
     - Trim codes keyed by corner name and never rebuilt
     - major
     - Trim tests on both forms of corner list, and the ``rebuilt`` check.
     - Not built yet. Row ``joltune:review:r8_trim_key_rebuild``.
   * - R9
     - The DC gain cross-check of the datasheet reads the closed loop
     - minor
     - Datasheet cross-check test at the typical corner, within 1 dB of .ac.
     - Not built yet. Row ``joltune:review:r9_dc_gain_crosscheck``.
   * - P1
     - An open isolation ring passes DRC and LVS
     - major
     - Structure-check tests, planted open-ring case.
     - Built. The extraction gap stands under a pending row whose reason
       starts with 'tool:'.
   * - P2
     - Junctions of the isolated wells are not extracted
     - minor
     - Op and ac benches with and without the isolbox model at ff, 80 C, with
       the input current printed.
     - Not built yet. Row ``joltune:review:p2_isolbox_junctions``.

R1 Sizing refuses the typical design
------------------------------------

The case is ``joltune size ota`` at tt, 27 C, 0.5 V. The topology pins the
mirror gate at Vds1 + Vds2 of at least 6 UT (155 mV) and each booster drive at
VDD/2 + 3 UT (0.327 V). The lv nmos of the kit has VTH near 0.2 V at L = 10 um
(tt) and near 0.09 V at ff, 80 C with its body at VCM. Mn1 and Mn3 therefore sit
at an inversion coefficient near 0.3, Mp5 near 0.3 and Mn6 near 4.5. A fit
limited to weak inversion refuses all of them, and with that limit waived eq. 16
overstates GBW by 1.4 to 1.5 times at 80 C.

The sizer uses an all-region fit of the EKV type with the same DIBL and body
terms, valid up to an inversion coefficient of 10, and takes Vds,sat as a
function of the inversion coefficient. Body transconductance comes from the
fitted body term. The subthreshold fit of eq. 2 is kept for the device study.

R2 Booster sense nodes leave their window
-----------------------------------------

The case is ff, 80 C against ss, 0 C at 0.475 V. The booster sense nodes are set
by fixed booster currents (X = VDD - Vsg5 and Y = Vgs6). At 1 nA, Vsg5 spans
204 mV at ff, 80 C to 412 mV at ss, 0 C, while the four stacked devices are all
saturated only within a window of 30 to 50 mV. With the sizing done at ss, 0 C,
the ff, 80 C case leaves Mn4 with a Vds of 204 mV less 237.5 mV, which is below
zero. Mn4 then acts as a switch and the gain falls far below 70 dB.

The booster loads are biased from replicas. Mn5 takes its current from a copy of
Mp5 held at the target X, and Mp6 from a copy of Mn6 held at the target Y. The
sizer checks the nodes A, B, X, Y and ``out`` against their windows at all 45
corners and fails with the name of the node and corner.

R3 Booster loop damping and the Mn6 gate load
---------------------------------------------

With the 1 nA booster of the paper, Mn6 needs about 91 series devices of
0.15/10 um. Their 1.4 pF of gate capacitance loads node Y and puts its pole
(68 nS over 1.4 pF) at 7.7 kHz, about twice GBW, with a booster loop damping
near 0.25. With a 0.5 nA booster the pmos half lags by 24.5 deg at 3.5 kHz and
peaks by 3.3 dB at 5 kHz. Eq. 24 leaves this load out.

The booster current is chosen so that the pole of the cascode node lies at least
4 times above GBW, which takes I6 of about 2.3 nA or more. The booster is
compensated at the cascode gate wherever its damping would fall below 0.5. The
gate load of Mn6 is included in the predicted time constant and phase margin.
The limit that judges the boost bench comes from S2 below.

R4 The fit uses one width
-------------------------

The case is any nA device narrower than 1 um sized from a fit at 1 um. At
L = 10 um in weak inversion a 0.15 um nmos carries 0.66 to 7.1 times the current
per width of a 1 um nmos across the corners, and a 0.15 um pmos 0.38 to 2.5
times. A fit at 1 um then sets gate voltages up to 58 mV wrong, more than the
node windows allow. A mirror of mixed widths misses its ratio by the same
factor.

Fits are made at W = 0.15, 0.3 and 1 um for each L, and every mirror uses one
unit width.

R5 The bias mirror fault is not caught at minimum current, and faults need a build
----------------------------------------------------------------------------------

A sizing that takes the least current meeting GBW draws about 11 to 15 nA in
total. Multiplying the mirrored legs by 4 with ``iref`` held gives 35 to 51 nA,
still inside the 60 nA row, so the faults check fails on every run. Multiplying
the diode side by 4 instead lowers every current and fails GBW rather than the
current row. GDS is never committed, so a layout patch with no build step is
judged on the clean GDS and no layout fault is caught.

The sizing targets are set for robustness in their own right. GBW must be at
least twice the row at the worst corner and in every mismatch sample, and the
booster poles at least 4 times GBW. This brings the total current near 20 nA.
The patch multiplies W of every output leg of the ``iref`` mirror in the sizing.
Every layout or sizing fault has ``build = "make ota"`` with the committed trim
codes, and the structure-check faults use ``command`` and ``says``. Until
``make ota`` exists, those two redraw the input cells with ``make -B gds``. The current
is never raised to catch the fault. If a later sizing falls below the mark
(4 times the mirrored current plus ``iref`` above 60 nA at some corner), the
fault stays on the pending list.

R6 The timer stops at ff, 80 C
------------------------------

At ff, 80 C an nmos reset switch of W = 0.15 um at Vgs = 0 and Vds = 0.25 V
leaks 4.0 nA at L = 1 um and 1.3 nA at L = 10 um. That is more than the 1 nA
charge current, and the ramp never reaches the threshold. At L = 0.13 um the
frequency still falls by 22%, and cap_wcs then takes it beyond the trim span.
The period equation of the plan (T = C Vth / I + t_d) had no leakage term.

The reset path must leak less than 1% of the charge current at ff, 80 C. A pmos
reset to ``vdd`` with discharge by the trimmed current meets this, as does a
stacked switch driven below its source. The charge-time equation includes the
leakage at each corner, and the 4-bit trim span covers the product of the
corner extremes.

R7 Own rows break a locked pending list
---------------------------------------

The case is the first own miss, such as ``joltune:model:gain_fit_ss_80c``, in a
project whose locked pending list holds explicit rows only. ``signoff lock``
prints "pending rows are not on the locked list" and LOCK FAIL, and CI fails.
Leaving the row out instead breaks the rule that a failing case stays listed.

The locked pending list holds the wildcard ``joltune:*`` for own rows, a
wildcard row for each OTA check that has no layout yet, and an explicit row for
each binding specification row. The lock item of every ``signoff run
signoff/ota.toml`` in CI compares the project's list with the locked one, and
it passes with the narrowed rows and the own ``joltune:`` rows.

R8 Trim codes keyed by corner name and never rebuilt
----------------------------------------------------

When the corners are written as five process corners with ``at`` for
temperature and VDD, nine points share one SIGNOFF_CORNER value. A table keyed
by 45 corner names then finds no code and every bench stops with an error, or
else one code serves nine points that were trimmed apart. CI rebuilds netlists
and GDS but not the code table, so after a sizing change the benches would run
codes chosen for the old sizing.

Codes are keyed by SIGNOFF_PROCESS, SIGNOFF_TEMP and SIGNOFF_VDD, and
``joltune trim`` reads its corners from the limits file. CI regenerates the
table into ``build/trim/``, and a ``[[rebuilt]]`` entry compares it with the
committed one. S1 below narrows the choice to one code per process.

R9 The DC gain cross-check reads the closed loop
------------------------------------------------

On the open-loop bench the feedback inductor is a short at DC, so the DC
transfer slope is A/(1 + A), near 0 dB, against 90 to 100 dB from .ac. Without
the loop, the input window of a 95 dB amplifier is about 2 uV, which lies inside
an offset of several mV, and the default vntol of ngspice is 1 uV.

A DC source is placed in series with the inductor and two operating points are
taken. The gain is the change of ``out`` over the change of ``inp - inn``, with
vntol and reltol tightened to resolve 0.2 uV.

P1 An open isolation ring passes DRC and LVS
--------------------------------------------

With one side of the NWell ring removed and nBuLay still under the well, DRC,
LVS and the specification bench all passed, although on silicon that p-well
touches the substrate. Magic takes all p-well over nBuLay as isolated, and the
kit rule nmosi.d checks only the width of the ring.

The structure check of joltune fails on an isolated well that is not closed by
NWell. The extraction gap stands as a pending row whose reason starts with
'tool:'.

P2 Junctions of the isolated wells are not extracted
----------------------------------------------------

The netlist from Magic holds no diode or capacitance from the isolated p-well to
nBuLay or from nBuLay to the substrate. The capacitance and leakage of the body
input are therefore missing after extraction. The isolbox device of the kit
cannot be placed in the schematic, because LVS does not know it.

The benches add the isolbox model for each isolated well at its drawn size,
under a pending row whose reason starts with 'tool:'.

Second review
=============

A later reading of the plan found four more cases. Nothing was simulated for
them, and their figures are estimates from that reading. None of the parts concerned is built yet (the trim, the benches and the
timer), so each rule stands as a pending row.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - ID
     - Case
     - Status
   * - S1
     - A per-corner trim code cannot be set on a real die
     - Not built yet. Row ``joltune:review:s1_static_trim_code``.
   * - S2
     - No limit judges booster stability or start-up
     - Not built yet. Row ``joltune:review:s2_booster_stability_limit``.
   * - S3
     - The trimmed timer error hides drift
     - Not built yet. Row ``joltune:review:s3_timer_fixed_code_drift``.
   * - S4
     - The fast start ramp can hide a stuck state
     - Not built yet. Row ``joltune:review:s4_slow_ramp_start``.

S1 A per-corner trim code cannot be set on a real die
-----------------------------------------------------

The trim inputs of the chip are tied to ``vdd`` or ``vss``, so a die keeps one
code at every temperature and supply. A code chosen for each corner can pass all
45 corners while no single code works on a real die. At ss, for example, code 2
chosen at 0 C gives a GBW below 3 kHz at 80 C.

``joltune trim`` picks one code per process that holds every binding row at all
nine temperature and VDD points of that process. The code table is keyed by
process, and every bench uses the code of its process.

S2 No limit judges booster stability or start-up
------------------------------------------------

The boost and start benches print ``boost_n_pm_deg``, ``boost_p_pm_deg`` and
``start_us``, but no limit judges these figures. A pole near 40 kHz from about
400 fF at node Y, against a booster unity-gain frequency near 190 kHz, leaves
about 25 degrees of phase margin in the booster loop.

An own check fails when the phase margin of either booster loop is below
45 degrees, or when the start bench does not settle, at any of the 45 corners on
the extracted netlist.

S3 The trimmed timer error hides drift
--------------------------------------

The timer row judges the frequency error after each corner is trimmed with its
own code, which hides drift with supply and temperature. A threshold
proportional to VDD moves the period by about 5% for a 5% change of supply.

The locked row is kept. In addition, one code per process and MIM corner is
chosen at 27 C and 0.5 V and held over every temperature and supply. The
datasheet reports the worst frequency error with that code against a stated
limit.

S4 The fast start ramp can hide a stuck state
---------------------------------------------

The start bench ramps VDD from 0 in 10 us (50 kV/s). Through several hundred fF
of node capacitance this slope injects up to about 20 nA. The ideal ``iref``
sink also forces full bias current from VDD = 0. Either can hide a stuck state
that a slow supply ramp would show.

A 100 ms ramp is run beside the 10 us ramp, and the ``iref`` sink rises only
once VDD can support it. The buffer output must settle in both runs at every
corner.

Review of the input-pair placement
==================================

One well per device cannot give a common centroid in a single row, so each
input device is split into two halves, and each half has a well of its own.
The wells are placed in the order A B B A, where A is Mn1 or Mp1 (body on
``inp``) and B is Mn3 or Mp3 (body on ``inn``). In ``ota_input_n`` the four
isolated p-wells (10.60 by 1.74 um each) share one nBuLay region of 158 um2,
and NWell walls of 0.62 um and an NWell frame tied to ``vdd`` close them. Each
well holds two fingers of W = 0.3 um and L = 2 um with a dummy at each end,
whose gate, source and drain are on the rail. The A bodies are joined on
Metal3 and the B bodies on Metal2. ``ota_input_p`` has four n-wells of 10.44 by
1.51 um in the same order. The well sizes were measured on the GDS from
``make``.

The change was read against the plan and the limits of the specification,
with nothing else given. From the equal pitch of A B B A, the centroids of A
and B coincide and a linear gradient cancels. The junction leakage of the
wells is far below the 60 nA supply row. The cases below remain. The figures of
C1 and C3 are estimates and short ngspice runs made for that reading, which are
not kept in the project. The two isolbox figures of C2 were run again at tt,
27 C with the kit's isolbox model.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 55

   * - ID
     - Case
     - Severity
     - Status
   * - C1
     - The first size is too small for the offset row
     - major
     - Not built yet. Row ``joltune:review:c1_input_size_offset``.
   * - C2
     - The isolbox model fails or miscounts at the drawn well size
     - major
     - Not built yet. Row ``joltune:review:c2_well_junction_model``.
   * - C3
     - Dummies on the rail load the inputs
     - minor
     - Still open. Row ``joltune:review:c3_dummy_input_load``.
   * - C4
     - The A wells sit at the edges of the nBuLay, the B wells in its middle
     - minor
     - Still open. Row ``joltune:review:c4_well_edge_symmetry``.
   * - C5
     - The two body routes differ
     - minor
     - Still open. Row ``joltune:review:c5_body_route_symmetry``.
   * - C6
     - Supply noise reaches the inputs through the nBuLay
     - minor
     - Not built yet. Row ``joltune:review:c6_nbulay_supply_coupling``.
   * - C7
     - Each device spans two wells, which the plan did not foresee
     - minor
     - Handled. This section records the change, and the structure-check
       tests remove the A-B wall, the B-B wall and a frame side in turn.

C1 The first size is too small for the offset row
-------------------------------------------------

Each input device has 2.4 um2 of gate area. With the mismatch coefficients of
the kit this gives a threshold mismatch of about 3.6 mV for the nmos pair and
2.0 mV for the pmos pair. Seen from the body, with gmb/gm near 0.3, that is
about 12 and 7 mV, and the two pairs together give a 3-sigma offset near
21 mV against the 10 mV stretch row. The layout checks its size only against
its own generated schematic, so a size that the sizer changes would not be
noticed.

The sizer must give each input device about 10 um2 or more (for example four
fingers of W = 1 um and L = 5 um), and the layout generator must take its sizes
from the sizer, with a test that the two agree. The offset bench then runs 40
and 500 samples.

C2 The isolbox model fails or miscounts at the drawn well size
--------------------------------------------------------------

The kit's isolbox model takes the size of the NWell ring, not of the p-well.
Given the drawn p-well of 10.5 by 1.75 um, its inner area is negative and
ngspice cannot find the operating point. Given 2.1 um more in each direction,
one well loads its input by 24.6 fF at tt, 27 C, so the two wells of each
input add about 49 fF. Four isolbox instances would also count the
nBuLay-to-substrate diode four times, while only one region exists, and
nothing models the n-well junctions of ``ota_input_p``. With these, each
input carries about 80 fF.

The benches place one isolbox per well with w and l of the p-well plus 2.1 um,
one diode for the shared nBuLay, and one n-well diode per pmos well. A test
compares the well capacitance of the bench with a hand calculation from area
and perimeter. This extends P2.

C3 Dummies on the rail load the inputs
--------------------------------------

A dummy has its gate, source and drain on the rail and its body on the input.
It adds about 1.4 fF (nmos) or 1.8 fF (pmos) to the input, and about 13 fF per
input over both cells, as much as the active fingers. Its junctions are forward
biased by about 0.25 V, like those of the active devices, which roughly doubles
the emitter area of the vertical bipolar devices under each well. The kit's
diode models have no bipolar action, so no bench can show this current.

Tying the dummy's gate to the body net is not enough, because its inner
diffusion is the source of the active finger. With the gate at the input and
the source on the rail, the dummy would conduct. A dummy with a diffusion of
its own, wholly on the body net, or a poly dummy over field, would remove the
load. It is not drawn yet.

C4 The A wells sit at the edges of the nBuLay, the B wells in its middle
------------------------------------------------------------------------

The outer A wells border the NWell frame and the guard ring, while the two B
wells share a 0.62 um wall. Edge effects of the NWell and the nBuLay are
therefore systematic between ``inp`` and ``inn``. A B B A does not cancel them,
and Monte Carlo does not show them.

A dummy well at each end of the row (D A B B A D), or equal distances to the
frame, the walls and the nBuLay edge on both sides of every well, would remove
the difference. The structure check would then compare those distances for
each well.

C5 The two body routes differ
-----------------------------

The ``inp`` line on Metal3 runs the whole row above the ``inn`` strip on
Metal2. This couples the inputs by about 1 fF and gives ``inp`` more wire
capacitance than ``inn``. The DC rows are not affected, but CMRR at AC and the
unity-gain step are. Both bodies should be routed on the same metal with a
mirrored crossing at the centre. After extraction, the two input capacitances
should agree within 2 %.

C6 Supply noise reaches the inputs through the nBuLay
-----------------------------------------------------

The shared nBuLay is tied to ``vdd`` and couples to each input through about
49 fF. Supply noise is rejected only while the A and B wells match, which C4
weakens. The specification has no PSRR row. The datasheet must state this
coupling from an AC run with the source on ``vdd``.

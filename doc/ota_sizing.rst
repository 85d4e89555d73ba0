==========
OTA sizing
==========

The OTA is the complementary body-driven amplifier with a gain-boosted cascode
output of Fig. 4c of "On the Feasibility of Cascode and Regulated Cascode
Amplifier Stages in ULV Circuits Exploiting MOS Transistors in Deep
Subthreshold Operation" (section IV.C), here with the differential booster
form. Each cascode's body is tied to its source. Each booster is a body-driven
pair, one body on the node and one on its target, with a mirror load and a tail
that shares the pair's gate; a replica of pair and tail, fed from a unit of the
reference mirror, sets that gate, so the booster current follows the trim code
and hardly the temperature or VDD. A MIM capacitor of the kit on each cascode
gate keeps the booster loops below the poles of the sensed node and of the
pair's mirror. The targets VDD/4 and 3 VDD/4 come from a divider of four equal
nmos diodes, each with its body on its own source. The diode side has boosters
of its own, so that its cascode gates do not carry the output side's error into
the mirror. The bias pmos carry iref = 3.8 nA through a diode of trimmed width.

.. table:: Sizes of the differential form. W and L are those of each instance. Written by ``joltune booster-study`` at commit 127904f.

   ==============  ==========  ======  ======  ======  ========  ==========
   device          type        W (um)  L (um)  series  parallel  gate (um2)
   ==============  ==========  ======  ======  ======  ========  ==========
   input_p         pmos        1       10      1       1         10.00
   leg             pmos        1       10      1       1         10.00
   switch          nmos        0.3     1       1       1         0.30
   reference_base                              2
   reference_step                              1
   input_n         nmos        1       10      4       1         40.00
   cascode_n       nmos        1       1       7       1         7.00
   cascode_p       pmos        1       1       1       1         1.00
   divider         nmos        0.3     10      4       1         12.00
   sense_n         nmos        0.15    10      4       1         6.00
   load_n          pmos        1       10      2       1         20.00
   tail_n          nmos        1       5       1       4         20.00
   sense_p         pmos        1       10      1       1         10.00
   load_p          nmos        0.3     10      8       1         24.00
   tail_p          pmos        1       10      1       1         10.00
   bias_n          pmos        1       10      1       1         10.00
   bias_p          pmos        1       10      1       1         10.00
   mirror_n        nmos        0.3     10      4       1         12.00
   comp_n          MIM (cmim)  3       3                         9.00
   comp_p          MIM (cmim)  2       2                         4.00
   ==============  ==========  ======  ======  ======  ========  ==========

Booster study
=============

``joltune booster-study`` sizes each form with ``joltune size ota --form
FORM``, which picks one trim code per process, and runs the op and ac benches
of the sign-off at every corner of the limits, with the header that the
sign-off gives a bench, and the boost bench on every booster loop.

.. table:: The three booster forms over the 45 corners. Written by ``joltune booster-study`` at commit 127904f.

   ============  ===========  ========================  ===============  ==============  ================  =====================  ===========
   form          gain >= row  least gain of a run (dB)  least GBW (kHz)  least PM (deg)  largest idd (nA)  least Vds margin (mV)  failed runs
   ============  ===========  ========================  ===============  ==============  ================  =====================  ===========
   differential  45 of 45     71.0 (ff_80c_475mv)       6.27             71.6            39.4              -253                   0
   same          45 of 45     72.1 (ff_80c_475mv)       6.28             76.8            39.8              -241                   0
   opposite      35 of 45     63.1 (ff_80c_475mv)       6.33             73.6            43.8              -194                   6
   ============  ===========  ========================  ===============  ==============  ================  =====================  ===========

The least ratio of a booster's unity-gain frequency to GBW over the corners, as
the sizer predicts it, is differential 1.01, same 0.14, opposite 1.02. A
booster slower than the amplifier leaves a slow tail in the settling, so the
ranking takes it after the gain row and the failed runs, before the least gain.

The least booster loop phase margin that the boost bench gives over the corners
is differential 72 deg (loop n at ff_80c_525mv, and 11 runs where a loop gain
stays below 0 dB), same 30 deg (loop pl at ff_80c_525mv, and 2 runs where a
loop gain stays below 0 dB), opposite -106 deg (loop nl at tt_0c_525mv, and 4
runs where a loop gain stays below 0 dB). A margin below 0 deg marks an
unstable loop, around which the op and ac figures of that corner do not hold.
The ranking does not weigh loop margins.

The differential form ranks first by corners at the gain row, failed runs,
booster speed and least gain, and it is the form chosen.

The same form reaches the gain row at 45 of 45 corners, with 72.1 dB at least
where a bench gave a figure.

The opposite form reaches the gain row at 35 of 45 corners, with 63.1 dB at
least where a bench gave a figure, and its ac bench fails at 6 corners, where
the gain comes back above 0 dB after unity because a booster loop rings.

The differential form
---------------------

Over the corners, as the sizer predicts, the n booster carries 1.26 to 1.91 nA,
2 times and the p booster carries 1.26 to 1.91 nA, 2 times.

.. table:: The 9 corners of least gain of the differential form, simulated, with the sizer's booster current, unity-gain frequency and damping (n/p) and each booster loop's simulated phase margin (n/nl/p/pl, - where the loop gain stays below 0 dB). Written by ``joltune booster-study`` at commit 127904f.

   ============  =========  =========  ========  ========  ===============  ============  =================  =========  =============
   corner        gain (dB)  GBW (kHz)  PM (deg)  idd (nA)  Vds margin (mV)  booster (nA)  booster UGF (kHz)  damping    loop PM (deg)
   ============  =========  =========  ========  ========  ===============  ============  =================  =========  =============
   ff_80c_475mv  71.0       8.66       73.7      36.3      -205             1.91/1.91     13.2/86.3          2.39/1.49  72/-/83/82
   ss_80c_475mv  71.2       6.84       73.3      22.0      -80              1.27/1.27     9.13/57            2.38/1.52  77/100/97/97
   fs_80c_475mv  72.6       6.27       74.3      24.9      -190             1.27/1.27     9.3/57.3           2.37/1.52  74/-/92/90
   ss_27c_475mv  73.2       8.06       78.2      22.5      -10              1.26/1.26     9.94/62.5          2.61/1.66  80/91/138/138
   ss_0c_475mv   73.3       8.93       78.8      23.1      20               1.26/1.26     10.4/66.5          2.76/1.75  86/95/162/162
   ff_80c_500mv  74.0       9.35       73.4      37.8      -229             1.91/1.91     13.3/86.8          2.47/1.54  72/-/82/81
   sf_80c_475mv  74.3       9.42       72.1      31.0      -84              1.9/1.9       12.8/85.5          2.41/1.49  76/101/85/84
   tt_80c_475mv  75.3       6.54       73.5      23.4      -150             1.27/1.27     9.2/57.6           2.39/1.52  76/-/86/85
   ff_80c_525mv  76.4       10.08      73.2      39.4      -253             1.91/1.91     13.3/87.2          2.54/1.59  72/-/82/81
   ============  =========  =========  ========  ========  ===============  ============  =================  =========  =============

.. table:: Headroom of the differential form at the extreme corners, as the sizer predicts it: Vds - Vds,sat in mV of each stacked device and of each booster's sense and load device. Written by ``joltune booster-study`` at commit 127904f.

   ============  ===  ===  ===  ===  ====  ====  =========  =========
   corner        mn3  mn4  mp4  mp3  mn2   mp2   booster n  booster p
   ============  ===  ===  ===  ===  ====  ====  =========  =========
   ff_80c_475mv  +24  +32  +29  +23  -132  +189  +102/+173  +165/+112
   ss_0c_475mv   +46  +51  +49  +44  +24   +76   +298/+21   +363/-44
   ============  ===  ===  ===  ===  ====  ====  =========  =========

.. table:: The sizer's misses of the differential form, each with the corner of its largest shortfall. Written by ``joltune booster-study`` at commit 127904f.

   ==================  =======  ============  ================================================================
   target              corners  worst at      figure
   ==================  =======  ============  ================================================================
   mirror_gate_window  39       ff_80c_525mv  A at 80 mV against its window of 224 to 304 mV, offset -15.39 mV
   booster_p_headroom  7        ss_0c_475mv   booster p load device -44 mV from Vds,sat
   gain                3        ss_0c_475mv   gain 60.1 dB
   ==================  =======  ============  ================================================================

The same form
-------------

Over the corners, as the sizer predicts, the n booster carries 0.00767 to 1.79
nA, 234 times and the p booster carries 0.00258 to 2.54 nA, 985 times.

.. table:: The 9 corners of least gain of the same form, simulated, with the sizer's booster current, unity-gain frequency and damping (n/p) and each booster loop's simulated phase margin (n/nl/p/pl, - where the loop gain stays below 0 dB). Written by ``joltune booster-study`` at commit 127904f.

   ============  =========  =========  ========  ========  ===============  ===============  =================  ==========  =============
   corner        gain (dB)  GBW (kHz)  PM (deg)  idd (nA)  Vds margin (mV)  booster (nA)     booster UGF (kHz)  damping     loop PM (deg)
   ============  =========  =========  ========  ========  ===============  ===============  =================  ==========  =============
   ff_80c_475mv  72.1       10.68      78.7      33.8      -92              1.42/1.83        110/938            0.96/1.19   61/81/32/32
   ff_80c_500mv  74.7       11.25      77.6      36.7      -104             1.6/2.15         121/1.1e+03        0.94/1.14   60/84/31/30
   ff_80c_525mv  76.9       11.69      76.8      39.8      -124             1.79/2.54        132/1.29e+03       0.93/1.09   60/88/30/30
   sf_80c_475mv  78.6       8.05       83.5      21.8      -22              0.254/0.914      25.4/474           1.69/1.41   71/75/35/35
   ss_0c_475mv   79.5       8.09       84.2      17.0      12               0.00767/0.00258  1.17/1.89          8.59/25.19  86/86/94/94
   sf_80c_500mv  80.4       8.64       83.3      23.3      -27              0.296/1.08       29.2/558           1.63/1.35   71/75/33/33
   tt_80c_475mv  80.5       10.33      82.9      26.2      -33              0.474/0.455      44.4/238           1.48/2.35   58/63/47/47
   fs_80c_475mv  81.4       6.28       79.5      18.9      -120             0.839/0.236      72.2/124           0.89/2.41   46/90/47/44
   ff_27c_475mv  81.6       12.26      83.4      27.6      -26              0.518/0.279      60/178             1.47/3.17   61/67/51/51
   ============  =========  =========  ========  ========  ===============  ===============  =================  ==========  =============

.. table:: Headroom of the same form at the extreme corners, as the sizer predicts it: Vds - Vds,sat in mV of each stacked device and of each booster's sense and load device. Written by ``joltune booster-study`` at commit 127904f.

   ============  ===  ===  ===  ===  ===  ====  =========  =========
   corner        mn3  mn4  mp4  mp3  mn2  mp2   booster n  booster p
   ============  ===  ===  ===  ===  ===  ====  =========  =========
   ff_80c_475mv  +0   +36  +30  +21  -71  +129  +90/+177   +162/+117
   ss_0c_475mv   +33  +55  +49  +43  +87  +18   +291/+44   +355/-19
   ============  ===  ===  ===  ===  ===  ====  =========  =========

.. table:: The sizer's misses of the same form, each with the corner of its largest shortfall. Written by ``joltune booster-study`` at commit 127904f.

   ==================  =======  ============  ================================================================
   target              corners  worst at      figure
   ==================  =======  ============  ================================================================
   mirror_gate_window  21       fs_80c_525mv  A at 127 mV against its window of 222 to 304 mV, offset -2.05 mV
   booster_p_headroom  2        ss_0c_475mv   booster p load device -19 mV from Vds,sat
   leakage_xt          17       ff_80c_500mv  leakage into xt 8.0% of its bias current
   leakage_yt          12       sf_0c_475mv   leakage into yt 7.7% of its bias current
   leakage_mid         6        ff_80c_500mv  leakage into mid 6.1% of its bias current
   leakage_bln         2        sf_0c_475mv   leakage into bln 5.9% of its bias current
   ==================  =======  ============  ================================================================

The opposite form
-----------------

Over the corners, as the sizer predicts, the n booster carries 0.0127 to 1.7
nA, 133 times and the p booster carries 0.267 to 6.27 nA, 23 times.

.. table:: The 9 corners of least gain of the opposite form, simulated, with the sizer's booster current, unity-gain frequency and damping (n/p) and each booster loop's simulated phase margin (n/nl/p/pl, - where the loop gain stays below 0 dB). Written by ``joltune booster-study`` at commit 127904f.

   ============  =========  =========  ========  ========  ===============  ============  =================  =========  ===============
   corner        gain (dB)  GBW (kHz)  PM (deg)  idd (nA)  Vds margin (mV)  booster (nA)  booster UGF (kHz)  damping    loop PM (deg)
   ============  =========  =========  ========  ========  ===============  ============  =================  =========  ===============
   ss_0c_500mv   failed                                                     0.0242/0.422  15.7/75.1          3.20/1.00  -18/-43/-2/9
   ss_0c_525mv   failed                                                     0.0447/0.627  27.6/100           2.48/0.90  -39/-74/-9/-3
   ss_27c_475mv  failed                                                     0.0257/0.428  15/70.7            2.90/0.91  -8/-/-10/1
   ss_27c_500mv  failed                                                     0.0449/0.617  25.2/92.1          2.31/0.83  -29/-63/-17/-10
   fs_27c_525mv  failed                                                     0.183/3.84    83.8/266           1.31/0.50  -78/-44/0/5
   fs_80c_475mv  failed                                                     0.168/3.32    66/221             1.19/0.44  -38/29/-7/-5
   ff_80c_475mv  63.1       6.35       73.8      35.1      -124             1.11/4.8      258/284            0.61/0.39  -49/97/-38/-36
   ff_80c_500mv  64.7       6.33       73.6      39.2      -159             1.39/5.51     297/307            0.59/0.39  -53/-/-40/-37
   ff_80c_525mv  66.1       6.66       73.7      43.8      -194             1.7/6.27      337/331            0.57/0.39  -56/-/-41/-38
   ============  =========  =========  ========  ========  ===============  ============  =================  =========  ===============

The benches failed at 6 corners:

- ss_0c_500mv: from inn: the gain crosses 0 dB at 9.55 kHz and comes back above it at 36.3 kHz: a loop rings
- ss_0c_525mv: from inp: the gain crosses 0 dB at 10 kHz and comes back above it at 43.7 kHz: a loop rings
- ss_27c_475mv: from inp: the gain crosses 0 dB at 7.94 kHz and comes back above it at 34.7 kHz: a loop rings
- ss_27c_500mv: from inn: the gain crosses 0 dB at 0.263 kHz and comes back above it at 0.275 kHz: a loop rings
- fs_27c_525mv: from inn: the gain crosses 0 dB at 9.12 kHz and comes back above it at 83.2 kHz: a loop rings
- fs_80c_475mv: from inn: the gain crosses 0 dB at 6.61 kHz and comes back above it at 69.2 kHz: a loop rings

.. table:: Headroom of the opposite form at the extreme corners, as the sizer predicts it: Vds - Vds,sat in mV of each stacked device and of each booster's sense and load device. Written by ``joltune booster-study`` at commit 127904f.

   ============  ===  ===  ===  ===  ====  ====  =========  =========
   corner        mn3  mn4  mp4  mp3  mn2   mp2   booster n  booster p
   ============  ===  ===  ===  ===  ====  ====  =========  =========
   ff_80c_475mv  +2   +33  +30  +24  -91   +137  +146/+99   +91/+89
   ss_0c_475mv   +24  +51  +49  +43  +107  -7    +35/+299   -15/+336
   ============  ===  ===  ===  ===  ====  ====  =========  =========

.. table:: The sizer's misses of the opposite form, each with the corner of its largest shortfall. Written by ``joltune booster-study`` at commit 127904f.

   ==================  =======  ============  ================================================================
   target              corners  worst at      figure
   ==================  =======  ============  ================================================================
   leakage_yt          45       ss_0c_525mv   leakage into yt 80.8% of its bias current
   booster_p_damping   16       ff_80c_525mv  booster p damping 0.39
   mirror_gate_window  19       ff_80c_525mv  A at 135 mV against its window of 242 to 305 mV, offset -1.14 mV
   gain                15       ff_80c_475mv  gain 61.0 dB
   booster_p_headroom  8        fs_0c_475mv   booster p sense device -36 mV from Vds,sat
   leakage_xt          11       sf_0c_525mv   leakage into xt 31.4% of its bias current
   leakage_y           3        ff_80c_525mv  leakage into y 6.8% of its bias current
   leakage_yl          3        ff_80c_525mv  leakage into yl 6.8% of its bias current
   ==================  =======  ============  ================================================================

Benches of the chosen form
==========================

The study runs the sign-off's further benches on the chosen form at every
corner, with the same header, codes and netlist: cm, offset, step, every
booster loop, and the start bench with its 10 us and 100 ms ramps. Each table
lists the nine corners where the figure that its row judges is worst.

The least booster loop phase margin is 72.0 deg, loop n at ff_80c_525mv. A loop
whose gain stays below 0 dB has no margin and fails its row.

.. table:: Booster loop phase margins (deg) at the 9 corners of least margin, - where the loop gain stays below 0 dB. Written by ``joltune booster-study`` at commit 127904f.

   ============  ====  =====  ====  ====
   corner        n     nl     p     pl
   ============  ====  =====  ====  ====
   ff_80c_525mv  72.0  -      82.5  81.5
   ff_80c_500mv  72.0  -      82.3  81.2
   ff_80c_475mv  72.2  -      82.8  81.5
   fs_80c_475mv  74.2  -      91.9  90.4
   fs_80c_500mv  74.3  -      88.4  87.2
   fs_80c_525mv  74.5  -      86.3  85.2
   ff_27c_475mv  75.2  98.1   87.0  86.6
   ff_27c_500mv  75.5  119.2  85.3  85.0
   tt_80c_475mv  75.8  -      86.1  85.3
   ============  ====  =====  ====  ====

The loop gain stays below 0 dB for loop nl at 11 corners (tt_80c_475mv,
tt_80c_500mv, tt_80c_525mv, ff_27c_525mv, ff_80c_475mv, ff_80c_500mv,
ff_80c_525mv, sf_80c_525mv, fs_80c_475mv, fs_80c_500mv, fs_80c_525mv).

.. table:: Common-mode rejection at DC of the unity-gain buffer at the nine corners of least rejection. Written by ``joltune booster-study`` at commit 127904f.

   ============  =======
   corner        cmrr_db
   ============  =======
   ff_80c_525mv  16.809
   ff_80c_500mv  16.855
   ff_80c_475mv  16.878
   fs_80c_525mv  17.588
   fs_80c_500mv  17.646
   fs_80c_475mv  17.674
   tt_80c_525mv  21.311
   tt_80c_500mv  21.413
   tt_80c_475mv  21.51
   ============  =======

.. table:: Systematic offset of the unity-gain buffer at the nine corners of largest offset. Written by ``joltune booster-study`` at commit 127904f.

   ============  =======  =======
   corner        vout_mv  vos_mv
   ============  =======  =======
   ff_80c_525mv  252.46   -10.038
   ff_80c_500mv  240.45   -9.5474
   ff_80c_475mv  228.51   -8.9902
   fs_80c_525mv  253.82   -8.6809
   fs_80c_500mv  241.74   -8.2614
   fs_80c_475mv  229.72   -7.785
   tt_80c_525mv  258.44   -4.0594
   tt_80c_500mv  246.33   -3.6654
   tt_80c_475mv  234.29   -3.2091
   ============  =======  =======

Over 40 mismatch samples at tt_0c_475mv, seeds 1 to 40 as the sign-off numbers
them, the offset has a mean of 0.43 mV and a sigma of 4.63 mV, so mean plus and
minus three sigma spans -13.5 to 14.3 mV.

.. table:: The 10 mV step of the unity-gain buffer at the nine corners of least GBW; its output also drives the wells of inn, so its GBW lies below the ac bench's. Written by ``joltune booster-study`` at commit 127904f.

   ============  ============  =========  =============
   corner        gbw_step_khz  settle_us  overshoot_pct
   ============  ============  =========  =============
   ss_80c_475mv  4.961         154.97     0.00012231
   tt_80c_475mv  5.0595        153.19     0.00052644
   ss_80c_500mv  5.0986        157.71     2.379e-05
   fs_80c_475mv  5.216         146.68     0.00030071
   ss_80c_525mv  5.2617        169.16     5.3044e-05
   tt_80c_500mv  5.4809        141.34     9.1838e-05
   fs_80c_500mv  5.633         135.94     0.00025692
   fs_27c_475mv  5.8778        131.03     0.00013516
   tt_80c_525mv  5.9285        130.74     0.00011306
   ============  ============  =========  =============

.. table:: Start-up with VDD ramped from 0 in 10 us at the nine corners of longest settling, from the start of the ramp to out within 1 mV of its operating point. Written by ``joltune booster-study`` at commit 127904f.

   ============  ========  =============
   corner        start_us  start_settled
   ============  ========  =============
   ss_80c_475mv  255.46    1
   ss_80c_500mv  249.74    1
   ss_27c_475mv  248.67    1
   ss_80c_525mv  246.51    1
   tt_80c_475mv  243.82    1
   ss_0c_475mv   241.5     1
   ss_27c_500mv  240.69    1
   tt_80c_500mv  239.49    1
   fs_80c_475mv  237.88    1
   ============  ========  =============

.. table:: Start-up with VDD ramped from 0 in 100 ms at the nine corners of longest settling. Written by ``joltune booster-study`` at commit 127904f.

   ============  ========  =============
   corner        start_us  start_settled
   ============  ========  =============
   ss_80c_525mv  99644     1
   fs_27c_525mv  99638     1
   tt_27c_525mv  99637     1
   ss_27c_525mv  99637     1
   fs_0c_525mv   99635     1
   sf_80c_525mv  99635     1
   ss_0c_525mv   99635     1
   tt_0c_525mv   99635     1
   sf_27c_525mv  99632     1
   ============  ========  =============

Attempts
========

Each attempt was a scratch simulation made during the study with the op and ac
decks, at the corners it names and with codes chosen by simulation. The
differential form's from d4 on held the well junctions that the benches add;
the others did not. They were not kept; the one marked in use is the sizing of
joltune/size/forms.py.

.. table:: Attempts at the same form

   ==========  ================================================================================  ================================================================================================
   attempt     change                                                                            figure reached
   ==========  ================================================================================  ================================================================================================
   1           pmos sense 1/2 um, pmos load stack 0.15/400 um                                    41 of 45 corners at 70 dB, least 59.9 dB at ff, 80 C, 0.475 V
   2           input nmos 0.3/200 um, mp4 eight 1/1 um, mn4 1/10 um                              58.6 dB at ff, 80 C at the 15 extreme corners, PM 46 deg
   5           mp4 four 1/1 um, mn4 0.3/5 um, load 0.3/100 um, iref 5.5 nA                       all 15 extreme corners at 70 dB, least 70.5 dB at ss, 0 C
   6           as 5 with one code per process                                                    all 45 corners at 70 dB, least 71.1 dB at ff, 80 C, 0.475 V
   10          an nmos gate of 6 x 1/1 um on gn against the ringing nmos loop at ss and sf, 0 C  44 of 45 corners, 69.8 dB at ff, 80 C: its tunnelling outweighs the booster's output conductance
   11, in use  a pmos gate of 4 x 0.3/10 um from gn to vdd, mp4 two 1/1 um, divider 0.3/320 um   all 45 corners at 70 dB, least 72.1 dB at ff, 80 C, 0.475 V, PM at least 77 deg, at most 39.7 nA
   ==========  ================================================================================  ================================================================================================

.. table:: Attempts at the opposite form

   =============  =============================================================================  =======================================================================================
   attempt        change                                                                         figure reached
   =============  =============================================================================  =======================================================================================
   1              mp4 four 1/1 um, nmos sense 0.15/240 um, iref 4 nA, code 0                     6 of 9 key corners at 70 dB, least 53.9 dB at ff, 80 C; the nmos sense device in triode
   4              mn4 0.3/10 um, mp4 sixteen 1/1 um, nmos sense 0.15/240 um in 1 um instances    5 of 9 key corners, 58.1 dB: 59 pS on the pmos side at ff, 80 C
   6              mp4 eight 0.3/1 um                                                             63.8 dB at ff, 80 C, 0.475 V
   9              all 45 corners, code 0 and code 2                                              38 of 45 corners both times, least 61.3 dB at fs, 80 C
   final, in use  input nmos 0.3/60 um, mp4 sixteen 0.3/1 um, nmos load sixty 1/1 um, iref 3 nA  40 of 45 corners, least 63.1 dB at ff, 80 C, 0.475 V: mp4's gate tunnelling on out
   =============  =============================================================================  =======================================================================================

.. table:: Attempts at the differential form

   ==========  =========================================================================  ==================================================================================================================================================================
   attempt     change                                                                     figure reached
   ==========  =========================================================================  ==================================================================================================================================================================
   0           the entry as first written                                                 the output railed at ss, 0 C, 0.475 V (-104.8 dB)
   1           each tail on its pair's gate, a replica of pair and tail under one diode   0 of 9 key corners at 70 dB, least 47.7 dB at ff, 80 C
   21          mn4 seven 1/1 um, pair two 1/160 um                                        all 45 corners at 70 dB, least 70.3 dB, without well junctions; with them the loops ring and 23 of 45 corners miss 60 deg of phase margin
   d4          pair 0.15/40 um, with well junctions                                       least 69.4 dB at 12 key corners, 15 dB of peaking
   e1          as d4 with MIM of 10 x 10 um on gn and gnl and 7 x 7 um on gp and gpl      no peaking, booster loop phase margin 81 deg, least 69.4 dB
   k5          load_n 1/20 um, cascode_p 1/1 um, divider 0.3/40 um, iref 3.8 nA           all 45 corners at 70 dB, least 70.3 dB, PM at least 70 deg
   w1          MOS gates in place of the MIM                                              69.4 dB at ff, 80 C, 0.475 V and 0.74 dB of peaking
   w0, in use  as k5 with MIM of 3 x 3 and 2 x 2 um and the tail four 1/5 um in parallel  all 45 corners at 70 dB, least 71.0 dB at ff, 80 C, 0.475 V, PM at least 71.6 deg, at most 39.5 nA, booster loop phase margin at least 72 deg, with well junctions
   ==========  =========================================================================  ==================================================================================================================================================================

# The attempts of the booster study at each form, each a scratch simulation made during the study with a
# harness of the op and ac decks, at the corners named, and not kept; the differential form's from d4 on
# with the benches' well junctions, the others without them:
# (form, [(attempt, what was changed, figure reached)]). The sizes that each form ended with are in forms.py.
ATTEMPTS = (
    ("same", [
        ("1", "pmos sense 1/2 um, pmos load stack 0.15/400 um",
         "41 of 45 corners at 70 dB, least 59.9 dB at ff, 80 C, 0.475 V"),
        ("2", "input nmos 0.3/200 um, mp4 eight 1/1 um, mn4 1/10 um",
         "58.6 dB at ff, 80 C at the 15 extreme corners, PM 46 deg"),
        ("5", "mp4 four 1/1 um, mn4 0.3/5 um, load 0.3/100 um, iref 5.5 nA",
         "all 15 extreme corners at 70 dB, least 70.5 dB at ss, 0 C"),
        ("6", "as 5 with one code per process", "all 45 corners at 70 dB, least 71.1 dB at ff, 80 C, 0.475 V"),
        ("10", "an nmos gate of 6 x 1/1 um on gn against the ringing nmos loop at ss and sf, 0 C",
         "44 of 45 corners, 69.8 dB at ff, 80 C: its tunnelling outweighs the booster's output conductance"),
        ("11, in use", "a pmos gate of 4 x 0.3/10 um from gn to vdd, mp4 two 1/1 um, divider 0.3/320 um",
         "all 45 corners at 70 dB, least 72.1 dB at ff, 80 C, 0.475 V, PM at least 77 deg, at most 39.7 nA"),
    ]),
    ("opposite", [
        ("1", "mp4 four 1/1 um, nmos sense 0.15/240 um, iref 4 nA, code 0",
         "6 of 9 key corners at 70 dB, least 53.9 dB at ff, 80 C; the nmos sense device in triode"),
        ("4", "mn4 0.3/10 um, mp4 sixteen 1/1 um, nmos sense 0.15/240 um in 1 um instances",
         "5 of 9 key corners, 58.1 dB: 59 pS on the pmos side at ff, 80 C"),
        ("6", "mp4 eight 0.3/1 um", "63.8 dB at ff, 80 C, 0.475 V"),
        ("9", "all 45 corners, code 0 and code 2", "38 of 45 corners both times, least 61.3 dB at fs, 80 C"),
        ("final, in use", "input nmos 0.3/60 um, mp4 sixteen 0.3/1 um, nmos load sixty 1/1 um, iref 3 nA",
         "40 of 45 corners, least 63.1 dB at ff, 80 C, 0.475 V: mp4's gate tunnelling on out"),
    ]),
    ("differential", [
        ("0", "the entry as first written", "the output railed at ss, 0 C, 0.475 V (-104.8 dB)"),
        ("1", "each tail on its pair's gate, a replica of pair and tail under one diode",
         "0 of 9 key corners at 70 dB, least 47.7 dB at ff, 80 C"),
        ("21", "mn4 seven 1/1 um, pair two 1/160 um",
         "all 45 corners at 70 dB, least 70.3 dB, without well junctions; with them the loops ring and 23 of "
         "45 corners miss 60 deg of phase margin"),
        ("d4", "pair 0.15/40 um, with well junctions", "least 69.4 dB at 12 key corners, 15 dB of peaking"),
        ("e1", "as d4 with MIM of 10 x 10 um on gn and gnl and 7 x 7 um on gp and gpl",
         "no peaking, booster loop phase margin 81 deg, least 69.4 dB"),
        ("k5", "load_n 1/20 um, cascode_p 1/1 um, divider 0.3/40 um, iref 3.8 nA",
         "all 45 corners at 70 dB, least 70.3 dB, PM at least 70 deg"),
        ("w1", "MOS gates in place of the MIM", "69.4 dB at ff, 80 C, 0.475 V and 0.74 dB of peaking"),
        ("w0, in use", "as k5 with MIM of 3 x 3 and 2 x 2 um and the tail four 1/5 um in parallel",
         "all 45 corners at 70 dB, least 71.0 dB at ff, 80 C, 0.475 V, PM at least 71.6 deg, at most 39.5 nA, "
         "booster loop phase margin at least 72 deg, with well junctions"),
    ]),
)

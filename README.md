# joltune

joltune sizes, draws and trims ultra-low-voltage analog blocks on IHP SG13G2 at a 0.5 V rail. Its first block is a complementary body-driven OTA with a gain-boosted cascode output, after Fig. 4c of "On the Feasibility of Cascode and Regulated Cascode Amplifier Stages in ULV Circuits Exploiting MOS Transistors in Deep Subthreshold Operation". Its second is a nanowatt relaxation wake-up timer.

This release fits the kit's low-voltage devices at every corner, sizes the OTA at schematic level and judges it with the benches of its sign-off, and draws the OTA's body-driven input devices as two layout cells and takes them through sign-off. The OTA layout, the trim by simulation and the timer are not built yet. Everything that is not built or not met is a row of `signoff/pending`.

## Set-up

```
make
make test
```

`make` sets up a virtual environment in `.venv/` with the packages of `requirements.txt`, draws every cell into `build/gds/` and its schematic into `build/cells/`, runs joltune's structure check and junction check on the GDS, fits the device models into `build/fit/`, and sizes the OTA into `build/size/FORM/` (`ota.json`, the netlist `ota.spice` and the code table `ota_codes.csv`) for the booster form that the study chose. `make test` runs the unit tests in the same environment, and sets it up first where `make` has not. `make cells` writes the generated schematics into `cells/` and the chosen form's code table into `trim/`, where they are committed; the sign-off compares them with the ones just built. `make signoff` runs the sign-off.

A clean `make` prints a line beginning `miss` for every figure of the device fits and the sizer that is not met (48 lines at commit 0320f6e), and still exits 0. Each is a listed miss: a row of `signoff/pending` with the same key and figure, and `make test` fails where a miss has no row or a row no miss. The sign-off and the specification's rows are not judged by `make`.

The set-up needs Python 3.11 or newer with its `venv` module, and network access to PyPI the first time. Set `SYSTEM_PYTHON` to use another interpreter, or `VENV` to put the environment elsewhere. The commands below run in it, as `.venv/bin/python -m joltune ...`. The kit is taken from `PDK_ROOT`, and `PDK` is set to `ihp-sg13g2` by the Makefile whatever the shell holds. `make fit PDK=NAME` fits the models of the kit NAME under `PDK_ROOT` instead, and fails where there is none. ngspice, Magic, Netgen and KLayout are used where they lie on the machine.

## Sign-off

The project needs the machine's `signoff` command, which judges what the project has built: DRC, LVS and extraction of every cell, the specification rows over corners and mismatch, the locked specification and the planted faults. Only a last line of `SIGNOFF PASS` from `signoff run signoff/ota.toml` is signed off. A run that ends in `SIGNOFF OPEN` has every open item on `signoff/pending`, and is not signed off.

The specification lies in `signoff/ota.limits.toml` and `signoff/timer.limits.toml`. Both are copies of the locked files and are never edited.

## Device model

`.venv/bin/python -m joltune fit` (or `make fit`) sweeps `sg13_lv_nmos` and `sg13_lv_pmos` at W of 0.15, 0.3 and 1 um and L of 1, 2, 5 and 10 um, at each of the 15 corners of `cornerMOSlv` (tt, ss, ff, sf, fs at 0, 27 and 80 C). Each corner is one ngspice run in its own folder under `build/fit/runs/`, with one thread, and the runs share a process pool as wide as `nproc` (`make fit WORKERS=3` narrows it). A line is printed to stderr as each corner is done (`ss_80c done, 7 of 15`). Two models are fitted per device and corner, eq. 2 of the regulated-cascode paper for the device study and an all-region charge-based EKV model for the sizer, and written to `build/fit/CORNER.json`. The all-region model carries ngspice's drain leakage conductance, the part of gds that the channel current does not explain, as a table over Vdg. Options: `--corner ss_80c` (repeatable), `--out`, `--workers` and `--kit`.

The runs are made in a staging folder beside the output, which they replace only once every corner is fitted, and the kit is checked before anything is written. A fit that fails therefore leaves an earlier fit, its runs and the Makefile's stamp as they were.

Each fit is checked against ngspice's own operating-point values: the eq. 2 current within 10% over the weak-inversion points it was fitted on, eq. 9 against gm/gds at IC 0.01 within 3 dB with three choices of lambda_D (from log ID, fitted to the gain over 0.25 to 0.5 V, and 0), the all-region gm/ID and gmb/ID within 10% near IC 0.01, 0.3 and 3, the all-region gm/gds no more than 3 dB above ngspice's over the fitted range, and the gate voltage of the W = 0.15 um devices within 5 mV at equal current. The fitted range runs from IC 2e-5 to 10, and the sizer refuses a device outside it. `joltune fit` prints the worst figure of each corner and every miss, and each miss is a `joltune:model:...` row of `signoff/pending`, which for eq. 9 gives the best of the three attempts. Each fit file records the hash of the sources that made it and the ngspice version, and a fit made by other sources, or a file that is garbled or holds a value that is not a finite number, is refused by `joltune study` and the tests. `make study` writes `doc/device_model.rst` and its figures from the fits and names each file as it is written.

## OTA

The OTA is the complementary body-driven amplifier with a gain-boosted cascode output of Fig. 4c of the regulated-cascode paper. Each cascode (Mn4, Mp4) has its body on its source and is held by a booster that senses its source (X, Y) against a target, VDD/4 or 3 VDD/4, from a divider of four equal nmos diodes, each with its body on its own source. In the form that the booster study chose, each booster is a body-driven pair with a mirror load (the nmos pairs each in eight fingers of W 0.15 um, L 40 um, because the body drive multiplies their offset at X by about six), whose tail current comes from a unit of the reference mirror through a replica of pair and tail, and a MIM capacitor of the kit on each cascode gate keeps the booster loops stable. The diode side of the mirror has boosters of its own, so that its cascode gates do not carry the output side's error into the mirror. `iref` flows into a diode of unit pmos whose width the three trim pins set, and the input pmos Mp1 and Mp3, one unit each, mirror it.

The chosen form's figures on its schematic, from `signoff run signoff/ota.toml --only spec` on the sizes of commit e202fbf, are below. The locked mismatch rows take 40 samples at tt, 0 C, 0.475 V; the own row `dc_gain_mismatch_low_supply` takes 40 at each of the 0.475 V corners of ss, ff and sf and at ff_80c_500mv and fs_80c_475mv. No row is judged after extraction yet, because the OTA layout is not drawn, so the run ends in `SIGNOFF OPEN`.

| row | limit | worst figure | where |
|---|---|---|---|
| DC gain | at least 70 dB | 71.7 dB | ss_80c_475mv |
| GBW | at least 3 kHz | 6.27 kHz | fs_80c_475mv |
| phase margin | at least 60 deg | 67.8 deg | sf_80c_525mv |
| supply current | at most 60 nA | 46.6 nA | ff_80c_525mv |
| DC gain, GBW, phase margin, current in 40 samples | as above | 84.2 dB, 8.84 kHz, 76.2 deg, 24.5 nA | tt_0c_475mv |
| DC gain in 40 samples at the 0.475 V corners of ss, ff and sf (own row) | at least 70 dB | fails: 69.96 dB, 1 of 360 samples below | ss_80c_475mv, sample 9 |
| gain (stretch) | at least 90 dB | 71.7 dB, 36 of 45 corners below | ss_80c_475mv |
| CMRR (stretch) | at least 50 dB | 16.8 dB, 20 of 45 corners below | ff_80c_525mv |
| 3-sigma offset (stretch) | within 10 mV | +13.0 and -12.6 mV | 40 samples |
| area | at most 0.02 mm2 | not drawn | |

The gain rows are judged with the input common mode at VDD/2 and `out` at the unity-gain buffer's operating point. No input common-mode or output range around that point is characterised or claimed.

| port | direction | description |
|---|---|---|
| `inp`, `inn` | input | body-driven inputs, common mode VDD/2 |
| `out` | output | single-ended output, 1 pF load |
| `iref` | input | reference current sink |
| `trim0`, `trim1`, `trim2` | input | static trim code: a pin tied to `vdd` adds 1, 2 or 4 units to the reference diode, so a higher code gives less current |
| `vdd`, `vss` | supply | 0.5 V rail and ground |

`.venv/bin/python -m joltune size ota` reads `signoff/ota.limits.toml` and the fits, takes the sizes of the booster form (`--form same`, `opposite` or `differential`; the default is the form that the booster study chose) from `joltune/size/forms.py`, and picks for each process the trim code that holds every stacked device's Vds above its Vds,sat and the binding rows at all nine of its points, then the fewest other misses, then the least current. Of the limits it reads the corners and three rows, which it judges at every corner: `dc_gain` against the predicted gain, twice the `gbw` row against the predicted GBW, and `supply_current` against the predicted current beside its own aim of 45 nA. Every bound in the file must be a finite number, and each of the three rows must carry the one bound that the sizer judges (a min on gain and GBW, a max on the current), or the sizer fails and names the file and the row. It predicts no phase margin, so it does not read that row, which the ac bench judges. At every corner it predicts the node voltages, the gain (eq. 25 and 26, with the cascodes' gate overlap and drain junctions on `out`), GBW (eq. 16), each booster's current, unity-gain frequency, cascode node pole and damping with the gate capacitance in weak inversion, the mirror gate A's place in its window with the systematic offset where it leaves it (the diode side's cascode then a closed switch under its railed booster), and the leakage into every net against 5% of its bias current (every gate's tunnelling at its Vgs and overlap current at its Vdg, and every drain junction). It refuses a geometry, Vbs, Vds or IC outside the fits and names the device and corner. It writes `ota.json`, the netlist `ota.spice` (generated by `joltune/size/circuit.py`; a channel longer than 10 um is instances in series) and the code table into `build/size/FORM/` (`--out` gives another parent folder), or with `--codes FILE` takes the codes of that table instead of choosing them, as the planted sizing fault does with the committed ones. It prints every corner and each kind of miss, and each miss is a `joltune:size:ota_...` row of `signoff/pending`.

Every OTA bench is a deck in `benches/`, run by `.venv/bin/python -m joltune bench KIND` as a sign-off `command` bench at the corner that the sign-off sets in its `SIGNOFF_*` variables, and fails where one of them is unset. Outside a sign-off run, `signoff sim signoff/ota.toml BENCH --corner CORNER` runs one bench at one corner. Each bench looks up the code of its corner in the code table (`--codes`, by default `trim/ota_codes.csv`) by process, temperature and VDD, and fails where there is none. The sizing (`--sizing`, by default `build/size/ota.json`) must be of the booster form that the netlist names in its title line (`* ota, booster form NAME`), and the netlist must hold every instance of the sizing's stack and booster loops. The instances alone tell the form where the sign-off has written the netlist again without its comments. The sizing must also predict the node voltages at the corner, from which the operating point starts. A sizing of another form or without the corner fails before ngspice runs. Each bench adds the kit's isolbox for every isolated p-well and its ddnwpsub for every n-well inside the `ota` subcircuit, at the sizer's estimate of each well. Every table that a deck writes, and the op bench's report, is deleted before ngspice runs, so a run that writes none fails. All but ac and cm run the amplifier as a unity-gain buffer at VDD/2 with 1 pF.

| bench | prints | how |
|---|---|---|
| `op` | `idd_na`, `vout_mv`, `vos_mv`, `va_mv`, `vx_mv`, `vy_mv`, `vds_margin_mv` | operating point of the buffer |
| `ac` | `gain_db` at 1 mHz, `gbw_khz`, `pm_deg`, and each of them from `inp` and from `inn` (`gain_inp_db`, `pm_inn_deg`, ...) | loop opened at AC by a 1e12 H inductor behind a unity voltage follower, driven from `inp` and then from `inn`; the plain figures are the worse path's, since a loop closed through `inn` sees poles (at `y`) that the path from `inp` does not; fails where the gain does not fall through 0 dB exactly once |
| `cm` | `cmrr_db` | the buffer with vcm in series with both inputs, out / vcm at 1 mHz |
| `offset` | `vout_mv`, `vos_mv` | operating point of the buffer, run over the mismatch samples |
| `step` | `gbw_step_khz`, `settle_us`, `overshoot_pct` | 10 mV step; GBW from the time the error takes to fall from 50% to 5% (ln 10 time constants), settling to 1%; a step whose decay from 50% to 20% is more than 10% slower than from 20% to 5% is refused, since a second pole near unity would then read as more GBW |
| `boost --loop n\|nl\|p\|pl` | `boost_LOOP_pm_deg`, `_ugf_khz`, `_gain_db` | one booster loop broken where the sensed node enters its sense device, loop gain from a voltage and a current injected there (Middlebrook's method), all other loops closed |
| `start --ramp-us 10\|100000` | `start_us`, `start_settled` | VDD ramped from 0 with an `iref` sink that carries nothing below 0.25 V of VDD and all from 0.45 V; time from the start of the ramp at which out stays within 1 mV of its operating point |

The op bench writes each stacked device's Vds, Vds,sat and margin to `ota_op.json` in its run folder. Vds,sat is taken from ngspice's gm/ID of the device's source-end instance and the slope factor of the fit at the nearest fitted W and L. An instance outside the fitted span (W 0.15 to 1 um, L 1 to 10 um) is refused, and so is a temperature other than 0, 27 and 80 C, at which no fit is made.

In the buffer out also drives the wells of inn (0.26 pF at tt, 27 C, as `test_step_gbw_against_the_ac_bench` measures and holds within 10% with `tests/cases/ota_cin.sp`), so the step's GBW lies below the ac bench's. The loops n and p are the boosters of the output cascodes Mn4 and Mp4, nl and pl those of the diode side's Mn2 and Mp2, each a bench of its own so that a loop which cannot be judged leaves the others' figures. A loop whose gain stays below 0 dB has no phase margin and fails its bench. Every phase margin is 180 deg plus the phase at unity gain, unwrapped from the first point, so a lag past a whole turn stays negative. The start bench takes the operating point at full VDD as its target, or VDD/2 where that point puts out more than 50 mV from `inp`, and a run that never settles prints its whole length with `start_settled = 0`. Own rows in `signoff/ota.toml` hold each loop's margin at 45 deg and its DC loop gain at 20 dB, since a railed booster keeps a large margin on a loop of a few dB, and the two start runs within 1 ms of the end of their ramp, at every corner. Own stretch rows run the cm bench over the 40 mismatch samples and hold the offset's low side at -10 mV.

Each booster form is a variant of `signoff/ota.toml`: `-D form=same` takes the netlist, sizing and codes of `build/size/same/`, and the run goes into `build/signoff/ota-same/`, so a rival's run never empties the chosen form's report. The `[[rebuilt]]` entries compare the committed netlist and codes with the chosen form's only. `make booster-study` sizes the three forms, runs `signoff run signoff/ota.toml --only spec -D form=FORM` on each, which takes every bench at all 45 corners and in the 40 mismatch samples, and writes `doc/ota_sizing.rst` from the `report.json` and `spec/values.csv` that each run leaves. At commit ea315cf it took 79 minutes on an 8-core machine: 64 for the opposite form, whose start runs never settle and so run their whole length, 8 for the same form and 6 for the differential form. Two stretch rows of `signoff/ota.toml` print what the study compares beside the binding rows: `vds_margin` (the op bench's least Vds - Vds,sat) and `offset_systematic` (the offset bench at every corner).

## Cells

| cell | devices | ports |
|---|---|---|
| `ota_input_n` | Mn1 and Mn3, each split in two halves, each half in its own nBuLay-isolated p-well | `d1 d3 g inp inn vdd vss` |
| `ota_input_p` | Mp1 and Mp3, each split in two halves, each half in its own n-well | `d1 d3 g inp inn vdd vss` |

The halves are placed A B B A, so the two devices share a centroid. Each well's diffusion row has a dummy gate at each end, tied to the source rail. A p+ substrate guard ring tied to `vss` surrounds each cell. The body of each half is tapped inside its well and taken to `inp` (Metal3) or `inn` (Metal2). In `ota_input_n` the NWell frame around the isolated wells is tied to `vdd`.

The generators are `joltune/layout/input_pair.py` and the primitives in `joltune/layout/primitives.py`. Every shape is drawn by them from the kit's layer map, and the design rules they use are held in `joltune/layout/tech.py` under the kit's rule names. The first sizes (W = 0.3 um, L = 2 um, four fingers per device) stand until the sizer sets them.

## Structure check

`.venv/bin/python -m joltune structure FILE.gds ...` reads each GDS and prints one line per finding. It stands in where the kit's DRC deck or the extraction cannot see a fault (see the `tool:` rows of `signoff/pending`). A file fails when:

- its top cell is not a cell that joltune draws, or not the cell that the file is named after
- a guard ring is missing, open, split into several holes or crossed by a gate, or does not reach its net through Cont, metal and via (a p+ substrate ring must reach the label `vss`, an n+ ring in NWell the label `vdd`)
- a dummy is missing at a row end
- a gate lies outside its well, or an isolated well is open, shared by two rows or two taps, or has no body tap
- a Cont, Via1 or Via2 is not exactly its rule's square (Cnt.a, V1.a, Vn.a), which the kit's deck checks only for square cuts
- the centroids of the two devices of the pair differ by more than one grid step in x or y

Four faults are planted in it by `signoff run signoff/ota.toml`. Each patch is applied to a copy of the project, the cells are drawn again with `make -B gds`, and `make structure` must fail there with the finding that names the fault.

| patch | what it does | finding |
|---|---|---|
| `tests/faults/guard_ring_deleted.patch` | leaves out one side of the guard ring | guard ring open |
| `tests/faults/dummy_deleted.patch` | leaves out the gate of the left dummy of every row | dummy missing |
| `tests/faults/guard_ring_floating.patch` | leaves out the Metal2 strap and the two Via1 cuts that tie the ring of `ota_input_n` to `vss` | guard ring not tied to vss |
| `tests/faults/contact_shrunk.patch` | draws every Cont 0.16 um wide and 0.04 um tall | Cont 0.160 x 0.040 um |

## Junction check

`.venv/bin/python -m joltune junctions FILE.gds ... --extracted build/extracted` compares the source and drain junctions of every device in Magic's netlist of each cell (`build/extracted/CELL.spice`, as `signoff extract signoff/ota.toml CELL` writes it) with the diffusion drawn beside its gate. `make junctions` extracts every cell first and runs it, and `make` runs it after drawing the cells. It stands in for the extraction on row `joltune:tool:ring_area_on_dummy`.

Magic gives each gate the diffusion on both sides of it, with the edge along the gate in the perimeter, and splits a region between two gates equally between them. The check measures the GDS in the same way, pairs each extracted device with a drawn gate of the same model, nets, W and L by the least difference, and compares the area and perimeter on each of its nets. Where source and drain are one net only their sum is defined, so that is compared. A cell fails when a figure differs from the drawn one by more than 1%, when a device of the netlist has no drawn gate or a gate no device, or when either file is missing or cannot be read.

Magic merges the source and drain of a device that has both on one net into one terminal that keeps one side's diffusion, and ext2spice fills the other terminal of one such device with the area and perimeter of the net's Metal1. The check expects both on the dummies of the source rail (`vss` in `ota_input_n`, `vdd` in `ota_input_p`) and prints each with its extracted and drawn figures. A cell fails when the artefact shows on any other device or net, when a dummy of the rail carries both sides, or when the rail's Metal1 lies on no dummy or on more than one.

`tests/cases/dummy_junction.sp` holds the dummy that carries the rail's Metal1, with its junctions as extracted and as drawn, and its body at VDD/2. `test_forward_current_against_unit_junctions` runs it at ff, 80 C and tt, 27 C.

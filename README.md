# joltune

joltune sizes, draws and trims ultra-low-voltage analog blocks on IHP SG13G2 at a 0.5 V rail. Its first block is a complementary body-driven OTA with a gain-boosted cascode output, after Fig. 4c of "On the Feasibility of Cascode and Regulated Cascode Amplifier Stages in ULV Circuits Exploiting MOS Transistors in Deep Subthreshold Operation". Its second is a nanowatt relaxation wake-up timer.

This release fits the kit's low-voltage devices at every corner, and draws the OTA's body-driven input devices as two layout cells and takes them through sign-off. The sizer, the benches, the trim and the timer are not built yet. Everything that is not built or not met is a row of `signoff/pending`.

## Set-up

```
make
make test
```

`make` sets up a virtual environment in `.venv/` with the packages of `requirements.txt`, draws every cell into `build/gds/` and its schematic into `build/cells/`, runs joltune's structure check on the GDS, and fits the device models into `build/fit/`. `make test` runs the unit tests in the same environment, and sets it up first where `make` has not. `make cells` copies the generated schematics into `cells/`, where they are committed. `make signoff` runs the sign-off.

The set-up needs Python 3.11 or newer with its `venv` module, and network access to PyPI the first time. Set `SYSTEM_PYTHON` to use another interpreter, or `VENV` to put the environment elsewhere. The commands below run in it, as `.venv/bin/python -m joltune ...`. The kit is taken from `PDK_ROOT`, and `PDK` is set to `ihp-sg13g2` by the Makefile whatever the shell holds. `make fit PDK=NAME` fits the models of the kit NAME under `PDK_ROOT` instead, and fails where there is none. ngspice, Magic, Netgen and KLayout are used where they lie on the machine.

## Sign-off

The project needs the machine's `signoff` command, which judges what the project has built: DRC, LVS and extraction of every cell, the specification rows over corners and mismatch, the locked specification and the planted faults. Only a last line of `SIGNOFF PASS` from `signoff run signoff/ota.toml` is signed off. A run that ends in `SIGNOFF OPEN` has every open item on `signoff/pending`, and is not signed off.

The specification lies in `signoff/ota.limits.toml` and `signoff/timer.limits.toml`. Both are copies of the locked files and are never edited.

## Device model

`.venv/bin/python -m joltune fit` (or `make fit`) sweeps `sg13_lv_nmos` and `sg13_lv_pmos` at W of 0.15, 0.3 and 1 um and L of 1, 2, 5 and 10 um, at each of the 15 corners of `cornerMOSlv` (tt, ss, ff, sf, fs at 0, 27 and 80 C). Each corner is one ngspice run in its own folder under `build/fit/runs/`, with one thread, and the runs share a process pool as wide as `nproc`. Two models are fitted per device and corner, eq. 2 of the regulated-cascode paper for the device study and an all-region charge-based EKV model for the sizer, and written to `build/fit/CORNER.json`. Options: `--corner ss_80c` (repeatable), `--out`, `--workers` and `--kit`.

Each fit is checked against ngspice's own operating-point values: the eq. 2 current within 10% over the weak-inversion points it was fitted on, eq. 9 against gm/gds at IC 0.01 within 3 dB, the all-region gm/ID and gmb/ID within 10% near IC 0.01, 0.3 and 3, and the gate voltage of the W = 0.15 um devices within 5 mV at equal current. `joltune fit` prints the worst figure of each corner and every miss, and each miss is a `joltune:model:...` row of `signoff/pending`. Each fit file records the hash of the sources that made it and the ngspice version, and a fit made by other sources, or a file that is garbled or holds a value that is not a finite number, is refused by `joltune study` and the tests. `make study` writes `doc/device_model.rst` and its figures from the fits.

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

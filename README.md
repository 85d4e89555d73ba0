# joltune

joltune sizes, draws and trims ultra-low-voltage analog blocks on IHP SG13G2 at a 0.5 V rail. Its first block is a complementary body-driven OTA with a gain-boosted cascode output, after Fig. 4c of "On the Feasibility of Cascode and Regulated Cascode Amplifier Stages in ULV Circuits Exploiting MOS Transistors in Deep Subthreshold Operation". Its second is a nanowatt relaxation wake-up timer.

This release draws the OTA's body-driven input devices as two layout cells and takes them through sign-off. The sizer, the device fit, the benches, the trim and the timer are not built yet. Everything that is not built or not met is a row of `signoff/pending`.

## Set-up

```
make
make test
```

`make` draws every cell into `build/gds/` and its schematic into `build/cells/`, then runs joltune's structure check on the GDS. `make test` runs the unit tests. `make cells` copies the generated schematics into `cells/`, where they are committed. `make signoff` runs the sign-off.

The Python package needs Python 3.11 with the packages of `requirements.txt` (`python3 -m pip install -r requirements.txt`). The kit is taken from `PDK_ROOT`, and `PDK` is set to `ihp-sg13g2` by the Makefile. ngspice, Magic, Netgen and KLayout are used where they lie on the machine.

## Sign-off

The project needs the machine's `signoff` command, which judges what the project has built: DRC, LVS and extraction of every cell, the specification rows over corners and mismatch, the locked specification and the planted faults. Only a last line of `SIGNOFF PASS` from `signoff run signoff/ota.toml` is signed off. A run that ends in `SIGNOFF OPEN` has every open item on `signoff/pending`, and is not signed off.

The specification lies in `signoff/ota.limits.toml` and `signoff/timer.limits.toml`. Both are copies of the locked files and are never edited.

## Cells

| cell | devices | ports |
|---|---|---|
| `ota_input_n` | Mn1 and Mn3, each split in two halves, each half in its own nBuLay-isolated p-well | `d1 d3 g inp inn vdd vss` |
| `ota_input_p` | Mp1 and Mp3, each split in two halves, each half in its own n-well | `d1 d3 g inp inn vdd vss` |

The halves are placed A B B A, so the two devices share a centroid. Each well's diffusion row has a dummy gate at each end, tied to the source rail. A p+ substrate guard ring tied to `vss` surrounds each cell. The body of each half is tapped inside its well and taken to `inp` (Metal3) or `inn` (Metal2). In `ota_input_n` the NWell frame around the isolated wells is tied to `vdd`.

The generators are `joltune/layout/input_pair.py` and the primitives in `joltune/layout/primitives.py`. Every shape is drawn by them from the kit's layer map, and the design rules they use are held in `joltune/layout/tech.py` under the kit's rule names. The first sizes (W = 0.3 um, L = 2 um, four fingers per device) stand until the sizer sets them.

## Structure check

`python3 -m joltune structure FILE.gds ...` fails when a guard ring is missing or open, a dummy is missing, an isolated well is shared or open, or the centroids of the two devices of the pair differ by more than one grid step. It stands in where the extraction cannot see a fault (see `signoff/pending`).

Two faults are planted in it by `signoff run signoff/ota.toml`: `tests/faults/guard_ring_deleted.patch` leaves out one side of the guard ring, and `tests/faults/dummy_deleted.patch` leaves out the gate of the left dummy of every row. Each patch is applied to a copy of the project, the cells are drawn again with `make -B gds`, and `make structure` must fail there with the finding that names the fault.

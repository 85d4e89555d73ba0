from pathlib import Path

from .input_pair import PairSize, draw_input_pair, write_schematic

# first sizes, to be replaced by the sizer
CELLS = {
    "ota_input_n": dict(size=PairSize(width=0.3, length=2.0, fingers=4), n_type=True),
    "ota_input_p": dict(size=PairSize(width=0.3, length=2.0, fingers=4), n_type=False),
}


def draw(name, gds_dir, schematic_dir):
    if name not in CELLS:
        raise KeyError(f"no generator for cell {name}")
    entry = CELLS[name]
    canvas, _ = draw_input_pair(name, entry["size"], entry["n_type"])
    gds_dir = Path(gds_dir)
    schematic_dir = Path(schematic_dir)
    gds_dir.mkdir(parents=True, exist_ok=True)
    schematic_dir.mkdir(parents=True, exist_ok=True)
    canvas.write(gds_dir / f"{name}.gds")
    write_schematic(schematic_dir / f"{name}.spice", name, entry["size"], entry["n_type"])
    return canvas

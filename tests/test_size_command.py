import pytest

from joltune import cli
from joltune.size import forms, ota
from joltune.size.devices import SizeError
from joltune.size.limits import read

from conftest import FITS, ROOT

LIMITS = ROOT / "signoff" / "ota.limits.toml"
CODES = ROOT / "trim" / "ota_codes.csv"


def test_a_rival_form_is_not_written_over_the_committed_netlist(tmp_path, capsys):
    rival = next(form for form in ("same", "opposite") if form != forms.CHOSEN)
    assert cli.main(["size", "ota", "--form", rival, "--out", str(tmp_path), "--cells", str(tmp_path)]) == 1
    assert "--cells and --trim do not take" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_each_form_goes_into_its_own_folder(fits, tmp_path):
    assert cli.main(["size", "ota", "--fits", str(FITS), "--out", str(tmp_path), "--codes", str(CODES)]) == 0
    assert sorted(path.name for path in (tmp_path / forms.CHOSEN).iterdir()) == ["ota.json", "ota.spice",
                                                                                 "ota_codes.csv"]


def test_given_codes_are_written_as_read(tmp_path):
    corners, _ = read(LIMITS)
    codes, text = ota.given_codes(CODES, corners)
    assert text == CODES.read_text()
    assert set(codes) == {corner.process for corner in corners}


def test_given_codes_that_differ_within_a_process_are_refused(tmp_path):
    corners, _ = read(LIMITS)
    lines = CODES.read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("ss_80c_525mv,"))
    code = int(lines[index].rsplit(",", 1)[1])
    lines[index] = lines[index].rsplit(",", 1)[0] + f",{(code + 1) % 8}"
    path = tmp_path / "codes.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SizeError, match="one static code per process"):
        ota.given_codes(path, corners)


def test_given_codes_without_a_corner_are_refused(tmp_path):
    corners, _ = read(LIMITS)
    lines = [line for line in CODES.read_text().splitlines() if not line.startswith("fs_27c_500mv,")]
    path = tmp_path / "codes.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SizeError, match="no corner at fs, 27 C, 0.5 V"):
        ota.given_codes(path, corners)


def test_a_corner_outside_the_fits_keeps_the_nodes_of_its_stack(fits, tmp_path):
    # four times the legs' width takes booster p's load below its fitted Vds at ss, 0 C, 0.475 V; the benches
    # still start there from the stack's predicted nodes
    from joltune.size import forms as sizes_of
    from joltune.size.devices import oxide_capacitance, overlap_length
    from joltune.size.netlist import Size
    corners, _ = read(LIMITS)
    place = next(corner for corner in corners if corner.name == "ss_0c_475mv")
    sizes, iref = sizes_of.start(forms.CHOSEN)
    sizes["leg"] = Size("pmos", 1, 10, 1, 4)
    _, rows = ota.targets(LIMITS)
    cox = oxide_capacitance(), overlap_length()
    [point] = ota.sweep(fits, sizes, forms.CHOSEN, [place], {"ss": 1}, iref, cox, rows)
    assert [kind for kind, _, _ in point.misses] == ["range"]
    assert {"x", "xl", "y", "yl", "a", "out"} <= set(point.nodes)
    entry = ota.report(forms.CHOSEN, sizes, {"ss": 1}, iref, [point], rows, "ihp-sg13g2", "")["corners"][place.name]
    assert entry["nodes_mv"]["x"] == pytest.approx(1e3 * place.vdd / 4)

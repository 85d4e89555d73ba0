import pytest

from joltune import trim

TABLE = """# generator: tests/test_trim.py
corner,process,temp,vdd,code
tt_27c_500mv,tt,27,0.5,3
tt_80c_475mv,tt,80,0.475,3
ss_80c_475mv,ss,80,0.475,6
"""


@pytest.fixture
def table(tmp_path):
    path = tmp_path / "codes.csv"
    path.write_text(TABLE)
    return trim.read_codes(path)


@pytest.mark.parametrize("temp, vdd", [(27, 0.5), (80, 0.475)])
def test_a_corner_written_with_at_is_found_by_its_point(table, temp, vdd):
    # a corner whose temperatures and supplies come from its at table keeps one name for all of its points
    assert trim.code_for(table, "tt", "tt", str(temp), str(vdd)) == 3


def test_a_corner_written_with_at_at_a_point_not_in_the_table_fails(table):
    with pytest.raises(trim.TrimError, match="no corner at tt, 0 C, 0.5 V"):
        trim.code_for(table, "tt", "tt", "0", "0.5")


def test_a_known_name_at_another_point_still_fails(table):
    with pytest.raises(trim.TrimError, match="corner tt_27c_500mv is tt, 27 C, 0.5 V"):
        trim.code_for(table, "tt_27c_500mv", "tt", "80", "0.475")

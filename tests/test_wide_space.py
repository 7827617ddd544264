"""layout/wide_space.py: the kit's wide-line space rules counted gap by gap on drawn cases
(tests/cases/wide_space.json), two wide Metal5 plates 0.21 um apart among them; exit codes; a
missing, garbled or empty layout and a rule missing from the table can't be checked."""
import json
import os
import sys

import klayout.db as db
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "layout"))
import wide_space  # noqa: E402

CASES = json.load(open(os.path.join(ROOT, "tests", "cases", "wide_space.json")))["cases"]


def draw(path, boxes, layers=wide_space.METALS):
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("case")
    for name, *xy in boxes:
        top.shapes(ly.layer(*layers[name])).insert(db.DBox(*xy))
    ly.write(str(path))
    return str(path)


@pytest.mark.parametrize("name", sorted(CASES))
def test_case_counts(tmp_path, name):
    case = CASES[name]
    found = wide_space.check(draw(tmp_path / "case.gds", case["boxes"]), "case")
    counts = {"%s.%s" % k: len(v) for k, v in found.items() if v}
    assert counts == case["expect"]


def test_marker_lies_in_the_gap(tmp_path):
    boxes = [["M5", 0, 0, 14.06, 108], ["M5", 14.27, 0, 28.33, 108]]
    found = wide_space.check(draw(tmp_path / "c.gds", boxes))
    assert found["M5", "f"] == [(14.165, 54.0)]


def test_exit_codes(tmp_path, capsys):
    bad = draw(tmp_path / "bad.gds", [["M5", 0, 0, 14.06, 108], ["M5", 14.27, 0, 28.33, 108]])
    good = draw(tmp_path / "good.gds", [["M5", 0, 0, 14.06, 108], ["M5", 14.66, 0, 28.72, 108]])
    assert wide_space.main(["x", bad, "case"]) == 1
    assert "M5.f: 1 at (14.165, 54.000)" in capsys.readouterr().out
    assert wide_space.main(["x", good, "case"]) == 0
    assert wide_space.main(["x"]) == 2
    assert capsys.readouterr().err.startswith("usage: python3 layout/wide_space.py GDS [TOPCELL]")


def test_cannot_check(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout\n" * 10)
    empty = draw(tmp_path / "empty.gds", [["Activ", 0, 0, 1, 1]], {"Activ": (1, 0)})
    for path, top in ((str(tmp_path / "none.gds"), None), (str(garbled), None), (empty, None),
                      (draw(tmp_path / "c.gds", [["M5", 0, 0, 1, 1]]), "nocell")):
        with pytest.raises(ValueError):
            wide_space.check(path, top)
        assert wide_space.main(["x", path] + ([top] if top else [])) == 2
    table = json.load(open(os.path.join(os.environ["PDK_ROOT"], wide_space.TABLE)))["drc_rules"]
    del table["Mn_f_cr"]
    with pytest.raises(ValueError):
        wide_space.check(draw(tmp_path / "c.gds", [["M5", 0, 0, 1, 1]]), table=table)

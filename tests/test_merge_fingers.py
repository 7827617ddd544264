"""layout/merge_fingers.py: parallel fingers merged with their junctions on the right nets."""
import os
import re
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "layout"))
import merge_fingers  # noqa: E402

CASES = os.path.join(HERE, "cases", "merge_fingers")


def merged(name):
    text, counts = merge_fingers.merge(open(os.path.join(CASES, name)).read().split("\n"))
    return text, counts


def values(line):
    return dict(re.findall(r"(\w+)=(\S+)", line))


def test_three_fingers_become_one_device_with_sums():
    text, (fingers, devices, dropped) = merged("fingers.spice")
    assert (fingers, devices, dropped) == (4, 2, 1)
    pmos = [l for l in text if "sg13_lv_pmos" in l]
    assert len(pmos) == 1
    v = values(pmos[0])
    assert pmos[0].split()[1:5] == ["a", "g", "b", "vdd"]
    assert v["w"] == "12u" and v["ng"] == "3" and v["l"] == "0.5u"
    # drain net a: ad of X0 and X2 (1p, 7p) and as of X1, drawn source-first (5p)
    assert v["ad"] == "13p" and v["as"] == "16p"
    assert v["pd"] == "52u" and v["ps"] == "64u"


def test_other_gate_not_merged_and_other_lines_kept():
    text, _ = merged("fingers.spice")
    assert any(l.startswith("X3 a h b vss sg13_lv_nmos") for l in text)
    assert "Cw0 a b 1.5e-15" in text
    assert any(l.startswith("X5 a b cap_cmim") for l in text)
    assert not any(l.startswith("X4 ") for l in text)
    assert any(l.startswith("X6 a b vss rppd") for l in text)


def test_garbled_number_fails():
    with pytest.raises(merge_fingers.MergeError):
        merged("garbled.spice")


def test_unknown_device_fails():
    with pytest.raises(merge_fingers.MergeError):
        merged("unknown_device.spice")


def test_missing_input_fails(tmp_path):
    run = subprocess.run([sys.executable, os.path.join(HERE, "..", "layout", "merge_fingers.py"),
                          str(tmp_path / "none.spice"), str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert run.returncode != 0 and "merge_fingers:" in run.stderr


def test_no_transistor_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge([".subckt x a b", "Cw0 a b 1e-15", ".ends x"])

"""bench/gateoff.py, the stand-in runner: it must change the gate-current flag and nothing else, take
the corner's header apart exactly, and refuse what it can't run (no flag, no kit file, a header
with no or two MOS libraries, a missing input)."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import gateoff  # noqa: E402
from gateoff import StandInError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
HEADER = """* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.option seed=1 reltol=1e-4
.param vdd=1.2
"""


def test_header_swaps_only_the_low_voltage_mos_library():
    text, kit_dir = gateoff.header_gateoff(HEADER, "/run/models_gateoff/cornerMOSlv.lib")
    assert kit_dir == "/kit/models"
    assert ".lib /run/models_gateoff/cornerMOSlv.lib mos_tt" in text
    assert ".lib /kit/models/cornerMOShv.lib mos_tt" in text
    assert text.count("\n") == HEADER.count("\n")


def test_header_keeps_the_corner_section():
    text, _ = gateoff.header_gateoff(HEADER.replace("mos_tt\n.lib /kit/models/cornerMOShv", "mos_ss\n.lib /kit/models/cornerMOShv"), "/x/cornerMOSlv.lib")
    assert ".lib /x/cornerMOSlv.lib mos_ss" in text


def test_header_with_no_or_two_mos_libraries_fails():
    with pytest.raises(StandInError):
        gateoff.header_gateoff("* tt\n.param vdd=1.2\n", "/x/cornerMOSlv.lib")
    with pytest.raises(StandInError):
        gateoff.header_gateoff(HEADER + ".lib /other/cornerMOSlv.lib mos_ff\n", "/x/cornerMOSlv.lib")


def test_copy_sets_every_gate_flag_and_nothing_else(tmp_path):
    kit = os.path.join(CASES, "gateoff_kit")
    corner, flags = gateoff.copy_models(kit, str(tmp_path))
    assert flags == 2
    assert os.path.basename(corner) == "cornerMOSlv.lib"
    before = open(os.path.join(kit, "sg13g2_moslv_parm.lib")).read()
    after = open(tmp_path / "models_gateoff" / "sg13g2_moslv_parm.lib").read()
    assert after.count("swigate       =  0.0") == 2 and "swigate       =  1.0" not in after
    # the only change is the flag: every other character is the same
    assert after.replace("swigate       =  0.0", "swigate       =  1.0") == before
    assert "swimpact      =  1.0" in after
    # the corner file's includes of the kit's cards now name the copies, by absolute path: a
    # relative name would be found on ngspice's source path, in the kit
    copied = tmp_path / "models_gateoff"
    text = open(corner).read()
    assert text.count(f".include {copied / 'sg13g2_moslv_mod.lib'}") == 2
    assert ".include sg13g2_moslv_mod.lib" not in text
    mod = open(copied / "sg13g2_moslv_mod.lib").read()
    assert f".include {copied / 'sg13g2_moslv_parm.lib'}" in mod
    original = open(os.path.join(kit, "cornerMOSlv.lib")).read()
    assert text.replace(f"{copied}/", "") == original


def test_copy_refuses_cards_without_the_flag(tmp_path):
    kit = tmp_path / "nokit"
    kit.mkdir()
    (kit / "cornerMOSlv.lib").write_text(".lib mos_tt\n.include sg13g2_moslv_mod.lib\n.endl\n")
    (kit / "sg13g2_moslv_parm.lib").write_text(".model n psp103va type = +1\n+ swimpact = 1.0\n")
    with pytest.raises(StandInError):
        gateoff.copy_models(str(kit), str(tmp_path / "run"))


def test_copy_refuses_a_folder_without_the_corner_file(tmp_path):
    kit = tmp_path / "nokit"
    kit.mkdir()
    (kit / "sg13g2_moslv_parm.lib").write_text("+ swigate       =  1.0\n")
    with pytest.raises(StandInError):
        gateoff.copy_models(str(kit), str(tmp_path / "run"))


def test_deck_body_drops_title_and_end_and_makes_includes_absolute():
    body = gateoff.deck_body(os.path.join(CASES, "gateoff_deck.sp"))
    assert body[0].startswith("* a deck")
    assert ".end" not in [line.strip() for line in body]
    bench = os.path.normpath(os.path.join(CASES, "board.inc"))
    assert f".include {bench}" in body
    assert ".include /abs/path.inc" in body


def test_parameters_take_the_row_inputs_and_not_the_corner():
    env = {"SIGNOFF_VDD": "1.08", "SIGNOFF_XIN": "-0.5", "SIGNOFF_TEMP": "-40", "SIGNOFF_CORNER": "ss_cold",
           "SIGNOFF_DIR": "/run", "SIGNOFF_SEED": "3", "HOME": "/root"}
    assert gateoff.parameters(env) == [".param vdd=1.08", ".param xin=-0.5"]


def test_figures_reads_name_value_lines_only():
    text = "power_mw = 0.787276\np_avg = 7.8e-04 from= 1e-6 to= 2e-6\nones1 = 160\nnote: x = y\n"
    assert gateoff.figures(text) == ["power_mw = 0.787276", "ones1 = 160"]


def test_main_refuses_missing_inputs(tmp_path):
    with pytest.raises(StandInError):
        gateoff.main(["gateoff.py", "bench/mod_dc.sp"], {})
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "none.spice"),
           "SIGNOFF_NETLIST": str(tmp_path / "none.spice"), "SIGNOFF_VDD": "1.2", "PDK_ROOT": "/nokit"}
    with pytest.raises(StandInError):
        gateoff.main(["gateoff.py", os.path.join(CASES, "gateoff_deck.sp"), "bench/post_mod_dc.py"], env)
    del env["PDK_ROOT"]
    with pytest.raises(StandInError):
        gateoff.main(["gateoff.py", os.path.join(CASES, "gateoff_deck.sp"), "bench/post_mod_dc.py"], env)


def test_gate_off_check_passes_a_copy_with_the_current_gone():
    gateoff.check_gate_off((1.5e-9, 4e-10), (1e-15, 2e-15))


def test_gate_off_check_refuses_a_copy_that_still_leaks_either_device():
    with pytest.raises(StandInError):
        gateoff.check_gate_off((1.5e-9, 4e-10), (1.5e-9, 1e-15))
    with pytest.raises(StandInError):
        gateoff.check_gate_off((1.5e-9, 4e-10), (1e-15, 4e-10))
    # just above 1% of the kit's fails, just below passes
    with pytest.raises(StandInError):
        gateoff.check_gate_off((1e-9, 1e-9), (1.01e-11, 0))
    gateoff.check_gate_off((1e-9, 1e-9), (0.99e-11, 0))


def test_gate_off_check_refuses_a_kit_with_no_gate_current():
    with pytest.raises(StandInError):
        gateoff.check_gate_off((0.0, 4e-10), (0.0, 0.0))

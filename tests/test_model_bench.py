"""bench/model_bench.py, the model's command bench, without ngspice: a missing figure and a stopped
ngspice log fail; the worst of the two mod_dc runs is picked whichever run holds it; the noise's
header is the corner's at 85 C and nothing else changed; the model gets the measured figures with
the right signs, in flags that model/run_model.py takes. Inputs in tests/cases/model_bench/."""
import os
import stat
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "bench"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import model_bench  # noqa: E402
import run_model  # noqa: E402
from model_bench import BenchError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "model_bench")


def case(name):
    return open(os.path.join(CASES, name)).read()


def figs(name):
    return model_bench.read_figures(case(name), name)


def runs(p25="mod_p25_out.txt", m50="mod_m50_out.txt"):
    return (figs("pole_out.txt"), {"p25": figs(p25), "m50": figs(m50)}, figs("noise_out.txt"),
            figs("cbuf_offset_out.txt"), figs("comp_offset_out.txt"))


# --- figures: read, required, missing -----------------------------------------------------------

def test_read_figures_takes_name_value_lines_only():
    found = figs("pole_out.txt")
    assert found["beta_signed"] == -1.554e-5 and found["a1_eff"] == 0.49712
    assert model_bench.read_figures("note: x = y\npower_mw = 0.85\np_avg = 8e-4 from= 1e-6\n", "t") == {"power_mw": 0.85}


def test_an_output_without_figures_fails():
    with pytest.raises(BenchError):
        model_bench.read_figures("ngspice: no figures here\n", "garbled")


def test_a_missing_figure_fails():
    pole, mods, noise, cbuf, comp = runs(m50="mod_m50_no_time_out.txt")
    with pytest.raises(BenchError, match="sec_per_cycle"):
        model_bench.combine(pole, mods, noise, cbuf, comp)
    pole, mods, noise, cbuf, comp = runs()
    del noise["vn_uv"]
    with pytest.raises(BenchError, match="vn_uv"):
        model_bench.combine(pole, mods, noise, cbuf, comp)
    pole, mods, noise, cbuf, comp = runs()
    del pole["beta_signed"]
    with pytest.raises(BenchError, match="beta_signed"):
        model_bench.combine(pole, mods, noise, cbuf, comp)


def test_a_non_finite_figure_counts_as_missing():
    pole, mods, noise, cbuf, comp = runs()
    comp["vos_mv"] = float("nan")
    with pytest.raises(BenchError, match="vos_mv"):
        model_bench.combine(pole, mods, noise, cbuf, comp)


# --- worst of two, in both orders ---------------------------------------------------------------

def test_worst_of_two_and_the_inputs_of_each_run():
    out, params = model_bench.combine(*runs())
    # s2_pole_err is worse at +0.25, s2_gain_err and nothing else at -0.5, sec_per_cycle at +0.25
    assert out["s2_pole_err"] == 0.00100
    assert out["s2_gain_err"] == 0.00300
    assert out["sec_per_cycle"] == 7.5
    # power is the +0.25 run's (the power row's input), not the larger of the two
    assert out["power_mw"] == 0.85087
    assert (out["ones1_p25_tran"], out["ones1_m50_tran"]) == (160, 65)
    assert (out["ones1_err_p25"], out["ones1_err_m50"]) == (0, 1)
    assert params["ones1-p25-tran"] == 160 and params["ones1-m50-tran"] == 65
    # late latch edges add over the runs (1 and 2): neither the worse run alone nor a mean
    assert out["late_edges"] == 3


def test_a_run_without_its_late_edge_count_fails():
    pole, mods, noise, cbuf, comp = runs()
    del mods["m50"]["late_edges"]
    with pytest.raises(BenchError):
        model_bench.combine(pole, mods, noise, cbuf, comp)


def test_worst_of_two_with_the_runs_swapped():
    # the same figures with the runs' roles swapped: the worst now sits in the other run
    pole, mods, noise, cbuf, comp = runs()
    swapped = {"p25": dict(mods["m50"]), "m50": dict(mods["p25"])}
    out, params = model_bench.combine(pole, swapped, noise, cbuf, comp)
    assert out["s2_pole_err"] == 0.00100
    assert out["s2_gain_err"] == 0.00300
    assert out["sec_per_cycle"] == 7.5
    assert out["power_mw"] == 0.861
    assert (out["ones1_p25_tran"], out["ones1_m50_tran"]) == (65, 160)
    assert params["ones1-p25-tran"] == 65 and params["ones1-m50-tran"] == 160


def test_stage2_fit_is_the_mean_of_the_two_runs():
    _, params = model_bench.combine(*runs())
    assert params["s2-p"] == pytest.approx((0.999 + 0.9992) / 2, abs=1e-12)
    assert params["s2-gb"] == pytest.approx((0.9984 + 0.997) / 2, abs=1e-12)
    assert params["s2-g1"] == pytest.approx((0.4995 + 0.4993) / 2, abs=1e-12)
    assert params["s2-g2"] == pytest.approx((0.4991 + 0.4997) / 2, abs=1e-12)


def test_model_parameters_signs_and_units():
    out, params = model_bench.combine(*runs())
    # the signed pole error, not its magnitude
    assert params["beta1"] == -1.554e-5
    assert params["a1-eff"] == 0.49712
    # cbuf's +0.03 mV (outp lifted) reads as -30 uV at the input, in volts
    assert params["vos-in"] == pytest.approx(-3e-5, rel=1e-9)
    # the comparator's -0.25 mV at both comparators, in volts
    assert params["vos-c1"] == params["vos-c2"] == pytest.approx(-2.5e-4, rel=1e-9)
    assert params["vn-uv"] == 14.003
    assert out["noise_temp_c"] == 85.0 and out["vn_uv"] == 14.003
    assert out["beta"] == 1.554e-5 and out["xcm_err_mv"] == 2.97


def test_model_command_is_what_run_model_takes():
    _, params = model_bench.combine(*runs())
    command = model_bench.model_command(params, "/tmp/nowhere", 1)
    assert command[1].endswith(os.path.join("model", "run_model.py"))
    args = run_model.parse_args(command[2:])
    assert args.BETA1 == -1.554e-5 and args.A1_EFF == 0.49712
    assert args.VOS_IN == pytest.approx(-3e-5) and args.VOS_C1 == args.VOS_C2 == pytest.approx(-2.5e-4)
    assert args.S2_P == pytest.approx(0.9991) and args.VN_UV == 14.003 and args.SEED == 1
    assert (args.p25_tran, args.m50_tran) == (160, 65)
    assert args.jobs == 1 and args.workdir == "/tmp/nowhere"


# --- the 85 C header ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["header_tt.spice", "header_ss_cold.spice"])
def test_header_at_85_changes_the_temperature_and_nothing_else(name):
    text = case(name)
    hot = model_bench.header_at_temp(text, 85)
    assert hot.count(".temp 85\n") == 1
    before, after = text.split("\n"), hot.split("\n")
    changed = [(a, b) for a, b in zip(before, after) if a != b]
    assert len(before) == len(after) and len(changed) == 1
    assert changed[0][0].startswith(".temp ") and changed[0][1] == ".temp 85"
    # the corner's process and supply stay
    assert (".lib /nokit/models/cornerMOSlv.lib mos_ss" in hot) == (name == "header_ss_cold.spice")
    assert ".param vdd=1.2" in hot


@pytest.mark.parametrize("name", ["header_no_temp.spice", "header_two_temps.spice", "header_option_temp.spice"])
def test_header_without_one_clear_temperature_is_refused(name):
    with pytest.raises(BenchError):
        model_bench.header_at_temp(case(name), 85)


# --- a stopped ngspice run fails (ngspice replaced by a script that prints a recorded log) ------

def fake_ngspice(tmp_path, log_name, code=0):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat '{os.path.join(CASES, log_name)}'\nexit {code}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return dict(os.environ, PATH=f"{folder}:{os.environ['PATH']}", PDK_ROOT="/nokit")


def deck_run(tmp_path, env):
    runner = model_bench.Runner(env)
    deck = os.path.join(ROOT, "bench", "cbuf_offset.sp")
    header = os.path.join(CASES, "header_tt.spice")
    return runner.deck(str(tmp_path / "run"), deck, None, header, header, {"vdd": 1.2}, "test")


def test_a_stopped_ngspice_log_fails_though_ngspice_exits_0(tmp_path):
    with pytest.raises(BenchError, match="Timestep too small"):
        deck_run(tmp_path, fake_ngspice(tmp_path, "ngspice_stopped.log"))


def test_a_failed_exit_code_fails(tmp_path):
    with pytest.raises(BenchError, match="exit code 1"):
        deck_run(tmp_path, fake_ngspice(tmp_path, "ngspice_done.log", code=1))


def test_a_run_that_went_through_gives_its_figures(tmp_path):
    found = deck_run(tmp_path, fake_ngspice(tmp_path, "ngspice_done.log"))
    assert found["vos_cbuf_mv"] == 0.03 and found["g_offset"] == 0.9951
    # the deck the bench wrote: header and netlist first, the deck's own includes absolute,
    # the row's parameters last
    text = open(tmp_path / "run" / "run.sp").read().split("\n")
    assert text[1] == f".include {os.path.join(CASES, 'header_tt.spice')}"
    assert text[-3:] == [".param vdd=1.2", ".end", ""]
    assert f".include {os.path.normpath(os.path.join(ROOT, 'spice', 'cbuf.spice'))}" in text


def test_a_post_script_that_fails_fails(tmp_path):
    env = fake_ngspice(tmp_path, "ngspice_done.log")
    runner = model_bench.Runner(env)
    header = os.path.join(CASES, "header_tt.spice")
    # post_mod_dc.py finds no mod_dc.txt in the folder
    with pytest.raises(BenchError, match="post_mod_dc.py failed"):
        runner.deck(str(tmp_path / "run"), os.path.join(ROOT, "bench", "mod_dc.sp"),
                    os.path.join(ROOT, "bench", "post_mod_dc.py"), header, header, {"vdd": 1.2, "xin": 0.25}, "test")


def test_main_refuses_missing_inputs(tmp_path):
    with pytest.raises(BenchError):
        model_bench.main([], {})
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "none.spice"),
           "SIGNOFF_NETLIST": str(tmp_path / "none.spice"), "SIGNOFF_VDD": "1.2", "PDK_ROOT": "/nokit"}
    with pytest.raises(BenchError):
        model_bench.main(["--gateoff"], env)
    env["SIGNOFF_HEADER"] = env["SIGNOFF_NETLIST"] = os.path.join(CASES, "header_no_temp.spice")
    with pytest.raises(BenchError, match="temp"):
        model_bench.main([], env)


# --- the short bench: int1 alone and int2 alone feed the model ---------------------------------

def short_runs():
    return (figs("pole_out.txt"), figs("int2_out.txt"), figs("noise_out.txt"), figs("cbuf_offset_out.txt"),
            figs("comp_offset_out.txt"))


def test_short_bench_takes_stage_2_from_int2_and_int1_from_the_pole():
    out, params = model_bench.combine_short(*short_runs())
    assert params["s2-gb"] == 0.74916 and params["s2-p"] == 0.99936
    assert params["s2-g1"] == 0.49943 and params["s2-g2"] == 0.49951
    assert params["beta1"] == -1.554e-5 and params["a1-eff"] == 0.49712
    assert params["vos-in"] == pytest.approx(-3e-5, rel=1e-9)
    assert params["vos-c1"] == params["vos-c2"] == pytest.approx(-2.5e-4, rel=1e-9)
    # no transistor count to agree with
    assert not any(name.startswith("ones1") for name in params)
    # both runs' segments: 16 + 8, retries 0 + 1, the most tries of either
    assert (out["segments"], out["retries"], out["tries_max"]) == (24, 1, 2)
    assert out["cpu_s"] == pytest.approx(334.2)
    assert out["s2_gain_err"] == 0.25084


def test_short_bench_tries_max_whichever_run_holds_it():
    pole, int2, noise, cbuf, comp = short_runs()
    pole["tries_max"], int2["tries_max"] = 3, 1
    out, _ = model_bench.combine_short(pole, int2, noise, cbuf, comp)
    assert out["tries_max"] == 3


@pytest.mark.parametrize("run, name", [(1, "s2_gb"), (1, "phase_err_ns"), (0, "beta_signed"), (2, "vn_uv")])
def test_short_bench_missing_figure_fails(run, name):
    inputs = list(short_runs())
    del inputs[run][name]
    with pytest.raises(BenchError, match=name):
        model_bench.combine_short(*inputs)


def test_short_bench_refuses_the_stand_in(tmp_path):
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": os.path.join(CASES, "header_tt.spice"),
           "SIGNOFF_NETLIST": os.path.join(CASES, "header_tt.spice"), "SIGNOFF_VDD": "1.2", "PDK_ROOT": "/nokit"}
    with pytest.raises(BenchError, match="--short"):
        model_bench.main(["--short", "--gateoff"], env)

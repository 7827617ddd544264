"""Known answers for the model's measurement (model/spectrum.py), the model itself
(model/mash11_model.sv through model/tb_model.sv in Icarus) and model/run_model.py: tight
enough to catch a factor of 2, a swapped edge or a swapped sign; a missing or garbled record must
fail. The model's runs take about 2 s each."""
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
import run_model  # noqa: E402
import spectrum  # noqa: E402
from spectrum import SpectrumError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
N = spectrum.NREC
n = np.arange(N)


def tone(amp, k, phase=0.0):
    return amp * np.sin(2 * np.pi * k * n / N + phase)


# --- the spectrum ------------------------------------------------------------------------------

@pytest.mark.parametrize("amp", [0.5, -0.5])
def test_tone_and_known_tones_read_back_exactly(amp):
    # signal 0.5 of full scale (-6.02 dBFS) and, as noise and distortion, eight tones of 1e-3 at
    # in-band bins clear of DC's, the signal's and each other's bins: SNDR = 10*log10(0.5^2/(8*1e-6))
    others = [10, 30, 100, 134, 150, 201, 240, 265]
    x = tone(amp, 67, 0.3) + sum(tone(1e-3, k, 0.1 * k) for k in others)
    result = spectrum.analyse(x)
    assert result["sndr_db"] == pytest.approx(10 * math.log10(0.25 / 8e-6), abs=0.02)
    assert result["signal_dbfs"] == pytest.approx(20 * math.log10(0.5), abs=0.01)
    # 8 tones of 1e-3: sqrt(8 * 1e-6 / 2) of full scale, times VREF = 0.5 V
    assert result["noise_uv"] == pytest.approx(math.sqrt(4e-6) * 0.5e6, rel=1e-3)


def test_band_edges_dc_and_out_of_band_are_kept_apart():
    base = tone(0.5, 67)
    ref = spectrum.analyse(base + tone(1e-3, 30))["p_noise"]
    # a tone whose bins lie past 20 kHz (bin 268) and DC are no noise; one at bin 265 (its bins
    # reach 268) is in band
    assert spectrum.analyse(base + tone(1e-3, 30) + tone(0.1, 275) + 0.2)["p_noise"] == pytest.approx(ref, rel=1e-6)
    assert spectrum.analyse(base + tone(1e-3, 30) + tone(1e-3, 265))["p_noise"] == pytest.approx(2 * ref, rel=1e-6)


@pytest.mark.parametrize("amp", [0.5, -0.5])
def test_white_noise_of_known_sndr(amp):
    # white Gaussian noise of sigma: in band (1/128 of its power) sigma^2/128; at sigma = 2e-3
    # against a 0.5 tone SNDR = 10*log10(0.125/(4e-6/128)) = 66.0 dB
    sigma = 2e-3
    x = tone(amp, 67) + np.random.default_rng(7).normal(0, sigma, N)
    result = spectrum.analyse(x)
    assert result["sndr_db"] == pytest.approx(10 * math.log10(0.125 / (sigma ** 2 / 128)), abs=0.5)
    assert result["noise_uv"] == pytest.approx(sigma / math.sqrt(128) * 0.5e6, rel=0.1)
    # twice the amplitude or twice the noise is 6 dB off, far outside the tolerance
    assert spectrum.analyse(tone(2 * amp, 67) + np.random.default_rng(7).normal(0, sigma, N))["sndr_db"] \
        == pytest.approx(result["sndr_db"] + 6.02, abs=0.1)
    assert spectrum.analyse(tone(amp, 67) + np.random.default_rng(7).normal(0, 2 * sigma, N))["sndr_db"] \
        == pytest.approx(result["sndr_db"] - 6.02, abs=0.1)


def test_record_of_levels_with_known_noise():
    # random rounding of u = 2.5*sin(...) to the odd levels {-3, -1, 1, 3}: mean u, independent
    # errors of variance (u - lo)*(hi - u); in band 1/128 of their mean. Both signs of the tone.
    rng = np.random.default_rng(3)
    for amp in (2.5, -2.5):
        u = tone(amp, 67)
        lo = 2 * np.floor((u + 1) / 2) - 1
        d = np.where(rng.random(N) < (u - lo) / 2, lo + 2, lo).astype(int)
        variance = np.mean((u - lo) * (lo + 2 - u))
        result = spectrum.analyse(d)
        # the errors that fall in the signal's 7 bins move its power by a few hundredths of a dB
        assert result["signal_dbfs"] == pytest.approx(20 * math.log10(abs(amp)), abs=0.15)
        assert result["sndr_db"] == pytest.approx(10 * math.log10(amp ** 2 / 2 / (variance / 128)), abs=0.5)


def write(path, rows):
    with open(path, "w") as handle:
        handle.writelines(f"{a} {b} {c}\n" for a, b, c in rows)


def bits_for(length, seed=5):
    """A consistent record: random bits and the D that follows from them."""
    rng = np.random.default_rng(seed)
    d1, d2 = rng.integers(0, 2, length), rng.integers(0, 2, length)
    y1, y2 = 2 * d1 - 1, 2 * d2 - 1
    dd = np.concatenate([[-1], y1[:-1] + y2[1:] - y2[:-1]])
    return list(zip(d1, d2, dd))


def test_reader_takes_a_consistent_record_and_refuses_one_sample_short_or_long(tmp_path):
    rows = bits_for(N + 1)
    write(tmp_path / "ok.txt", rows[:N])
    d1, d2, dd = spectrum.read_record(tmp_path / "ok.txt")
    assert len(dd) == N and set(np.unique(dd)) <= {-3, -1, 1, 3}
    write(tmp_path / "short.txt", rows[:N - 1])
    write(tmp_path / "long.txt", rows)
    for name in ("short.txt", "long.txt"):
        with pytest.raises(SpectrumError, match="samples"):
            spectrum.read_record(tmp_path / name)
    with pytest.raises(SpectrumError):
        spectrum.analyse(np.zeros(N - 1))


def test_reader_known_small_record():
    d1, d2, dd = spectrum.read_record(os.path.join(CASES, "model_record_small.txt"), 6)
    assert list(d1) == [0, 1, 1, 0, 1, 0]
    assert list(d2) == [0, 1, 0, 1, 1, 0]
    assert list(dd) == [-1, 1, -1, 3, -1, -1]


@pytest.mark.parametrize("case, words", [("garbled", "not three integers"), ("short_row", "not three integers"),
                                         ("level", "not one of"), ("bit", "neither 0 nor 1"),
                                         ("unfollowed", "where y1"), ("no_such_file", "No such file")])
def test_reader_refuses_garbled_records(case, words):
    with pytest.raises(SpectrumError, match=words):
        spectrum.read_record(os.path.join(CASES, f"model_record_{case}.txt"), 6)


def test_spectrum_cli_reads_a_record_and_fails_on_a_garbled_one(tmp_path):
    rows = bits_for(N)
    write(tmp_path / "ok.txt", rows)
    rows[1000] = (1, "x", 1)
    write(tmp_path / "garbled.txt", rows)
    cli = [sys.executable, os.path.join(ROOT, "model", "spectrum.py")]
    done = subprocess.run(cli + [str(tmp_path / "ok.txt")], capture_output=True, text=True)
    assert done.returncode == 0 and "sndr_db = " in done.stdout
    for bad in ([str(tmp_path / "garbled.txt")], [str(tmp_path / "none.txt")], []):
        done = subprocess.run(cli + bad, capture_output=True, text=True)
        assert done.returncode != 0 and done.stdout == ""
    assert "line 1001 is not three integers" in subprocess.run(cli + [str(tmp_path / "garbled.txt")],
                                                               capture_output=True, text=True).stderr


# --- the model ---------------------------------------------------------------------------------

NOMINAL = dict(run_model.IDEAL, BETA1=-1.27e-5, S2_P=0.9991, VOS_C1=3.2e-3, VOS_C2=3.2e-3, VN_UV=13.9)


def mean_sqnr(pool, params, workdir, tag):
    runs = [pool.submit(run_model.spectrum_of, params, str(workdir), f"{tag}{s}", s) for s in run_model.STARTS]
    return run_model.mean_sndr_db([f.result() for f in runs])


@pytest.fixture(scope="module")
def sqnr_runs(tmp_path_factory):
    """Noiseless mean SQNR at -6 dBFS over the 4 start states: ideal, and beta1 = +-2e-3."""
    work = tmp_path_factory.mktemp("sqnr")
    with ThreadPoolExecutor(max_workers=2) as pool:
        return {beta: mean_sqnr(pool, dict(run_model.IDEAL, BETA1=beta), work, f"b{i}_")
                for i, beta in enumerate((0.0, 2e-3, -2e-3))}


def test_ideal_model_sqnr_near_88_db(sqnr_runs):
    # (1-z^-1)^2 shaping of a uniform error (variance 1/3) at OSR 128: 6.9 uV in band, 88.2 dB
    # against a -6 dBFS sine; one noiseless run moves about 1.5 dB with its start state
    assert sqnr_runs[0.0] == pytest.approx(88.2, abs=1.5)


def test_signed_beta_lowers_sqnr_alike_for_both_signs(sqnr_runs):
    # design review R4: the leak of stage 1's error goes with |beta1|, not with its sign
    drop_pos = sqnr_runs[0.0] - sqnr_runs[2e-3]
    drop_neg = sqnr_runs[0.0] - sqnr_runs[-2e-3]
    assert drop_pos > 6 and drop_neg > 6
    assert drop_pos == pytest.approx(drop_neg, abs=2.0)


def test_injected_noise_reads_back_within_10_percent(tmp_path):
    # design review R6: at zero input, VN_UV = 100 comes back as the in-band noise of D (mean
    # power over 4 noise seeds; one seed moves about 5%); VN_UV = 0 leaves almost none
    def noise(params, name):
        path = run_model.simulate(params, str(tmp_path), name, XIN=0.0, NREC=N, NSETTLE=1024)
        return spectrum.analyse(spectrum.read_record(path)[2])["noise_uv"]

    with ThreadPoolExecutor(max_workers=2) as pool:
        noisy = [pool.submit(noise, dict(run_model.IDEAL, VN_UV=100.0, SEED=s), f"n{s}") for s in (1, 2, 3, 4)]
        quiet = pool.submit(noise, dict(run_model.IDEAL, VN_UV=0.0), "q")
        read = math.sqrt(np.mean([f.result() ** 2 for f in noisy]))
        assert read == pytest.approx(100.0, rel=0.1)
        assert quiet.result() < 10.0


@pytest.mark.parametrize("xin, ones", [(0.25, 160), (-0.5, 64)])
def test_model_dc_ones_density(tmp_path, xin, ones):
    assert run_model.ones1_of(run_model.IDEAL, str(tmp_path), "dc", xin) == ones
    assert run_model.ones1_of(NOMINAL, str(tmp_path), "dc", xin) == ones


@pytest.mark.parametrize("vos, ones", [(15.6e-3, 164), (-15.6e-3, 156)])
def test_input_offset_moves_the_density_by_its_sign(tmp_path, vos, ones):
    # 15.6 mV is 4 counts of 256 at VREF = 0.5 V (3.9 mV a count)
    assert run_model.ones1_of(dict(run_model.IDEAL, VOS_IN=vos), str(tmp_path), "vos", 0.25) == ones


@pytest.mark.parametrize("a1_eff", [0.49, 0.51])
def test_gain_error_leaks_as_predicted(tmp_path, a1_eff):
    # architecture §1: a gain error alpha1 = 1 - A1_EFF/0.5 leaks 2767*alpha1^2 times the ideal
    # quantization noise (QN 6.9 uV, 88.2 dB at -6 dBFS): 2% gives 88.2 - 10*log10(1 + 1.107)
    # = 85.0 dB; the leak, not the start state, then sets the figure
    leaky = run_model.spectrum_of(dict(run_model.IDEAL, A1_EFF=a1_eff), str(tmp_path), "leaky")["sndr_db"]
    assert leaky == pytest.approx(88.2 - 10 * math.log10(1 + 2767 * 0.02 ** 2), abs=1.0)


@pytest.mark.parametrize("vos, first", [(-1e-3, 1), (1e-3, 0)])
def test_first_counted_bit_is_the_decision_on_the_cleared_state(tmp_path, vos, first):
    # as mod_dc counts: the first d1 after rst falls was decided at the clk rising edge 2 ns
    # before, on v1 = 0, so it shows the comparator's offset's sign
    path = run_model.simulate(dict(run_model.IDEAL, VOS_C1=vos), str(tmp_path), "first", XIN=0.25, NREC=4)
    d1, _, _ = spectrum.read_record(path, 4)
    assert d1[0] == first


def test_short_in_takes_zero_input(tmp_path):
    path = run_model.simulate(run_model.IDEAL, str(tmp_path), "short", XIN=0.5, SHORT=1, NREC=256)
    d1, _, _ = spectrum.read_record(path, 256)
    assert abs(int(d1.sum()) - 128) <= 1


def test_agreement_in_both_orders():
    assert run_model.agreement(160, 64, 158, 66) == {"agree_p25": 2, "agree_m50": 2}
    assert run_model.agreement(158, 66, 160, 64) == {"agree_p25": 2, "agree_m50": 2}
    assert run_model.agreement(160, 64, 157, None) == {"agree_p25": 3}
    assert run_model.agreement(160, 64, None, 61) == {"agree_m50": 3}


def test_run_model_prints_every_figure(tmp_path):
    args = ["--beta1=-1.27e-5", "--s2_p", "0.9991", "--vos_c1", "3.2e-3", "--vos-c2", "3.2e-3",
            "--vn_uv", "13.9", "--ones1-p25-tran", "157", "--ones1-m50-tran", "65", "--workdir", str(tmp_path)]
    done = subprocess.run([sys.executable, os.path.join(ROOT, "model", "run_model.py")] + args,
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert set(printed) == {"sndr_db", "sqnr_db", "sqnr_ideal_db", "sqnr_gap_db", "ones1_p25", "ones1_m50",
                            "agree_p25", "agree_m50"}
    assert 80 < float(printed["sndr_db"]) < 84          # QN 6.9 uV and 13.9 uV of noise: 81.2 dB
    assert int(printed["ones1_p25"]) == 160 and int(printed["ones1_m50"]) == 64
    assert int(printed["agree_p25"]) == 3 and int(printed["agree_m50"]) == 1


def test_run_model_fails_on_a_failed_compile_or_a_missing_tool(tmp_path, monkeypatch):
    monkeypatch.setattr(run_model, "SOURCES", [os.path.join(CASES, "no_such_model.sv")])
    with pytest.raises(run_model.ModelError, match="iverilog exited"):
        run_model.simulate(run_model.IDEAL, str(tmp_path), "bad", NREC=4)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(run_model.ModelError, match="not installed"):
        run_model.simulate(run_model.IDEAL, str(tmp_path), "bad", NREC=4)
    with pytest.raises(run_model.ModelError, match="unknown"):
        run_model.simulate({"BETA": 1e-3}, str(tmp_path), "bad", NREC=4)


def test_run_model_refuses_bad_flags(tmp_path):
    for bad in (["--vn_uv", "-1"], ["--ones1-p25-tran", "300"], []):
        done = subprocess.run([sys.executable, os.path.join(ROOT, "model", "run_model.py")] + bad
                              + (["--workdir", str(tmp_path)] if bad else []), capture_output=True, text=True)
        assert done.returncode != 0

"""Runs the mash11 model"""
import argparse
import math
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spectrum  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
SOURCES = [os.path.join(HERE, "tb_model.sv"), os.path.join(HERE, "mash11_model.sv")]

# the model's parameters, their types and their ideal values (mash11_model.sv)
PARAMS = {"BETA1": (float, 0.0), "A1_EFF": (float, 0.5), "S2_P": (float, 1.0), "S2_GB": (float, 1.0),
          "S2_G1": (float, 0.5), "S2_G2": (float, 0.5), "VOS_IN": (float, 0.0), "VOS_C1": (float, 0.0),
          "VOS_C2": (float, 0.0), "VN_UV": (float, 0.0), "SEED": (int, 1)}
IDEAL = {name: default for name, (_, default) in PARAMS.items()}

AMP_M6DBFS = 10 ** (-6 / 20)     # -6 dBFS: a sine of 0.501 of full scale
SETTLE = 1024                    # settling cycles before a spectrum's record (one 5 kHz period)
STARTS = (1, 2, 3, 4)            # seeded start states of the noiseless runs (design review R11)
COUNT = 256                      # mod_dc's counted cycles
TIMEOUT_S = 600                  # one simulation; a run that takes longer has hung


class ModelError(Exception):
    """A model run failed: compile, simulation or its record."""


def _value(value):
    """A parameter value as iverilog -P takes it."""
    if isinstance(value, str):
        return '"' + value + '"'
    if isinstance(value, int):
        return str(value)
    return repr(float(value))


def simulate(params, workdir, name, **stimulus):
    """Compiles and runs tb_model with the model's params and the stimulus (tb_model's own
    parameters: XIN, AMP, NREC, NSETTLE, START, SHORT, ...) in workdir; returns the record's
    path. Raises ModelError when iverilog or vvp fails or writes no record."""
    unknown = set(params) - set(PARAMS)
    if unknown:
        raise ModelError(f"unknown model parameters {sorted(unknown)}")
    os.makedirs(workdir, exist_ok=True)
    record = os.path.join(workdir, name + ".txt")
    binary = os.path.join(workdir, name + ".vvp")
    log = os.path.join(workdir, name + ".log")
    for path in (record, binary):
        if os.path.exists(path):
            os.remove(path)
    settings = dict(params, **stimulus, OUT=record)
    command = ["iverilog", "-g2012", "-s", "tb_model", "-o", binary]
    command += [f"-Ptb_model.{key}={_value(value)}" for key, value in settings.items()]
    with open(log, "w") as out:
        for step in (command + SOURCES, ["vvp", "-n", binary]):
            out.write(" ".join(step) + "\n")
            out.flush()
            try:
                done = subprocess.run(step, stdout=out, stderr=subprocess.STDOUT, cwd=workdir,
                                      timeout=TIMEOUT_S)
            except FileNotFoundError:
                raise ModelError(f"{step[0]} is not installed") from None
            except subprocess.TimeoutExpired:
                raise ModelError(f"{name}: {step[0]} ran past {TIMEOUT_S} s (see {log})") from None
            if done.returncode != 0:
                raise ModelError(f"{name}: {step[0]} exited {done.returncode} (see {log})")
    if not os.path.exists(record):
        raise ModelError(f"{name}: the simulation wrote no record (see {log})")
    return record


def spectrum_of(params, workdir, name, start=0, amp=AMP_M6DBFS):
    """model/spectrum.py's analysis of a -6 dBFS, 5 kHz run from rst (start 0) or from a seeded
    start state (start > 0)."""
    path = simulate(params, workdir, name, AMP=amp, NREC=spectrum.NREC, NSETTLE=SETTLE, START=start)
    _, _, dd = spectrum.read_record(path)
    return spectrum.analyse(dd)


def mean_sndr_db(results):
    """SNDR of the mean signal and mean noise power of several runs (their spectra averaged)."""
    p_signal = sum(r["p_signal"] for r in results) / len(results)
    p_noise = sum(r["p_noise"] for r in results) / len(results)
    return 10 * math.log10(p_signal / p_noise)


def ones1_of(params, workdir, name, xin):
    """Stage-1 ones in the 256 cycles after rst at the DC input xin, noise off."""
    path = simulate(dict(params, VN_UV=0.0), workdir, name, XIN=xin, NREC=COUNT, NSETTLE=0)
    d1, _, _ = spectrum.read_record(path, COUNT)
    return int(d1.sum())


def figures(params, workdir, jobs=2, ones_tran=(None, None)):
    """{name: value} of every figure the script prints (docs/design.md), at most `jobs` runs at a
    time."""
    noiseless = dict(params, VN_UV=0.0)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        sndr = pool.submit(spectrum_of, params, workdir, "sndr")
        # Average 4 seeded start states: one noiseless run's SQNR moves by about 1.5 dB rms with its
        # start state (tones of the undithered loop).
        model = [pool.submit(spectrum_of, noiseless, workdir, f"sqnr_start{s}", s) for s in STARTS]
        ideal = [pool.submit(spectrum_of, IDEAL, workdir, f"ideal_start{s}", s) for s in STARTS]
        p25 = pool.submit(ones1_of, params, workdir, "ones_p25", 0.25)
        m50 = pool.submit(ones1_of, params, workdir, "ones_m50", -0.5)
        out = {"sndr_db": sndr.result()["sndr_db"]}
        out["sqnr_db"] = mean_sndr_db([f.result() for f in model])
        out["sqnr_ideal_db"] = mean_sndr_db([f.result() for f in ideal])
        out["sqnr_gap_db"] = out["sqnr_ideal_db"] - out["sqnr_db"]
        out["ones1_p25"], out["ones1_m50"] = p25.result(), m50.result()
    out.update(agreement(out["ones1_p25"], out["ones1_m50"], *ones_tran))
    return out


def agreement(p25, m50, p25_tran=None, m50_tran=None):
    """{agree_p25, agree_m50}: |model - transistors| of each count that a transistor run gave."""
    out = {}
    for key, model, tran in (("p25", p25, p25_tran), ("m50", m50, m50_tran)):
        if tran is not None:
            out[f"agree_{key}"] = abs(model - tran)
    return out


def parse_args(argv):
    parser = argparse.ArgumentParser(description="Runs the mash11 model (model/mash11_model.sv, in Icarus through "
                                                 "model/tb_model.sv) with the parameters that block simulations "
                                                 "measured, and prints one \"name = value\" a line:")
    for name, (kind, default) in PARAMS.items():
        flag = name.lower()
        names = [f"--{flag}"] + ([f"--{flag.replace('_', '-')}"] if "_" in flag else [])
        parser.add_argument(*names, dest=name, type=kind, default=default,
                            help=f"mash11_model's {name} (default {default})")
    parser.add_argument("--ones1-p25-tran", "--ones1_p25_tran", type=int, dest="p25_tran",
                        help="stage-1 ones at +0.25 FS from a transistor run (prints agree_p25)")
    parser.add_argument("--ones1-m50-tran", "--ones1_m50_tran", type=int, dest="m50_tran",
                        help="stage-1 ones at -0.5 FS from a transistor run (prints agree_m50)")
    parser.add_argument("--workdir", required=True, help="folder for the Icarus runs")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at a time (default 2)")
    args = parser.parse_args(argv)
    if args.VN_UV < 0:
        parser.error("--vn_uv must not be negative")
    if not args.A1_EFF > 0:
        parser.error("--a1_eff must be positive")
    for flag, count in (("--ones1-p25-tran", args.p25_tran), ("--ones1-m50-tran", args.m50_tran)):
        if count is not None and not 0 <= count <= COUNT:
            parser.error(f"{flag} {count} lies outside 0..{COUNT}")
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    return args


def main(argv):
    args = parse_args(argv)
    params = {name: getattr(args, name) for name in PARAMS}
    began = time.monotonic()
    out = figures(params, os.path.abspath(args.workdir), args.jobs, (args.p25_tran, args.m50_tran))

    # print the figures, refusing one that is not finite
    for key in ("sndr_db", "sqnr_db", "sqnr_ideal_db", "sqnr_gap_db"):
        if not math.isfinite(out[key]):
            raise ModelError(f"{key} is not finite")
        print(f"{key} = {out[key]:.2f}")
    for key in ("ones1_p25", "ones1_m50", "agree_p25", "agree_m50"):
        if key in out:
            print(f"{key} = {out[key]}")
    print(f"run_model: {len(STARTS) * 2 + 3} simulations in {time.monotonic() - began:.1f} s",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (ModelError, spectrum.SpectrumError) as error:
        print(f"run_model: {error}", file=sys.stderr)
        sys.exit(1)

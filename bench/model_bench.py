"""Command bench of the mash11 model"""
import argparse
import os
import re
import signal
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor, wait, FIRST_EXCEPTION

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import gateoff  # noqa: E402
import segmented  # noqa: E402

NOISE_TEMP_C = 85.0
XIN = {"p25": 0.25, "m50": -0.5}
# int1_pole's two runs, rst released in cycle 8 and 9 (bench/int1_pole.sp)
POLE_RUNS = (("a", {"release": 8}), ("b", {"release": 9}))
TEMP_LINE = re.compile(r"^[ \t]*\.temp[ \t]+\S+[ \t]*$", re.M | re.I)
TEMP_OPTION = re.compile(r"^[ \t]*\.options?\b.*\btemp\s*=", re.M | re.I)

# what each run must print (beyond these, whatever else it prints is kept but not needed)
SEGMENTS = ("segments", "retries", "tries_max", "cpu_s")
NEEDS = {
    "pole": ("beta", "beta_signed", "a1_eff", "xcm_err_mv") + SEGMENTS,
    "mod": ("ones1", "ones1_err", "power_mw", "s2_p", "s2_gb", "s2_g1", "s2_g2", "s2_pole_err",
            "s2_gain_err", "late_edges", "sec_per_cycle") + SEGMENTS,
    "int2": ("s2_p", "s2_gb", "s2_g1", "s2_g2", "s2_pole_err", "s2_gain_err", "phase_err_ns") + SEGMENTS,
    "noise": ("vn_uv",),
    "cbuf_offset": ("vos_cbuf_mv",),
    "comp_offset": ("vos_mv",),
    "model": ("sndr_db", "sqnr_db", "sqnr_ideal_db", "sqnr_gap_db", "ones1_p25", "ones1_m50",
              "agree_p25", "agree_m50"),
}
PRINTED = ("sndr_db", "agree_p25", "agree_m50", "sqnr_gap_db", "noise_temp_c", "vn_uv", "beta",
           "beta_signed", "a1_eff", "xcm_err_mv", "ones1_err_p25", "ones1_err_m50", "ones1_p25_tran",
           "ones1_m50_tran", "power_mw", "s2_pole_err", "s2_gain_err", "late_edges", "sec_per_cycle",
           "segments", "retries", "tries_max", "cpu_s",
           "s2_p", "s2_gb", "s2_g1", "s2_g2", "vos_cbuf_mv", "vos_comp_mv",
           "ones1_p25_model", "ones1_m50_model", "sqnr_db", "sqnr_ideal_db")
# the short bench's: the model's figures and the block figures that fed it
PRINTED_SHORT = ("sndr_db", "sqnr_db", "sqnr_ideal_db", "sqnr_gap_db", "noise_temp_c", "vn_uv", "beta",
                 "beta_signed", "a1_eff", "s2_p", "s2_gb", "s2_g1", "s2_g2", "s2_pole_err", "s2_gain_err",
                 "vos_cbuf_mv", "vos_comp_mv", "segments", "retries", "tries_max", "cpu_s")


class BenchError(Exception):
    """The bench can't give its figures: a failed or stopped run, a failed script, a missing figure."""


def read_figures(text, what):
    """{name: value} of the "name = number" lines of a run's output; a name printed twice keeps
    its last value. Refuses an output with none."""
    found = {}
    for line in gateoff.figures(text):
        name, value = (part.strip() for part in line.split("="))
        found[name] = float(value)
    if not found:
        raise BenchError(f"{what} printed no figure")
    return found


def need(figures, names, what):
    """The figures named, refusing a missing or non-finite one."""
    missing = [n for n in names if n not in figures or figures[n] != figures[n] or abs(figures[n]) == float("inf")]
    if missing:
        raise BenchError(f"{what} gave no {', '.join(missing)}")
    return {n: figures[n] for n in names}


def header_at_temp(text, temp):
    """The corner's header with its one .temp line set to temp (process, supply, options kept).
    Refuses a header with no .temp line or more than one, or one that sets temp in an option."""
    lines = TEMP_LINE.findall(text)
    if len(lines) != 1:
        raise BenchError(f"the header has {len(lines)} .temp lines, one wanted: can't set the noise's {temp:g} C")
    if TEMP_OPTION.search(text):
        raise BenchError("the header sets temp in an .option line as well: can't set the noise's temperature")
    return TEMP_LINE.sub(f".temp {temp:g}", text)


def combine(pole, mods, noise, cbuf, comp):
    """The bench's figures and the model's parameters from the runs' figures (mods: {"p25": ...,
    "m50": ...}). Worst of the two mod_dc runs for s2_pole_err, s2_gain_err and sec_per_cycle;
    power from the +0.25 run (the power row's input); stage 2's fit as the mean of the two."""
    pole = need(pole, NEEDS["pole"], "int1_pole")
    runs = {key: need(mods[key], NEEDS["mod"], f"mod_dc at xin = {XIN[key]:g}") for key in XIN}
    noise = need(noise, NEEDS["noise"], "the noise estimate")
    vos_cbuf_mv = need(cbuf, NEEDS["cbuf_offset"], "cbuf_offset")["vos_cbuf_mv"]
    vos_comp_mv = need(comp, NEEDS["comp_offset"], "comp_offset")["vos_mv"]
    out = {"noise_temp_c": NOISE_TEMP_C, "vn_uv": noise["vn_uv"]}
    out.update({k: v for k, v in pole.items() if k not in SEGMENTS})
    # the segmented runs together: pole and both mod_dc runs
    whole = [pole] + list(runs.values())
    for name in ("segments", "retries", "cpu_s"):
        out[name] = sum(run[name] for run in whole)
    out["tries_max"] = max(run["tries_max"] for run in whole)
    for key in XIN:
        out[f"ones1_err_{key}"] = runs[key]["ones1_err"]
        out[f"ones1_{key}_tran"] = int(round(runs[key]["ones1"]))
    out["power_mw"] = runs["p25"]["power_mw"]
    # count late latch outputs over both runs: each one is a flip inside a long step
    out["late_edges"] = int(sum(run["late_edges"] for run in runs.values()))
    for name in ("s2_pole_err", "s2_gain_err", "sec_per_cycle"):
        out[name] = max(run[name] for run in runs.values())
    for name in ("s2_p", "s2_gb", "s2_g1", "s2_g2"):
        out[name] = sum(run[name] for run in runs.values()) / len(runs)
    out["vos_cbuf_mv"], out["vos_comp_mv"] = vos_cbuf_mv, vos_comp_mv
    # beta1 stays signed: an overcompensated stage leaks with |beta| (R4). Stage 2 is the mean of the
    # two fits, whose constant term (OTA2's offset, the comparator's at v2) is left out because
    # stage 2's loop absorbs a constant in v2. vos-in is minus cbuf's offset at the input: a bottom
    # plate lifted by vos reads as vin - vos.
    params = {"beta1": pole["beta_signed"], "a1-eff": pole["a1_eff"], "s2-p": out["s2_p"], "s2-gb": out["s2_gb"],
              "s2-g1": out["s2_g1"], "s2-g2": out["s2_g2"], "vos-in": -vos_cbuf_mv / 1e3,
              "vos-c1": vos_comp_mv / 1e3, "vos-c2": vos_comp_mv / 1e3, "vn-uv": noise["vn_uv"], "seed": 1,
              "ones1-p25-tran": out["ones1_p25_tran"], "ones1-m50-tran": out["ones1_m50_tran"]}
    return out, params


def combine_short(pole, int2, noise, cbuf, comp):
    """The short bench's figures and the model's parameters: int1 from its pole bench on int1
    alone, stage 2 from int2_fit (int2 alone, its update fitted over 20 cycles), the noise and
    the offsets as combine() takes them; no transistor counts to agree with."""
    pole = need(pole, NEEDS["pole"], "int1_pole on int1 alone")
    int2 = need(int2, NEEDS["int2"], "int2_fit")
    noise = need(noise, NEEDS["noise"], "the noise estimate")
    vos_cbuf_mv = need(cbuf, NEEDS["cbuf_offset"], "cbuf_offset")["vos_cbuf_mv"]
    vos_comp_mv = need(comp, NEEDS["comp_offset"], "comp_offset")["vos_mv"]
    out = {"noise_temp_c": NOISE_TEMP_C, "vn_uv": noise["vn_uv"], "vos_cbuf_mv": vos_cbuf_mv,
           "vos_comp_mv": vos_comp_mv}
    out.update({k: v for k, v in pole.items() if k not in SEGMENTS})
    out.update({k: v for k, v in int2.items() if k not in SEGMENTS})
    for name in ("segments", "retries", "cpu_s"):
        out[name] = pole[name] + int2[name]
    out["tries_max"] = max(pole["tries_max"], int2["tries_max"])
    # the same signs and units as combine()'s
    params = {"beta1": pole["beta_signed"], "a1-eff": pole["a1_eff"], "s2-p": int2["s2_p"], "s2-gb": int2["s2_gb"],
              "s2-g1": int2["s2_g1"], "s2-g2": int2["s2_g2"], "vos-in": -vos_cbuf_mv / 1e3,
              "vos-c1": vos_comp_mv / 1e3, "vos-c2": vos_comp_mv / 1e3, "vn-uv": noise["vn_uv"], "seed": 1}
    return out, params


def model_command(params, workdir, jobs):
    """model/run_model.py's command line for the parameters of combine()."""
    command = [sys.executable, os.path.join(ROOT, "model", "run_model.py")]
    for flag, value in params.items():
        command.append(f"--{flag}={value:d}" if isinstance(value, int) else f"--{flag}={value!r}")
    return command + [f"--workdir={workdir}", f"--jobs={jobs}"]


class Runner:
    """Runs the bench's processes; on a failure elsewhere, or when the bench itself is stopped,
    ends those still running, each by its own process id. They stay in the bench's process group,
    so that whatever ends the group (signoff's time-out) ends them too."""

    def __init__(self, env):
        self.env = env
        self.lock = threading.Lock()
        self.running = {}
        self.stopping = False

    def launch(self, command, cwd, log_path, env=None):
        """Runs command into log_path; returns its exit code and the CPU seconds it used."""
        with open(log_path, "w") as log, self.lock:
            if self.stopping:
                raise BenchError("stopped: another run failed")
            proc = subprocess.Popen(command, cwd=cwd, stdout=log, stderr=subprocess.STDOUT,
                                    env=env or self.env)
            self.running[proc.pid] = proc
        try:
            _, status, usage = os.wait4(proc.pid, 0)
            proc.returncode = os.waitstatus_to_exitcode(status)
        finally:
            with self.lock:
                self.running.pop(proc.pid, None)
        return proc.returncode, usage.ru_utime + usage.ru_stime

    def call(self, command, cwd, log_path, env=None):
        code, _ = self.launch(command, cwd, log_path, env)
        return code, open(log_path).read()

    def stop_all(self):
        with self.lock:
            self.stopping = True
            for proc in list(self.running.values()):
                if proc.poll() is None:
                    proc.terminate()

    def deck(self, folder, deck, post, header, netlist, params, title):
        """One deck: run.sp in folder (gateoff's layout: header, netlist, body, .params last),
        ngspice into run.log, then the post script; returns the figures of both."""
        os.makedirs(folder, exist_ok=True)
        gateoff.write_spiceinit(folder, self.env["PDK_ROOT"], ROOT)
        lines = [f".param {name}={value}" for name, value in params.items()]
        gateoff.write_deck(folder, deck, header, netlist, lines, title)
        code, log = self.call(["ngspice", "-b", "run.sp"], folder, os.path.join(folder, "run.log"))
        why = gateoff.stopped(log, code)
        if why:
            raise BenchError(f"ngspice failed: {why} (see {folder}/run.log)")
        text = "\n".join(gateoff.figures(log))
        if post:
            text += "\n" + self.post(folder, post, header, params)
        return read_figures(text, os.path.basename(deck))

    def post(self, folder, post, header, params):
        """A post script's output, run in the run's folder with the run's parameters."""
        env = dict(self.env, SIGNOFF_DIR=folder, SIGNOFF_HEADER=header,
                   **{f"SIGNOFF_{k.upper()}": str(v) for k, v in params.items()})
        code, out = self.call([sys.executable, post], ROOT, os.path.join(folder, "post.log"), env)
        if code != 0:
            raise BenchError(f"{os.path.basename(post)} failed (exit {code}, see {folder}/post.log)")
        return out

    def segmented(self, folder, deck, post, header, netlist, params, runs=()):
        """A whole-circuit deck in segments (bench/segmented.py), then its post script; returns
        the figures of both and the segments' own (segments, retries, tries_max, cpu_s,
        sec_per_cycle). A segment's retries are said on stderr, in the bench's own words."""
        name = os.path.basename(folder)
        say = lambda text: print(f"model_bench: {name}: {text}", file=sys.stderr, flush=True)  # noqa: E731
        try:
            done = segmented.run_deck(folder, deck, header, netlist, params, runs, call=self.launch, say=say)
        except segmented.SegmentError as error:
            raise BenchError(str(error)) from None
        text = self.post(folder, post, header, params)
        text += "\n" + "\n".join(f"{k} = {v}" for k, v in segmented.summary(done).items())
        return read_figures(text, os.path.basename(deck))

    def script(self, folder, command, env, what):
        """A command (the noise estimate, the model) in folder; returns its figures."""
        os.makedirs(folder, exist_ok=True)
        code, out = self.call(command, ROOT, os.path.join(folder, "stdout.log"), env)
        if code != 0:
            raise BenchError(f"{what} failed (exit {code}, see {folder}/stdout.log)")
        return read_figures(out, what)


def main(argv, env):
    parser = argparse.ArgumentParser(description="model: the command bench of the mash11 model (architecture §6, §7; "
                                                 "design review R18, R20).")
    parser.add_argument("--gateoff", action="store_true", help="transistor decks on the gate-current-off stand-in")
    parser.add_argument("--jobs", type=int, default=1, help="runs side by side (default 1, as signoff counts)")
    parser.add_argument("--short", action="store_true",
                        help="the short bench: int1_pole on int1 alone and int2_fit in place of the whole runs "
                             "(design review R24)")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        raise BenchError("--jobs must be at least 1")
    if args.short and args.gateoff:
        raise BenchError("--short runs on the kit's models only: --gateoff is for the whole runs")
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "PDK_ROOT"):
        if not env.get(name):
            raise BenchError(f"{name} is not set")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(env[name]):
            raise BenchError(f"{env[name]}: no such file")
    float(env["SIGNOFF_VDD"])
    folder = os.path.abspath(env["SIGNOFF_DIR"])
    kit_header = os.path.abspath(env["SIGNOFF_HEADER"])
    netlist = os.path.abspath(env["SIGNOFF_NETLIST"])

    # the noise runs at 85 C, the specification's noise temperature (design review R18)
    header_text = open(kit_header).read()
    noise_header = os.path.join(folder, "noise", "header_85c.spice")
    os.makedirs(os.path.dirname(noise_header), exist_ok=True)
    open(noise_header, "w").write(header_at_temp(header_text, NOISE_TEMP_C))

    # transistor decks on the kit's models, or on the stand-in for diagnosis
    if args.gateoff:
        header = gateoff.make_stand_in(os.path.join(folder, "standin"), kit_header, env["PDK_ROOT"])
        models = "the kit's MOS models with the gate current off (swigate = 0)"
    else:
        header = kit_header
        models = "the kit's models"
    vdd = env["SIGNOFF_VDD"]
    run = Runner(dict(env))

    def stopped_from_outside(signum, _frame):
        run.stop_all()
        print(f"model_bench: stopped by signal {signum}", file=sys.stderr)
        os._exit(1)

    signal.signal(signal.SIGTERM, stopped_from_outside)

    # the runs, each in its own subfolder
    bench = lambda name: os.path.join(HERE, name)  # noqa: E731
    steps = {
        "mod_p25": lambda: run.segmented(os.path.join(folder, "mod_p25"), bench("mod_dc.sp"), bench("post_mod_dc.py"),
                                         header, netlist, {"vdd": vdd, "xin": XIN["p25"]}),
        "mod_m50": lambda: run.segmented(os.path.join(folder, "mod_m50"), bench("mod_dc.sp"), bench("post_mod_dc.py"),
                                         header, netlist, {"vdd": vdd, "xin": XIN["m50"]}),
        "pole": lambda: run.segmented(os.path.join(folder, "pole"), bench("int1_pole.sp"), bench("post_pole.py"),
                                      header, netlist, {"vdd": vdd}, POLE_RUNS),
        "noise": lambda: run.script(os.path.join(folder, "noise"), [sys.executable, bench("noise.py")],
                                    dict(env, SIGNOFF_DIR=os.path.join(folder, "noise"), SIGNOFF_HEADER=noise_header,
                                         SIGNOFF_NETLIST=netlist, SIGNOFF_TEMP=f"{NOISE_TEMP_C:g}"), "noise.py at 85 C"),
        "cbuf_offset": lambda: run.deck(os.path.join(folder, "cbuf_offset"), bench("cbuf_offset.sp"), None,
                                        header, netlist, {"vdd": vdd}, f"cbuf_offset on {models}"),
        "comp_offset": lambda: run.deck(os.path.join(folder, "comp_offset"), bench("comp_offset.sp"), None,
                                        header, netlist, {"vdd": vdd}, f"comp_offset on {models}"),
    }
    # the short bench's block runs, each through bench/alone.py (phases from sources)
    alone = lambda name, deck, post, *runs: run.script(  # noqa: E731
        os.path.join(folder, name), [sys.executable, bench("alone.py"), bench(deck), bench(post)] + list(runs),
        dict(env, SIGNOFF_DIR=os.path.join(folder, name)), f"{deck} through alone.py")
    steps["pole_alone"] = lambda: alone("pole_alone", "int1_pole_alone.sp", "post_pole.py",
                                        "--run", "a:release=8", "--run", "b:release=9")
    steps["int2"] = lambda: alone("int2", "int2_fit.sp", "post_int2_fit.py")
    os.makedirs(os.path.join(folder, "noise"), exist_ok=True)
    gateoff.write_spiceinit(os.path.join(folder, "noise"), env["PDK_ROOT"], ROOT)
    # one at a time: the short runs first, so that a failing corner fails early; side by side:
    # the longest first
    order = ["cbuf_offset", "comp_offset", "noise", "pole", "mod_p25", "mod_m50"]
    if args.jobs > 1:
        order = ["mod_p25", "mod_m50", "pole", "noise", "cbuf_offset", "comp_offset"]
    if args.short:
        order = ["cbuf_offset", "comp_offset", "noise", "int2", "pole_alone"]
        if args.jobs > 1:
            order = ["pole_alone", "int2", "noise", "cbuf_offset", "comp_offset"]
    results = {}

    def timed(name):
        began = time.monotonic()
        out = steps[name]()
        print(f"model_bench: {name} done in {time.monotonic() - began:.0f} s", file=sys.stderr)
        return out


    # run them; the first failure ends the others
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(timed, name): name for name in order}
        done, pending = wait(futures, return_when=FIRST_EXCEPTION)
        failed = [f for f in done if f.exception() is not None]
        if failed:
            run.stop_all()
            for future in pending:
                future.cancel()
            raise BenchError(f"{futures[failed[0]]}: {failed[0].exception()}")
        for future, name in futures.items():
            results[name] = future.result()

    # the model with the measured figures
    if args.short:
        out, params = combine_short(results["pole_alone"], results["int2"], results["noise"],
                                    results["cbuf_offset"], results["comp_offset"])
    else:
        out, params = combine(results["pole"], {"p25": results["mod_p25"], "m50": results["mod_m50"]},
                              results["noise"], results["cbuf_offset"], results["comp_offset"])
    model_dir = os.path.join(folder, "model")
    began = time.monotonic()
    model = run.script(model_dir, model_command(params, model_dir, args.jobs), dict(env), "model/run_model.py")
    print(f"model_bench: model done in {time.monotonic() - began:.0f} s", file=sys.stderr)
    # the short bench gives run_model no transistor counts, so it prints no agreement
    wanted = [n for n in NEEDS["model"] if not (args.short and n.startswith("agree_"))]
    model = need(model, wanted, "model/run_model.py")
    out.update({k: model[k] for k in ("sndr_db", "sqnr_gap_db", "sqnr_db", "sqnr_ideal_db")})
    if not args.short:
        out.update({k: model[k] for k in ("agree_p25", "agree_m50")})
        out["ones1_p25_model"], out["ones1_m50_model"] = model["ones1_p25"], model["ones1_m50"]

    for name in PRINTED_SHORT if args.short else PRINTED:
        value = out[name]
        counts = ("ones1_p", "ones1_m", "agree_", "segments", "retries", "tries_max")
        print(f"{name} = {int(value)}" if name.startswith(counts) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:], dict(os.environ)))
    except (BenchError, gateoff.StandInError, ValueError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)

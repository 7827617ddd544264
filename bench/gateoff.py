"""Whole-circuit deck on the kit's MOS cards with the gate current off"""
import os
import re
import subprocess
import sys

GATE_FLAG = re.compile(r"(swigate\s*=\s*)1\.0\b")
KIT_MOS = re.compile(r"^\.lib\s+(\S*/cornerMOSlv\.lib)\s+(\S+)\s*$", re.M)
STOPPED = re.compile(r"Timestep too small|simulation\(s\) aborted|Error:|no simulations run", re.I)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class StandInError(Exception):
    """The stand-in can't run: a missing input, an unexpected kit file, or a failed simulation."""


def copy_models(kit_dir, folder):
    """Copies the low-voltage MOS cards into folder/models_gateoff with the gate current off;
    returns the path of the copied cornerMOSlv.lib and the number of flags set. Each .include of
    one copied file by another is made absolute, to the copy: ngspice looks a relative name up on
    its source path before the including file's folder, and found the kit's own cards there (the
    first runs of this stand-in drew the kit's gate current, docs/failures.md). Refuses a kit
    whose cards hold no swigate = 1.0."""
    out = os.path.join(os.path.abspath(folder), "models_gateoff")
    os.makedirs(out, exist_ok=True)
    names = sorted(n for n in os.listdir(kit_dir) if n == "cornerMOSlv.lib" or re.fullmatch(r"sg13g2_moslv_\w+\.lib", n))
    if "cornerMOSlv.lib" not in names:
        raise StandInError(f"{kit_dir}: no cornerMOSlv.lib")
    include = re.compile(r"^(\s*\.include\s+)[\"']?(" + "|".join(map(re.escape, names)) + r")[\"']?\s*$", re.M | re.I)
    flags = 0
    for name in names:
        text = open(os.path.join(kit_dir, name)).read()
        text, count = GATE_FLAG.subn(r"\g<1>0.0", text)
        flags += count
        text = include.sub(lambda m: m.group(1) + os.path.join(out, m.group(2)), text)
        open(os.path.join(out, name), "w").write(text)
    if flags == 0:
        raise StandInError(f"{kit_dir}: no 'swigate = 1.0' in the low-voltage MOS cards; the stand-in would change nothing")
    return os.path.join(out, "cornerMOSlv.lib"), flags


def header_gateoff(header_text, corner_lib):
    """The corner's header with the kit's cornerMOSlv.lib replaced by the copy (section kept)."""
    found = KIT_MOS.findall(header_text)
    if len(found) != 1:
        raise StandInError(f"the header names cornerMOSlv.lib {len(found)} times, once wanted")
    return KIT_MOS.sub(lambda m: f".lib {corner_lib} {m.group(2)}", header_text), os.path.dirname(found[0][0])


CHECK = """gate current of one NMOS and one PMOS in inversion, {what}
.include {header}
Vgn gn 0 {{vdd}}
xn 0 gn 0 0 sg13_lv_nmos w=10u l=0.13u
Vgp gp 0 0
Vsp sp 0 {{vdd}}
xp sp gp sp sp sg13_lv_pmos w=10u l=0.13u
.control
op
print i(Vgn) i(Vgp)
.endc
.end
"""


def gate_currents(folder, header, what):
    """(NMOS, PMOS) gate currents in A of a 10u/0.13u device in inversion, from a .op on header."""
    name = f"gatecheck_{what}.sp"
    open(os.path.join(folder, name), "w").write(CHECK.format(what=what, header=header))
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=300)
    found = dict(re.findall(r"^i\((vg[np])\)\s*=\s*(\S+)", done.stdout, re.M | re.I))
    try:
        return abs(float(found["vgn"])), abs(float(found["vgp"]))
    except (KeyError, ValueError):
        raise StandInError(f"the gate-current check on the {what} models printed no currents (see {folder}/{name})") from None


def check_gate_off(kit, off):
    """Refuses a copy whose gate current is not off: each device's must fall below 1% of the
    kit's, and the kit's must be there to compare (above 1 pA)."""
    for device, on, gone in zip(("NMOS", "PMOS"), kit, off):
        if on < 1e-12:
            raise StandInError(f"the kit's {device} shows no gate current ({on:.3g} A): nothing to compare")
        if gone >= 0.01 * on:
            raise StandInError(f"the copy's {device} gate current {gone:.3g} A is not off (kit {on:.3g} A)")


def deck_body(deck_path):
    """The deck's lines after its title, up to .end, with relative .include paths made absolute."""
    lines = open(deck_path).read().split("\n")
    base = os.path.dirname(os.path.abspath(deck_path))
    body = []
    for line in lines[1:]:
        if line.strip().lower() == ".end":
            break
        match = re.match(r"^(\.include\s+)(\S+)\s*$", line, re.I)
        if match and not os.path.isabs(match.group(2)):
            line = match.group(1) + os.path.normpath(os.path.join(base, match.group(2)))
        body.append(line)
    return body


def parameter_values(env):
    """{name: value} of vdd and each SIGNOFF_<PARAMETER> that is not a corner setting."""
    skip = {"DIR", "HEADER", "NETLIST", "CORNER", "PROCESS", "VDD", "TEMP", "SEED", "RES", "CAP", "HBT"}
    params = {"vdd": env["SIGNOFF_VDD"]}
    for key, value in env.items():
        if key.startswith("SIGNOFF_") and key[8:] not in skip:
            params[key[8:].lower()] = value
    return dict(sorted(params.items()))


def parameters(env):
    """.param lines for vdd and each SIGNOFF_<PARAMETER> that is not a corner setting."""
    return [f".param {name}={value}" for name, value in parameter_values(env).items()]


def figures(text):
    """The "name = number" lines of a text, in order."""
    return [f"{m.group(1)} = {m.group(2)}" for m in map(FIGURE.match, text.split("\n")) if m]


def write_spiceinit(folder, pdk_root, root=None):
    """The .spiceinit that signoff writes for its runs (one thread, the kit's compiled models, the
    project on ngspice's source path), in folder, where ngspice reads it."""
    kit_init = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    init += [f"osdi {os.path.join(kit_init, name)}" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    init += [f"setcs sourcepath = ( $sourcepath '{root or os.getcwd()}' )"]
    open(os.path.join(folder, ".spiceinit"), "w").write("\n".join(init) + "\n")


def make_stand_in(folder, header_path, pdk_root):
    """In folder: the copied cards with the gate current off, header_gateoff.spice (the corner's
    header naming them) and the gate-current check of both against the kit's. Returns the path of
    header_gateoff.spice; raises StandInError when the copy is not what it should be."""
    os.makedirs(folder, exist_ok=True)
    header, kit_dir = header_gateoff(open(header_path).read(), "CORNER_LIB")
    corner_lib, flags = copy_models(kit_dir, folder)
    path = os.path.join(os.path.abspath(folder), "header_gateoff.spice")
    open(path, "w").write(header.replace("CORNER_LIB", corner_lib))
    write_spiceinit(folder, pdk_root)
    print(f"gateoff: {flags} swigate flags set to 0 in the copied low-voltage MOS cards", file=sys.stderr)
    kit = gate_currents(folder, os.path.abspath(header_path), "kit")
    off = gate_currents(folder, path, "gateoff")
    check_gate_off(kit, off)
    print(f"gateoff: gate current of a 10u/0.13u NMOS, PMOS: kit {kit[0]:.3g}, {kit[1]:.3g} A; copy {off[0]:.3g}, {off[1]:.3g} A",
          file=sys.stderr)
    return path


def write_deck(folder, deck, header, netlist, params, title):
    """folder/run.sp: title, header, netlist, the deck's body and the .param lines (last)."""
    text = [title, f".include {os.path.abspath(header)}", f".include {os.path.abspath(netlist)}"]
    text += deck_body(deck) + params + [".end", ""]
    path = os.path.join(folder, "run.sp")
    open(path, "w").write("\n".join(text))
    return path


def stopped(log_text, returncode):
    """The line that says why an ngspice run failed or stopped, or None when it ran through."""
    stop = STOPPED.search(log_text)
    if returncode != 0 or stop:
        return next((l for l in log_text.split("\n") if STOPPED.search(l)), f"exit code {returncode}").strip()
    return None


def run_ngspice(folder):
    """Runs ngspice on folder/run.sp into folder/run.log; returns the log's text, or raises
    StandInError when ngspice reports an error or stops."""
    with open(os.path.join(folder, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log_text = open(os.path.join(folder, "run.log")).read()
    why = stopped(log_text, result.returncode)
    if why:
        raise StandInError(f"ngspice failed: {why} (see {folder}/run.log)")
    return log_text


def run_post(post, env):
    """Runs a post script (a path, or a command line) with env; returns its stdout, or raises
    StandInError when it fails."""
    post_run = subprocess.run(post.split() if " " in post else [sys.executable, post], env=env,
                              capture_output=True, text=True)
    sys.stderr.write(post_run.stderr)
    if post_run.returncode != 0:
        raise StandInError(f"{post} failed (exit {post_run.returncode})")
    return post_run.stdout


def main(argv, env):
    if len(argv) != 3:
        raise StandInError("usage: gateoff.py DECK POST_SCRIPT")
    deck, post = argv[1], argv[2]

    # check the environment and the files
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "PDK_ROOT"):
        if not env.get(name):
            raise StandInError(f"{name} is not set")
    for path in (deck, post, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]):
        if not os.path.exists(path):
            raise StandInError(f"{path}: no such file")

    # copy the cards with the gate current off, then write run.sp
    folder = env["SIGNOFF_DIR"]
    header = make_stand_in(folder, env["SIGNOFF_HEADER"], env["PDK_ROOT"])
    title = f"{os.path.basename(deck)} on the kit's MOS models with the gate current off (swigate = 0)"
    write_deck(folder, deck, header, env["SIGNOFF_NETLIST"], parameters(env), title)

    # run the deck and its post script, then print their figures
    printed = figures(run_ngspice(folder))
    printed += figures(run_post(post, dict(env, SIGNOFF_DIR=folder)))
    if not printed:
        raise StandInError("neither the deck nor its post script printed a figure")
    for line in printed:
        print(line)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv, dict(os.environ)))
    except StandInError as error:
        print(f"gateoff: {error}", file=sys.stderr)
        sys.exit(1)

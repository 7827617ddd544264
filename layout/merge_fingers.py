"""merge_fingers: int1's extracted netlist with each transistor's parallel fingers merged back into
one multi-finger device, the netlist that mash11's benches simulate (signoff/mash11.toml and
signoff/int1.toml name it as int1's `extracted`).

Why: Magic extracts every finger of a drawn transistor as a device of its own, so the extraction
of int1 holds 631 MOS devices where the schematic has 181 (OTA1's tail alone is 32). ngspice's time
goes almost all into evaluating the PSP models (90% of a whole-modulator run is matrix load), so
every bench that holds int1 would run about twice as slowly for no difference in what it computes.
Parallel fingers (one model, one gate, one bulk, one length, the same two diffusion nets in either
order) are one device with NF fingers in PSP: the merged device has w and the four junction
geometries summed and ng set to the finger count, so the per-finger width that PSP's narrow-width
terms see is kept. Junction areas and perimeters follow the nets: a finger drawn source-first adds
its source side to the merged drain's net. Capacitor units whose two plates are one net (the
array's dummies, tied to vss) carry no charge and are dropped, as LVS drops shorted dummies. Every
other line (wiring capacitors, resistors, the other capacitors, the floating-net resistors) is
copied unchanged.

Usage: python3 layout/merge_fingers.py IN.spice OUT.spice
IN is signoff's extraction (`signoff extract signoff/int1.toml int1` writes
build/extracted/int1.spice); OUT is a generated file in build/, never committed. It exits non-zero
on a missing input, a device line it cannot read, or an input with no transistor."""
import re
import sys

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_nmos|sg13_lv_pmos|sg13_hv_nmos|sg13_hv_pmos)\s+(.*)$", re.I)
CAP = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(cap_cmim|cap_rfcmim)\s+(.*)$", re.I)
PARAM = re.compile(r"(\w+)=(\S+)")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
SUMMED = ("w", "ad", "as", "pd", "ps")


class MergeError(Exception):
    """The extraction can't be read."""


def number(text):
    """A SPICE number with an optional scale letter (0.76p, 4.38u, 1e-15)."""
    found = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not found:
        raise MergeError(f"not a number: {text!r}")
    return float(found.group(1)) * SCALE[found.group(2)]


def params(text):
    values = dict((k.lower(), v) for k, v in PARAM.findall(text))
    rest = PARAM.sub("", text).strip()
    if rest:
        raise MergeError(f"unread parameter text {rest!r}")
    return values


def merge(lines):
    """Returns the lines with parallel MOS fingers merged and shorted capacitor units dropped,
    and the counts (fingers in, devices out, capacitors dropped)."""
    groups, order, out = {}, [], []
    fingers = dropped = 0
    for line in lines:
        mos = MOS.match(line)
        cap = CAP.match(line)
        if mos:
            name, d, g, s, b, model, rest = mos.groups()
            p = params(rest)
            for key in SUMMED + ("l",):
                if key not in p:
                    raise MergeError(f"{name}: no {key}")
            key = (model.lower(), g, b, p["l"], p.get("pre_layout", ""), p.get("m", "1"), tuple(sorted((d, s))))
            if key not in groups:
                groups[key] = {"name": name, "d": d, "s": s, "g": g, "b": b, "model": model, "l": p["l"],
                               "pre_layout": p.get("pre_layout"), "m": p.get("m"), "ng": 0,
                               **{k: 0.0 for k in SUMMED}}
                order.append(key)
                out.append(key)
            dev = groups[key]
            fingers += 1
            dev["ng"] += int(float(p.get("ng", "1")))
            dev["w"] += number(p["w"])
            same = (d == dev["d"])
            dev["ad"] += number(p["ad"] if same else p["as"])
            dev["as"] += number(p["as"] if same else p["ad"])
            dev["pd"] += number(p["pd"] if same else p["ps"])
            dev["ps"] += number(p["ps"] if same else p["pd"])
        elif cap and cap.group(2) == cap.group(3):
            dropped += 1
        elif line.startswith(("X", "x")) and not re.match(r"^X\S+\s+\S+\s+\S+\s+\S+\s+rppd\s", line, re.I) and not cap:
            raise MergeError(f"a device line this script can't read: {line.strip()}")
        else:
            out.append(line)
    if fingers == 0:
        raise MergeError("no transistor in the extraction")
    text = []
    for item in out:
        if isinstance(item, tuple):
            dev = groups[item]
            extra = f" pre_layout={dev['pre_layout']}" if dev["pre_layout"] is not None else ""
            extra += f" m={dev['m']}" if dev["m"] is not None else ""
            text.append(f"{dev['name']} {dev['d']} {dev['g']} {dev['s']} {dev['b']} {dev['model']} "
                        f"w={dev['w'] * 1e6:.6g}u l={dev['l']} ng={dev['ng']} ad={dev['ad'] * 1e12:.6g}p "
                        f"as={dev['as'] * 1e12:.6g}p pd={dev['pd'] * 1e6:.6g}u ps={dev['ps'] * 1e6:.6g}u{extra}")
        else:
            text.append(item)
    return text, (fingers, len(order), dropped)


def main(argv):
    if len(argv) != 3:
        raise MergeError("usage: merge_fingers.py IN.spice OUT.spice")
    try:
        lines = open(argv[1]).read().split("\n")
    except OSError as error:
        raise MergeError(f"{argv[1]}: {error.strerror}")
    text, (fingers, devices, dropped) = merge(lines)
    head = [f"* Generated by layout/merge_fingers.py from {argv[1]} (do not edit, never committed):",
            f"* {fingers} MOS fingers merged into {devices} devices; {dropped} shorted capacitor units dropped"]
    open(argv[2], "w").write("\n".join(head + text))
    print(f"merge_fingers: {fingers} MOS fingers -> {devices} devices, {dropped} shorted capacitor units dropped -> {argv[2]}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except MergeError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        sys.exit(1)

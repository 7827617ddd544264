"""Input-referred in-band noise of int1 from .noise"""
import math
import os
import re
import subprocess
import sys

import measure

BOLTZMANN = 1.380649e-23
FS, OSR = 5.12e6, 128

# .noise over 1 Hz..1 GHz: from about 2.4 GHz up the devices' parts stop adding up in power, as
# their correlations start to count, and at ff_hot the density above 1 GHz held 0.03% of the phi1
# variance.
DECK = """noise of int1, {phase}
.include {header}
.include {netlist}
* references and input: board sources behind noiseless resistors, 100 nF on the board
Vrefp vrefp_s 0 0.80
Rrefp vrefp_s vrefp 10 noisy=0
Crefp vrefp 0 100n
Vrefn vrefn_s 0 0.30
Rrefn vrefn_s vrefn 10 noisy=0
Crefn vrefn 0 100n
Vcm vcm_s 0 0.55
Rcm vcm_s vcm 10 noisy=0
Ccm vcm 0 100n
Vin vin_s 0 0.55 ac 1
Rinp vin_s vinp 100 noisy=0
Rinn vcm vinn 100 noisy=0
Vdd vdd 0 {{vdd}}
Iota1 ib_ota1 0 10u
Icbuf ib_cbuf 0 10u
* phases held: {phase}
{phases}
xi1 vdd 0 vinp vinn vrefp vrefn vcm ib_ota1 ib_cbuf p1a p1a_b p1b p1b_b p1d p1d_b
+ p2 p2_b p2d p2d_b y1 y1_b rst short_in v1p v1n int1
* v1's load in the modulator: int2's Cb (2 units a side, to its bottom switch) and a comparator
xcbp v1p cbp cap_cmim w=18.2u l=18.2u
xcbn v1n cbn cap_cmim w=18.2u l=18.2u
Rcbp cbp vrefn 1k noisy=0
Rcbn cbn vrefn 1k noisy=0
Ccmp1 v1p 0 20f
Ccmp2 v1n 0 20f
* floating nodes: operating point through 1 TH inductors
Lxa xi1.xa vrefn 1e12
Lxb xi1.xb vrefn 1e12
Eserv srv 0 vol='v({vrep}) + 20*((v(v1p)+v(v1n))/2 - 0.55)'
Lcmc {cmc} srv 1e12
* OTA1's booster gates where its level shift holds them (fold node + q - fref), through the
* level shift's switched capacitor as the resistor it stands for over a period: T/Cs, about 2 Mohm
Esbn sbn 0 vol='v({fn}) + v({q}) - v({fref})'
Esbp sbp 0 vol='v({fp}) + v({q}) - v({fref})'
Rbgn {bgn} sbn 2meg noisy=0
Rbgp {bgp} sbp 2meg noisy=0
* probes (load nothing): the voltage across Cs1 (phi1) and across Ci1 (phi2), each differential
Eprobe1 probe1 0 vol='v(xi1.tp) - v(xi1.bp) - v(xi1.tn) + v(xi1.bn)'
Eprobe2 probe2 0 vol='v(v1p) - v(xi1.xa) - v(v1n) + v(xi1.xb)'
.control
op
print v(xi1.xa) v(xi1.xb) v(v1p) v(v1n) v({cmc})
noise v({out}) Vin dec 40 1 1g 1
setplot noise1
set filetype=ascii
write {stem}.raw all
.endc
.end
"""

PHASES = {
    "phi1": {"p1a": 0, "p1b": 1, "p1d": 1, "p2": 0, "p2d": 0},
    "phi2": {"p1a": 0, "p1b": 0, "p1d": 0, "p2": 1, "p2d": 1},
}
OUTPUT = {"phi1": "probe1", "phi2": "probe2"}


def phase_sources(levels):
    lines = [f"V{name} {name} 0 {{vdd}}" if on else f"V{name} {name} 0 0" for name, on in levels.items()]
    lines += [f"V{name}_b {name}_b 0 0" if on else f"V{name}_b {name}_b 0 {{vdd}}" for name, on in levels.items()]
    lines += ["Vy1 y1 0 {vdd}", "Vy1b y1_b 0 0", "Vrst rst 0 0", "Vsh short_in 0 0"]
    return "\n".join(lines)


def int1_form(text):
    """How the netlist holds int1: ({int1-level instance: 'cbuf', 'ota1' or 'other'}, {OTA1's node:
    its name} for the nodes that the bench holds: cmc, vrep, bgn, bgp, fn, fp, q, fref), as seen
    from the bench's instance xi1. On the schematic
    cbuf and OTA1 are the instances xbuf and xota and their nodes are hierarchical (xi1.xota.cmc);
    on an extraction (flat, x1/n written x1_n) every device is an instance of int1 itself, and a
    device belongs to cbuf or OTA1 by its nets (xbuf_* or xota_*)."""
    subs = measure._subcircuits(text)
    if "int1" not in subs:
        raise measure.MeasureError("no .subckt int1 in the netlist")
    blocks, flat = {}, False
    for words in subs["int1"][1]:
        name = words[0].lower()
        nets = [w.lower() for w in words[1:] if "=" not in w][:-1]
        if name == "xbuf" or any(n.startswith("xbuf_") for n in nets):
            blocks[name] = "cbuf"
        elif name == "xota" or any(n.startswith("xota_") for n in nets):
            blocks[name] = "ota1"
        else:
            blocks[name] = "other"
        flat = flat or any(n in ("xota_cmc", "xota_vrep") for n in nets)
    if "cbuf" not in blocks.values() or "ota1" not in blocks.values():
        raise measure.MeasureError("int1 shows no cbuf or no OTA1 (instances xbuf, xota or nets xbuf_*, xota_*)")
    sep = "_" if flat else "."
    held = ("cmc", "vrep", "bgn", "bgp", "fn", "fp", "q", "fref")
    return blocks, {name: f"xi1.xota{sep}{name}" for name in held}


def block_of(device, blocks):
    """The block of a noise source named xi1.INSTANCE...; refuses a name outside int1's list."""
    parts = device.lower().split(".")
    if len(parts) < 2 or parts[0] != "xi1":
        return "other"
    if parts[1] not in blocks:
        raise measure.MeasureError(f"noise source {device}: no instance {parts[1]} in int1")
    return blocks[parts[1]]


def run(folder, phase, header, netlist, nodes):
    stem = f"noise_{phase}"
    deck = os.path.join(folder, stem + ".sp")
    with open(deck, "w") as handle:
        handle.write(DECK.format(phase=phase, header=header, netlist=netlist, phases=phase_sources(PHASES[phase]),
                                 out=OUTPUT[phase], stem=stem, **nodes))
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    with open(os.path.join(folder, stem + ".log"), "w") as handle:
        handle.write(log)
    bad = [line for line in log.split("\n") if re.search(r"^\s*(Error|error:)|singular matrix|Timestep too small|"
                                                            r"simulation\(s\) aborted|Unable to open", line, re.I)]
    if done.returncode != 0 or bad:
        raise measure.MeasureError(f"ngspice failed on {deck}: {(bad or ['exit code %d' % done.returncode])[0]}")
    raw = measure.read_raw_ascii(os.path.join(folder, stem + ".raw"))
    return raw["frequency"], measure.noise_sources(raw)


def main():
    folder, header, netlist = (os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    temp = float(os.environ["SIGNOFF_TEMP"])
    text = open(netlist).read()

    # a1 from the netlist's capacitors
    cs = measure.mim_capacitance(text, "int1", "bp", "tp")
    ci = measure.mim_capacitance(text, "int1", "xa", "v1p")
    a1 = cs / ci
    blocks, nodes = int1_form(text)

    # one .noise run a phase, its switches held
    f1, sources1 = run(folder, "phi1", header, netlist, nodes)
    f2, sources2 = run(folder, "phi2", header, netlist, nodes)

    # Fold phi1 by what the circuit does to each device. cbuf's devices are chopped at fs/2; OTA1's
    # count only above fs/2, as the compensation's correlated double sampling cancels their slow
    # part; the switches count whole.
    parts = {"cbuf": 0.0, "ota1": 0.0, "other": 0.0}
    for device, density in sources1.items():
        kind = block_of(device, blocks)
        if kind == "cbuf":
            parts[kind] += measure.chopped_inband(f1, density ** 2, FS, OSR)
        else:
            parts[kind] += measure.fold_inband(f1, density ** 2, FS, OSR, above_nyquist_only=kind == "ota1")
    if parts["cbuf"] == 0 or parts["ota1"] == 0:
        raise measure.MeasureError("no noise from cbuf or OTA1 in the phi1 run: the device names are not as expected")
    var1 = sum(parts.values())

    # Count phi2 only above fs/2, referred to the input by a1. The static phi2 network integrates
    # charge noise into X with no end (1/f^2 below ~100 kHz), while the real circuit stays in phi2
    # for half a period.
    var2 = sum(measure.fold_inband(f2, density ** 2, FS, OSR, above_nyquist_only=True) for density in sources2.values()) / a1 ** 2

    kelvin = temp + 273.15
    # bare floor: kT/C of each side's Cs1 twice (phi1 and phi2), two sides, 10% more C than typical
    floor = 2 * 2 * BOLTZMANN * kelvin / (1.1 * cs) / OSR
    # the two phases add as independent
    vn = math.sqrt(var1 + var2)

    print(f"a1 = {a1:.4f}")
    print(f"vn_phi1_uv = {math.sqrt(var1) * 1e6:.3f}")
    for kind, var in parts.items():
        print(f"vn_phi1_{kind}_uv = {math.sqrt(var) * 1e6:.3f}")
    print(f"vn_phi2_uv = {math.sqrt(var2) * 1e6:.3f}")
    print(f"ktc_uv = {math.sqrt(2 * 2 * BOLTZMANN * kelvin / cs / OSR) * 1e6:.3f}")
    if var1 + var2 < floor:
        raise measure.MeasureError(f"the estimate {vn * 1e6:.2f} uV lies below the kT/C floor: some noise is missing")
    print(f"vn_uv = {vn * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)

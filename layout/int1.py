"""int1 layout"""
import math, os, re, sys

KL = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path[:0] = [os.path.join(KL, "python"), os.path.join(KL, "python/pycell4klayout-api/source/python")]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FILES = ["int1", "ota1", "cbuf", "tg", "dacsel", "cmim4"]
PORTS = ("vdd vss vinp vinn vrefp vrefn vcm ib_ota1 ib_cbuf p1a p1a_b p1b p1b_b p1d p1d_b p2 p2_b "
         "p2d p2d_b y1 y1_b rst short_in v1p v1n").split()
L = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "M1": (8, 0), "pSD": (14, 0), "V1": (19, 0),
     "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0), "M4": (50, 0), "V4": (66, 0),
     "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0), "NWell": (31, 0), "M4pin": (50, 2), "M4txt": (50, 25)}
DUMMY = 2.0                               # the dummies' width (um), see cap_array
TRACK, SPINE, WMAX, GAP = 0.41, 0.41, 152.0, 0.0   # track and spine pitch, row width, gap between pairs
# Cs1/Ci1 array: 12 strips of 8 units (the plus net of each strip, left to right), in a ring of
# narrow dummy MIMs tied to vss (cap_array says why narrow). Each capacitor's strips sit
# mirror-symmetric about the middle (Ci1p strips 0 3 8 11, Ci1n 2 5 6 9, Cs1p 1 10, Cs1n 4 7: mean
# 5.5 for all four) and every strip spans the whole height, so Cs1p, Cs1n, Ci1p and Ci1n share one
# centroid: a linear gradient in x or y moves all four alike, and a1 and the p/n match hold to first
# order. The p and n nets have alike neighbours (a strip's plates couple about 40 fF to the next
# strip's, 25 on TopMetal1 and 16 on Metal5, in Magic's extraction of this drawing): Ci1p beside
# Cs1p, Cs1n and Ci1n, and Ci1n beside Cs1p, Cs1n and Ci1p; only the edge strips (Ci1p, beside
# the dummies) and the middle pair (Ci1n, beside itself) differ. The order xa xb bp bn xb xa ...
# put Cs1's top plates beside Ci1n's v1n only (123 and 71 fF against none on v1p). A strip holds
# one capacitor only, so its plates join into one TopMetal1 and one Metal5 strip with one exit each.
CAP_ROWS = ["xa", "bp", "xb", "xa", "bn", "xb", "xb", "bn", "xa", "xb", "bp", "xa"]
# nets kept off neighbouring tracks: OTA1's inputs and outputs (their coupling adds to Ci1 on one
# side only), and the plates of Cs1
APART = [{x, v} for x in ("xa", "xb") for v in ("v1p", "v1n")] + [{b, t} for b in ("bp", "bn") for t in ("tp", "tn")]
# and OTA1's inputs away from the fold nodes and their levels
APART += [{x, n} for x in ("xa", "xb") for n in ("xota.fn", "xota.fp", "xota.q", "xota.fref")]
# OTA1's booster gates: nothing but capacitors hold them, and they set the fold nodes, so no net
# but a supply or their own side's level-shift plates runs beside them, on a track or a spine
# (drawn beside the other side's fold node, bgp took 64 fF from fn)
QUIET = {"xota.bgn": {"xota.fn", "xota.xlvs.un"}, "xota.bgp": {"xota.fp", "xota.xlvs.up"}}
# clock and logic nets: int1's phases and their select logic, cbuf's chopper (xck.*) and its
# enables (e0, e1). They never run on a track or spine beside an analog net (apart() below): a
# supply spine or track, or 1 um, stands between.
CLOCKS = set(PORTS[9:23]) | {"rst_b", "sh_b", "ein", "ein_b", "esh", "esh_b", "eyp", "eyp_b", "eyn", "eyn_b",
                             "xbuf.xcore.e0", "xbuf.xcore.e0_b", "xbuf.xcore.e1", "xbuf.xcore.e1_b"}
SUPPLIES = {"vdd", "vss"}


def kind(n):
    """'s' supply, 'c' clock or logic, 'a' analog."""
    return "s" if n in SUPPLIES else "c" if n in CLOCKS or n.startswith(("xbuf.xcore.xck.", "xsel_")) else "a"


def apart(n, m):
    """Nets that may not run on neighbouring tracks or spines: those of APART, a QUIET net and any
    net but a supply or its own partners, an analog net and a clock or logic net, any two of the
    chopper's enables, and an enable and a supply (its load)."""
    quiet = any(q in QUIET and o not in SUPPLIES and o not in QUIET[q] for q, o in ((n, m), (m, n)))
    return (quiet or {n, m} in APART or {kind(n), kind(m)} == {"a", "c"}
            or (n in SPREAD and (m in SPREAD or m in SUPPLIES) and n != m) or (m in SPREAD and n in SUPPLIES))


# the two sides of the differential paths: their spines stand on one side of the rows, so that
# their tracks run alike
SIDES = [("xa", "xb"), ("v1p", "v1n"), ("tp", "tn"), ("bp", "bn"), ("bp_c", "bn_c"), ("vinp", "vinn"),
         ("xota.fn", "xota.fp"), ("xota.bgn", "xota.bgp"), ("xota.xlvs.un", "xota.xlvs.up"),
         ("xota.xlvs.ln", "xota.xlvs.lp")]
# spines in this order next to the rows, each sequence mirror-symmetric in p and n, so both nets
# of a pair have alike neighbours: OTA1's outputs round its CMFB (sp-smp and sn-smn lie across the
# CMFB's own Cs, cmc between the two sides), the Cs1 top plates outside them; OTA1's inputs side
# by side, xa on the bottom plates' side. Packed, the CMFB's four nodes stood beside each other in
# p, n, p, n order (sn-smp 59 fF: the CMFB read part of the differential output as common mode)
# and tn or tp beside v1n only.
SPINE_ORDER = {True: ["tp", "v1p", "xota.xcmfb.sp", "xota.xcmfb.smp", "xota.cmc", "xota.xcmfb.smn", "xota.xcmfb.sn", "v1n",
                      "tn"],
               False: ["xb", "xa"]}
# cbuf's chopper enables: never on neighbouring tracks, and spines (if any) an empty column apart.
# Its switch sets must never overlap (a moment's overlap at phi2's start shorts xa to xb through
# ga and gb); the enables' last inverters are minimum size, so a few fF between an enable and
# its complement (inverter input to output, 16-18 fF on neighbouring tracks) or the other phase's
# (e0_b-e1_b 38 fF as neighbouring spines) slowed their edges past the 0.3 ns non-overlap: with
# those couplings, beta -3.5e-3 to -7.9e-3 and a1 0.463 to 0.496; without them -6.9e-5 and 0.5004
# at tt. Kept off supply tracks too (e1 had 22 fF to vdd): at ss_cold the enables' remaining
# ~25 fF still cost beta -2.2e-3 (-2.7e-3 with the supply tracks beside; +2.7e-4 with no wiring
# on the enables at all): the non-overlap itself wants more margin (spice/cbuf.spice)
SPREAD = ["xbuf.xcore.e0", "xbuf.xcore.e1", "xbuf.xcore.e0_b", "xbuf.xcore.e1_b"]
# input pairs drawn as halves in A B B A order (common centroid in x)
PAIRS = [("xota.xamp.xm1", "xota.xamp.xm2"), ("xbuf.xcore.xamp.xm1a", "xbuf.xcore.xamp.xm2a"),
         ("xbuf.xcore.xamp.xm1b", "xbuf.xcore.xamp.xm2b")]


# ---------------------------------------------------------------- netlist
# Connectivity comes from the schematic files themselves, flattened (the estimated wire loads,
# cparasitic, are no device), so the drawing is the schematic by construction.
def num(s, env):
    s = s.strip("{}'")
    s = re.sub(r"(\d+(?:\.\d+)?)([munpf])\b", lambda m: "(%s*%s)" % (m.group(1), {
        "m": "1e-3", "u": "1e-6", "n": "1e-9", "p": "1e-12", "f": "1e-15"}[m.group(2)]), s)
    return float(eval(s, {"max": max, "floor": math.floor}, dict(env)))


def read_subckts():
    subs, cur = {}, None
    for f in FILES:
        text = open(os.path.join(ROOT, "spice", f + ".spice")).read().replace("\n+", " ")
        for line in text.splitlines():
            t = line.split()
            if not t or t[0].startswith("*"):
                continue
            if t[0].lower() == ".subckt":
                ports = [x for x in t[2:] if "=" not in x]
                defs = dict(x.split("=") for x in t[2:] if "=" in x)
                cur = subs[t[1]] = (ports, defs, [])
            elif t[0].lower() == ".ends":
                cur = None
            elif cur is not None:
                cur[2].append(t)
    return subs


def flatten(subs, cell, prefix="", nets=None, env=None):
    ports, defs, body = subs[cell]
    nets = nets or {p: p for p in ports}
    env = {k: num(v, {}) for k, v in defs.items()} | (env or {})
    out = []
    for t in body:
        pos = [x for x in t if "=" not in x]
        par = {k: num(v, env) for k, v in (x.split("=") for x in t if "=" in x)}
        name, model, nodes = prefix + t[0].lower(), pos[-1], pos[1:-1]
        net = [nets.get(n, prefix + n) for n in nodes]
        if model in subs:
            out += flatten(subs, model, name + ".", dict(zip(subs[model][0], net)), par)
        elif model != "cparasitic":     # estimated wire loads are no device
            out.append(dict(name=name, model=model, nets=net, w=par.get("w"), l=par.get("l"),
                            ng=int(par.get("ng", 1))))
    return out


# ---------------------------------------------------------------- drawing helpers (um)
class Drawing:
    def __init__(self, name):
        self.ly = pya.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(name)
        self.li = {k: self.ly.layer(*v) for k, v in L.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.li[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(self, x, y, lo, hi, tall=False):
        """Via stack from metal lo to metal hi (1..5) at (x, y): 0.29 um pads on the end metals,
        0.29 x 0.5 um (the minimum area) on those between, or on all if tall."""
        lo, hi = min(lo, hi), max(lo, hi)
        for m in range(lo, hi + 1):
            e = 0.145 if m in (lo, hi) and not tall else 0.25
            self.box("M%d" % m, x - 0.145, y - e, x + 0.145, y + e)
            if m < hi:
                self.box("V%d" % m, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def pcell(self, kind, params, x, y, rot=0):
        c = self.ly.create_cell(kind, "SG13_dev", {k: str(v) for k, v in params.items()})
        self.top.insert(pya.DCellInstArray(c.cell_index(), pya.DCplxTrans(1, rot, False, x, y)))
        return c


def mos(d, dev, x0):
    """One MOS PCell, active from (x0, 0); poly bar above it joins the gates; returns terminals."""
    w, l, ng = dev["w"] * 1e6, dev["l"] * 1e6, dev["ng"]
    kind = "pmos" if "pmos" in dev["model"] else "nmos"
    d.pcell(kind, {"w": "%.3fu" % w, "l": "%.3fu" % l, "ng": ng}, x0, 0)
    h, p = round(w / ng, 3), l + 0.38
    dn, g, s = dev["nets"][:3]
    d.box("GatPoly", x0 - 0.62, h + 0.18, x0 + 0.34 + l + (ng - 1) * p, h + 0.52)
    d.box("Cont", x0 - 0.55, h + 0.27, x0 - 0.39, h + 0.43)
    d.box("M1", x0 - 0.62, h + 0.20, x0 - 0.32, h + 0.50)
    terms = [(g, x0 - 0.47, h + 0.35, 1)]
    for i in range(ng + 1):
        xc = x0 + 0.15 + i * p
        d.box("M1", xc - 0.145, h - 0.345, xc + 0.145, h - 0.055)
        terms.append((s if i % 2 == 0 else dn, xc, h - 0.2, 1))
    return terms, x0 + ng * p + 0.3, h + 0.52


def res(d, dev, x0):
    """rppd turned 90 degrees: contacts left and right, terminals on their Metal1 pads."""
    w, l = dev["w"] * 1e6, dev["l"] * 1e6
    d.pcell("rppd", {"w": "%.3fu" % w, "l": "%.3fu" % l}, x0 + l + 0.61, 0.2, rot=90)
    a, b = dev["nets"][:2]
    yc = 0.2 + w / 2
    return [(b, x0 + 0.33, yc, 1), (a, x0 + l + 0.89, yc, 1)], x0 + l + 1.22, w + 0.4


def mim_io(d, xc, ytop):
    """TopMetal1 at (xc, ytop) down to Metal3: TopVia1 on a Metal5 island, then a via stack."""
    d.box("TM1", xc - 0.82, ytop - 1.64, xc + 0.82, ytop)
    d.box("M5", xc - 0.31, ytop - 1.13, xc + 0.31, ytop - 0.51)
    d.box("TV1", xc - 0.21, ytop - 1.03, xc + 0.21, ytop - 0.61)
    d.via(xc, ytop - 0.82, 3, 5, True)
    return ytop - 0.82


def cap(d, dev, x0):
    """One cap_cmim: minus (Metal5) by a stack on its top-left margin, plus (TopMetal1) by a tab."""
    w, l = dev["w"] * 1e6, dev["l"] * 1e6
    d.pcell("cmim", {"w": "%.3fu" % w, "l": "%.3fu" % l}, x0 + 0.6, 0)
    plus, minus = dev["nets"][:2]
    d.via(x0 + 0.3, l + 0.3, 3, 5, True)
    xc = x0 + 0.6 + w - 1.3
    d.box("TM1", xc - 0.82, l - 1.0, xc + 0.82, l + 2.1)
    yp = mim_io(d, xc, l + 2.1)
    return [(minus, x0 + 0.3, l + 0.3, 3), (plus, xc, yp, 3)], x0 + w + 1.2, l + 2.1


def cap_array(d0, units):
    """The 96 units of Cs1/Ci1 (12 strips of 8) in a ring of narrow dummies, drawn with x and y
    swapped (strips upright): the plus plates leave each strip at its foot, the minus plates at its
    head, on Metal4 to Metal2 buses that run under the foot and head dummies; the buses turn up on
    Metal3 at the array's right to the channel above. Returns those terminals.
    Below, in the frame before the swap, a strip is a row and 'left' is the array's foot.
    Units stand 0.6 um apart along a strip (MIM.b; one Metal5 and one TopMetal1 join them) and
    1.8 um apart across strips: each strip's Metal5 plate, 14.06 um wide (MIM.c 0.6 round the MIMs),
    stands 0.6 um from the next (M5.f: 0.6 um beside a line over 10 um wide along a run over
    10 um; M5.e, 0.24 um over 0.39 um and 1 um, is then met too). The kit's deck as signoff runs
    it reports neither between two wide lines; layout/wide_space.py does (make layout).
    Dummies: DUMMY-wide MIMs (2 um), one beside each edge unit and as long as it, and a DUMMY-square
    one at each corner, so the ring keeps the units' pitch: every edge unit has a MIM edge beside it,
    1.8 um off across the strips as between strips, where an inner unit has its neighbour, which is
    what the etch and the fringe field at its edge see; a full 12.86 um dummy unit would add 11 um
    to each side for the same edge. 2 um keeps the ring's TopMetal1 over it 1.74 um wide (TM1.a
    1.64) and its Metal5 3.2 um wide, room for the four buses under it. At the strips' ends the
    dummies stand beyond the exits (3.6 um at the foot, past the plus plate's TopMetal1 island at
    TM1.b 1.64; 2.4 um at the head, past the minus plate's Metal5 tab)."""
    d = Swap(d0)
    pair = {}
    for u in units:
        pair.setdefault(u["nets"][0], []).append(u["nets"][1])
    assert sorted(CAP_ROWS.count(k) * 8 for k in pair) == sorted(len(v) for v in pair.values())
    minus = {k: v[0] for k, v in pair.items()}
    a, px, py, dw, gl, gr = 12.86, 13.46, 14.66, DUMMY, 3.6, 2.4   # py: a + 1.8
    order = ["xa", "bp", "bn", "xb"]                   # p and n mirrored
    xd0 = 0.6                                          # foot dummies' MIM, its Metal5 from 0
    xa0 = xd0 + dw + gl                                # first active column's MIM
    xd1 = xa0 + 7 * px + a + gr                        # head dummies' MIM
    # the buses 0.5 um apart under the dummies' Metal5 (xd - 0.6 .. xd + dw + 0.6), centred on it
    lbus = {k: xd0 + dw / 2 - 0.75 + 0.5 * i for i, k in enumerate(order)}
    rbus = {minus[k]: xd1 + dw / 2 - 0.75 + 0.5 * i for i, k in enumerate(order)}
    unit = {"w": "12.86u", "l": "12.86u"}
    cols = [xa0 + i * px for i in range(8)]
    ys = [0.6 + dw + 1.8 + r * py for r in range(12)]  # the strips
    yd = (0.6, ys[-1] + a + 1.8)                       # the side dummies, 1.8 um off as the strips

    def mim(x, y, wx, ly):                             # a MIM wx by ly in this frame
        d0.pcell("cmim", {"w": "%.2fu" % ly, "l": "%.2fu" % wx}, y, x)
    for r, y in enumerate(ys):
        for x in cols:
            d.pcell("cmim", unit, x, y)
        for x in (xd0, xd1):
            mim(x, y, dw, a)
        x1, x2 = cols[0], cols[7] + a
        d.box("M5", x1 - 0.6, y - 0.6, x2 + 0.6, y + a + 0.6)
        d.box("TM1", x1 + 0.13, y + 0.13, x2 - 0.13, y + a - 0.13)
        net = CAP_ROWS[r]
        yc = y + a / 2
        xc = x1 - 1.21                                 # plus: island left of the row
        d.box("TM1", xc - 0.82, y + 0.13, x1 + 1.0, y + a - 0.13)
        d.box("M5", xc - 0.31, yc - 0.31, xc + 0.31, yc + 0.31)
        d.box("TV1", xc - 0.21, yc - 0.21, xc + 0.21, yc + 0.21)
        d.via(xc, yc, 4, 5)
        d.box("M4", lbus[net] - 0.1, yc - 0.1, xc, yc + 0.1)
        d.via(lbus[net], yc, 2, 4)
        xm = x2 + 1.2                                  # minus: Metal5 tab right of the row
        d.box("M5", x2, yc - 0.5, xm + 0.3, yc + 0.5)
        d.via(xm, yc, 4, 5)
        d.box("M4", xm, yc - 0.1, rbus[minus[net]] + 0.1, yc + 0.1)
        d.via(rbus[minus[net]], yc, 2, 4)
    # dummy ring: one Metal5 and one TopMetal1 ring over its MIMs, one TopVia1 shorts the two
    # plates, tied to vss at its right
    for y in yd:
        for x in cols:
            mim(x, y, a, dw)
        for x in (xd0, xd1):
            mim(x, y, dw, dw)
        d.box("M5", xd0 - 0.6, y - 0.6, xd1 + dw + 0.6, y + dw + 0.6)
        d.box("TM1", xd0 + 0.13, y + 0.13, xd1 + dw - 0.13, y + dw - 0.13)
    for x in (xd0, xd1):
        d.box("M5", x - 0.6, yd[0] - 0.6, x + dw + 0.6, yd[1] + dw + 0.6)
        d.box("TM1", x + 0.13, yd[0] + 0.13, x + dw - 0.13, yd[1] + dw - 0.13)
    xt, yt = xd0 + dw + gl / 2, yd[0] + dw / 2        # the TopVia1: between two dummies, under the
    # ring's TopMetal1 and over its Metal5
    d.box("TV1", xt - 0.21, yt - 0.21, xt + 0.21, yt + 0.21)
    right, terms = yd[1] + dw + 0.6, []
    head = xd1 + dw + 0.6                              # the ring's Metal5 edge, over the buses
    up = [minus[order[0]], minus[order[1]]] + order + [minus[order[2]], minus[order[3]]]
    buses = [(n, lbus[n] if n in lbus else rbus[n]) for n in up]   # each net's neighbours mirrored
    for j, (n, yb) in enumerate(buses):
        y0 = ys[CAP_ROWS.index(n if n in pair else [k for k in pair if minus[k] == n][0])] + a / 2
        xv = right + 0.6 + 0.5 * j
        d0.box("M2", y0, yb - 0.1, xv + 0.1, yb + 0.1)
        d0.via(xv, yb, 2, 3)
        d0.box("M3", xv - 0.1, yb, xv + 0.1, head)
        terms.append((n, xv, head, 3))
    # the dummy ring to vss: from its Metal5 margin on the right, on Metal3 up to the head
    d0.via(right - 0.3, 0.6 + 4 * px, 3, 5, True)
    d0.box("M3", right - 0.4, 0.6 + 4 * px, right - 0.2, head)
    terms.append(("vss", right - 0.3, head, 3))
    return terms, xv + 0.6, head


class Swap:
    """A drawing seen with x and y exchanged."""
    def __init__(self, d):
        self.d = d

    def box(self, layer, x1, y1, x2, y2):
        self.d.box(layer, y1, x1, y2, x2)

    def pcell(self, kind, params, x, y, rot=0):
        self.d.pcell(kind, params, y, x, rot)

    def via(self, x, y, lo, hi, tall=False):
        Drawing.via(self, x, y, lo, hi, tall)


def ring(d, x1, y1, x2, y2, ptap):
    """Guard ring (0.5 um Activ, Metal1 over it, contacts every 1 um); ptap in pSD, ntap in NWell."""
    for bx in ((x1, y1, x2, y1 + 0.5), (x1, y2 - 0.5, x2, y2), (x1, y1, x1 + 0.5, y2), (x2 - 0.5, y1, x2, y2)):
        d.box("Activ", *bx)
        d.box("M1", *bx)
        nx, ny = max(1, int((bx[2] - bx[0] - 0.34) / 1.0)), max(1, int((bx[3] - bx[1] - 0.34) / 1.0))
        for i in range(nx + 1 if nx > 1 else 1):
            for j in range(ny + 1 if ny > 1 else 1):
                cx = bx[0] + 0.25 + (i * (bx[2] - bx[0] - 0.5) / nx if nx > 1 else 0)
                cy = bx[1] + 0.25 + (j * (bx[3] - bx[1] - 0.5) / ny if ny > 1 else 0)
                cx, cy = round(cx / 0.005) * 0.005, round(cy / 0.005) * 0.005
                d.box("Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
    if ptap:
        d.box("pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y1 + 0.6)
        d.box("pSD", x1 - 0.1, y2 - 0.6, x2 + 0.1, y2 + 0.1)
        d.box("pSD", x1 - 0.1, y1 - 0.1, x1 + 0.6, y2 + 0.1)
        d.box("pSD", x2 - 0.6, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    else:
        d.box("NWell", x1 - 0.5, y1 - 0.5, x2 + 0.5, y2 + 0.5)


# ---------------------------------------------------------------- floor plan
def rows_of(devs):
    """Devices in rows: unit array, other MIMs, then per block NMOS (and resistors), PMOS."""
    units = [v for v in devs if v["model"] == "cap_cmim" and abs(v["w"] - 12.86e-6) < 1e-9
             and v["name"].startswith("xc")]
    rows = [("array", units)] if units else []
    rows.append(("cap", [v for v in devs if v["model"] == "cap_cmim" and v not in units]))
    half = {}
    for a, b in PAIRS:                                # A B B A halves
        if any(v["name"] == a for v in devs):
            da, db = [dict(v, w=v["w"] / 2, ng=v["ng"] // 2) for n in (a, b) for v in devs if v["name"] == n]
            half[a], half[b] = [da, db, db, da], []
    block = lambda v: 1 if v["name"].startswith("xota.") else 2 if v["name"].startswith("xbuf.") else 0
    width = lambda v: (v["l"] if v["model"] == "rppd" else v["ng"] * (v["l"] + 0.38e-6)) * 1e6 + 2.2
    split = {}
    for kind in ("n", "p"):                           # int1's switches and logic, OTA1, cbuf in order,
        sel = [x for b in (0, 1, 2) for v in devs if block(v) == b and (   # cut into rows of even width
               v["model"] == "sg13_lv_%smos" % kind or (kind == "n" and v["model"] == "rppd"))
               for x in half.get(v["name"], [v])]
        total = sum(width(v) for v in sel)
        k = math.ceil(total / WMAX)
        split[kind], row, wsum = [], [], 0.0
        for v in sel:
            if row and wsum + width(v) / 2 > total / k * (len(split[kind]) + 1):
                split[kind].append(row)
                row = []
            row.append(v)
            wsum += width(v)
        split[kind].append(row)
    # cbuf's chopper logic in one channel: its NMOS join the NMOS row that faces its PMOS, so its
    # inner nets need no spine (cut at even widths, its NMOS fell in two rows and its flip-flop's
    # and delay line's nets stood as spines beside each other, 45-56 fF apart, in two channels:
    # with them a1 came out 0.463 instead of 0.500)
    chop = lambda v: v["name"].startswith("xbuf.xcore.xck.")
    j = max(range(len(split["p"])), key=lambda i: sum(map(chop, split["p"][i])))
    if j < len(split["n"]):
        moved = [v for row in split["n"] for v in row if chop(v)]
        split["n"] = [[v for v in row if not chop(v)] for row in split["n"]]
        split["n"][j] = moved + split["n"][j]
    # and the switches that e0, e0_b, e1, e1_b drive (cbuf's xci*, xco*) join that channel too, so
    # the enables need no spine either (as spines they loaded the chopper's small buffers with ~50 fF
    # each and coupled 12-38 fF across phases: the chopper's two switch sets overlapped, a1 0.480 to
    # 0.491); as wide a run of cbuf's amplifier leaves the row's end for the next PMOS row
    sw = lambda v: re.match(r"xbuf\.xcore\.xc[io]\d\.", v["name"]) is not None
    if j + 1 < len(split["p"]):
        later = [v for row in split["p"][j + 1:] for v in row if sw(v)]
        out = []
        while later and split["p"][j] and sum(map(width, out)) < sum(map(width, later)) and \
                split["p"][j][-1]["name"].startswith("xbuf.xcore.xamp."):
            out.insert(0, split["p"][j].pop())
        split["p"][j] += later
        split["p"][j + 1] = out + [v for v in split["p"][j + 1] if not sw(v)]
    # cbuf's output resistors end the NMOS row before the chopper's when it has room: the chopper
    # makes its own row the widest, and that row sets the cell's width
    res = [v for v in split["n"][j] if v["model"] == "rppd"] if 0 < j < len(split["n"]) else []
    if res and sum(map(width, split["n"][j - 1] + res)) <= WMAX:
        split["n"][j] = [v for v in split["n"][j] if v not in res]
        split["n"][j - 1] += res
    for i in range(max(len(split["n"]), len(split["p"]))):  # NMOS and PMOS rows of the same blocks
        rows += [(k, split[k][i]) for k in ("n", "p") if i < len(split[k])]  # face one channel
    return [r for r in rows if r[1]]


def draw_row(kind, row):
    """One row in its own frame (devices from y = 0 up, terminals on top), recorded for placing."""
    r = Rec()
    if kind == "array":
        terms, x, h = cap_array(r, row)
        return r, terms, x, 0.0, h
    terms, x, h = [], 2.0, 0.0
    for v in row:
        f = {"cap_cmim": cap, "rppd": res}.get(v["model"], mos)
        t, x2, hv = f(r, v, x + (0.62 if f is mos else 0))
        terms += t
        x, h = x2 + (0.6 if f is cap else 1.2), max(h, hv)   # MIMs' Metal5 0.6 apart (M5.f)
    if kind == "cap":
        return r, terms, x, 0.0, h
    ring(r, 0.3, -1.3, x + 0.3, h + 1.0, kind == "n")   # guard ring, tied at its top right corner
    terms.append(("vss" if kind == "n" else "vdd", x + 0.05, h + 0.75, 1))
    return r, terms, x, -1.8, h + 1.0                # the ring's edge faces the channel


def draw(cell, ntracks=None):
    """Rows in pairs facing one channel: the lower row's terminals rise to it on Metal2, the upper
    row (mirrored) comes down to it on Metal4. ntracks (tracks of each channel, from a first pass)
    sets the channels' heights. Spines stand left and right of the rows, each net on the side of
    most of its terminals, so its tracks run only that far; nets whose channels do not overlap
    share a spine's x."""
    subs = read_subckts()
    devs = flatten(subs, cell)
    d = Drawing(cell)
    ports = subs[cell][0]
    plan = rows_of(devs)
    rows, y, chans, place = [draw_row(k, r) for k, r in plan], 0.0, [], []
    for i in range(0, len(rows), 2):
        rec, terms, x, lo, hi = rows[i]
        off = y - lo
        place.append((rec, off, False))
        terms = [(n, tx, off + ty, f, 2, i) for n, tx, ty, f in terms]
        base = off + hi + 0.3                          # the channel's first track is one pitch above
        top = base + TRACK * (1 + (ntracks[len(chans)] if ntracks else 0))
        y = top
        if i + 1 < len(rows):
            rec, t2, x2, lo, hi = rows[i + 1]
            off = top + 0.3 + hi
            place.append((rec, off, True))
            terms += [(n, tx, off - ty, f, 4, i + 1) for n, tx, ty, f in t2]
            y = off - lo
        chans.append((terms, base))
        y += GAP
    # nets that need a spine: in more than one channel, or a port
    where, xsum = {}, {}
    for i, (terms, _) in enumerate(chans):
        for t in terms:
            where.setdefault(t[0], set()).add(i)
            xsum.setdefault(t[0], []).append(t[1])
    glob = [n for n in where if len(where[n]) > 1 or n in ports]
    wrow = max(r[2] for r, (k, _) in zip(rows, plan) if k != "array")
    mean = lambda ns: sum(x for n in ns for x in xsum[n]) / sum(len(xsum[n]) for n in ns)
    side = {n: mean([n]) < wrow / 2 for n in glob}   # True: left
    for pn in SIDES:                                   # a differential pair's nets on one side
        if all(n in side for n in pn):
            side |= dict.fromkeys(pn, mean(pn) < wrow / 2)

    def pack(nets):                                    # interval partitioning over channel spans
        last, col = [], {}
        for n in sorted(nets, key=lambda n: (min(where[n]), max(where[n]), n)):
            k = next((k for k, e in enumerate(last) if e < min(where[n])), len(last))
            last[k:k + 1] = [max(where[n])]
            col[n] = k
        return col, len(last)
    side |= {"vss": True, "vdd": False}               # one supply spine a side: the shield
    for left, ns in SPINE_ORDER.items():
        side |= {n: left for n in ns if n in side}

    def columns(left):                                 # analog spines next to the rows, then the
        nets = [n for n in glob if side[n] == left]    # supply's, then clock and logic outside it
        first = [n for n in SPINE_ORDER[left] if n in nets]
        col, k = {n: j for j, n in enumerate(first)}, len(first)
        for n in [n for n in QUIET if n in nets]:      # an empty column either side
            col[n] = k + 1
            k += 2
        k += 1 if any(n in QUIET for n in nets) else 0
        first += [n for n in QUIET if n in nets]
        for group in ("a", "s", "c"):
            c, m = pack([n for n in nets if kind(n) == group and n not in first + SPREAD])
            col |= {n: k + j for n, j in c.items()}
            k += m
        for n in [n for n in SPREAD if n in nets]:     # outermost, an empty column between
            col[n] = k + 1
            k += 2
        return col, k
    colL, nl = columns(True)
    colR, nr = columns(False)
    dx = 1.0 + nl * SPINE                              # rows move right of the left spines
    spine = {n: dx - 0.8 - k * SPINE for n, k in colL.items()}
    spine |= {n: dx + wrow + 0.8 + k * SPINE for n, k in colR.items()}   # 0.8 um off, as on the left
    shift = [0.0 if k == "array" else dx for k, _ in plan]
    for j, (rec, off, flip) in enumerate(place):
        rec.replay(d, off, flip, shift[j])
    span, counts = {}, []
    for terms, base in chans:
        terms = [(n, tx + shift[j], ty, f, m) for n, tx, ty, f, m, j in terms]
        tracks, nt = assign_tracks(terms, spine)
        counts.append(nt)
        for n, ty in tracks.items():
            xs = [t[1] for t in terms if t[0] == n] + ([spine[n]] if n in spine else [])
            a, b = min(xs) - 0.145, max(xs) + 0.145
            a, b = min(a, (a + b) / 2 - 0.4), max(b, (a + b) / 2 + 0.4)   # Metal3 area >= 0.144 um2
            d.box("M3", a, base + ty - 0.1, b, base + ty + 0.1)
            if n in spine:
                track_via(d, spine[n], base + ty, 4)
                span.setdefault(n, []).append(base + ty)
        for n, tx, ty, foot, m in terms:              # the riser: Metal2 up, or Metal4 down
            d.box("M%d" % m, tx - 0.1, ty, tx + 0.1, base + tracks[n])
            track_via(d, tx, base + tracks[n], m)
            d.via(tx, ty, foot, m)
    for n, ys in span.items():
        d.box("M4", spine[n] - 0.1, min(ys) - 0.4, spine[n] + 0.1, max(ys) + 0.4)   # area >= 0.144 um2
    # label the ports on their spines
    for n in ports:
        yl = max(span[n])
        d.box("M4pin", spine[n] - 0.1, yl - 0.145, spine[n] + 0.1, yl + 0.145)
        d.top.shapes(d.li["M4txt"]).insert(pya.DText(n, spine[n], yl))
    return d, devs, counts


def track_via(d, x, y, m):
    """Via from a Metal3 track (along x) to a Metal m line (2 or 4, along y) at (x, y): each pad
    0.05 um past the via along its own line and 0.005 um across it (Mn.c, Mn.c1), so both are
    0.2 um lines and tracks and spines stand 0.41 um apart (Mn.a 0.2 + Mn.b 0.21)."""
    d.box("M3", x - 0.145, y - 0.1, x + 0.145, y + 0.1)
    d.box("M%d" % m, x - 0.1, y - 0.145, x + 0.1, y + 0.145)
    d.box("V%d" % min(m, 3), x - 0.095, y - 0.095, x + 0.095, y + 0.095)


class Rec:
    """Records a row's boxes and PCells in the row's frame; replay() puts them at height dy, mirrored
    about the row's base line when flip is set."""
    def __init__(self):
        self.calls = []

    def box(self, *a):
        self.calls.append(("box", a))

    def pcell(self, kind, params, x, y, rot=0):
        self.calls.append(("pcell", (kind, params, x, y, rot)))

    def via(self, x, y, lo, hi, tall=False):
        Drawing.via(self, x, y, lo, hi, tall)

    def replay(self, d, dy, flip, dx=0.0):
        s = -1 if flip else 1
        for what, a in self.calls:
            if what == "box":
                d.box(a[0], dx + a[1], dy + s * a[2], dx + a[3], dy + s * a[4])
            else:
                kind, params, x, y, rot = a
                c = d.ly.create_cell(kind, "SG13_dev", {k: str(v) for k, v in params.items()})
                t = pya.DCplxTrans(1, 0, flip, dx, dy) * pya.DCplxTrans(1, rot, False, x, y)
                d.top.insert(pya.DCellInstArray(c.cell_index(), t))


def assign_tracks(terms, spine):
    """Left-edge packing: each net one Metal3 track in the channel; nets that do not overlap in x
    (with 1 um between) share a track. An OTA input and an output (a wire across Ci1), or a
    capacitor's two plates, never run on neighbouring tracks. Returns {net: y above the channel
    base}, track count."""
    iv = {}
    for n, x, *_ in terms:
        a, b = iv.get(n, (x, x))
        iv[n] = (min(a, x), max(b, x))
    if spine:
        iv = {n: (min(a, spine[n]), max(b, spine[n])) if n in spine else (a, b) for n, (a, b) in iv.items()}
    tracks, out = [], {}                              # each track: its nets' intervals

    def fits(k, n, a, b):
        if k >= len(tracks):
            return all(not apart(n, m) or b2 + 1.0 < a or b + 1.0 < a2 for m, a2, b2 in
                       (tracks[k - 1] if 0 < k <= len(tracks) else []))
        near = [t for j in (k - 1, k + 1) if 0 <= j < len(tracks) for t in tracks[j]]
        return (all(b2 + 1.0 < a for _, _, b2 in tracks[k])
                and all(not apart(n, m) or b2 + 1.0 < a or b + 1.0 < a2 for m, a2, b2 in near))

    for n, (a, b) in sorted(iv.items(), key=lambda kv: kv[1]):
        k = next(k for k in range(len(tracks) + 2) if fits(k, n, a, b))
        while len(tracks) <= k:
            tracks.append([])
        tracks[k].append((n, a, b))
        out[n] = (k + 1) * TRACK
    return out, len(tracks)


def main():
    cell = sys.argv[1] if len(sys.argv) > 1 else "int1"
    gds = sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "build", cell + ".gds")
    # a first pass counts each channel's tracks, the second draws the channels at that height
    counts = draw(cell)[2]
    d, devs, again = draw(cell, counts)
    assert again == counts
    os.makedirs(os.path.dirname(gds), exist_ok=True)
    d.ly.write(gds)
    bb = d.top.dbbox()
    print("%s: %d devices, %.1f x %.1f um = %.0f um2 -> %s" % (cell, len(devs), bb.width(), bb.height(),
                                                              bb.width() * bb.height(), gds))
    if cell == "int1":
        png = os.path.join(ROOT, "docs", "img", "int1_layout.png")
        lv = pya.LayoutView()
        lv.load_layout(gds)
        lv.load_layer_props(os.path.join(KL, "tech", "sg13g2.lyp"))
        lv.max_hier()
        lv.zoom_fit()
        lv.save_image(png, 480, int(480 * bb.height() / bb.width()))


if __name__ == "__main__":
    main()

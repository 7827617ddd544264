"""layout/int1.py against its schematic, read without KLayout: the labelled ports are the .subckt's
ports in order, and the Cs1/Ci1 strip order is common-centroid for all four capacitors."""
import ast
import os

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))


def script_value(name):
    tree = ast.parse(open(os.path.join(ROOT, "layout", "int1.py")).read())
    for node in tree.body:
        if isinstance(node, ast.Assign) and any(getattr(t, "id", None) == name for t in node.targets):
            return eval(compile(ast.Expression(node.value), "int1.py", "eval"), {})
    raise KeyError(name)


def subckt_ports(path, cell):
    text = open(os.path.join(ROOT, path)).read().replace("\n+", " ")
    for line in text.splitlines():
        t = line.split()
        if len(t) > 1 and t[0].lower() == ".subckt" and t[1] == cell:
            return [x for x in t[2:] if "=" not in x]
    raise KeyError(cell)


def test_ports_equal_the_subckt():
    assert script_value("PORTS") == subckt_ports("spice/int1.spice", "int1")


def test_cap_strips_share_one_centroid():
    rows = script_value("CAP_ROWS")
    assert sorted(rows.count(k) for k in set(rows)) == [2, 2, 4, 4]   # 16, 16, 32, 32 units of 8
    middle = (len(rows) - 1) / 2
    for k in set(rows):
        idx = [i for i, n in enumerate(rows) if n == k]
        assert sum(idx) / len(idx) == middle, k
        assert sorted(len(rows) - 1 - i for i in idx) == idx, k         # mirror-symmetric too


def test_fault_patch_applies():
    """The planted layout slip (signoff/int1.toml's [[fault]]) still applies to layout/int1.py."""
    import subprocess
    r = subprocess.run(["patch", "--dry-run", "-p1", "-i", "tests/faults/int1_cs1_strip_on_ci1.patch"],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr


SWAP = {"xa": "xb", "bp": "bn", "v1p": "v1n", "tp": "tn", "xota.xcmfb.sp": "xota.xcmfb.sn",
        "xota.xcmfb.smp": "xota.xcmfb.smn"}
SWAP |= {v: k for k, v in SWAP.items()}


def test_cap_strips_have_alike_neighbours():
    """Swapping p and n nets maps the strips' neighbour pairs onto themselves: the plates of the p
    and n capacitors couple to alike nets (the dummy ring beside the edge strips aside)."""
    rows = script_value("CAP_ROWS")
    pairs = sorted(tuple(sorted(p)) for p in zip(rows, rows[1:]) if p[0] != p[1])
    swapped = sorted(tuple(sorted(SWAP[n] for n in p)) for p in zip(rows, rows[1:]) if p[0] != p[1])
    assert pairs == swapped


def test_spine_order_mirrors_p_and_n():
    for seq in script_value("SPINE_ORDER").values():
        assert [SWAP.get(n, n) for n in reversed(seq)] == seq, seq

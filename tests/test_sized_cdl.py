"""The sized CDL describes the devices as drawn: per net, the diffusion area
and perimeter of its drains and sources are those of Magic's extraction of
the same layout; a copy with one terminal off by just past the tolerance
fails the comparison, either way; the two opposite fingers of INV x2's Cx
give Y and Y_N the same diffusion."""
import re

import pytest

from zadiab import library
from zadiab.char import pex

#: INV x2 (multi-finger devices, Cx on two opposite fingers), AND2 and
#: XOR2 x1 (CSSAL), a 2N-2N2P cell (a dummy with its gate on VSS) and SyAL's
#: INV (PMOS diffusions shared by fingers of different widths).
CELLS = ["zadiab_cssal_invbuf_x2", "zadiab_cssal_and2_x1",
         "zadiab_cssal_xor2_x1", "zadiab_2n2n2p_and2_x1",
         "zadiab_syal_invbuf_x1"]
#: Agreement asked of every net's total area and total perimeter
#: (relative).  Both sides are exact to the drawing grid: Magic writes
#: its areas and perimeters unrounded, so they agree to the last digit.
TOL = 1e-3
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def _value(text: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text)
    assert m, text
    return float(m.group(1)) * SI[m.group(2)]


def devices(text: str) -> list:
    """(name, model, d, g, s, params) of every MOS line of a netlist: the
    sized CDL's M lines or the extraction's X lines (continuations
    joined)."""
    text = re.sub(r"\n\+", " ", text)
    out = []
    for line in text.splitlines():
        tok = line.split()
        if not tok or tok[0][0] not in "MmXx" or len(tok) < 6 or \
                not tok[5].startswith("sg13_hv_"):
            continue
        kw = dict(t.lower().split("=", 1) for t in tok[6:] if "=" in t)
        out.append((tok[0], tok[5], tok[1], tok[2], tok[3],
                    {k: _value(v) for k, v in kw.items()}))
    return out


def net_map(sch: list, lay: list) -> dict:
    """Layout net -> schematic net.  Nets of the same name (the ports) are
    the same; the others are told apart by what touches them (model, gate
    and far side of every device with a drain or source on them), refined
    until nothing changes."""
    def nets(devs):
        return {n for _, _, d, g, s, _ in devs for n in (d, g, s)}
    known = {n: n for n in nets(lay) & nets(sch)}

    def sig(net, devs, name):
        t = []
        for _, model, d, g, s, _ in devs:
            for a, b in ((d, s), (s, d)):
                if a == net:
                    t.append((model, name(g), name(b)))
            if g == net:
                t.append((model, "gate", *sorted((name(d), name(s)))))
        return tuple(sorted(t))
    while True:
        back = set(known.values())
        lay_name = lambda n: known.get(n, "?")                 # noqa: E731
        sch_name = lambda n: n if n in back else "?"           # noqa: E731
        ls = {n: sig(n, lay, lay_name) for n in nets(lay) - set(known)}
        ss = {n: sig(n, sch, sch_name) for n in nets(sch) - back}
        new = {}
        for n, s in ls.items():
            hits_l = [m for m, t in ls.items() if t == s]
            hits_s = [m for m, t in ss.items() if t == s]
            if len(hits_l) == 1 and len(hits_s) == 1:
                new[n] = hits_s[0]
        if not new:
            break
        known.update(new)
    left = (nets(lay) - set(known)) | (nets(sch) - set(known.values()))
    assert not left, f"nets not matched between CDL and extraction: {left}"
    return known


def totals(devs: list, rename=lambda n: n) -> dict:
    """(model, net) -> [area um2, perimeter um] over every drain and
    source on the net."""
    out = {}
    for _, model, d, g, s, p in devs:
        for net, a, pr in ((d, "ad", "pd"), (s, "as", "ps")):
            t = out.setdefault((model, rename(net)), [0.0, 0.0])
            t[0] += p[a] * 1e12
            t[1] += p[pr] * 1e6
    return out


def mismatches(sized: str, extracted: str) -> list:
    """The nets whose diffusion area or perimeter in the sized CDL is more
    than TOL from the extraction's."""
    sch, lay = devices(sized), devices(extracted)
    m = net_map(sch, lay)
    want, got = totals(lay, m.get), totals(sch)
    bad = []
    for key in sorted(set(want) | set(got)):
        for i, what in enumerate(("area", "perimeter")):
            w = want.get(key, [0.0, 0.0])[i]
            g = got.get(key, [0.0, 0.0])[i]
            if abs(g - w) > TOL * abs(w) + 1e-9:
                bad.append((key, what, g, w))
    return bad


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """The cells built, and each one's sized CDL and Magic extraction."""
    out = tmp_path_factory.mktemp("sized")
    library.build(CELLS, out=out, quiet=True)
    ext = pex.extract(out / "gds" / f"{library.LIB_TOP}.gds", CELLS,
                      out / "pex")
    return {c: ((out / "cdl" / f"{c}.cdl").read_text(),
                ext[c].read_text()) for c in CELLS}


@pytest.mark.parametrize("cell", CELLS)
def test_areas_and_perimeters_are_those_extracted(drawn, cell):
    sized, extracted = drawn[cell]
    assert len(devices(sized)) == len(devices(extracted))
    assert mismatches(sized, extracted) == []


def _scaled(sized: str, name: str, key: str, f: float) -> str:
    """The sized CDL with one device's key= value scaled by f."""
    lines = sized.splitlines()
    i = next(k for k, ln in enumerate(lines) if ln.split()[:1] == [name])
    tok = lines[i].split()
    j = next(k for k, t in enumerate(tok) if t.lower().startswith(key + "="))
    unit = "p" if key in ("as", "ad") else "u"
    v = _value(tok[j].split("=", 1)[1]) / SI[unit]
    tok[j] = f"{key}={v * f:.9f}{unit}"
    lines[i] = " ".join(tok)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("key", ["ad", "pd"])
@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("by, fails", [(1.5, True), (0.5, False)])
def test_a_terminal_off_past_the_tolerance_fails(drawn, key, side, by,
                                                 fails):
    """Y's largest NMOS drain in INV x2 scaled so that Y's total moves by
    1.5 x TOL (must fail) or 0.5 x TOL (must pass), up and down."""
    sized, extracted = drawn["zadiab_cssal_invbuf_x2"]
    sch = devices(sized)
    i = 0 if key == "ad" else 1
    tot = totals(sch)[("sg13_hv_nmos", "Y")][i]
    name, *_, p = max((d for d in sch if d[1] == "sg13_hv_nmos" and
                       d[2] == "Y"), key=lambda d: d[5][key])
    term = p[key] * (1e12 if key == "ad" else 1e6)
    f = 1 + side * by * TOL * tot / term
    bad = mismatches(_scaled(sized, name, key, f), extracted)
    assert bool(bad) is fails, bad
    if fails:
        assert [b[:2] for b in bad] == [(("sg13_hv_nmos", "Y"),
                                         "area" if key == "ad" else
                                         "perimeter")]


def test_cx_fingers_give_y_and_y_n_the_same_diffusion(drawn):
    """INV x2's Cx is drawn as two opposite fingers (one with its drain on
    Y, one on Y_N): each one its own line, and Y and Y_N get equal area and
    perimeter from them."""
    sized, _ = drawn["zadiab_cssal_invbuf_x2"]
    cx = [d for d in devices(sized) if d[0].startswith("MCX")]
    assert len(cx) == 2 and all(d[5]["ng"] == 1 for d in cx)
    side = {"Y": [0.0, 0.0], "Y_N": [0.0, 0.0]}
    for _, _, d, _, s, p in cx:
        for net, a, pr in ((d, "ad", "pd"), (s, "as", "ps")):
            side[net][0] += p[a]
            side[net][1] += p[pr]
    assert side["Y"] == pytest.approx(side["Y_N"], rel=1e-12)
    # the drains alone differ: the fingers are opposite
    (d1, d2) = (d[5]["ad"] for d in cx)
    assert d1 != d2

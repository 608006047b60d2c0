"""Antenna areas of a cell's nets, read from its layout.

For each net of a cell, what a router's antenna checker weighs against the
metal it adds to the net: the gate area (GatPoly over Activ) of every
transistor whose gate the net reaches through Cont and the cell's metal,
and the source/drain diffusion (Activ outside GatPoly: n+ outside NWell,
p+ inside it; the ptap and ntap ties are not a junction to a signal) that
it reaches through Cont.  The LEF gives them as ANTENNAGATEAREA and
ANTENNADIFFAREA on its pins (zadiab.lef).

Every gate counts alike, thick oxide (ThickGateOx, all of ours) included:
the kit's antenna rules (its tech LEF, one model, OXIDE1; its antenna DRC
deck, gate = GatPoly and Activ) make no difference between oxides.

``from_cdl`` gives the same figures from a sized CDL (W x L x m of every
finger whose gate is on the net; the as/ad of its source/drain there), the
independent cross-check of the layout's."""
from __future__ import annotations

import re
from pathlib import Path

#: conducting layers in the order the kit stacks them, and what joins them
STACK = ("GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")
#: label layers and the metal they name
TEXTS = {"Metal1.text": "Metal1", "Metal2.text": "Metal2",
         "Metal3.text": "Metal3"}


def extract(layout, cell: str):
    """The nets of ``cell`` in a klayout.db.Layout (which gains the layers
    it lacks): (LayoutToNetlist, its circuit, {layer: Region}) with the
    derived layers 'gate' and 'sd' among the layers."""
    import klayout.db as kdb
    from .synth.layout import layer_map
    lm = layer_map()
    top = layout.cell(cell)
    if top is None:
        raise ValueError(f"no cell {cell} in the layout")
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))

    def layer(name):
        return l2n.make_layer(layout.layer(*lm[name]), name)
    reg = {n: layer(n) for n in STACK}
    activ, nwell, psd = layer("Activ"), layer("NWell"), layer("pSD")
    gate = reg["GatPoly"] & activ
    sd = activ - reg["GatPoly"]
    # n+ source/drain outside NWell and p+ inside it; the other two
    # combinations are the ptap and ntap ties
    sd = (sd - nwell - psd) + (sd & nwell & psd)
    # the ties conduct (a gate tied off through a ring reaches its supply
    # that way), but they are no junction: no diffusion area of theirs
    tie = activ - reg["GatPoly"] - sd
    l2n.register(gate, "gate")
    l2n.register(sd, "sd")
    l2n.register(tie, "tie")
    for n in STACK:
        l2n.connect(reg[n])
    for lo, hi in zip(STACK, STACK[1:]):
        l2n.connect(reg[lo], reg[hi])
    # gate and diffusion only by what they touch of the stack: the gate by
    # its own poly, the diffusion by its contacts (never the one by the
    # other across a gate edge)
    l2n.connect(gate)
    l2n.connect(gate, reg["GatPoly"])
    l2n.connect(sd)
    l2n.connect(sd, reg["Cont"])
    l2n.connect(tie)
    l2n.connect(tie, reg["Cont"])
    for t, metal in TEXTS.items():
        tl = l2n.make_text_layer(layout.layer(*lm[t]), t)
        l2n.connect(reg[metal], tl)
    l2n.extract_netlist()
    circ = l2n.netlist().circuit_by_name(cell)
    return l2n, circ, dict(reg, gate=gate, sd=sd)


def areas(layout, cell: str) -> dict:
    """net -> (gate area, diffusion area) in um2, exact to the database
    unit, for every labelled net of ``cell`` in a klayout.db.Layout (the
    layout gains the layers it lacks)."""
    l2n, circ, reg = extract(layout, cell)
    gate, sd = reg["gate"], reg["sd"]
    a2 = layout.dbu ** 2
    out = {}
    for net in circ.each_net():
        name = net.name
        if not name:
            continue
        g = l2n.shapes_of_net(net, gate, True).merged().area()
        d = l2n.shapes_of_net(net, sd, True).merged().area()
        if name in out:
            raise ValueError(f"{cell}: two nets labelled {name}")
        out[name] = (round(g * a2, 6), round(d * a2, 6))
    return out


def from_gds(gds, cell: str) -> dict:
    """areas() of a cell in a GDS file."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    return areas(ly, cell)


def from_geometry(geo) -> dict:
    """areas() of a drawn cell (zadiab.synth), laid out as write_gds
    writes it."""
    import klayout.db as kdb
    from .synth.layout import to_klayout
    ly = kdb.Layout()
    ly.dbu = 0.001
    to_klayout(geo, ly)
    return areas(ly, geo.name)


_VAL = re.compile(r"^([\d.eE+-]+)([a-zA-Z]?)$")
_SCALE = {"": 1.0, "u": 1e-6, "p": 1e-12, "n": 1e-9, "f": 1e-15}


def _si(path, n: int, key: str, text: str) -> float:
    m = _VAL.match(text)
    if not m or m.group(2).lower() not in _SCALE:
        raise ValueError(f"{path}:{n}: {key}={text} is not a number")
    return float(m.group(1)) * _SCALE[m.group(2).lower()]


def from_cdl(path) -> dict:
    """net -> (gate area, diffusion area) in um2 from a sized CDL (one line
    per finger: d g s b model w= l= [m=] as= ad=): W x L x m of every
    finger whose gate is on the net, the as of those whose source and the
    ad of those whose drain is.  Nets the cell never gates nor diffuses
    are absent."""
    path = Path(path)
    out = {}
    for n, line in enumerate(path.read_text().splitlines(), 1):
        tok = line.split()
        if not tok or tok[0][0] not in "Mm":
            continue
        if len(tok) < 6:
            raise ValueError(f"{path}:{n}: a device line with too few "
                             "fields")
        d, g, s = tok[1:4]
        kv = dict(t.split("=", 1) for t in tok[6:] if "=" in t)
        for k in ("w", "l", "as", "ad"):
            if k not in kv:
                raise ValueError(f"{path}:{n}: {tok[0]} has no {k}=")
        v = {k: _si(path, n, k, kv[k]) for k in kv
             if k in ("w", "l", "m", "as", "ad")}
        m = v.get("m", 1.0)
        gate = v["w"] * v["l"] * m * 1e12
        out.setdefault(g, [0.0, 0.0])[0] += gate
        out.setdefault(s, [0.0, 0.0])[1] += v["as"] * m * 1e12
        out.setdefault(d, [0.0, 0.0])[1] += v["ad"] * m * 1e12
    return {k: (round(a, 6), round(b, 6)) for k, (a, b) in out.items()}


def tolerance() -> float:
    """Two areas agree to the drawing grid when they differ by less than
    half a grid square (um2): every drawn area is a whole number of them."""
    from .rules import rules
    return rules().grid ** 2 / 2


def against_cdl(layout_areas: dict, cdl_areas: dict, pins) -> list:
    """Where the layout's areas of the pins' nets differ from the sized
    CDL's by a grid square or more: [(pin, 'gate' | 'diffusion', layout,
    cdl)]."""
    tol = tolerance()
    out = []
    for p in pins:
        lay = layout_areas.get(p, (0.0, 0.0))
        sch = cdl_areas.get(p, (0.0, 0.0))
        for k, what in enumerate(("gate", "diffusion")):
            if abs(lay[k] - sch[k]) >= tol:
                out.append((p, what, lay[k], sch[k]))
    return out

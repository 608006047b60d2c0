"""Design rules, read once from the PDKMaster description of IHP SG13G2.

Every rule value the project uses lives here, under the name of the kit's
design-rule manual (DRM) rule.  Values come from ``c4m-pdk-ihpsg13g2``'s
``tech`` object; the few rules PDKMaster does not model are named once, in
``KIT_ONLY`` below, with their DRM name.  ``tests/test_rules.py`` compares
every entry with the kit's own DRC deck values
(``sg13g2_tech_default.json``), so a drift in either source fails.

Units are micrometres (um) and um^2 for areas.
"""
from __future__ import annotations

from dataclasses import dataclass
from functools import lru_cache


@lru_cache(maxsize=None)
def kit_module():
    """c4m-pdk-ihpsg13g2's technology module (``tech``, ``gds_layers``,
    ``textgds_layers``), loaded on its own.  Importing the package also
    generates its IO and standard-cell layouts at import time - 80 cells,
    seconds of CPU, each under a 1 s asyncio wait that fails ("Timeout
    reached") on a loaded machine - none of which the rules need.  The
    module imports only pdkmaster, so it is loaded from its file without
    running the package's ``__init__``."""
    import importlib.util
    from pathlib import Path
    spec = importlib.util.find_spec("c4m.pdk.ihpsg13g2")
    if spec is None or not spec.submodule_search_locations:
        raise ImportError("c4m-pdk-ihpsg13g2 is not installed (make venv)")
    path = Path(list(spec.submodule_search_locations)[0]) / "pdkmaster.py"
    s = importlib.util.spec_from_file_location("zadiab_kit_pdkmaster", path)
    m = importlib.util.module_from_spec(s)
    s.loader.exec_module(m)
    return m


def _tech():
    return kit_module().tech


def _enc(e, i=0):
    """First (or i-th) value of a PDKMaster Enclosure (tuple of widths)."""
    if isinstance(e, tuple):
        e = e[0]
    return float(e.spec[i] if isinstance(e.spec, tuple) else e.spec)


def _spacing(tech, a, b):
    """The Spacing() primitive between layer names a and b."""
    for p in tech.primitives:
        if type(p).__name__ != "Spacing":
            continue
        n1 = {q.name for q in p.primitives1}
        n2 = {q.name for q in p.primitives2}
        if (a in n1 and b in n2) or (a in n2 and b in n1):
            return float(p.min_space)
    raise KeyError(f"no Spacing({a},{b}) in the PDKMaster tech")


# Rules PDKMaster does not carry (measured on c4m-pdk-ihpsg13g2 0.1.3).  Each
# is named once, with the DRM rule it stands for.
KIT_ONLY = {
    # NWell enclosure of an N+ tap (ntap) inside ThickGateOx.
    "NW.e1": 0.62,
    # NWell space to a substrate tie (ptap) in P+Activ inside ThickGateOx.
    "NW.f1": 0.62,
    # Minimum GatPoly width (channel length) of a 3.3 V PFET; PDKMaster has
    # one min_l (0.45) for both hv devices.
    "Gat.a4": 0.40,
    # Maximum extension of a well/substrate tie Activ beyond its Cont.
    "LU.d": 6.0,
    # pSD space to N+Activ inside NWell (ntap ring to the PMOS pSD).
    "pSD.d1": 0.03,
}


@dataclass(frozen=True)
class Rules:
    grid: float
    # Activ
    act_w: float        # Act.a
    act_s: float        # Act.b
    act_area: float     # Act.d
    # ThickGateOx
    tgo_act_enc: float  # TGO.a
    tgo_gate_enc: float  # TGO.c
    tgo_w: float        # TGO.f
    # GatPoly
    poly_w: float       # Gat.a
    poly_s: float       # Gat.b
    gate_s_hv: float    # Gat.b1
    poly_endcap: float  # Gat.c
    poly_act_s: float   # Gat.d
    poly_area: float    # Gat.e
    l_min_n: float      # Gat.a3
    l_min_p: float      # Gat.a4
    w_min: float        # PDKMaster hvmosgate min_w (Act.a-derived)
    # pSD
    psd_w: float        # pSD.a
    psd_s: float        # pSD.b
    psd_enc_pact_nw: float  # pSD.c
    psd_enc_pact_pw: float  # pSD.c1
    psd_nact_s: float   # pSD.d
    psd_ntap_s: float   # pSD.d1
    psd_enc_pgate_tgo: float  # pSD.i1
    psd_ngate_s_tgo: float    # pSD.j1
    # NWell
    nw_w: float         # NW.a
    nw_s: float         # NW.b
    nw_enc_pact_tgo: float  # NW.c1
    nw_nact_s_tgo: float    # NW.d1
    nw_enc_ntap_tgo: float  # NW.e1
    nw_ptap_s_tgo: float    # NW.f1
    tie_reach: float    # LU.d (LU.d1 has the same value)
    # Cont
    cont_w: float       # Cnt.a
    cont_s: float       # Cnt.b
    cont_act_enc: float  # Cnt.c
    cont_poly_enc: float  # Cnt.d
    cont_poly_act_s: float  # Cnt.e
    cont_gate_s: float  # Cnt.f
    # Metal1 / Via1 / Metal2
    m1_w: float         # M1.a
    m1_s: float         # M1.b
    m1_cont_end: float  # M1.c1
    m1_area: float      # M1.d
    via1_w: float       # V1.a
    via1_s: float       # V1.b
    m1_via1_enc: float  # V1.c
    m1_via1_end: float  # V1.c1
    m2_w: float         # M2.a
    m2_s: float         # M2.b
    m2_via1_enc: float  # Mn.c (Metal2 enclosure of Via1)
    m2_via1_end: float  # Mn.c1 / Vn.c1
    m2_area: float      # M2.d
    via2_w: float       # V2.a (Vn.a)
    via2_s: float       # V2.b (Vn.b)
    m2_via2_enc: float  # V2.c (Vn.c)
    m2_via2_end: float  # V2.c1 (Vn.c1)
    m3_w: float         # M3.a (Mn.a)
    m3_s: float         # M3.b (Mn.b)
    m3_via2_enc: float  # M3.c (Mn.c)
    m3_via2_end: float  # M3.c1 (Mn.c1)
    m3_area: float      # M3.d (Mn.d)
    # Via3 / Metal4 (the block's straps) and wide Metal2..Metal5
    via3_w: float       # V3.a (Vn.a)
    via3_s: float       # V3.b (Vn.b)
    m3_via3_enc: float  # V3.c (Vn.c), Metal3 below
    m3_via3_end: float  # V3.c1 (Vn.c1)
    m4_w: float         # M4.a (Mn.a)
    m4_s: float         # M4.b (Mn.b)
    m4_via3_enc: float  # V3.c (Vn.c), Metal4 above
    m4_via3_end: float  # V3.c1 (Vn.c1)
    mn_wide_w: float    # Mn.e: a wire at least this wide ...
    mn_wide_prl: float  # ... running parallel longer than this ...
    mn_wide_s: float    # ... keeps this space (Metal2..Metal5)


# The DRM name of each field, for the cross-check against the kit's deck.
DRM_NAME = {
    "grid": "grid",
    "act_w": "Act_a", "act_s": "Act_b", "act_area": "Act_d",
    "tgo_act_enc": "TGO_a", "tgo_gate_enc": "TGO_c", "tgo_w": "TGO_f",
    "poly_w": "Gat_a", "poly_s": "Gat_b", "gate_s_hv": "Gat_b1",
    "poly_endcap": "Gat_c", "poly_act_s": "Gat_d", "poly_area": "Gat_e",
    "l_min_n": "Gat_a3", "l_min_p": "Gat_a4",
    "psd_w": "pSD_a", "psd_s": "pSD_b", "psd_enc_pact_nw": "pSD_c",
    "psd_enc_pact_pw": "pSD_c1", "psd_nact_s": "pSD_d", "psd_ntap_s": "pSD_d1",
    "psd_enc_pgate_tgo": "pSD_i1", "psd_ngate_s_tgo": "pSD_j1",
    "nw_w": "NW_a", "nw_s": "NW_b", "nw_enc_pact_tgo": "NW_c1",
    "nw_nact_s_tgo": "NW_d1", "nw_enc_ntap_tgo": "NW_e1",
    "nw_ptap_s_tgo": "NW_f1",
    "tie_reach": "LU_d",
    "cont_w": "Cnt_a", "cont_s": "Cnt_b", "cont_act_enc": "Cnt_c",
    "cont_poly_enc": "Cnt_d", "cont_poly_act_s": "Cnt_e",
    "cont_gate_s": "Cnt_f",
    "m1_w": "M1_a", "m1_s": "M1_b", "m1_cont_end": "M1_c1",
    "m1_area": "M1_d",
    "via1_w": "V1_a", "via1_s": "V1_b", "m1_via1_enc": "V1_c",
    "m1_via1_end": "V1_c1",
    "m2_w": "Mn_a", "m2_s": "Mn_b", "m2_via1_enc": "Vn_c",
    "m2_via1_end": "Vn_c1", "m2_area": "Mn_d",
    "via2_w": "Vn_a", "via2_s": "Vn_b", "m2_via2_enc": "Vn_c",
    "m2_via2_end": "Vn_c1", "m3_w": "Mn_a", "m3_s": "Mn_b",
    "m3_via2_enc": "Vn_c", "m3_via2_end": "Vn_c1", "m3_area": "Mn_d",
    "via3_w": "Vn_a", "via3_s": "Vn_b", "m3_via3_enc": "Vn_c",
    "m3_via3_end": "Vn_c1", "m4_w": "Mn_a", "m4_s": "Mn_b",
    "m4_via3_enc": "Vn_c", "m4_via3_end": "Vn_c1",
    "mn_wide_w": "Mn_e_w", "mn_wide_prl": "Mn_e_cr", "mn_wide_s": "Mn_e",
    # w_min has no DRM twin in the json (it is PDKMaster's MOSFET min_w).
}


@lru_cache(maxsize=None)
def rules() -> Rules:
    t = _tech()
    P = t.primitives
    act, poly, nw, psd = P["Activ"], P["GatPoly"], P["NWell"], P["pSD"]
    tgo, cont, m1, m2, v1 = (P["ThickGateOx"], P["Cont"], P["Metal1"],
                             P["Metal2"], P["Via1"])
    v2, m3 = P["Via2"], P["Metal3"]
    v3, m4 = P["Via3"], P["Metal4"]
    (wide_w, wide_prl), wide_s = m2.space_table[0]
    gate = P["hvmosgate"]
    nmos, pmos = P["sg13g2_hv_nmos"], P["sg13g2_hv_pmos"]
    return Rules(
        grid=float(t.grid),
        act_w=float(act.min_width), act_s=float(act.min_space),
        act_area=float(act.min_area),
        tgo_act_enc=_enc(act.min_oxide_enclosure),
        tgo_gate_enc=_enc(gate.min_gateoxide_enclosure),
        tgo_w=float(tgo.min_width),
        poly_w=float(poly.min_width), poly_s=float(poly.min_space),
        gate_s_hv=float(gate.min_gate_space),
        poly_endcap=float(gate.min_polyactive_extension),
        poly_act_s=_spacing(t, "Activ", "GatPoly"),
        poly_area=float(poly.min_area),
        l_min_n=float(nmos.computed.min_l),
        l_min_p=KIT_ONLY["Gat.a4"],
        w_min=float(gate.min_w),
        psd_w=float(psd.min_width), psd_s=float(psd.min_space),
        psd_enc_pact_nw=_enc(act.min_implant_enclosure),
        psd_enc_pact_pw=_enc(act.min_implant_enclosure_same_type),
        psd_nact_s=_spacing(t, "Activ", "pSD"),
        psd_ntap_s=KIT_ONLY["pSD.d1"],
        psd_enc_pgate_tgo=_enc(pmos.min_gateimplant_enclosure),
        psd_ngate_s_tgo=_spacing(t, "gate:mosfet:sg13g2_hv_nmos", "pSD"),
        nw_w=float(nw.min_width), nw_s=float(nw.min_space),
        nw_enc_pact_tgo=_enc(act.min_well_enclosure4oxide[tgo]),
        nw_nact_s_tgo=_enc(act.min_substrate_enclosure4oxide[tgo]),
        nw_enc_ntap_tgo=KIT_ONLY["NW.e1"],
        nw_ptap_s_tgo=KIT_ONLY["NW.f1"],
        tie_reach=KIT_ONLY["LU.d"],
        cont_w=float(cont.width), cont_s=float(cont.min_space),
        cont_act_enc=_enc(cont.min_bottom_enclosure[0]),
        cont_poly_enc=_enc(cont.min_bottom_enclosure[1]),
        cont_poly_act_s=_spacing(t, "Cont", "Activ"),
        cont_gate_s=float(gate.min_contactgate_space),
        m1_w=float(m1.min_width), m1_s=float(m1.min_space),
        m1_cont_end=_enc(cont.min_top_enclosure, 1),
        m1_area=float(m1.min_area),
        via1_w=float(v1.width), via1_s=float(v1.min_space),
        m1_via1_enc=_enc(v1.min_bottom_enclosure, 0),
        m1_via1_end=_enc(v1.min_bottom_enclosure, 1),
        m2_w=float(m2.min_width), m2_s=float(m2.min_space),
        m2_via1_enc=_enc(v1.min_top_enclosure, 0),
        m2_via1_end=_enc(v1.min_top_enclosure, 1),
        m2_area=float(m2.min_area),
        via2_w=float(v2.width), via2_s=float(v2.min_space),
        m2_via2_enc=_enc(v2.min_bottom_enclosure, 0),
        m2_via2_end=_enc(v2.min_bottom_enclosure, 1),
        m3_w=float(m3.min_width), m3_s=float(m3.min_space),
        m3_via2_enc=_enc(v2.min_top_enclosure, 0),
        m3_via2_end=_enc(v2.min_top_enclosure, 1),
        m3_area=float(m3.min_area),
        via3_w=float(v3.width), via3_s=float(v3.min_space),
        m3_via3_enc=_enc(v3.min_bottom_enclosure, 0),
        m3_via3_end=_enc(v3.min_bottom_enclosure, 1),
        m4_w=float(m4.min_width), m4_s=float(m4.min_space),
        m4_via3_enc=_enc(v3.min_top_enclosure, 0),
        m4_via3_end=_enc(v3.min_top_enclosure, 1),
        mn_wide_w=float(wide_w), mn_wide_prl=float(wide_prl),
        mn_wide_s=float(wide_s),
    )


def snap_up(v: float, grid: float | None = None) -> float:
    """Round v up to the manufacturing grid (or to ``grid``)."""
    g = grid or rules().grid
    n = -(-round(v / g, 6) // 1)
    return round(n * g, 6)


def area_run(area: float, width: float) -> float:
    """Length of a wire of the given width that holds the minimum area (on
    the grid, with 0.01 um to spare): how far the cell router grows a pad
    along its track, and what the QA deck lets an input have on a quiet
    track."""
    return snap_up(area / width + 0.01)


def compare_with_deck(deck: dict) -> list:
    """Differences between our rule values and the kit DRC deck's
    (``drc_rules`` of sg13g2_tech_default.json): (field, ours, deck's)."""
    from dataclasses import fields
    r = rules()
    out = []
    for f in fields(r):
        name = DRM_NAME.get(f.name)
        if name is None:
            continue
        theirs = deck.get(name)
        ours = getattr(r, f.name)
        if theirs is None or abs(float(theirs) - ours) > 1e-9:
            out.append((f.name, ours, theirs))
    for drm, v in KIT_ONLY.items():
        theirs = deck.get(drm.replace(".", "_"))
        if theirs is None or abs(float(theirs) - v) > 1e-9:
            out.append((drm, v, theirs))
    return out

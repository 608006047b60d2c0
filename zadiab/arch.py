"""The zadiab cell architecture: every fixed dimension of a cell row.

This is the one home of the architecture numbers; docs/architecture.md
explains them and shows a picture.  Values that follow from design rules are
derived here from ``zadiab.rules`` (never typed again); the few free choices
are the constants at the top, each with the reason it has its value.

Coordinates: origin at the lower-left corner of the cell's prBoundary, x to the
right, y up, micrometres.  A cell is symmetric about x = width/2: the true
half on the left, the complement half on the right.

Cross-section of a row (bottom to top)::

    y = H  ---- VNW rail (Metal1) over the contacted top ntap ring segment
               PMOS strip, gate pads below it           } NWell, closed
               bottom ntap ring segment (bare Activ)    } ntap ring
    nw_lo  ---- NWell edge
               free PWell gap (Metal2 routing tracks run over it)
               top ptap ring segment (bare Activ, pSD)  } closed
               NMOS gate pads, NMOS strip               } ptap ring
    y = 0  ---- VSS rail (Metal1) over the contacted bottom ptap ring segment

The left and right ring segments are centred on the cell edges, so neighbours
in a row share them; the rails and the bottom/top ring segments are centred on
the row edges, so rows flipped about their rails share them too.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from functools import lru_cache

from .rules import rules, snap_up

# ---------------------------------------------------------------- choices
#: Name of the placement SITE of zadiab rows (used by LEF and OpenROAD).
SITE_NAME = "zadiab_hv"
#: Width of the SITE and pitch of the Metal2 tracks (horizontal inside our
#: cells) and of the kit's Metal2 routing grid: 0.48 um.
TRACK = 0.48
SITE_W = TRACK
#: Row height in Metal2 tracks.  The smallest height that holds two guard
#: rings, the NWell/PWell gaps of NW.e1/NW.f1 and 1.0 um fingers is about
#: 6.4 um; 17 tracks hold the four clock rails (five tracks) and leave
#: eleven Metal2 routing tracks inside the cell (16 left ten: XOR3 and
#: MAJ3 no longer routed).
ROW_TRACKS = 17
#: Largest finger width drawn (NMOS / PMOS).  Wider devices use fingers.
WN_MAX = 1.0
WP_MAX = 1.0
#: Rails are Metal1 as wide as the ring they sit on.
#: (Ring width and ring-to-gate distance are derived below.)
#: The power-clock rails (row architecture v2).  A row belongs to one
#: power-clock phase, and each of the phase's four clock nets runs as a
#: horizontal Metal2 rail from edge to edge through every cell, so that the
#: cells of a row abut into continuous rails (as VSS and VNW do in Metal1).
#: Every cell carries all four rails, whether or not its devices use them.
#: name -> (lowest track, highest track) the rail covers; a rail is one
#: wire from the lower edge of a wire on its lowest track to the upper edge
#: of a wire on its highest track.  The tracks over each diffusion strip
#: that the rails leave free (3 over the NMOS, 16 over the PMOS strip) are
#: where the strips' sources and drains reach Metal2 without crossing a
#: gate-contact row: taking them made the larger cells unroutable.
#:   EVAL, DISCHG - tracks 1 and 2, under and over the lower half of the
#:     NMOS strip: they drive NMOS gates only (a Metal1 stub down over the
#:     gate reaches them), so minimum width, and no full-width rail cuts
#:     the routing band between the blocks.  The PMOS supply switch (gate
#:     DISCHG) reaches DISCHG through Metal2.
#:   CX - the gate of the equalising transistor Cx (a short pulse at the
#:     start of the wait, DISCHG high: zadiab.char.clocks), track 13 (the PMOS
#:     gate-contact row, whose gates reach lower tracks): reachable in
#:     Metal2 from both blocks without crossing another rail.  Minimum
#:     width; the track below it is a shield (SHIELD_TRACKS).
#:   VPC - the power clock, the only rail that carries the cells' charge:
#:     over the PMOS strip, tracks 14 and 15 as one wire, TRACK + M2.a wide.
#:     Its IR drop and the energy lost in it are in docs/architecture.md
#:     (python -m zadiab.docs computes them).
CLOCK_RAILS = {"EVAL": (1, 1), "DISCHG": (2, 2), "CX": (ROW_TRACKS - 4,) * 2,
               "VPC": (ROW_TRACKS - 3, ROW_TRACKS - 2)}
#: Shield tracks: the Metal2 track next to the CX rail carries no data net
#: (no input, output or internal node of the evaluation network), only
#: clock nets and nets whose charge is the same whatever the data (the
#: supply node P behind MP1).  A data net there would couple to CX unlike
#: its complement: CX's edges meet the data nets in different states (the
#: inputs of one rail start rising in the wait, while CX pulses), so the
#: energy of the edges would tell the data (zadiab.char.coupling checks it).
#: The tracks next to the other rails need no shield: VPC lies beyond CX,
#: and EVAL and DISCHG move while the data nets are clamped or equal.
SHIELD_TRACKS = (ROW_TRACKS - 5,)
DATA_FREE_NETS = ("P",)
#: Quiet tracks: the other Metal2 tracks next to a clock rail.  An input
#: may reach a quiet track with a stub (a via pad), but never runs along
#: it, and its pin never lies on it.  Inputs move while every clock of the
#: cell moves (they rise in its wait, while CX and DISCHG pulse, and fall
#: in its hold, while VPC is high and EVAL falls), so a rail pays for the
#: coupling of an input that falls beside it: 2.4 fF of A_N along VPC made
#: AND2 draw 34 fJ more whenever A was 0 (NED 0.25, 0.02 without it).
#: Outputs and internal nodes move with the cell's own clocks; their
#: couplings come in mirrored pairs (zadiab.char.coupling checks them).
QUIET_TRACKS = tuple(sorted(
    {k for lo, hi in CLOCK_RAILS.values() for k in (lo - 1, hi + 1)} -
    {k for lo, hi in CLOCK_RAILS.values() for k in range(lo, hi + 1)} -
    set(SHIELD_TRACKS) - {0, ROW_TRACKS}))
#: The four clock nets of a phase, in the order cells list them.
CLOCK_NETS = ("VPC", "DISCHG", "EVAL", "CX")
#: Power-clock phases, 90 degrees apart (zadiab.char.clocks draws them).  A
#: stage on phase k reads stages of phase k-1: output valid one phase later.
PHASES = 4

# ---------------------------------------------------------------- row cells
#: Widths (sites) of the row cells that hold no devices.  Every cell closes
#: its own rings, so a row needs no well-tap cells; what the row cells add:
#:   fill     - empty sites (rings, wells, ThickGateOx and every rail
#:              continuous); x1 is one solid tap column, too narrow for a
#:              ring with a hole (Act.b).
#:   endcap   - the cell at each row end: a solid tap column, so the ring
#:              ladder of the row ends in a closed tap, with the rails.
#:   feedthrough - joins a row's rails to the vertical straps of the block
#:              (Metal4, drawn by the block flow over a column of these
#:              cells): a Metal3 bar over each clock rail and over the
#:              track nearest VSS and VNW (FEED_TRACKS), tied to the rail
#:              by vias, that the straps drop Via3 on.  Straps of every
#:              phase cross every row, so a phase's clock reaches its rows
#:              across rows of other phases.
FILL_SITES = (1, 2, 4, 8)
ENDCAP_SITES = 1
#: The free Metal2 track nearest each supply rail (no clock rail on it):
#: a feedthrough ties VSS and VNW to its Metal3 bars there, through Metal1
#: stubs from the rail, Via1 and Via2.  Vias and Metal3 on the row edge
#: would meet those of the abutting row, which is flipped and may be
#: shifted by any number of sites (cuts overlapping in part: V1.a, V1.b).
_RAIL_TRACKS = {k for lo, hi in CLOCK_RAILS.values()
                for k in range(lo, hi + 1)}
FEED_TRACKS = {
    "VSS": min(k for k in range(1, ROW_TRACKS) if k not in _RAIL_TRACKS),
    "VNW": max(k for k in range(1, ROW_TRACKS) if k not in _RAIL_TRACKS)}
#: The straps over a feedthrough column, left to right: Metal4 tracks (at
#: the site pitch, track i at x = i * SITE_W from the cell's left edge)
#: taken by each.  VSS, VNW and each phase's VPC carry the cells' charge:
#: two tracks as one wire, like the VPC rail; the gate-only clocks one.
STRAP_TRACKS = {"VSS": 2, "VNW": 2, "VPC": 2, "DISCHG": 1, "EVAL": 1,
                "CX": 1}
#: Margin kept below the latch-up reach LU.d/LU.d1 (tie Activ beyond its
#: Cont) when spacing contacted pads along a bare ring segment.
TAP_REACH_MARGIN = 0.3
#: Minimum length of a signal pin on its Metal2 track (two routing pitches,
#: so a router can drop a Via2 on it from two Metal3 tracks).
PIN_MIN_LEN = 2 * TRACK
#: The seed of every OpenROAD step with a random element (global routing's
#: rip-up; placement and detailed routing have none on one thread): with
#: one thread, one netlist gives one DEF.  0 is the global router's own.
OPENROAD_SEED = 0


def straps() -> list:
    """The feedthrough column's straps: [(net, phase or None, lo, hi)]
    with lo..hi the Metal4 tracks (site units from the column's left edge)
    the strap covers.  Supplies first, then phase 0..3, each VPC, DISCHG,
    EVAL, CX; one free track at each side of the column."""
    out, i = [], 1
    plan = [(n, None) for n in ("VSS", "VNW")] + \
        [(n, k) for k in range(PHASES) for n in CLOCK_NETS]
    for net, k in plan:
        n = STRAP_TRACKS[net]
        out.append((net, k, i, i + n - 1))
        i += n
    return out


def feedthrough_sites() -> int:
    return straps()[-1][3] + 2


@dataclass(frozen=True)
class Arch:
    site_w: float
    height: float
    ring_w: float        # Activ width of every tap-ring segment
    rail_w: float        # Metal1 width of VSS and VNW rails
    ring_gate: float     # minimum ring (inner edge) to gate distance
    sd_end: float        # length of a contacted end diffusion (gate to edge)
    sd_contacted: float  # gate-to-gate space over a contacted diffusion
    sd_plain: float      # gate-to-gate space over an uncontacted diffusion
    # NMOS block
    n_act_lo: float
    n_act_hi: float      # top of the widest NMOS finger
    n_pad_cont_lo: float  # bottom of the gate Cont row above the NMOS strip
    n_poly_hi: float
    ptap_top_lo: float   # top ptap ring segment (bare Activ)
    # PMOS block
    nw_lo: float         # NWell bottom edge
    ntap_bot_lo: float   # bottom ntap ring segment (bare Activ)
    p_poly_lo: float
    p_pad_cont_lo: float  # bottom of the gate Cont row below the PMOS strip
    p_act_lo: float      # bottom of the widest PMOS finger
    p_act_hi: float
    pwell_gap: float     # free space between ptap ring and NWell (>= NW.f1)
    # Implant / well edges (outside the cell boundary where they overhang)
    nw_overhang: float   # NWell beyond the ntap ring centre line (x and top)
    tgo_overhang: float  # ThickGateOx beyond the outer ring edge
    stub_split: int      # NMOS stubs reach tracks <= this, PMOS stubs above
    tap_pad: float       # Metal1 width of a contacted pad on a bare ring
    seg_pad: tuple       # (w, h) of a pad along a bare ring segment: as
    #                      wide as a stub, so it fits between two columns
    tap_reach: float     # furthest a ring point may be from a ring contact
    edge_m1: float       # keep-out of Metal1 from a cell's left/right edge
    edge_m2: float       # keep-out of Metal2 from a cell's left/right edge

    def track_y(self, k: int) -> float:
        return round(k * TRACK, 6)

    def clock_rail(self, net: str) -> tuple:
        """(y0, y1) of a clock net's Metal2 rail (it spans the cell)."""
        lo, hi = CLOCK_RAILS[net]
        hw = rules().m2_w / 2
        return (round(self.track_y(lo) - hw, 6),
                round(self.track_y(hi) + hw, 6))

    @property
    def tracks(self) -> range:
        """Metal2 track indices inside the cell (rail tracks excluded)."""
        return range(1, ROW_TRACKS)


@lru_cache(maxsize=None)
def arch() -> Arch:
    r = rules()
    ring_w = snap_up(r.cont_w + 2 * r.cont_act_enc)
    rail_w = ring_w
    sd_end = snap_up(r.cont_gate_s + r.cont_w + r.cont_act_enc)
    sd_contacted = snap_up(2 * r.cont_gate_s + r.cont_w)
    sd_plain = r.gate_s_hv
    # Ring to gate: the largest of what the rules ask in either direction.
    ring_gate = snap_up(max(
        # along W (gate edge is the Activ edge): pSD of the ptap to NFET gate;
        # pSD of the PMOS around its gate plus pSD.d1 to the ntap ring
        r.psd_enc_pact_pw + r.psd_ngate_s_tgo,
        r.psd_enc_pgate_tgo + r.psd_ntap_s,
        # along L: end diffusion plus Activ/pSD clearances to the ring
        sd_end + r.psd_enc_pact_pw + r.psd_nact_s,
        sd_end + r.act_s,
        sd_end + r.psd_enc_pact_nw + r.psd_ntap_s,
    ))
    H = round(ROW_TRACKS * TRACK, 6)
    # NMOS block, bottom up
    n_act_lo = ring_w / 2 + ring_gate
    n_act_hi = n_act_lo + WN_MAX
    n_pad_cont_lo = n_act_hi + r.cont_poly_act_s
    n_poly_hi = n_pad_cont_lo + r.cont_w + r.cont_poly_enc
    ptap_top_lo = max(n_act_hi + ring_gate, n_poly_hi + r.poly_act_s)
    nw_lo_min = ptap_top_lo + ring_w + r.nw_ptap_s_tgo
    # PMOS block, top down
    p_act_hi = H - ring_w / 2 - ring_gate
    p_act_lo = p_act_hi - WP_MAX
    p_pad_cont_lo = p_act_lo - r.cont_poly_act_s - r.cont_w
    p_poly_lo = p_pad_cont_lo - r.cont_poly_enc
    ntap_bot_hi = min(p_act_lo - ring_gate, p_poly_lo - r.poly_act_s)
    ntap_bot_lo = ntap_bot_hi - ring_w
    nw_lo = ntap_bot_lo - r.nw_enc_ntap_tgo
    gap = nw_lo - (ptap_top_lo + ring_w)
    if nw_lo < nw_lo_min - 1e-9:
        raise ValueError(
            f"zadiab.arch: ROW_TRACKS={ROW_TRACKS} gives {H} um, too low for "
            f"the rings and fingers (needs {nw_lo_min - nw_lo:.3f} um more)")
    # Metal1 stubs: NMOS terminals reach the tracks up to the one nearest the
    # middle between the two gate-contact rows, PMOS terminals the tracks
    # above it; the stub ends (Via1 pads) of the two sides then keep M1.b.
    # (a middle exactly between two tracks goes to the NMOS block, where
    # the input networks are)
    stub_split = int(math.floor((n_poly_hi + p_poly_lo) / 2 / TRACK + 0.5))
    v1_end = r.via1_w / 2 + r.m1_via1_end
    if TRACK - 2 * v1_end < r.m1_s - 1e-9:
        raise ValueError("zadiab.arch: TRACK too small for opposing stubs")
    f = lambda v: round(v, 6)  # noqa: E731
    return Arch(
        site_w=SITE_W, height=H, ring_w=ring_w, rail_w=rail_w,
        ring_gate=ring_gate, sd_end=sd_end, sd_contacted=sd_contacted,
        sd_plain=sd_plain,
        n_act_lo=f(n_act_lo), n_act_hi=f(n_act_hi),
        n_pad_cont_lo=f(n_pad_cont_lo), n_poly_hi=f(n_poly_hi),
        ptap_top_lo=f(ptap_top_lo),
        nw_lo=f(nw_lo), ntap_bot_lo=f(ntap_bot_lo), p_poly_lo=f(p_poly_lo),
        p_pad_cont_lo=f(p_pad_cont_lo), p_act_lo=f(p_act_lo),
        p_act_hi=f(p_act_hi), pwell_gap=f(gap),
        nw_overhang=f(ring_w / 2 + r.nw_enc_ntap_tgo),
        tgo_overhang=r.tgo_act_enc,
        stub_split=stub_split,
        tap_pad=snap_up(r.m1_area / ring_w),
        seg_pad=(f(r.via1_w + 2 * r.m1_via1_enc),
                 snap_up(r.m1_area / (r.via1_w + 2 * r.m1_via1_enc))),
        tap_reach=round(r.tie_reach - TAP_REACH_MARGIN, 6),
        edge_m1=f(r.m1_s / 2), edge_m2=f(r.m2_s / 2),
    )


def describe() -> dict:
    """Architecture values by name, for the docs and the report."""
    a = arch()
    d = {k: getattr(a, k) for k in a.__dataclass_fields__}
    d.update(site_name=SITE_NAME, row_tracks=ROW_TRACKS, track=TRACK,
             wn_max=WN_MAX, wp_max=WP_MAX, clock_rails=dict(CLOCK_RAILS),
             feed_tracks=dict(FEED_TRACKS), pin_min_len=PIN_MIN_LEN)
    return d

"""Liberty views at the typical, slow and fast corners, from the
characterisation.

The characterisation's figures that the Liberty holds are first rounded into
one small table, ``views/zadiab_char.json`` (committed; ``ROUND`` is the one
place where their precision is set), and every Liberty file is generated
from that table alone: regenerating it must reproduce the committed files
byte for byte (tests/test_liberty.py), and the table itself is checked
against fresh simulations of the extracted cells (tests/test_char.py).

Each cell is a pipeline stage: a flip-flop clocked by the rising edge of its
power clock VPC (all of VPC, DISCHG, EVAL and CX are clock pins of the
cell's phase; their timing is zadiab.char.clocks').  At the nominal power-clock frequency (``NOMINAL_FREQ``):

* setup and hold of every data pin against VPC rising: the input must be
  valid from the start of the evaluate phase to its end, a quarter period
  apart; VPC crosses VDD/2 in the middle, so both are T/8;
* VPC rising to each output pin Y and Y_N, per edge: cell_rise and
  rise_transition over the cycles whose value of the pin is 1, cell_fall
  and fall_transition over those whose value is 0 (a dual-rail pin's
  logical fall, which its complement's rise shows), VDD/2 to VDD/2 and 10 %
  to 90 % (docs/characterisation.md, Definitions); the output is valid
  within the evaluate phase and the next phase (T/4 later) reads it: one
  phase of latency;
* pin capacitances: measured input charge over VDD;
* internal power of each output pin on VPC rising: rise_power and
  fall_power, half the mean energy per cycle drawn from the cell's own
  clocks (VPC, DISCHG, EVAL and CX together) over the cycles whose value of
  the pin is 1 and 0 (each cycle is an event on both pins of the pair);
* the DISCHG and CX pulses: their width (at VDD/2) as the pins'
  ``min_pulse_width_high``, and the waveforms of all four clock pins, from
  ``zadiab.char.clocks``, in the library's header comment (Liberty has no
  attribute for a clock's edges relative to another clock pin's: they are
  the clocking's, the characterisation's condition).

Units: ns, V, pF, pJ (internal power is energy per event, in voltage x
capacitance units).
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

from .. import cdl, functions
from ..library import BUILD, ROOT, netlist_paths
from ..arch import CLOCK_NETS, arch
from . import clocks

NOMINAL_FREQ = 10e6
#: every power-clock rail is a clock pin of the cell's phase (CX drives
#: the gate of the equalising transistor Cx; in the _nocx cells it is only
#: carried through, so its capacitance is its rail's)
CLOCK_PINS = CLOCK_NETS
CORNERS = ("typ", "slow", "fast")
VIEWS = ROOT / "views"
TABLE = VIEWS / "zadiab_char.json"
#: Decimals kept of each figure (ns, pF, pJ): the one rounding of the views.
ROUND = {"time": 4, "cap": 5, "energy": 4}
#: An output pin's figures in the table: name -> (analyze.ARCS name, scale
#: to ns or pJ, ROUND key).
ARC_KEYS = {"cell_rise": ("cell_rise", 1e9, "time"),
            "rise_transition": ("rise_transition", 1e9, "time"),
            "cell_fall": ("cell_fall", 1e9, "time"),
            "fall_transition": ("fall_transition", 1e9, "time"),
            # half the cycle's energy on each pin: every cycle is one
            # event on each pin of the pair (docs/characterisation.md,
            # Definitions), so a tool adding both pins counts it once
            "rise_power": ("rise_energy", 0.5e12, "energy"),
            "fall_power": ("fall_energy", 0.5e12, "energy")}
OUTPUTS = ("Y", "Y_N")
#: Largest deviation of a re-simulated arc (tests/test_char.py) from the
#: committed table, of the table's figure (docs/specification.md).
ARC_TOL = 0.10


def arc_errors(table: dict, results: dict, corner: str) -> list:
    """Output pins' arcs (cell_rise, cell_fall) whose re-simulated delay is
    more than ARC_TOL from the committed table's, or present in only one of
    the two: [(cell, pin, arc, table ns, simulated ns)]."""
    out = []
    for cell, row in table[corner].items():
        r = results.get(cell)
        if r is None:
            continue
        for pin in OUTPUTS:
            for arc in ("cell_rise", "cell_fall"):
                want = row["arcs"][pin][arc]
                sim = r.arcs[pin][arc]
                sim = None if sim is None else round(sim * 1e9, 4)
                if (want is None) != (sim is None) or (
                        want is not None and
                        abs(sim - want) > ARC_TOL * want):
                    out.append((cell, pin, arc, want, sim))
    return out


def lib_name(corner: str) -> str:
    """zadiab_<corner>_<V>V_<T>C, e.g. zadiab_typ_3p30V_25C (a minus sign
    as m: zadiab_fast_3p60V_m40C)."""
    from .bench import CORNERS as C
    c = C[corner]
    t = f"{c.temp:g}".replace("-", "m")
    return f"zadiab_{corner}_{c.vdd:.2f}".replace(".", "p") + f"V_{t}C"


def lib_path(corner: str, views: Path = None) -> Path:
    return Path(views or VIEWS) / f"{lib_name(corner)}.lib"


def table(char_dir: Path = BUILD / "char") -> dict:
    """corner -> cell -> the figures the Liberty holds, rounded (ROUND)."""
    out = {}
    for corner in CORNERS:
        f = char_dir / f"{corner}_{NOMINAL_FREQ / 1e6:g}MHz.json"
        res = json.loads(f.read_text())
        cells = {}
        for name, r in sorted(res.items()):
            e = sum(r["e_cut"]) / len(r["e_cut"])
            cells[name] = {
                "arcs": {pin: {k: None if r["arcs"][pin][a] is None else
                               round(r["arcs"][pin][a] * x, ROUND[d])
                               for k, (a, x, d) in ARC_KEYS.items()}
                         for pin in OUTPUTS},
                "cin": {k: round(v * 1e12, ROUND["cap"])
                        for k, v in sorted(r["cin"].items())},
                "cclk": {k: round(v * 1e12, ROUND["cap"])
                         for k, v in sorted(r.get("cclk", {}).items())},
                "energy": round(e * 1e12, ROUND["energy"])}
        out[corner] = cells
    return out


def _f(v, nd=4):
    return f"{v:.{nd}f}"


def _expr(cell) -> str:
    """The cell's function of its true inputs as a Liberty expression."""
    ins, f = functions.spec(cell)
    import itertools
    if not ins:                       # a constant (the tie)
        return "1" if f() else "0"
    terms = []
    for bits in itertools.product((0, 1), repeat=len(ins)):
        if f(*bits):
            terms.append("&".join(n if b else f"!{n}" for n, b in
                                  zip(ins, bits)))
    if not terms:
        return "0"
    return "|".join(f"({t})" for t in terms)


def _scalar(name, v):
    return f'{name} (scalar) {{ values ("{_f(v)}"); }}'


def pulse_width(kind: str, T: float) -> float:
    """Width (ns) of a DISCHG or CX pulse at VDD/2 (clocks.pulse_times)."""
    t0, t1, t2, t3 = clocks.pulse_times(kind, T)
    return ((t2 + t3) / 2 - (t0 + t1) / 2) * 1e9


def clocking_comment(T: float) -> list:
    """The clock pins' waveforms of a cell's phase (ns from VPC starting to
    rise), as comment lines."""
    q = T / clocks.PHASES * 1e9

    def ns(t):
        return f"{t * 1e9:g}"
    out = [f"   Clock pins of a cell's phase (T = {T * 1e9:g} ns; times in ns "
           "from VPC starting to rise, modulo T; zadiab.char.clocks):",
           f"     VPC    rises 0-{q:g}, high to {2 * q:g}, falls to "
           f"{3 * q:g}, low to {4 * q:g};",
           f"     EVAL   rises 0-{q:g}, falls {q:g}-{2 * q:g};"]
    for kind in ("DISCHG", "CX"):
        t0, t1, t2, t3 = clocks.pulse_times(kind, T)
        out.append(f"     {kind:6s} rises {ns(t0)}-{ns(t1)}, high to "
                   f"{ns(t2)}, falls to {ns(t3)} (width at VDD/2 "
                   f"{pulse_width(kind, T):g} ns).")
    return out


def footprint(name: str) -> str:
    """A cell's footprint: its style and function, the drive left out
    (zadiab_cssal_and2_x2 -> cssal_and2), so that a tool may swap drives
    of one function and style, never a function or a style."""
    parts = name.split("_")
    if len(parts) < 4 or parts[0] != "zadiab" or not parts[-1].startswith(
            "x"):
        raise ValueError(f"{name}: not a zadiab_<style>_<function>_x<drive>"
                         " name")
    return "_".join(parts[1:-1])


def cell_text(cell, res: dict, area: float, T: float) -> list:
    """One cell from its row of the table (ns, pF, pJ)."""
    setup = hold = T / 8 * 1e9
    pin_dir = cell.pininfo
    out = [f"  cell ({cell.name}) {{",
           f"    area : {_f(area, 3)};",
           f'    cell_footprint : "{footprint(cell.name)}";',
           '    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }',
           '    pg_pin (VNW) { voltage_name : VNW; pg_type : primary_power; }',
           f'    ff (IQ, IQN) {{ clocked_on : "VPC"; next_state : '
           f'"{_expr(cell)}"; }}']
    for p in cell.ports:
        if p in ("VSS", "VNW"):
            continue
        if p in CLOCK_PINS:
            c = res["cclk"].get(p, 0.0)
            out += [f"    pin ({p}) {{", "      direction : input;",
                    "      clock : true;",
                    f"      capacitance : {_f(max(c, 0.0), 5)};",
                    '      related_power_pin : VNW;',
                    '      related_ground_pin : VSS;']
            if p in ("DISCHG", "CX"):
                out.append("      min_pulse_width_high : "
                           f"{_f(pulse_width(p, T))};")
            out.append("    }")
        elif pin_dir[p] == "I":
            c = res["cin"].get(p, 0.0)
            out += [f"    pin ({p}) {{", "      direction : input;",
                    f"      capacitance : {_f(c, 5)};",
                    '      related_power_pin : VNW;',
                    '      related_ground_pin : VSS;']
            for kind, v in (("setup_rising", setup), ("hold_rising", hold)):
                out += ["      timing () {", '        related_pin : "VPC";',
                        f"        timing_type : {kind};",
                        "        " + _scalar("rise_constraint", v),
                        "        " + _scalar("fall_constraint", v),
                        "      }"]
            out.append("    }")
        else:
            fn = "IQ" if p == "Y" else "IQN"
            arc = res["arcs"][p]

            def tables(keys):
                # an edge the pin never makes (the tie's) has no table
                return ["        " + _scalar(k, arc[k]) for k in keys
                        if arc[k] is not None]
            out += [f"    pin ({p}) {{", "      direction : output;",
                    f'      function : "{fn}";',
                    '      related_power_pin : VNW;',
                    '      related_ground_pin : VSS;',
                    "      timing () {", '        related_pin : "VPC";',
                    "        timing_type : rising_edge;"]
            out += tables(("cell_rise", "rise_transition", "cell_fall",
                           "fall_transition"))
            out += ["      }",
                    "      internal_power () {",
                    '        related_pin : "VPC";']
            out += tables(("rise_power", "fall_power"))
            out += ["      }", "    }"]
    out.append("  }")
    return out


def library_text(corner: str, results: dict, areas: dict) -> str:
    from .bench import CORNERS
    c = CORNERS[corner]
    T = 1 / NOMINAL_FREQ
    name = lib_name(corner)
    head = [f"/* {name}: zadiab cells, corner {corner} ({c.lib}, "
            f"{c.vdd} V, {c.temp:g} C), power clocks at "
            f"{NOMINAL_FREQ / 1e6:g} MHz.",
            "   Generated by zadiab.char.liberty from extracted-netlist "
            "simulations; do not edit."] + clocking_comment(T)[:-1] + [
            clocking_comment(T)[-1] + " */",
            f"library ({name}) {{",
            "  delay_model : table_lookup;",
            '  time_unit : "1ns";',
            '  voltage_unit : "1V";',
            '  current_unit : "1uA";',
            "  capacitive_load_unit (1, pf);",
            '  pulling_resistance_unit : "1kohm";',
            '  leakage_power_unit : "1nW";',
            "  input_threshold_pct_rise : 50;",
            "  input_threshold_pct_fall : 50;",
            "  output_threshold_pct_rise : 50;",
            "  output_threshold_pct_fall : 50;",
            "  slew_lower_threshold_pct_rise : 10;",
            "  slew_upper_threshold_pct_rise : 90;",
            "  slew_lower_threshold_pct_fall : 10;",
            "  slew_upper_threshold_pct_fall : 90;",
            "  slew_derate_from_library : 1;",
            "  nom_process : 1;",
            f"  nom_voltage : {c.vdd};",
            f"  nom_temperature : {c.temp:g};",
            f"  operating_conditions ({corner}) {{",
            f"    process : 1; voltage : {c.vdd}; temperature : {c.temp:g};",
            "  }",
            f"  default_operating_conditions : {corner};",
            f"  voltage_map (VNW, {c.vdd});",
            "  voltage_map (VSS, 0);"]
    body = []
    for p in netlist_paths():
        cell = cdl.read(p)
        if cell.name not in results:
            continue
        body += cell_text(cell, results[cell.name], areas[cell.name], T)
    return "\n".join(head + body + ["}"]) + "\n"


def areas(build: Path = BUILD) -> dict:
    """Cell areas (um2): prBoundary width x row height, from a build."""
    from ..library import lib_boxes
    a = arch()
    out = {}
    for name, (x0, y0, x1, y1) in lib_boxes(build).items():
        w = x1 - x0 - 2 * a.nw_overhang
        out[name] = round(w * a.height, 3)
    return out


def write_table(char_dir: Path = BUILD / "char", path: Path = TABLE) -> Path:
    path.write_text(json.dumps(table(char_dir), indent=1, sort_keys=True)
                    + "\n")
    return path


def texts(tab: dict = None, build: Path = BUILD) -> dict:
    """Liberty path -> text, from the table (default: the committed one)
    and the cell areas of a build."""
    tab = tab if tab is not None else json.loads(TABLE.read_text())
    a = areas(build)
    return {lib_path(c): library_text(c, tab[c], a) for c in CORNERS}


def write(char_dir: Path = BUILD / "char") -> list:
    written = [write_table(char_dir)]
    for path, text in texts().items():
        path.write_text(text)
        written.append(path)
    return written


def main() -> int:
    for p in write():
        print(f"wrote {p.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())


def timing(path: Path) -> dict:
    """Per cell: each output pin's cell_rise and cell_fall (ns, None for an
    edge the pin never makes), setup and hold (ns) read back from one of our
    Liberty files, for the Verilog views' specify blocks."""
    import re
    text = Path(path).read_text()

    def value(body, kind):
        m = re.search(kind + r' \(scalar\) \{ values \("([\d.]+)"\)', body)
        return float(m.group(1)) if m else None
    out = {}
    for m in re.finditer(r"cell \((\w+)\) \{(.*?)\n  \}", text, re.S):
        body = m.group(2)
        setup = re.search(r"timing_type : setup_rising;(.*?)\n      \}",
                          body, re.S)
        hold = re.search(r"timing_type : hold_rising;(.*?)\n      \}", body,
                         re.S)
        row = {"setup": value(setup.group(1), "rise_constraint")
               if setup else None,
               "hold": value(hold.group(1), "rise_constraint")
               if hold else None}
        for pin in OUTPUTS:
            arc = re.search(r"pin \(" + pin + r"\) \{.*?timing_type : "
                            r"rising_edge;(.*?)\n      \}", body, re.S)
            row[pin] = {k: value(arc.group(1), k)
                        for k in ("cell_rise", "cell_fall")}
        out[m.group(1)] = row
    return out


def typ_path() -> Path:
    return lib_path("typ")

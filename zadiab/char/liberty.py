"""Liberty views at the typical and slow corners, from the characterisation.

Each cell is a pipeline stage: a flip-flop clocked by the rising edge of its
power clock VPC (all of VPC, DISCHG, EVAL and CX are clock pins of the
cell's phase; their timing is zadiab.char.clocks').  At the nominal power-clock frequency (``NOMINAL_FREQ``):

* setup and hold of every data pin against VPC rising: the input must be
  valid from the start of the evaluate phase to its end, a quarter period
  apart; VPC crosses VDD/2 in the middle, so both are T/8;
* VPC rising to Y/Y_N: the measured clock-to-output delay (VDD/2 to VDD/2)
  and output transition, so the output is valid within the evaluate phase
  and the next phase (T/4 later) reads it: one phase of latency;
* pin capacitances: measured input charge over VDD;
* internal power: the mean energy per cycle drawn from the cell's own clocks
  (VPC, DISCHG, EVAL and CX together), on VPC's rising edge.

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

NOMINAL_FREQ = 10e6
#: every power-clock rail is a clock pin of the cell's phase (CX drives
#: the gate of the equalising transistor Cx; in the _nocx cells it is only
#: carried through, so its capacitance is its rail's)
CLOCK_PINS = CLOCK_NETS
LIB_NAME = {"typ": "zadiab_cssal_typ_3p30V_25C",
            "slow": "zadiab_cssal_slow_3p00V_125C"}
VIEWS = ROOT / "views"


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


def cell_text(cell, res: dict, area: float, T: float) -> list:
    ns = 1e9
    setup = hold = T / 8 * ns
    tcq = (res["tcq"] or T / 8) * ns
    tr = (res["trise"] or T / 8) * ns
    energy_pj = sum(res["e_cut"]) / len(res["e_cut"]) * 1e12
    pin_dir = cell.pininfo
    out = [f"  cell ({cell.name}) {{",
           f"    area : {_f(area, 3)};",
           '    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }',
           '    pg_pin (VNW) { voltage_name : VNW; pg_type : primary_power; }',
           f'    ff (IQ, IQN) {{ clocked_on : "VPC"; next_state : '
           f'"{_expr(cell)}"; }}']
    for p in cell.ports:
        if p in ("VSS", "VNW"):
            continue
        if p in CLOCK_PINS:
            c = res.get("cclk", {}).get(p, 0.0) * 1e12
            out += [f"    pin ({p}) {{", "      direction : input;",
                    "      clock : true;",
                    f"      capacitance : {_f(max(c, 0.0), 5)};",
                    '      related_power_pin : VNW;',
                    '      related_ground_pin : VSS;']
            if p == "VPC":
                out += ["      internal_power () {",
                        "        " + _scalar("rise_power", energy_pj),
                        "        " + _scalar("fall_power", 0.0),
                        "      }"]
            out.append("    }")
        elif pin_dir[p] == "I":
            c = res["cin"].get(p, 0.0) * 1e12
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
            out += [f"    pin ({p}) {{", "      direction : output;",
                    f'      function : "{fn}";',
                    '      related_power_pin : VNW;',
                    '      related_ground_pin : VSS;',
                    "      timing () {", '        related_pin : "VPC";',
                    "        timing_type : rising_edge;",
                    "        " + _scalar("cell_rise", tcq),
                    "        " + _scalar("cell_fall", tcq),
                    "        " + _scalar("rise_transition", tr),
                    "        " + _scalar("fall_transition", tr),
                    "      }", "    }"]
    out.append("  }")
    return out


def library_text(corner: str, results: dict, areas: dict) -> str:
    from .bench import CORNERS
    c = CORNERS[corner]
    T = 1 / NOMINAL_FREQ
    name = LIB_NAME[corner]
    head = [f"/* {name}: zadiab CSSAL cells, corner {corner} ({c.lib}, "
            f"{c.vdd} V, {c.temp:g} C), power clocks at "
            f"{NOMINAL_FREQ / 1e6:g} MHz.",
            "   Generated by zadiab.char.liberty from extracted-netlist "
            "simulations; do not edit. */",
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


def areas() -> dict:
    from ..library import lib_boxes
    a = arch()
    out = {}
    for name, (x0, y0, x1, y1) in lib_boxes().items():
        w = x1 - x0 - 2 * a.nw_overhang
        out[name] = round(w * a.height, 3)
    return out


def write(char_dir: Path = BUILD / "char", views: Path = VIEWS) -> list:
    written = []
    for corner in ("typ", "slow"):
        f = char_dir / f"{corner}_{NOMINAL_FREQ / 1e6:g}MHz.json"
        res = json.loads(f.read_text())
        path = views / f"{LIB_NAME[corner]}.lib"
        path.write_text(library_text(corner, res, areas()))
        written.append(path)
    return written


def main() -> int:
    for p in write():
        print(f"wrote {p.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())


def timing(path: Path) -> dict:
    """Per cell: clock-to-output, setup and hold (ns) read back from one of
    our Liberty files, for the Verilog views' specify blocks."""
    import re
    text = Path(path).read_text()
    out = {}
    for m in re.finditer(r"cell \((\w+)\) \{(.*?)\n  \}", text, re.S):
        body = m.group(2)
        tcq = re.search(r'timing_type : rising_edge;\s*cell_rise \(scalar\) '
                        r'\{ values \("([\d.]+)"\)', body)
        setup = re.search(r'timing_type : setup_rising;\s*rise_constraint '
                          r'\(scalar\) \{ values \("([\d.]+)"\)', body)
        hold = re.search(r'timing_type : hold_rising;\s*rise_constraint '
                         r'\(scalar\) \{ values \("([\d.]+)"\)', body)
        out[m.group(1)] = {"tcq": float(tcq.group(1)),
                           "setup": float(setup.group(1)) if setup else None,
                           "hold": float(hold.group(1)) if hold else None}
    return out


def typ_path() -> Path:
    return VIEWS / f"{LIB_NAME['typ']}.lib"

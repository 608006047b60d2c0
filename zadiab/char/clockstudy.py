"""The clocking study: candidate CX and DISCHG pulses, each simulated on the
characterisation's benches (``zadiab.char.run``) for the CSSAL cells with
Cx, to choose ``clocks.CX_PULSE`` and ``clocks.DISCHG_PULSE``.

Each candidate replaces the two pulse tuples (in quarters from the start of
a stage's wait: start, rise, high, fall) for every phase alike, in its own
process and run folder; the figures per cell are NED, NSD, mean energy and
the cycles whose function failed.  Results go to
build/char/clockstudy/<candidate>/<kind>_<corner>_<f>MHz.json; ``--table``
prints the summary the Clocking section of docs/characterisation.md quotes.

    python -m zadiab.char.clockstudy [--candidates today with_cx ...]
        [--benches schematic ideal extracted] [--corners typ] [--freqs 1e7]
    python -m zadiab.char.clockstudy --table
"""
from __future__ import annotations

import argparse
import json
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from ..library import BUILD
from . import clocks, run

OUT = BUILD / "char" / "clockstudy"
#: name -> (CX_PULSE, DISCHG_PULSE), quarters from the start of the wait.
CANDIDATES = {
    # CX in the wait's first eighth, DISCHG rising after it, high into the
    # first eighth of the evaluate quarter
    "cx_then_dischg": ((0.0, 0.0625, 0.0, 0.0625),
                       (0.125, 0.125, 0.875, 0.125)),
    # DISCHG rising together with CX: the rails never rest at the shared
    # level
    "dischg_with_cx": ((0.0, 0.0625, 0.0, 0.0625),
                       (0.0, 0.125, 1.0, 0.125)),
    # the same, DISCHG rising as fast as CX
    "dischg_with_cx_fast": ((0.0, 0.0625, 0.0, 0.0625),
                            (0.0, 0.0625, 1.0625, 0.125)),
    # DISCHG rising at CX's peak
    "dischg_at_cx_peak": ((0.0, 0.0625, 0.0, 0.0625),
                          (0.0625, 0.0625, 1.0, 0.125)),
    # CX held high as long as DISCHG rises (rises with it, falls when
    # DISCHG is high)
    "cx_over_dischg_ramp": ((0.0, 0.0625, 0.0625, 0.0625),
                            (0.0, 0.125, 1.0, 0.125)),
    # CX and DISCHG a sixteenth earlier, in the end of the recovery ramp
    "both_earlier": ((-0.0625, 0.0625, 0.0, 0.0625),
                     (-0.0625, 0.125, 1.0625, 0.125)),
    # CX later in the wait (its middle), DISCHG after it
    "cx_mid_wait": ((0.5, 0.0625, 0.0, 0.0625),
                    (0.625, 0.125, 0.375, 0.125)),
    # CX and DISCHG together, from 7/8 of the recovery ramp (VPC at
    # VDD/8: below |Vtp| the high output no longer follows it)
    "both_from_recovery_7_8": ((-0.125, 0.0625, 0.0, 0.0625),
                               (-0.125, 0.125, 1.125, 0.125)),
    # the same from 3/4 of the recovery ramp (VPC at VDD/4)
    "both_from_recovery_3_4": ((-0.25, 0.0625, 0.0, 0.0625),
                               (-0.25, 0.125, 1.25, 0.125)),
    # DISCHG rising at the start of the wait, CX only while DISCHG is
    # fully high (its edges meet outputs that DISCHG holds at 0 V): the
    # outputs are joined all through their discharge
    "cx_inside_dischg": ((0.125, 0.0625, 0.625, 0.0625),
                         (0.0, 0.125, 1.0, 0.125)),
    # the same, CX a short pulse in the middle of the wait
    "cx_short_inside_dischg": ((0.4375, 0.0625, 0.0, 0.0625),
                               (0.0, 0.125, 1.0, 0.125)),
    # DISCHG from 7/8 of the recovery ramp, fully high at the start of the
    # wait; CX a short pulse inside it, over by 3/16 of the wait (before
    # the inputs, the driver's evaluate, have risen far)
    "cx_early_inside_dischg": ((0.0, 0.0625, 0.0625, 0.0625),
                               (-0.125, 0.125, 1.125, 0.125)),
    # DISCHG rising over the wait's first sixteenth, CX a short pulse
    # inside it, over by 3/16 of the wait
    "cx_short_after_fast_dischg": ((0.0625, 0.0625, 0.0, 0.0625),
                                   (0.0, 0.0625, 1.0625, 0.125)),
    # no CX, DISCHG from 7/8 of the recovery ramp
    "no_cx_dischg_from_recovery_7_8": (None, (-0.125, 0.125, 1.125, 0.125)),
    # no CX at all (the gate held low): what Cx buys
    "no_cx": (None, (0.125, 0.125, 0.875, 0.125)),
    # no CX, DISCHG at the start of the wait
    "no_cx_dischg_at_wait": (None, (0.0, 0.125, 1.0, 0.125)),
}
#: The CSSAL cells with the equalising transistor Cx.
CELLS = run.cssal_cx()


def _job(args):
    name, kinds, corner, freqs, nets, out = args
    cx, clocks.DISCHG_PULSE = CANDIDATES[name]
    if cx is None:
        # CX held at 0 V (the analysis still reads a pulse's window)
        segments = clocks.segments
        clocks.segments = lambda kind, k, T, vdd: segments(
            kind, k, T, 0.0 if kind == "CX" else vdd)
    else:
        clocks.CX_PULSE = cx
    benches = [run.make_bench(c, k) for k in kinds for c in CELLS]
    res = run.corner_session(corner, benches, freqs, nets.get("extracted"),
                             out / name / "run" / corner,
                             sch=nets.get("schematic"))
    kind = {b.key: run.kind_of(b) for b in benches}
    for fn, rr in res.items():
        by = {}
        for key, r in rr.items():
            by.setdefault(kind[key], {})[r.cell] = run.to_json(r)
        for k, v in by.items():
            (out / name / f"{k}_{fn}.json").write_text(json.dumps(v))
    return name


def study(names, kinds, corners, freqs, out: Path = OUT, workers: int = 3):
    nets = run.netlists(CELLS, kinds)
    # one run folder a worker (out/<name>/run/<corner>): each named once
    work = [(n, kinds, c, freqs, nets, out) for n in dict.fromkeys(names)
            for c in dict.fromkeys(corners)]
    for n in names:
        (out / n).mkdir(parents=True, exist_ok=True)
    with ProcessPoolExecutor(min(workers, len(work))) as ex:
        for name in ex.map(_job, work):
            print(f"done {name}", flush=True)


def table(out: Path = OUT) -> str:
    """Per candidate and result file: max/median NED, max NSD, mean energy
    over the cells, function failures; then per cell NED."""
    lines = []
    for name in CANDIDATES:
        for f in sorted((out / name).glob("*.json")):
            res = json.loads(f.read_text())
            ned = [r["ned"] for r in res.values()]
            nsd = [r["nsd"] for r in res.values()]
            e = [np.mean(r["e_cut"]) * 1e15 for r in res.values()]
            fails = sum(len(r["fails"]) for r in res.values())
            under = sum(v <= 0.02 for v in ned)
            lines.append(
                f"{name:22s} {f.stem:24s} NED max {max(ned):.4f} median "
                f"{np.median(ned):.4f} <=0.02: {under}/{len(ned)}  NSD max "
                f"{max(nsd):.4f}  E mean {np.mean(e):6.1f} fJ  fails {fails}")
            lines.append("    " + " ".join(
                f"{c.split('_', 2)[2]}={r['ned']:.4f}"
                for c, r in sorted(res.items())))
    return "\n".join(lines)


#: The cells named in the docs' table (those the drivers' CX hurt most).
SHOWN = ("zadiab_cssal_and2_x1", "zadiab_cssal_or2_x1",
         "zadiab_cssal_maj3_x1", "zadiab_cssal_mux2_x1")


def markdown(out: Path = OUT, tag: str = "typ_10MHz") -> str:
    """The study as a Markdown table (docs/characterisation.md)."""
    rows = ["| candidate | CX / DISCHG (start, rise, high, fall; quarters "
            "from the wait) | schematic NED: " +
            " / ".join(c.split("_")[2].upper() for c in SHOWN) +
            " | schematic: cells <= 0.02 (0.01) | extracted: cells <= 0.02, "
            "median NED | mean E (fJ), schematic / extracted |",
            "| --- | --- | --- | --- | --- | --- |"]
    for name, (cx, dis) in CANDIDATES.items():
        res = {}
        for kind in ("schematic", "extracted"):
            f = out / name / f"{kind}_{tag}.json"
            res[kind] = json.loads(f.read_text()) if f.exists() else None
        sch, ext = res["schematic"], res["extracted"]
        if sch is None:
            continue
        ned = [r["ned"] for r in sch.values()]
        e_s = np.mean([np.mean(r["e_cut"]) for r in sch.values()]) * 1e15
        if ext:
            en = [r["ned"] for r in ext.values()]
            e_x = np.mean([np.mean(r["e_cut"]) for r in ext.values()]) * 1e15
            xs = (f"{sum(v <= 0.02 for v in en)}/{len(en)}, "
                  f"{np.median(en):.3f}")
            es = f"{e_s:.1f} / {e_x:.1f}"
        else:
            xs, es = "-", f"{e_s:.1f} / -"

        def fmt(t):
            return "held low" if t is None else \
                "(" + ", ".join(f"{v:g}" for v in t) + ")"
        rows.append(
            f"| `{name}` | {fmt(cx)} / {fmt(dis)} | " +
            " / ".join(f"{sch[c]['ned']:.4f}" for c in SHOWN) +
            f" | {sum(v <= 0.02 for v in ned)} "
            f"({sum(v <= 0.01 for v in ned)}) | {xs} | {es} |")
    return "\n".join(rows)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m zadiab.char.clockstudy")
    ap.add_argument("--candidates", nargs="+", default=list(CANDIDATES),
                    choices=list(CANDIDATES))
    ap.add_argument("--benches", nargs="+", default=["schematic", "ideal"],
                    choices=list(run.BENCHES))
    ap.add_argument("--corners", nargs="+", default=["typ"])
    ap.add_argument("--freqs", nargs="+", type=float, default=[1e7])
    ap.add_argument("--table", action="store_true")
    ap.add_argument("--markdown", action="store_true")
    args = ap.parse_args(argv)
    if args.markdown:
        print(markdown())
        return 0
    if not args.table:
        study(args.candidates, tuple(args.benches), args.corners, args.freqs)
    print(table())
    return 0


if __name__ == "__main__":
    sys.exit(main())

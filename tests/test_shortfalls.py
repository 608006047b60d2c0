"""reports/shortfalls.md is generated from the committed measurements, never
typed: regenerating it reproduces the committed file; a measurement that
meets its target leaves the list, one that misses it enters it (damaged
copies of the measurement files)."""
import csv

import pytest

from zadiab import shortfalls


def test_committed_list_is_regenerated_exactly():
    assert shortfalls.render(shortfalls.rows()) == \
        shortfalls.OUT.read_text()


def _security(path, ned_typ10):
    rows = []
    for corner, f in (("typ", "1"), ("typ", "10"), ("slow", "10")):
        for cell, ned in (("zadiab_cssal_good_x1", 0.01),
                          ("zadiab_cssal_bad_x1", ned_typ10)):
            rows.append({"cell": cell, "style": "cssal", "corner": corner,
                         "frequency_mhz": f,
                         "ned": ned if (corner, f) == ("typ", "10") else
                         0.01, "nsd": 0.001})
    with open(path / "security.csv", "w", newline="") as fh:
        w = csv.DictWriter(fh, fieldnames=list(rows[0]))
        w.writeheader()
        w.writerows(rows)


def test_a_cell_above_the_ned_target_is_listed(tmp_path):
    _security(tmp_path, 0.05)
    got = shortfalls.cssal_security(tmp_path)
    assert [r[0] for r in got] == ["NED/NSD of `zadiab_cssal_bad_x1`"]
    assert "NED 0.050 (typ, 10 MHz)" in got[0][2]


def test_cells_that_meet_the_target_are_not_listed(tmp_path):
    _security(tmp_path, 0.015)
    assert shortfalls.cssal_security(tmp_path) == []


_BUILD_HEAD = ("cells,search_steps,most_steps,processes,cores,total_wall_s,"
               "synthesis_cpu_s,slowest\n")


def _build(path, steps, wall=30.0):
    (path / "build.csv").write_text(
        _BUILD_HEAD + f"28,{steps},x {steps // 2},2,8,{wall},58.0,x 9.0 s\n")


def test_a_build_one_step_over_the_limit_is_listed(tmp_path):
    _build(tmp_path, shortfalls.BUILD_MAX_STEPS + 1)
    got = shortfalls.build_steps(tmp_path)
    assert len(got) == 1
    assert f"{shortfalls.BUILD_MAX_STEPS + 1} steps" in got[0][2]


def test_a_build_at_the_limit_is_not_listed(tmp_path):
    # however long it took: the wall time is information only
    _build(tmp_path, shortfalls.BUILD_MAX_STEPS, wall=1000.0)
    assert shortfalls.build_steps(tmp_path) == []


def test_a_build_without_the_step_count_is_not_measured(tmp_path):
    assert shortfalls.build_steps(tmp_path)[0][2] == "not measured"
    (tmp_path / "build.csv").write_text(        # the wall-time-only CSV
        "cells,processes,cores,total_wall_s,synthesis_cpu_s,slowest\n"
        "28,2,8,30.0,58.0,x 9.0 s\n")
    got = shortfalls.build_steps(tmp_path)
    assert len(got) == 1 and got[0][2] == "not measured"


def test_a_step_count_that_is_not_a_count_names_the_line(tmp_path):
    (tmp_path / "build.csv").write_text(
        _BUILD_HEAD + "28,12.5k,x 9,2,8,30.0,58.0,x 9.0 s\n")
    with pytest.raises(ValueError, match=r"build\.csv:2: search_steps"):
        shortfalls.build_steps(tmp_path)


def test_a_short_monte_carlo_run_is_listed(tmp_path):
    from zadiab.char.mismatch import CELLS, SAMPLES
    assert len(shortfalls.mismatch(tmp_path)) == 1          # not run
    head = "cell,corner,freq_MHz,seed,mean_E_fJ,NED,NSD,function_ok\n"
    full = "".join(f"{c},typ,10,{s},50,0.01,0.005,True\n" for c in CELLS
                   for s in range(SAMPLES))
    (tmp_path / "mismatch.csv").write_text(head + full)
    assert shortfalls.mismatch(tmp_path) == []
    (tmp_path / "mismatch.csv").write_text(
        head + "".join(full.splitlines(True)[1:]))        # one sample short
    got = shortfalls.mismatch(tmp_path)
    assert len(got) == 1 and f"`{CELLS[0]}` {SAMPLES - 1}" in got[0][2]


def _styles(path, ned_syal):
    rows = [{"cell": cell, "style": cell.split("_")[1], "corner": c,
             "frequency_mhz": f, "ned": ned, "nsd": 0.01}
            for c, f in shortfalls.SYAL_POINTS
            for cell, ned in ((shortfalls.SYAL, ned_syal),
                              (shortfalls.ECRL, 0.8))]
    with open(path / "security.csv", "w", newline="") as fh:
        w = csv.DictWriter(fh, fieldnames=list(rows[0]))
        w.writeheader()
        w.writerows(rows)


def test_syal_just_under_its_factor_below_ecrl_is_listed(tmp_path):
    f = shortfalls.SYAL_NED_FACTOR
    _styles(tmp_path, 0.8 / (f - 0.01))         # 3.99 x below ECRL
    got = shortfalls.syal_security(tmp_path)
    assert [r[0] for r in got] == ["SyAL's symmetric discharge"]
    assert got[0][2].count("against 0.800") == len(shortfalls.SYAL_POINTS)


def test_syal_just_past_its_factor_below_ecrl_is_not_listed(tmp_path):
    f = shortfalls.SYAL_NED_FACTOR
    _styles(tmp_path, 0.8 / (f + 0.01))         # 4.01 x below ECRL
    assert shortfalls.syal_security(tmp_path) == []


def _verification(path, verdict):
    (path / "verification.csv").write_text(
        "cell,corner,entry,committed,independent,ratio,verdict,source\n"
        "zadiab_cssal_invbuf_x1,typ,Y.cell_rise,3.2,3.19,1.0031,pass,x.lib\n"
        f"zadiab_cssal_invbuf_x1,slow,Y_N.fall_power,0,0.11,0,{verdict},"
        "x.lib\n")


def test_a_failing_verification_entry_is_listed(tmp_path):
    assert len(shortfalls.verification(tmp_path)) == 1      # not run
    _verification(tmp_path, "fail")
    got = shortfalls.verification(tmp_path)
    assert [r[0] for r in got] == \
        ["Independent check of Y_N fall_power (slow)"]
    assert "`zadiab_cssal_invbuf_x1` Y_N.fall_power 0 / 0.11" in got[0][2]


def test_verification_entries_that_agree_are_not_listed(tmp_path):
    _verification(tmp_path, "pass")
    assert shortfalls.verification(tmp_path) == []


# Probes just past each limit: every other cell and point well inside, so
# the one value past its limit is the only row.
CELLS3 = ("zadiab_cssal_a_x1", "zadiab_cssal_b_x1", "zadiab_cssal_c_x1")


def _points(path, cell, corner, f, column, value):
    rows = [{"cell": c, "style": "cssal", "corner": k, "frequency_mhz": m,
             "ned": 0.01, "nsd": 0.001, "ideal_ned": 0.005}
            for c in CELLS3 for k, m in shortfalls.NED_MAX]
    for r in rows:
        if (r["cell"], r["corner"], r["frequency_mhz"]) == (cell, corner, f):
            r[column] = value
    with open(path / "security.csv", "w", newline="") as fh:
        w = csv.DictWriter(fh, fieldnames=list(rows[0]))
        w.writeheader()
        w.writerows(rows)


def _past(limit, factor):
    """A value ``factor`` steps of 0.5 % of the limit from it: 0.0201
    against 0.02 for +1, 0.0199 for -1."""
    return limit * (1 + factor * 0.005)


@pytest.mark.parametrize("point,column,table", [
    (("typ", "10"), "ned", shortfalls.NED_MAX),
    (("typ", "1"), "ned", shortfalls.NED_MAX),
    (("slow", "10"), "ned", shortfalls.NED_MAX),
    (("typ", "10"), "nsd", shortfalls.NSD_MAX),
    (("typ", "1"), "nsd", shortfalls.NSD_MAX)],
    ids=["ned-typ10", "ned-typ1", "ned-slow10", "nsd-typ10", "nsd-typ1"])
def test_one_cell_just_past_one_security_limit_alone_is_listed(
        tmp_path, point, column, table):
    limit = table[point]
    cell = CELLS3[1]
    _points(tmp_path, cell, *point, column, _past(limit, -1))
    assert shortfalls.cssal_security(tmp_path) == []
    _points(tmp_path, cell, *point, column, _past(limit, 1))
    got = shortfalls.cssal_security(tmp_path)
    assert [r[0] for r in got] == [f"NED/NSD of `{cell}`"]
    want = f"{column.upper()} {_past(limit, 1):.3f} ({point[0]}, " \
        f"{point[1]} MHz)"
    assert got[0][2].split(" - ")[0] == want


def test_the_slow_corner_holds_its_own_looser_ned_limit(tmp_path):
    # 0.0201 at slow 10 MHz is inside slow's 0.03: the typ limit is not
    # applied there
    _points(tmp_path, CELLS3[0], "slow", "10", "ned",
            _past(shortfalls.NED_MAX[("typ", "10")], 1))
    assert shortfalls.cssal_security(tmp_path) == []


def test_one_cell_just_past_the_schematic_ned_limit_alone_is_listed(
        tmp_path):
    lim = shortfalls.SCH_IDEAL_NED_MAX
    _points(tmp_path, CELLS3[2], *shortfalls.SCH_IDEAL_AT, "ideal_ned",
            _past(lim, -1))
    assert shortfalls.schematic_balance(tmp_path) == []
    _points(tmp_path, CELLS3[2], *shortfalls.SCH_IDEAL_AT, "ideal_ned",
            _past(lim, 1))
    got = shortfalls.schematic_balance(tmp_path)
    assert [(r[0], r[2]) for r in got] == [
        (f"Schematic NED of `{CELLS3[2]}`", f"NED {_past(lim, 1):.4f}")]


@pytest.mark.parametrize("point", shortfalls.SYAL_POINTS,
                         ids=[f"{c}{f}" for c, f in shortfalls.SYAL_POINTS])
def test_syal_just_under_its_factor_at_one_point_alone_is_listed(
        tmp_path, point):
    f = shortfalls.SYAL_NED_FACTOR
    _styles(tmp_path, 0.8 / (f + 0.01))
    text = (tmp_path / "security.csv").read_text().splitlines()
    # at this point alone SyAL's NED 3.99 x below ECRL's
    near = f"{shortfalls.SYAL},syal,{point[0]},{point[1]},"
    text = [line if not line.startswith(near) else
            near + f"{0.8 / (f - 0.01)},0.01" for line in text]
    (tmp_path / "security.csv").write_text("\n".join(text) + "\n")
    got = shortfalls.syal_security(tmp_path)
    assert len(got) == 1 and got[0][2] == \
        f"{0.8 / (f - 0.01):.3f} against 0.800 ({point[0]}, {point[1]} MHz)"


def _drop_limit_mv():
    from zadiab.char.bench import CORNERS
    return shortfalls.RAIL_DROP_MAX * CORNERS["typ"].vdd * 1e3


def _budget(drop_mv):
    return {"drop_mv": drop_mv, "drop_rail_mv": drop_mv / 2,
            "drop_via_mv": drop_mv / 2, "cell": "zadiab_x", "n": 10.0}


def test_a_rail_drop_just_past_its_limit_is_listed():
    rows = shortfalls.rail_drop(_budget(_drop_limit_mv() * 1.001))
    assert [r[0] for r in rows] == ["VPC rail IR drop"]
    assert "33 mV" in rows[0][1]


def test_a_rail_drop_at_its_limit_is_not_listed():
    assert shortfalls.rail_drop(_budget(_drop_limit_mv())) == []
    assert shortfalls.rail_drop(_budget(_drop_limit_mv() * 0.999)) == []


def test_the_budget_row_just_past_the_drop_limit_is_listed(monkeypatch):
    """The real budget (the committed peak currents, the kit's resistances)
    is within the limit; every cell's peak current scaled so that the drop
    lands just past it makes it a row, and just under it not."""
    from zadiab import docs
    drop = docs.rail_budget()["drop_mv"]
    assert 0 < drop <= _drop_limit_mv()
    assert shortfalls.rail_drop() == []
    cols = docs._security_columns()
    for k, listed in ((1.001, True), (0.999, False)):
        scale = k * _drop_limit_mv() / drop
        monkeypatch.setattr(docs, "_security_columns", lambda: {
            c: (e, i * scale) for c, (e, i) in cols.items()})
        assert bool(shortfalls.rail_drop()) is listed


def _views(tmp_path, lib_extra="", antenna=True):
    """A copy of the committed views, each Liberty with ``lib_extra`` added
    to its first cell, the LEF with its antenna areas (or without)."""
    import re
    from zadiab.char.liberty import CORNERS, lib_path
    from zadiab.library import ROOT
    d = tmp_path / "views"
    d.mkdir(parents=True)
    for c in CORNERS:
        text = lib_path(c).read_text()
        i = text.index("    area : ")
        (d / lib_path(c).name).write_text(text[:i] + lib_extra + text[i:])
    lef = (ROOT / "views" / "zadiab.lef").read_text()
    assert re.search(r"ANTENNA(?:GATE|DIFF)AREA", lef)
    if not antenna:
        lef = re.sub(r"^.*ANTENNA(?:GATE|DIFF)AREA.*\n", "", lef,
                     flags=re.M)
    (d / "zadiab.lef").write_text(lef)
    return d


ALL_PARTS = ("  lu_table_template (delay_5) { }\n"
             "    timing_type : falling_edge ;\n"
             "    max_capacitance : 0.05 ;\n"
             "    cell_leakage_power : 1e-6 ;\n")


def test_each_part_of_the_timing_view_alone_missing_is_listed(tmp_path):
    lines = ALL_PARTS.splitlines(keepends=True)
    assert shortfalls.timing_view(_views(tmp_path / "all",
                                         "".join(lines))) == []
    for k, (what, *_rest) in enumerate(shortfalls.TIMING_VIEW):
        if k < len(lines):
            d = _views(tmp_path / str(k), "".join(lines[:k] + lines[k + 1:]))
        else:
            d = _views(tmp_path / str(k), "".join(lines), antenna=False)
        assert [r[0] for r in shortfalls.timing_view(d)] == \
            [f"Timing view: {what}"], what


def test_one_corner_without_a_part_is_listed_by_name(tmp_path):
    from zadiab.char.liberty import lib_path
    d = _views(tmp_path, ALL_PARTS)
    slow = d / lib_path("slow").name
    slow.write_text(slow.read_text().replace("max_capacitance", "max_cap"))
    rows = shortfalls.timing_view(d)
    assert len(rows) == 1 and slow.name in rows[0][2], rows

"""House rules the checks rely on: every ngspice run is one thread
(OMP_NUM_THREADS=1 and ngspice's own num_threads, counted in a real run)
with the kit's PDK, every module that starts ngspice
takes its environment from the one place that sets it (the
characterisation's, or the independent bench's own), the generated files
the repository never holds are ignored by git, and the independent bench
(zadiab/verify) imports nothing of the characterisation.  OpenROAD runs on
one thread with one seed (two runs of a netlist give one DEF); parallel
sessions each have their own folder; a characterisation with a failed
corner leaves the previous results whole; project files name documents by
title and section, never provenance; the block flow writes nothing into
the source tree.  Each check has a planted case that must fail it."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from zadiab import tools
from zadiab.char import bench

ROOT = Path(__file__).resolve().parent.parent


def test_ngspice_environment_is_one_thread_and_the_kit():
    env = bench.environment()
    assert env["OMP_NUM_THREADS"] == "1"
    assert env["PDK"] == "ihp-sg13g2"


#: A bench long enough to watch: an inverter of the kit's 3.3 V devices
#: (PSP, an OSDI model, loaded in ngspice's OpenMP loop) for 2000 steps.
_THREAD_DECK = """* threads of one ngspice run
.lib cornerMOShv.lib mos_tt
X1 y a 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
X2 y a v v sg13_hv_pmos w=2u l=0.45u ng=1
Vv v 0 3.3
Va a 0 pulse(0 3.3 0 1n 1n 5n 10n)
.control
tran 5p 10n
quit
.endc
.end
"""


def _threads_of_a_run(folder: Path) -> int:
    """The most threads the ngspice process of a run in ``folder`` shows
    (its /proc status, read until it ends)."""
    (folder / "t.sp").write_text(_THREAD_DECK)
    p = tools.popen(["ngspice", "-b", "t.sp"], cwd=folder,
                    env=bench.environment(), stdout=subprocess.DEVNULL,
                    stderr=subprocess.DEVNULL)
    most = 0
    status = Path(f"/proc/{p.pid}/status")
    while p.poll() is None:
        try:
            text = status.read_text()
        except (FileNotFoundError, ProcessLookupError):
            break
        m = re.search(r"^Threads:\s+(\d+)", text, re.M)
        if m:
            most = max(most, int(m.group(1)))
    assert p.wait() == 0
    return most


def test_an_ngspice_run_is_one_thread(tmp_path):
    bench.prepare(tmp_path / "run")
    assert _threads_of_a_run(tmp_path / "run") == 1
    # the planted case: the kit's .spiceinit alone, OMP_NUM_THREADS=1 set
    # all the same, runs ngspice's own two threads
    (tmp_path / "kit").mkdir()
    shutil.copy(bench.SPICEINIT, tmp_path / "kit" / ".spiceinit")
    assert _threads_of_a_run(tmp_path / "kit") == 2


def test_every_ngspice_run_takes_that_environment():
    runs = 0
    for p in sorted((ROOT / "zadiab").rglob("*.py")):
        text = p.read_text()
        for m in re.finditer(r"(?:subprocess|tools)\.run\(\s*\[\s*\"ngspice\"",
                             text):
            call = text[m.start():text.index(")", text.index("]", m.end()))]
            assert "env=bench.environment(" in call or \
                "env=environment(" in call, f"{p}: ngspice without " \
                "bench.environment()"
            runs += 1
    assert runs >= 2


def test_gitignore_hides_what_is_never_committed():
    lines = (ROOT / ".gitignore").read_text().split()
    for pat in ("*.spef", "*.def", "*.log", "/build/"):
        assert pat in lines


#: A wall-clock limit: a subprocess or wait given seconds.
_SECONDS = re.compile(r"\btimeout\s*=\s*[\d.]+")


def _wall_clock_limits(text: str) -> list:
    return [m.group(0) for m in _SECONDS.finditer(text)]


def test_no_wall_clock_limits_in_the_code_or_the_tests():
    # limits are counts (steps, iterations, vectors): a loaded machine must
    # not turn a slow run into a failure
    found = {}
    for p in sorted(list((ROOT / "zadiab").rglob("*.py")) +
                    list((ROOT / "tests").rglob("*.py"))):
        if p.name == "test_house.py":
            continue
        hits = _wall_clock_limits(p.read_text())
        if hits:
            found[str(p.relative_to(ROOT))] = hits
    assert found == {}


def test_a_wall_clock_limit_is_found():
    # the planted case
    assert _wall_clock_limits('subprocess.run(["magic"], timeout=600)') == \
        ["timeout=600"]
    assert _wall_clock_limits("ex.map(f, jobs)") == []


#: An import of the characterisation: absolute or relative (``..char``).
_CHAR_IMPORT = re.compile(r"^\s*(?:from\s+(?:zadiab\.char\b|\.\.char\b|"
                          r"\.\.\s+import\s+(?:[\w\s,()]*\b)?char\b)|"
                          r"import\s+zadiab\.char\b)", re.M)


def _char_imports(text: str) -> list:
    return [m.group(0).strip() for m in _CHAR_IMPORT.finditer(text)]


def test_the_verification_bench_imports_nothing_of_the_characterisation():
    # zadiab/verify checks the characterisation: written apart from it
    found = {}
    files = sorted((ROOT / "zadiab" / "verify").rglob("*.py"))
    assert len(files) >= 5
    for p in files:
        hits = _char_imports(p.read_text())
        if hits:
            found[str(p.relative_to(ROOT))] = hits
    assert found == {}


@pytest.mark.parametrize("line", [
    "from zadiab.char import bench", "from ..char.clocks import CX_PULSE",
    "import zadiab.char.bench as b", "from .. import arch, char",
    "    from zadiab.char.liberty import lib_path"])
def test_an_import_of_the_characterisation_is_found(line):
    assert _char_imports(f"import numpy\n{line}\n") != []
    assert _char_imports("from ..arch import PHASES\nfrom . import deck\n"
                         "from .. import cdl, functions\n") == []


def _def_body(text: str) -> str:
    """A DEF without the lines that may carry a date or a version."""
    return "\n".join(x for x in text.splitlines()
                     if not x.startswith(("#", "VERSION")))


def test_place_and_route_is_repeatable(built, tmp_path):
    # OpenROAD on one thread with one seed (arch.OPENROAD_SEED): one
    # netlist, one DEF
    from zadiab.block import flow
    out, _ = built
    defs = []
    for k in (1, 2):
        res = flow.run(ROOT / "tests" / "cases" / "block" / "good.v",
                       out=tmp_path / f"run{k}", build_dir=out,
                       checks=False, log=lambda *a: None)
        assert res["ok"], res
        defs.append(_def_body((tmp_path / f"run{k}" / "t.def").read_text()))
    assert defs[0] == defs[1]
    # the damaged copy: one component moved a site is a different DEF
    moved = re.sub(r"(\+ PLACED \( )(\d+)", lambda m: m.group(1) +
                   str(int(m.group(2)) + 480), defs[1], count=1)
    assert moved != defs[0]


def test_the_openroad_seed_reaches_the_router():
    from zadiab.arch import OPENROAD_SEED
    tcl = (ROOT / "zadiab" / "block" / "pnr.tcl").read_text()
    assert "grt::set_seed $::env(SEED)" in tcl
    src = (ROOT / "zadiab" / "block" / "pnr.py").read_text()
    assert "SEED=str(OPENROAD_SEED)" in src
    assert isinstance(OPENROAD_SEED, int)


def test_every_openroad_call_is_one_thread():
    calls = 0
    for p in sorted((ROOT / "zadiab").rglob("*.py")):
        text = p.read_text()
        for m in re.finditer(r"\[\s*\"openroad\"([^\]]*)\]", text):
            assert '"-threads", "1"' in m.group(1), f"{p}: {m.group(0)}"
            calls += 1
    assert calls >= 2


def test_parallel_sessions_each_have_their_own_folder(tmp_path):
    # every session copies the kit's .spiceinit into its folder: two in one
    # folder would rewrite it under each other (a corner or kind named
    # twice runs once)
    from zadiab.char import run
    work = run.jobs(["typ", "slow", "typ"], ["c"], [10e6], {},
                    ["extracted", "schematic", "extracted"], tmp_path)
    dirs = [run.session_dir(j) for j in work]
    assert len(dirs) == 4 and len(set(dirs)) == len(dirs)
    # the damaged copy: a list with a repeated job shares a folder
    assert len(set(run.session_dir(j) for j in work + work[:1])) < \
        len(work) + 1


def _fake_corner_job(fail):
    def job(args):
        corner = args[0]
        if corner == fail:
            raise RuntimeError(f"ngspice failed in {corner}")
        return corner, {"extracted": {f"{corner}_10MHz": {
            "zadiab_cssal_inv_x1": {"new": True}}}}, 0.0
    return job


def _characterise(monkeypatch, out, fail):
    from concurrent.futures import ThreadPoolExecutor

    from zadiab.char import run
    # the sessions in this process, where the patched job is seen
    monkeypatch.setattr(run, "ProcessPoolExecutor", ThreadPoolExecutor)
    monkeypatch.setattr(run, "netlists", lambda cells, kinds: {})
    monkeypatch.setattr(run, "_corner_job", _fake_corner_job(fail))
    return run.characterise(["zadiab_cssal_inv_x1"], corners=("typ", "slow"),
                            freqs=[10e6], out=out, kinds=("extracted",))


def _old_results(out):
    out.mkdir()
    old = {}
    for corner in ("typ", "slow"):
        p = out / f"{corner}_10MHz.json"
        p.write_text('{"zadiab_cssal_inv_x1": {"old": true}}')
        old[p] = p.read_text()
    return old


def test_a_failed_corner_leaves_the_previous_results(tmp_path, monkeypatch):
    out = tmp_path / "char"
    old = _old_results(out)
    with pytest.raises(RuntimeError, match="ngspice failed in slow"):
        _characterise(monkeypatch, out, fail="slow")
    assert {p: p.read_text() for p in old} == old
    assert sorted(p.name for p in out.glob("*.json*")) == \
        ["slow_10MHz.json", "typ_10MHz.json"]


def test_a_whole_characterisation_replaces_them(tmp_path, monkeypatch):
    # the same run without the failing corner writes every corner
    out = tmp_path / "char"
    old = _old_results(out)
    _characterise(monkeypatch, out, fail=None)
    for p in old:
        assert '"new": true' in p.read_text()
    assert not list(out.glob("*.tmp"))


#: What project files never say: documents are named by title and
#: section, never by issue or part number, and nobody's work is attributed.
_PROVENANCE = re.compile(r"\bissues?\b|\bpart\s+[0-9]|\bmission\b|"
                         r"\bseed papers?\b|\bseed sec\.|\(the seed\b|"
                         r"\bthe seed's (?:figure|published)|"
                         r"\bseed circuits?\b|"
                         r"\bfor review\b|\breviewers?\b|\bhelpers?\b", re.I)
_WORDED = ("zadiab", "netlists", "docs", "tests", ".ci", "templates")


def _provenance(text: str) -> list:
    return [m.group(0) for m in _PROVENANCE.finditer(text)]


def test_project_files_name_documents_not_provenance():
    files = [p for d in _WORDED if (ROOT / d).exists()
             for p in (ROOT / d).rglob("*") if p.is_file()]
    files += [ROOT / "README.md", ROOT / "Makefile"]
    found = {}
    for p in sorted(files):
        if p.name == "test_house.py" or "__pycache__" in p.parts or \
                p.suffix in (".gds", ".pyc"):
            continue
        try:
            hits = _provenance(p.read_text())
        except UnicodeDecodeError:
            continue
        if hits:
            found[str(p.relative_to(ROOT))] = hits
    assert found == {}


@pytest.mark.parametrize("planted", [
    # (the phrases built from pieces, so that this file does not read as
    # one carrying them)
    "# see iss" + "ue 8", "as part 5 asks", "the mission asks for",
    "the second seed paper", "ECRL (seed sec. 4.1)", "(the seed, sec. 4)",
    "The seed's figures", "a table for review", "the reviewer's note",
    "a hel" + "per wrote it"])
def test_provenance_is_found(planted):
    assert _provenance(f"x = 1\n{planted}\n") != []
    assert _provenance("the paper's sec. 4.2, Fig. 5; a part of the cell; "
                       "the seed of every OpenROAD step") == []


#: Folders of the repository that runs may write into (or that are no part
#: of it).
_WRITABLE = {"build", ".venv", ".git", ".pytest_cache", "__pycache__"}


def _tree(root: Path) -> set:
    """Every file under root, outside the writable folders."""
    import os
    found = set()
    for d, dirs, files in os.walk(root):
        dirs[:] = [x for x in dirs if x not in _WRITABLE]
        found |= {str(Path(d, f).relative_to(root)) for f in files}
    return found


def test_the_block_flow_writes_nothing_into_the_source_tree(built):
    from zadiab.block import erc, flow, netlist
    from zadiab.library import BUILD
    # its default output is under build/
    assert BUILD == ROOT / "build"
    assert flow.run.__defaults__[2] == BUILD
    out, _ = built
    before = _tree(ROOT)
    src = ROOT / "tests" / "cases" / "block" / "good.v"
    pins = netlist.lef_pins((out / "lef" / "zadiab.lef").read_text())
    erc.check(netlist.read(src, None, pins=pins), pins)
    res = flow.run(src, build_dir=out, checks=False, log=lambda *a: None)
    assert res["ok"], res
    assert (out / "blocks" / "t" / "t.def").exists()
    assert _tree(ROOT) - before == set()


def test_a_file_written_into_the_tree_is_found(tmp_path):
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "x.def").write_text("")
    before = _tree(tmp_path)
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "t.def").write_text("")
    (tmp_path / "build" / "y.def").write_text("")
    assert _tree(tmp_path) - before == {"netlists/t.def"}


CI_RUN = ROOT / ".ci" / "run"


def _ci_copy(tmp_path, limit_s, make_body):
    """.ci/run with its limit set to ``limit_s``, in a tree of its own whose
    ``make`` is a stub running ``make_body``; returns (exit status, out)."""
    text = CI_RUN.read_text()
    assert text.count("LIMIT_S=3600\n") == 1
    (tmp_path / ".ci").mkdir(parents=True)
    (tmp_path / ".ci" / "run").write_text(text.replace(
        "LIMIT_S=3600\n", f"LIMIT_S={limit_s}\n"))
    (tmp_path / "reports").mkdir()
    (tmp_path / "reports" / "shortfalls.md").write_text("# Shortfalls\n")
    stub = tmp_path / "bin" / "make"
    stub.parent.mkdir()
    stub.write_text(f"#!/bin/sh\n{make_body}\n")
    stub.chmod(0o755)
    env = dict(__import__("os").environ,
               PATH=f"{stub.parent}:/usr/bin:/bin")
    p = subprocess.run(["bash", str(tmp_path / ".ci" / "run")], env=env,
                       capture_output=True, text=True)
    return p.returncode, p.stdout


def test_ci_holds_its_sixty_minutes(tmp_path):
    # the README's limit: 60 minutes on 2 cores
    assert "LIMIT_S=3600\n" in CI_RUN.read_text()
    assert "60 minutes" in (ROOT / "README.md").read_text()
    rc, out = _ci_copy(tmp_path / "ok", 30, "exit 0")
    assert rc == 0 and "# Shortfalls" in out, out


def test_ci_past_its_limit_fails(tmp_path):
    # passing tests that take longer than the limit (a stub make of 3 s
    # against a limit of 1 s) fail CI
    rc, out = _ci_copy(tmp_path / "slow", 1, "sleep 3")
    assert rc == 1 and "longer than its 1 s" in out, out
    # and failing tests fail it within the limit
    rc, out = _ci_copy(tmp_path / "red", 30, "exit 2")
    assert rc != 0 and "longer" not in out, out

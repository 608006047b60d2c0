"""The programs the project runs, and which of them this machine lacks.

A check that needs a missing program must fail, naming it, never skip
(tests/test_tools.py).  Every call of one of these programs goes through
run() / popen(), so a missing one stops with a message naming it, never a
bare FileNotFoundError.
"""
from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

#: program -> what it is needed for
REQUIRED = {
    "iverilog": "compiles the Verilog views and testbenches (Icarus)",
    "vvp": "runs the compiled Verilog testbenches (Icarus)",
    # every ngspice run takes zadiab.char.bench.environment() (one thread,
    # OMP_NUM_THREADS=1, and the kit's PDK variables)
    "ngspice": "simulates the extracted cells (characterisation)",
    "magic": "extracts the cells' parasitics",
    "openroad": "places and routes the blocks",
    "sta": "reads the Liberty views and times a pipeline (OpenSTA)",
    "klayout": "runs the kit's DRC and LVS decks",
}


class ToolMissing(RuntimeError):
    """A program the project runs is not installed where it is looked for."""


def require(name: str, env: dict | None = None,
            what: str | None = None) -> str:
    """The full path of program ``name`` (a bare name looked up on the PATH
    of ``env``, default os.environ; or a path); raises ToolMissing naming
    it and what it is (``what``, else its REQUIRED entry)."""
    path = (env if env is not None else os.environ).get("PATH", "")
    found = shutil.which(name, path=path) if os.sep not in name else \
        (name if os.access(name, os.X_OK) and Path(name).is_file() else None)
    if found is None:
        why = what or REQUIRED.get(Path(name).name)
        where = "not on PATH" if os.sep not in name else "not found"
        raise ToolMissing(f"{name} is {where}" + (f" ({why})" if why else ""))
    return found


def run(cmd: list, what: str | None = None,
        **kw) -> subprocess.CompletedProcess:
    """subprocess.run of cmd after require(cmd[0])."""
    cmd = [str(c) for c in cmd]
    cmd[0] = require(cmd[0], kw.get("env"), what)
    return subprocess.run(cmd, **kw)


def popen(cmd: list, what: str | None = None, **kw) -> subprocess.Popen:
    """subprocess.Popen of cmd after require(cmd[0])."""
    cmd = [str(c) for c in cmd]
    cmd[0] = require(cmd[0], kw.get("env"), what)
    return subprocess.Popen(cmd, **kw)


#: The line that makes an ngspice run one thread.  An ngspice built with
#: OpenMP sets its own thread count (2, in its spinit) over
#: OMP_NUM_THREADS; only its ``num_threads`` variable, read from the
#: .spiceinit beside the deck, brings it to one (tests/test_house.py counts
#: the threads of a real run).
NGSPICE_ONE_THREAD = "set num_threads=1"


def spiceinit(kit_init: Path, folder: Path) -> Path:
    """Write ``folder``/.spiceinit: the kit's (``kit_init``: its model paths
    and OSDI models) and one thread a run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / ".spiceinit"
    out.write_text(Path(kit_init).read_text().rstrip("\n") +
                   "\n\n* one thread a run: parallelism comes from sessions, "
                   f"each in its own folder\n{NGSPICE_ONE_THREAD}\n")
    return out


def home(var: str, default: str) -> Path:
    """The folder named by environment variable ``var`` (else default);
    raises ToolMissing naming the variable and the folder if it is
    absent."""
    p = Path(os.environ.get(var, default))
    if not p.is_dir():
        raise ToolMissing(f"${var} folder {p} does not exist")
    return p


def missing(path: str | None = None) -> dict:
    """The required programs not found on ``path`` (default: $PATH)."""
    path = os.environ.get("PATH", "") if path is None else path
    return {t: why for t, why in REQUIRED.items()
            if shutil.which(t, path=path) is None}


def ngspice_errors(text: str, lines: int = 8) -> str:
    """The first error lines of an ngspice log, each with the indented lines
    after it (where ngspice names the deck line: "line no. N from file
    ...")."""
    out, inside = [], False
    for line in text.splitlines():
        if "error" in line.lower():
            inside = True
            out.append(line.strip())
        elif inside and line[:1].isspace() and line.strip():
            out.append(line.strip())
        else:
            inside = False
        if len(out) >= lines:
            break
    return "\n".join(out)


def main() -> int:
    gone = missing()
    for t, why in gone.items():
        print(f"zadiab: {t} is not on PATH ({why})")
    return 1 if gone else 0


if __name__ == "__main__":
    raise SystemExit(main())

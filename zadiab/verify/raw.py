"""ngspice's binary rawfile (``write`` with filetype=binary): one real
plot, its variables and points, as numpy arrays."""
from __future__ import annotations

from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


def read(path: Path) -> dict:
    """{variable name (lower case): values}; 'time' is the scale.  Repeated
    time points (ngspice writes a breakpoint twice) are dropped."""
    path = Path(path)
    blob = path.read_bytes()
    mark = blob.find(b"Binary:\n")
    if mark < 0:
        raise RawError(f"{path}: not a binary rawfile (no 'Binary:' line)")
    head = blob[:mark].decode("ascii", "replace").splitlines()
    nvar = npts = None
    names, in_vars = [], False
    for line in head:
        if line.startswith("Flags:") and "complex" in line:
            raise RawError(f"{path}: a complex plot, not a transient")
        if line.startswith("No. Variables:"):
            nvar = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npts = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            in_vars = True
        elif in_vars and line.strip():
            names.append(line.split()[1].lower())
    if nvar is None or npts is None or len(names) != nvar:
        raise RawError(f"{path}: header without variables or points")
    data = np.frombuffer(blob, dtype="<f8", offset=mark + len(b"Binary:\n"))
    if data.size < nvar * npts:
        raise RawError(f"{path}: {data.size // nvar} of {npts} points")
    data = data[:nvar * npts].reshape(npts, nvar)
    t = data[:, 0]
    keep = np.concatenate([[True], np.diff(t) > 0])
    return {n: data[keep, i].copy() for i, n in enumerate(names)}

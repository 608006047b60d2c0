"""Shared fixtures: the library is built once per test session into a
temporary build directory, and the kit DRC runs once over all cells."""
from __future__ import annotations

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
os.environ.setdefault("PDK", "ihp-sg13g2")


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Every cell synthesised; GDS, sized CDL and LEF in a fresh build dir."""
    from zadiab import library
    out = tmp_path_factory.mktemp("build")
    cells = library.build(out=out, quiet=True)
    return out, cells


def _block(built, tmp_path_factory, name, text, checks=True,
           reference=None):
    from zadiab.block import flow
    out, _ = built
    d = tmp_path_factory.mktemp(name)
    src = d / f"{name}.v"
    src.write_text(text)
    ref = None
    if reference:
        ref = d / f"{name}_ref.v"
        ref.write_text(reference)
    res = flow.run(src, name, out=d / name, build_dir=out, checks=checks,
                   log=lambda *a: None, reference=ref)
    return d / name, res


@pytest.fixture(scope="session")
def fa_block(built, tmp_path_factory):
    """The pipelined full adder through the block flow, kit DRC and LVS
    included, its function against its arithmetic: (directory, result)."""
    from zadiab import pipeline
    d = pipeline.DESIGNS["zadiab_fa"]()
    text, _ = pipeline.verilog(d)
    return _block(built, tmp_path_factory, "zadiab_fa", text,
                  reference=pipeline.reference(d))


@pytest.fixture(scope="session")
def every_cell_block(built, tmp_path_factory):
    """A block with every cell of the library, through the block flow."""
    from zadiab.block import allcells
    paths = sorted((ROOT / "netlists").glob("*/*.cdl"))
    return _block(built, tmp_path_factory, allcells.TOP,
                  allcells.verilog(paths))

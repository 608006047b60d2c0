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


def _demonstrator(built, tmp_path_factory, name):
    """A demonstrator adder (zadiab.pipeline) through the block flow, kit
    DRC and LVS included, its function against its arithmetic, in a run
    folder of its own: (directory, result)."""
    from zadiab import pipeline
    d = pipeline.DESIGNS[name]()
    text, _ = pipeline.verilog(d)
    return _block(built, tmp_path_factory, name, text,
                  reference=pipeline.reference(d))


@pytest.fixture(scope="session")
def fa_block(built, tmp_path_factory):
    """The pipelined full adder (see _demonstrator)."""
    return _demonstrator(built, tmp_path_factory, "zadiab_fa")


@pytest.fixture(scope="session")
def rca4_block(built, tmp_path_factory):
    """The pipelined 4-bit ripple-carry adder (see _demonstrator)."""
    return _demonstrator(built, tmp_path_factory, "zadiab_rca4")


@pytest.fixture(scope="session")
def cla4_block(built, tmp_path_factory):
    """The pipelined 4-bit carry-lookahead adder (see _demonstrator)."""
    return _demonstrator(built, tmp_path_factory, "zadiab_cla4")


@pytest.fixture(scope="session")
def demonstrators(fa_block, rca4_block, cla4_block):
    """Every demonstrator of zadiab.pipeline.DESIGNS, routed once by the
    fixtures above: name -> (directory, result)."""
    from zadiab import pipeline
    got = {r["design"]: (d, r) for d, r in (fa_block, rca4_block,
                                            cla4_block)}
    assert list(got) == list(pipeline.DESIGNS), list(got)
    return got


@pytest.fixture(scope="session")
def every_cell_block(built, tmp_path_factory):
    """A block with every cell of the library, through the block flow."""
    from zadiab.block import allcells
    paths = sorted((ROOT / "netlists").glob("*/*.cdl"))
    return _block(built, tmp_path_factory, allcells.TOP,
                  allcells.verilog(paths))

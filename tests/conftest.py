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
           reference=None, reference_path=None):
    from zadiab.block import flow
    out, _ = built
    d = tmp_path_factory.mktemp(name)
    src = d / f"{name}.v"
    src.write_text(text)
    ref = reference_path
    if reference:
        ref = d / f"{name}_ref.v"
        ref.write_text(reference)
    res = flow.run(src, name, out=d / name, build_dir=out, checks=checks,
                   log=lambda *a: None, reference=ref)
    return d / name, res


def _demonstrator(built, tmp_path_factory, name):
    """A demonstrator (zadiab.pipeline: an adder, or an S-box) through the
    block flow, kit DRC and LVS included, its function against its
    arithmetic or its table, in a run folder of its own: (directory,
    result)."""
    from zadiab import pipeline
    refs = tmp_path_factory.mktemp(f"{name}_ref")
    src, ref, _ = pipeline.write(name, refs)
    return _block(built, tmp_path_factory, name, src.read_text(),
                  reference_path=ref)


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
def sbox_cssal_block(built, tmp_path_factory):
    """The CSSAL S-box test structure (see _demonstrator)."""
    return _demonstrator(built, tmp_path_factory, "zadiab_sbox_cssal")


#: the demonstrators make test routes (make demo routes every one of
#: zadiab.pipeline.DESIGNS)
CI_DEMONSTRATORS = ("zadiab_fa", "zadiab_rca4", "zadiab_cla4",
                    "zadiab_sbox_cssal")


@pytest.fixture(scope="session")
def demonstrators(fa_block, rca4_block, cla4_block, sbox_cssal_block):
    """The demonstrators make test routes, once, by the fixtures above:
    name -> (directory, result)."""
    got = {r["design"]: (d, r) for d, r in (fa_block, rca4_block,
                                            cla4_block, sbox_cssal_block)}
    assert tuple(got) == CI_DEMONSTRATORS, list(got)
    return got


@pytest.fixture(scope="session")
def every_cell_block(built, tmp_path_factory):
    """A block with every cell of the library, through the block flow."""
    from zadiab.block import allcells
    paths = sorted((ROOT / "netlists").glob("*/*.cdl"))
    return _block(built, tmp_path_factory, allcells.TOP,
                  allcells.verilog(paths))

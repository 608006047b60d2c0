"""Every rule value the project uses agrees with the kit's own DRC deck."""
import json
import os
from dataclasses import fields
from pathlib import Path

import pytest

from zadiab.rules import DRM_NAME, compare_with_deck, rules

DECK_JSON = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / \
    "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


@pytest.fixture(scope="module")
def deck():
    return json.loads(DECK_JSON.read_text())["drc_rules"]


def test_rules_match_kit_deck(deck):
    assert compare_with_deck(deck) == []


def test_every_rule_is_cross_checked():
    unchecked = {f.name for f in fields(rules())} - set(DRM_NAME) - {"w_min"}
    assert not unchecked, f"rules without a DRM twin: {unchecked}"


@pytest.mark.parametrize("key", ["Cnt_a", "NW_e1", "Gat_a3"])
def test_drift_is_caught(deck, key):
    """A deck that drifted from PDKMaster (or from KIT_ONLY) fails."""
    bad = dict(deck, **{key: float(deck[key]) + 0.01})
    assert compare_with_deck(bad), key


# A machine so loaded that every asyncio wait with a time limit runs out
# before its tasks finish: what importing the c4m-pdk-ihpsg13g2 package
# (which lays out its IO and standard cells at import, each under a 1 s
# asyncio wait) meets on a busy CI host.
SLOW = """
import asyncio
_wait = asyncio.wait
async def wait(fs, *, timeout=None, return_when=asyncio.ALL_COMPLETED):
    if timeout is None:
        return await _wait(fs, return_when=return_when)
    return set(), set(fs)        # the time limit ran out first
asyncio.wait = wait
"""


def _run_slowed(code, tmp_path):
    import subprocess
    import sys
    (tmp_path / "slow.py").write_text(SLOW + code)
    env = dict(os.environ, PYTHONPATH=str(Path(__file__).resolve().parents[1]))
    return subprocess.run([sys.executable, str(tmp_path / "slow.py")],
                          env=env, capture_output=True, text=True)


def test_the_kit_package_import_fails_on_a_slowed_machine(tmp_path):
    # the planted case: the import the rules used to make
    p = _run_slowed("import c4m.pdk.ihpsg13g2\n", tmp_path)
    assert p.returncode != 0
    assert "Timeout reached" in p.stderr


def test_rules_and_layers_load_on_a_slowed_machine(tmp_path):
    p = _run_slowed(
        "import sys\n"
        "from zadiab.rules import rules\n"
        "from zadiab.synth.layout import layer_map\n"
        "r = rules()\n"
        "print(r.m1_w, layer_map()['Metal1'])\n"
        "assert not any(m.startswith('c4m.flexcell') for m in sys.modules)\n",
        tmp_path)
    assert p.returncode == 0, p.stderr
    assert p.stdout.split()[0] == str(rules().m1_w)

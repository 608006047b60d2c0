# zadiab

An open cell library of adiabatic (charge-recovery) logic for the IHP SG13G2
open process, and the synthesiser that draws it.  Hand-written CDL netlists of
dual-rail adiabatic gates (CSSAL with and without the equalising transistor
Cx, 2N-2N2P, ECRL and SyAL) become guard-ringed layout in 3.3 V
thick-oxide rows: every NMOS block sits in a closed ptap ring, every PMOS
block in an NWell with a closed ntap ring, and the true and complement halves
of each cell are mirror images.  The cells are meant for DPA (power-analysis)
test structures: each one is checked in the kit's own DRC and LVS.

## Set-up and test

```sh
make        # creates .venv from requirements.txt and builds the library
make test   # runs the tests: kit DRC and LVS of every cell, damaged copies
```

Needs the IHP SG13G2 kit in `$PDK_ROOT` (default `/opt/pdk`) and a Python
with klayout for the kit's own scripts (`/opt/eda/bin/python`, or set
`ZADIAB_KIT_PYTHON`).  The Makefile sets `PDK=ihp-sg13g2`.

CI (`.ci/run`) has 2 cores and 60 minutes: a run that takes longer fails,
whatever its tests say.  Measured CI time (`.ci/run`, i.e. `make && make test`,
on a fresh clone with an empty `HOME`, pinned to 2 cores with `taskset -c
0,1`, 2026-12-17): 35.4 minutes in all, of which the 948 tests take 34.3
minutes (kit DRC and LVS of every cell, the gallery, every cell simulated
on its extraction at typ and slow, the independent verification bench at
typ, slow and fast, every CSSAL cell on its schematic with ideal inputs,
SyAL and ECRL side by side, the sized CDL against Magic's extraction, the
every-cell block, the full adder, the 4-bit RCA and CLA placed, routed,
signed off and checked in Icarus, the full adder simulated after
extraction, the shuttle die through the kit's full deck, the datasheets).
With the CSSAL S-box's P&R, sign-off and extracted simulation and the
antenna checks added since (1004 tests), a fresh clone took 51.4 minutes,
the tests 50.3, while a second CI run shared the machine.  `make test`
prints its 15 slowest tests.

Other targets: `make drc` (kit DRC on the library GDS), `make lvs` (kit LVS
per cell; a row cell without devices is checked abutted between two logic
cells), `make qa` (zadiab's own KLayout QA deck: rings, symmetry, straight
gates, clock rails, supply rails, quiet tracks), `make gallery` (every cell beside
and above others in every orientation: each row cell between copies of
every cell, rows flipped and shifted by one and by several sites, the
feedthrough over its copies at every shift; kit DRC), `make views` (refreshes the committed
`views/zadiab.lef`), `make report` (regenerates `reports/cells.md`),
`make docs` (the generated parts of `docs/architecture.md`), `make clean`.

Blocks: `make block NETLIST=my.v TOP=name` places and routes a structural
Verilog netlist of zadiab cells (each cell's phase from its clock
connections; every cell lists `.VPC .DISCHG .EVAL .CX` of its phase, and
the clock nets are ports) into `build/blocks/<name>/` (GDS, DEF, CDL, kit
DRC and LVS, `result.json`).  Before anything is written, an electrical
rule check (`zadiab/block/erc.py`) refuses a netlist that cannot work and
lists every error as `file:line: ...`; the netlist must follow:

* **one driver a net**: a cell output or an input port; every cell input
  connected and driven;
* **dual rails**: a cell's inputs X and X_N come from the Y and Y_N of one
  driver (either way round: that is an inversion) or from one input port
  pair, named `n` and `n_n`;
* **phases**: a phase's number is `(* phase = k *)` on its clock ports'
  declaration (`(* phase = 2 *) input vpc2, dis2, ev2, cx2;`), else the
  number that ends its VPC net's name (`vpc0` .. `vpc3`); a stage of phase
  k reads only stages of phase k - 1 (mod 4), so a feedback loop is a
  multiple of 4 stages long.  An input port's phase is the phase whose
  outputs it stands for, `(* phase = k *) input a, a_n;`; without one it is
  the phase before its readers, which must then all be of one phase;
* **no output left over**: every cell output drives a net that a cell or
  an output port reads, unless the net is declared `(* unused *) wire n;`;
* **assign**: `assign a = b;` between two plain nets (a port renamed, as
  a synthesis tool writes it) makes them one net, with the port's name,
  for P&R and LVS alike; anything else in an assign, or an assign joining
  two ports or two driven nets, is an error.

After DRC and LVS the flow checks its function in Icarus Verilog on
the cells' Verilog views (`views/zadiab_*.v`; the testbench and logs in
`function/`): every cell's output pair complementary in the hold quarter
of its phase and never high on both rails, for every input combination of
a small block, else random vectors with a fixed seed
(`zadiab/block/logic.py`: `EXHAUSTIVE_INPUTS`, `RANDOM_VECTORS`, `SEED`); with
`REFERENCE=file` also every output pair against that reference, at the
latency the netlist's stages give.  Data ports come in pairs `x`, `x_n`
(true, complement); the reference names the true rails only: a Verilog
module `<name>_ref` (or the file's only module) whose ports are the true
rails of the block's inputs and outputs, or a CSV truth table (a header of
those names, one row of 0/1 per vector applied).  The netlist is
simulated as P&R reads it (assigned nets joined), on its physical phases;
an input read by phase-k cells is written in phase k-1.  A netlist with a
feedback loop is not simulated yet (the loop is named and the check
fails: its state needs a first value the views do not give).  The verdict is `function` in
`result.json` next to `kit_drc` and `kit_lvs`, and a failing check (the
differing vectors listed) fails `make block`.  `make demo` does the same
for the demonstrator adders (FA, 4-bit RCA and CLA, each against its
arithmetic, `zadiab.pipeline.reference`) and the DPA test structures, the
PRESENT S-box behind a key addition in CSSAL and in 2N-2N2P (generated from
its table: `zadiab/sbox.py`, `docs/library.md`, The S-box; each against the
table over every ordered pair of its input values) into `build/demo/` and
`reports/demo.md`; `make sbox` extracts both S-boxes whole and simulates
them in ngspice through those 256 transitions at typ and slow
(`reports/sbox.md`); `make shuttle` puts them all on a die inside the kit's seal
ring, draws the kit's metal and active fill and runs the kit's full DRC
deck, density included (`reports/shuttle.md`).  `make demo` is redone only
when the library or the block flow changes.  `make test` signs off the same
adders, the CSSAL S-box (its first vectors simulated after extraction) and
a die of them on the library it builds (`tests/test_block.py`,
`tests/test_block_sim.py`, `tests/test_shuttle.py`): each block routed once,
in its own run folder.

Characterisation: `make char` (Magic extraction, one ngspice session per
corner - typ, slow, fast - every cell at 1 and 10 MHz), `make views`
(refreshes the committed LEF, characterisation table, Liberty
typ/slow/fast and Verilog), `make security` (`reports/security.md`,
`reports/security.csv`, `reports/transitions.csv`, `reports/coupling.csv`,
`reports/balancing.csv`: energy, peak current, NED/NSD on the extraction,
the sized schematic and the schematic with ideal inputs, the styles side
by side, each input's energy and peak current per transition, twin
coupling, what balancing costs), `make mismatch`
(`reports/mismatch.md` and `.csv`: NED of INV and AND2 over 20 Monte Carlo
samples of the kit's mismatch models), `make datasheets`
(`build/datasheets/<cell>.html`: the figures of the committed Liberty
typ/slow/fast, `reports/security.csv` and `reports/cells.md`, every page
read back and checked against them before it is written, and an energy
sweep over the power-clock frequency simulated for it;
`docs/characterisation.md`, Datasheets).  `make char` is redone only when the
library or the benches change.  `make test` simulates every cell at typ
and slow on its extracted netlist and compares it with the committed views.
`make verification` checks every Liberty entry and every security figure
(per input and transition included) with an independent bench (`zadiab/verify/`, written from
`docs/characterisation.md`, "Definitions", importing nothing of the
characterisation): `reports/verification.md` and `.csv`; what does not
agree is a row of `reports/shortfalls.md`.

Figures not yet met: `reports/shortfalls.md`, generated by `make
shortfalls` from the committed measurements and printed by CI at the end of
every run; `make release` refuses while it holds a row.  `make buildtime`
counts the router's search steps of the library build, its limit, and
times it on 2 processes for information (`reports/build.csv`); `make
tools` names any program the checks need that is missing (a missing one
fails the tests, never skips them); every call of one goes through
`zadiab/tools.py`, so a run without it stops naming it (and a failed
ngspice run quotes ngspice's own error lines, the deck's line number
among them).

The limits the library is held to, each with its code home:
`docs/specification.md`; every gate, where it is checked and the tests
that probe it just past its limit: `docs/gates.md`.  The cells and why they are built the way they are: `docs/library.md`; the row
architecture: `docs/architecture.md`; the measured state of every cell:
`reports/cells.md`.

## Layout of the repository

| path | what |
| --- | --- |
| `netlists/<style>/<cell>.cdl` | hand-written netlists, one cell per file, the paper's device roles in comments (format and what the build refuses: `docs/library.md`, Netlist format) |
| `templates/devices.toml` | W, L and fingers per device role (the only place sizes live) |
| `templates/routing.toml` | per-cell router options, each chosen by measurement and said why |
| `zadiab/rules.py` | design-rule values, read from PDKMaster (`c4m-pdk-ihpsg13g2`) |
| `zadiab/arch.py` | the row architecture (height, site, rails, rings, tracks); see `docs/architecture.md` |
| `zadiab/cdl.py`, `zadiab/template.py` | netlist reader / sized-CDL writer, template loader |
| `zadiab/synth/` | the synthesiser: `place` (mirror-symmetric strips, twins), the in-cell router by job - `route` (state, net order), `board` (shapes and rule checks), `search` (A* path search), `mirror` (twins, mirror copies, axis crossings), `pins` - `layout` (drawing), `choices` (templates/routing.toml) |
| `zadiab/lef.py`, `zadiab/antenna.py` | LEF (SITE and MACROs) and our LEF rules; the pins' antenna areas read from the layout by net |
| `zadiab/functions.py` | each cell's Boolean function; switch-level check of the netlists |
| `zadiab/balance.py` | switch-level charge balance of the netlists (`python -m zadiab.balance`) |
| `zadiab/qa.py` | our QA deck on polygons (klayout.db) |
| `zadiab/gallery.py`, `zadiab/rows.py` | abutment gallery; OpenROAD rows on our SITE (`zadiab/openroad/place_rows.tcl`) and the LEF's antenna data as OpenROAD reads them (`zadiab/openroad/antenna_pins.py`) |
| `zadiab/pipeline.py` | pipelined dual-rail demonstrators (FA, RCA4, CLA4, the S-boxes) as structural Verilog |
| `zadiab/sbox.py` | the PRESENT S-box behind a key addition as a gate network of a style's cells, generated from its table |
| `zadiab/block/` | the block flow: `netlist` (reader, phases, attributes, assign), `erc` (electrical rule check before P&R), `floorplan` (rows per phase, feedthrough columns), `pnr` (+ `pnr.tcl`: OpenROAD with fence regions, straps, fill), `merge` (GDS and CDL), `flow` (`make block`), `logic` (the function check in Icarus), `demo`, `shuttle`, `sim` (a routed block in ngspice after extraction), `sboxsim` (`make sbox`), `allcells` (the every-cell test block) |
| `zadiab/char/` | characterisation: `pex` (Magic), `schematic` (the sized CDL as ngspice subcircuits), `clocks` (four phases, CX and DISCHG pulses), `clockstudy` (candidate pulses compared), `bench` (ngspice decks: extracted, schematic, ideal inputs), `analyze`, `run`, `coupling` (twin nets alike to every net, on the extraction), `balcost` (what balancing costs), `liberty`, `security`, `stdcell` (context), `mismatch` (Monte Carlo), `datasheet` |
| `zadiab/metrics.py`, `tests/cases/` | energy/peak per cycle, NED, NSD; hand-worked traces |
| `zadiab/verilog.py` | behavioural Verilog with `specify` (timing from the Liberty) |
| `views/` | committed views: LEF, characterisation table, Liberty (typ, slow, fast), Verilog; `make datasheets` turns them and `reports/security.csv` into a page per cell in `build/datasheets/`, each figure checked against them |
| `zadiab/drc.py`, `zadiab/lvs.py` | the kit's DRC and LVS, with verdicts read from their reports |
| `build/` | everything generated (GDS, sized CDL, LEF, check runs); never committed |

Cell names: `zadiab_<style>_<function>[_nocx]_x<drive>`; the CDL file stem,
the subckt and the GDS top cell all carry that name.  Row cells (fill,
end-cap, feedthrough, tie, the balancing buffer) are
`zadiab_row_<function>_x<n>` (`netlists/row/`).  Figures of the specification not
yet met are listed in `reports/shortfalls.md`.

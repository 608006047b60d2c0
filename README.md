# zadiab

An open cell library of adiabatic (charge-recovery) logic for the IHP SG13G2
open process, and the synthesiser that draws it.  Hand-written CDL netlists of
dual-rail adiabatic gates (CSSAL with and without the equalising transistor
Cx, later 2N-2N2P, ECRL and SyAL) become guard-ringed layout in 3.3 V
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

Other targets: `make drc` (kit DRC on the library GDS), `make lvs` (kit LVS
per cell; a row cell without devices is checked abutted between two logic
cells), `make qa` (zadiab's own KLayout QA deck: rings, symmetry, straight
gates, clock rails, supply rails), `make gallery` (rows of every cell in
every orientation, kit DRC), `make views` (refreshes the committed
`views/zadiab.lef`), `make report` (regenerates `reports/cells.md`),
`make docs` (the generated parts of `docs/architecture.md`), `make clean`.

Blocks: `make block NETLIST=my.v TOP=name` places and routes a structural
Verilog netlist of zadiab cells (each cell's phase from its clock
connections; every cell lists `.VPC .DISCHG .EVAL .CX` of its phase, and
the clock nets are ports) into `build/blocks/<name>/` (GDS, DEF, CDL, kit
DRC and LVS, `result.json`).  `make demo` does the same for the
demonstrator adders (FA, 4-bit RCA and CLA) into `build/demo/` and
`reports/demo.md`; `make shuttle` puts them on a die inside the kit's seal
ring, draws the kit's metal and active fill and runs the kit's full DRC
deck, density included (`reports/shuttle.md`).

Characterisation (not part of `make test`, which runs a subset): `make char`
(Magic extraction, one ngspice session per corner, every cell at 1 and
10 MHz, ~4 minutes), `make views` (refreshes the committed LEF, Liberty
typ/slow and Verilog), `make security` (`reports/security.md` and
`reports/security.csv`: energy, peak current, NED/NSD, output coupling), `make datasheets` (`build/datasheets/<cell>.html`).

The cells and why they are built the way they are: `docs/library.md`; the row
architecture: `docs/architecture.md`; the measured state of every cell:
`reports/cells.md`.

## Layout of the repository

| path | what |
| --- | --- |
| `netlists/<style>/<cell>.cdl` | hand-written netlists, one cell per file, the paper's device roles in comments |
| `templates/devices.toml` | W, L and fingers per device role (the only place sizes live) |
| `zadiab/rules.py` | design-rule values, read from PDKMaster (`c4m-pdk-ihpsg13g2`) |
| `zadiab/arch.py` | the row architecture (height, site, rails, rings, tracks); see `docs/architecture.md` |
| `zadiab/cdl.py`, `zadiab/template.py` | netlist reader / sized-CDL writer, template loader |
| `zadiab/synth/` | the synthesiser: `place` (mirror-symmetric strips), `route` (in-cell Metal1/Metal2), `layout` (drawing) |
| `zadiab/lef.py` | LEF (SITE and MACROs) and our LEF rules |
| `zadiab/functions.py` | each cell's Boolean function; switch-level check of the netlists |
| `zadiab/balance.py` | switch-level charge balance of the netlists (`python -m zadiab.balance`) |
| `zadiab/qa.py` | our QA deck on polygons (klayout.db) |
| `zadiab/gallery.py`, `zadiab/rows.py` | abutment gallery; OpenROAD rows on our SITE (`zadiab/openroad/place_rows.tcl`) |
| `zadiab/pipeline.py` | pipelined dual-rail adders (FA, RCA4, CLA4) as structural Verilog |
| `zadiab/block/` | the block flow: `netlist` (reader, phases), `floorplan` (rows per phase, feedthrough columns), `pnr` (+ `pnr.tcl`: OpenROAD with fence regions, straps, fill), `merge` (GDS and CDL), `flow` (`make block`), `demo`, `shuttle`, `sim` (the routed FA in ngspice), `allcells` (the every-cell test block) |
| `zadiab/char/` | characterisation: `pex` (Magic), `clocks` (four phases, CX and DISCHG pulses), `bench` (ngspice decks), `analyze`, `run`, `coupling` (Y/Y_N to the clocks, on the extraction), `liberty`, `security`, `stdcell` (context), `datasheet` |
| `zadiab/metrics.py`, `tests/cases/` | energy/peak per cycle, NED, NSD; hand-worked traces |
| `zadiab/verilog.py` | behavioural Verilog with `specify` (timing from the Liberty) |
| `views/` | committed views: LEF, Liberty (typ, slow), Verilog |
| `zadiab/drc.py`, `zadiab/lvs.py` | the kit's DRC and LVS, with verdicts read from their reports |
| `build/` | everything generated (GDS, sized CDL, LEF, check runs); never committed |

Cell names: `zadiab_<style>_<function>[_nocx]_x<drive>`; the CDL file stem,
the subckt and the GDS top cell all carry that name.  Row cells (fill,
end-cap, feedthrough, tie, the balancing buffer) are
`zadiab_row_<function>_x<n>` (`netlists/row/`).  Figures of the mission not
yet met are listed in `reports/shortfalls.md`.

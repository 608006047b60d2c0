# Shortfalls

Figures of the mission not yet met.  CI prints this list (`.ci/run`); no
release is cut while it holds a row.

| figure | state | where it will be met |
| --- | --- | --- |
| Liberty at the fast corner | typical and slow only (`views/`) | `zadiab.char` with a `fast` corner (`mos_ff`) |
| Styles 2N-2N2P, ECRL, SyAL | only CSSAL (with and without Cx) is drawn | netlists under `netlists/<style>/` |
| CSSAL NED <= 0.02 and NSD <= 0.005 after extraction (typ, 1 and 10 MHz; slow <= 0.03), issue 8 | met by no cell at every point.  NED typ 10 MHz / 1 MHz / slow 10 MHz: INV x1 0.022 / 0.031 / 0.016, INV x2 0.042, XOR2 0.043, XOR2 x2 0.094, XOR3 0.101, MAJ3 0.152, AND2 0.195 (x2 0.161), OR2 0.175, AND3 0.478 (`reports/security.csv`).  The netlists are balanced (`zadiab.balance`; AND3's schematic 0.055 against 0.57 before), the clocks are (CX pulse, DISCHG held into the next evaluate: INV 0.095 -> 0.022).  What is left is layout: an input's wire beside or over a clock rail (AND3: A to VPC 3.8 fF, its energy follows A by 60 fJ), balancing nodes and their originals routed unlike each other, and Y/Y_N couplings where the mirror routing did not succeed | the router: keep inputs off the tracks beside a rail and Metal3 off the rails (tried: AND3 no longer routes in 17 tracks, so it needs the 18-track row or a better router), route each balancing node as its original's mirror image, Y/Y_N mirror routing for every cell |
| Y and Y_N couple alike to every clock (`zadiab/char/coupling.py`, 0.05 fF or 5 %), issue 8 | balanced: AND2 x1, AND3, INV x1 (and `row_buf_x1`), INV_nocx x1, XOR2 x2; unbalanced: AND2 x2, INV x2, INV_nocx x2, MAJ3, OR2, XOR2 x1, XOR3, `row_buf_x4` (`reports/security.md`) | Y/Y_N routed as mirror images with the clocks' branches symmetric (level 2 of the synthesiser) in more placements; today it falls back to plain routing after eight |
| Setup and hold in the Liberty | the clocking's T/8, not swept | a setup/hold sweep in `zadiab.char` |
| PRESENT S-box in 2N-2N2P and CSSAL | not started | part (5) |

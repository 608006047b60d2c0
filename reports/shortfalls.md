# Shortfalls

Figures of the mission not yet met.  CI prints this list (`.ci/run`); no
release is cut while it holds a row.

| figure | state | where it will be met |
| --- | --- | --- |
| Liberty at the fast corner | typical and slow only (`views/`) | `zadiab.char` with a `fast` corner (`mos_ff`) |
| Styles 2N-2N2P, ECRL, SyAL | only CSSAL (with and without Cx) is drawn | netlists under `netlists/<style>/` |
| CSSAL NED of the cells that are not self-dual | 0.4-0.6 at 10 MHz (AND2, OR2, AND3, MAJ3; `reports/security.md`) | balancing (dummy devices, or Cx driven from its reserved CX rail) |
| Setup and hold in the Liberty | the clocking's T/8, not swept | a setup/hold sweep in `zadiab.char` |
| PRESENT S-box in 2N-2N2P and CSSAL | not started | part (5) |

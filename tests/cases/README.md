# Hand-checked metric cases

Each CSV holds one supply's trace: `t` (s), `v` (V), `i` (A, current
delivered *by* the source into the circuit). `expected.json` holds the
numbers below, written as exact fractions; they were worked out by hand
here, not produced by `zadiab/metrics.py`.

Rules applied by hand (the same ones the code documents):

* Energy of a window `[a, b]`: take every sample strictly inside, plus the
  two edges; at an edge that falls between samples, `v` and `i` are each
  linearly interpolated and then multiplied (`p = v*i`). Then trapezoidal
  rule on `p`: `E = sum (p_j + p_{j+1})/2 * (t_{j+1} - t_j)`.
* Peak: largest `|i|` over the same points.
* Window k is `[t0 + k*period, t0 + (k+1)*period]`, k = 0..n-1.
* NED = (max - min) / max. NSD = sigma / mean, sigma the population
  standard deviation (divide by N).

## 1. `constant.csv` — constant current into constant voltage

t = 0,1,2,3,4; v = 2; i = 0.5 everywhere. t0 = 0, period = 1, n = 4.

* p = 2 * 0.5 = 1 at every sample.
* Each window is one segment of width 1: E = (1 + 1)/2 * 1 = **1**.
  Energies: 1, 1, 1, 1.
* Peaks: |i| = **0.5** in every window.
* NED = (1 - 1)/1 = **0**. mean = 1, every deviation 0, sigma = 0,
  NSD = 0/1 = **0**.

## 2. `triangle.csv` — two triangular current pulses

t = 0..8 step 1; v = 1; i = 0,1,2,1,0,2,4,2,0. t0 = 0, period = 4, n = 2.

* p = i (v = 1).
* Window [0,4], p = 0,1,2,1,0:
  (0+1)/2 + (1+2)/2 + (2+1)/2 + (1+0)/2 = 0.5 + 1.5 + 1.5 + 0.5 = **4**
  (= area of a triangle, base 4, height 2: 4*2/2 = 4).
* Window [4,8], p = 0,2,4,2,0:
  1 + 3 + 3 + 1 = **8** (base 4, height 4: 4*4/2 = 8).
* Peaks: **2**, **4**.
* NED = (8 - 4)/8 = **1/2**.
* mean = (4 + 8)/2 = 6; deviations -2, +2; sigma = sqrt((4 + 4)/2) = 2;
  NSD = 2/6 = **1/3**.

## 3. `recovered.csv` — energy returned to the supply

t = 0,1,2,3,4; v = 0,1,2,1,0 (a power-clock ramp up then down);
i = 1,1,0.5,-1,-2. t0 = 0, period = 2, n = 2.

* p = v*i = 0*1, 1*1, 2*0.5, 1*(-1), 0*(-2) = 0, 1, 1, -1, 0.
* Window [0,2], p = 0,1,1: (0+1)/2*1 + (1+1)/2*1 = 0.5 + 1 = **3/2**.
* Window [2,4], p = 1,-1,0: (1+(-1))/2*1 + (-1+0)/2*1 = 0 - 0.5 = **-1/2**
  (negative: more charge recovered than drawn).
* Peaks: window 1 |i| = 1,1,0.5 -> **1**; window 2 |i| = 0.5,1,2 -> **2**
  (t = 2 is in both windows).
* NED = (3/2 - (-1/2)) / (3/2) = 2 / (3/2) = **4/3**.
* mean = (3/2 - 1/2)/2 = 1/2; deviations +1, -1; sigma = sqrt((1+1)/2) = 1;
  NSD = 1 / (1/2) = **2**.

## 4. `nonuniform.csv` — non-uniform time grid

t = 0, 0.5, 2, 3, 4; v = 1; i = 2, 2, 0, 1, 1. t0 = 0, period = 2, n = 2.

* p = i.
* Window [0,2], points t = 0, 0.5, 2, p = 2, 2, 0:
  (2+2)/2*0.5 + (2+0)/2*1.5 = 1 + 1.5 = **5/2**.
* Window [2,4], points t = 2, 3, 4, p = 0, 1, 1:
  (0+1)/2*1 + (1+1)/2*1 = 0.5 + 1 = **3/2**.
* Peaks: **2** (samples 2,2,0), **1** (samples 0,1,1).
* NED = (5/2 - 3/2)/(5/2) = 1/(5/2) = **2/5**.
* mean = 2; deviations +1/2, -1/2; sigma = 1/2; NSD = (1/2)/2 = **1/4**.

## 5. `edges.csv` — window edges between samples, v and i both varying

t = 0,1,2,3,4; v = 0,2,2,2,0; i = 0,2,4,2,0.
t0 = 0.5, period = 1.25, n = 2: windows [0.5, 1.75] and [1.75, 3.0].

Edge values by linear interpolation:

* t = 0.5 (between t=0 and 1, halfway): v = (0+2)/2 = 1, i = (0+2)/2 = 1,
  p = 1*1 = 1. (Interpolating p itself would give (0+4)/2 = 2: the case
  tells the two rules apart.)
* t = 1.75 (between t=1 and 2, 3/4 of the way): v = 2, i = 2 + 0.75*(4-2)
  = 3.5, p = 7.
* t = 3.0 is a sample: v = 2, i = 2, p = 4.

Window 1, points t = 0.5, 1, 1.75, p = 1, 4, 7 (p(1) = 2*2 = 4):
(1+4)/2*0.5 + (4+7)/2*0.75 = 1.25 + 4.125 = 5.375 = **43/8**.

Window 2, points t = 1.75, 2, 3, p = 7, 8, 4 (p(2) = 2*4 = 8):
(7+8)/2*0.25 + (8+4)/2*1 = 1.875 + 6 = 7.875 = **63/8**.

* Peaks: window 1 |i| = 1, 2, 3.5 -> **7/2** (the interpolated edge);
  window 2 |i| = 3.5, 4, 2 -> **4**.
* NED = (63/8 - 43/8)/(63/8) = 20/63 = **20/63** (~0.31746).
* mean = (43/8 + 63/8)/2 = 106/16 = 53/8; deviations -10/8, +10/8;
  sigma = 10/8 = 5/4; NSD = (5/4)/(53/8) = 40/212 = **10/53** (~0.18868).

## `zadiab_syalvpc_invbuf_x1.cdl` — a damaged SyAL

Not a metric case: the first reading of SyAL (its BR pair two PMOS gated
by VPC), kept as a netlist for `tests/test_styles.py`, which draws,
extracts and simulates it beside ECRL and SyAL and requires that it fails
the comparison SyAL passes (`docs/library.md`, The other styles).

## `balance/` — netlists that the balance check must reject

`balance/zadiab_cssal_and3_x1.cdl` is the AND3 whose balancing branch is
the input network's mirror image with Y and Y_N swapped: D2 reaches Y_N
through B_N.  Worked out by hand (true inputs A B C, high output Y_N unless
all are 1): the input devices with a high gate and a terminal on the high
output are MN19 (A_N) and MN21 (B_N) for 000 and 001, MN19 for 010 and
011, MN10 (A) and MN21 for 100 and 101, MN10 for 110 and MN18 (A, on Y)
for 111: two terminals when B is 0, one when B is 1.

## `cdl/` and `template/` — inputs the library build must refuse

`cdl/<fault>/zadiab_cssal_invbuf_x1.cdl` are copies of
`netlists/cssal/zadiab_cssal_invbuf_x1.cdl` with one fault each, and
`template/devices.toml` a copy of `templates/devices.toml`; each is refused
naming its file and line by `tests/test_cdl_errors.py`:

| copy | fault | line |
| --- | --- | --- |
| `paren` | `MN5 E (EVAL VSS VSS ...`: a stray parenthesis in a net name | 30 |
| `terminal` | MN5 without its bulk (three terminals) | 30 |
| `model` | MN6 of model `sg13_hv_nfet` | 32 |
| `bulk` | MN6's bulk on `VNW` (an NMOS sits in the ptap ring, `VSS`) | 32 |
| `floating` | Y_N misspelt `YN` at the gates of MP2 and MN1: a net of gates only | 18 |
| `once` | MN4's source `EE` for `E`: a net that appears once | 28 |
| `pininfo` | `CX` without a `*.PININFO` direction | 14 |
| `template/devices.toml` | `latch` 0.20 um wide, below the kit's 0.30 um | 21 |

## `block/` — netlists for the block flow's electrical rule check

Small pipelines of CSSAL cells that pass `zadiab/block/erc.py`: `good.v`
(three stages, an input pair stating its phase), `many.v` (twelve stages
and two taps), `ring.v` (a feedback loop of four stages, one period),
`clock_attribute.v` (clocks named without a number, their phases stated by
attributes) and `assign_port.v` (ports renamed by `assign`).
`tests/test_block_erc.py` makes each damaged copy from one of them by the
edits its table `DAMAGED` names, and states every error it must give, with
its line.

## `shuttle/` - the kit density deck's report

`density_report.txt`: the density lines of the kit's DRC log of `make
shuttle` (`zadiab_shuttle_zadiab_shuttle_density.log`; logs are not
committed, the test writes it back under that name) (every layer's density and the deck's own
limits, as `zadiab.block.shuttle.densities` reads them; the log's time
stamps dropped).  `tests/test_shuttle.py` moves one layer's density just
past each of its limits.

* zadiab_cssal_mux2_x1 -- CSSAL 2-to-1 multiplexer with Cx: the library's
* asymmetric cell (its inputs are not interchangeable), for the S-box.
*   Y = S ? B : A, Y_N its complement; dual-rail in, dual-rail out.
* The CSSAL stage of zadiab_cssal_invbuf_x1 (MP1-MP3, MN1/MN2 latch, Eval
* foot MN5, Dischg pull-downs, Cx) with a network that is balanced as it
* stands: each half holds two series pairs, selected by S_N and S, so for
* every input exactly one pair conducts (pulling the low output to E) and
* exactly one internal node - the one behind the selected device of the
* high output - is joined to the high output.  Every pattern charges one
* node of three device terminals; every node has its Dischg pull-down.
* Net P: common source of MP2/MP3 behind the supply switch MP1.
* Net E: foot of the input cells, switched to VSS by Eval.
.SUBCKT zadiab_cssal_mux2_x1 A A_N B B_N S S_N Y Y_N VPC DISCHG EVAL CX VSS VNW
*.PININFO A:I A_N:I B:I B_N:I S:I S_N:I Y:O Y_N:O VPC:I DISCHG:I EVAL:I CX:I VSS:B VNW:B
* MP1: supply switch from the power clock, gate Dischg
MP1 P DISCHG VPC VNW sg13_hv_pmos role=supply
* MP2/MP3: cross-coupled PMOS, charge Y/Y_N from Vpc and recover them
MP2 Y Y_N P VNW sg13_hv_pmos role=recovery
MP3 Y_N Y P VNW sg13_hv_pmos role=recovery
* MN1/MN2: cross-coupled NMOS latch, hold the low output
MN1 Y Y_N VSS VSS sg13_hv_nmos role=latch
MN2 Y_N Y VSS VSS sg13_hv_nmos role=latch
* MN5: Eval switch, joins the input cells to VSS during evaluation
MN5 E EVAL VSS VSS sg13_hv_nmos role=eval
* MN6/MN7: Dischg pull-downs of Y and Y_N
MN6 Y DISCHG VSS VSS sg13_hv_nmos role=dischg
MN7 Y_N DISCHG VSS VSS sg13_hv_nmos role=dischg
* Cx: joins Y and Y_N while Dischg empties them (gate CX, zadiab/char/clocks.py)
MCX Y CX Y_N VSS sg13_hv_nmos role=cx
* input cells of Y (Y low when Y_N should win): S_N and A_N (node M1), S
* and B_N (node M2)
MN10 Y S_N M1 VSS sg13_hv_nmos role=input
MN11 M1 A_N E VSS sg13_hv_nmos role=input
MN12 Y S M2 VSS sg13_hv_nmos role=input
MN13 M2 B_N E VSS sg13_hv_nmos role=input
* input cells of Y_N: S_N and A (node M3), S and B (node M4); twins of the
* Y cells, device for device
MN14 Y_N S_N M3 VSS sg13_hv_nmos role=input mirror=MN10
MN15 M3 A E VSS sg13_hv_nmos role=input mirror=MN11
MN16 Y_N S M4 VSS sg13_hv_nmos role=input mirror=MN12
MN17 M4 B E VSS sg13_hv_nmos role=input mirror=MN13
* Dischg pull-downs of the internal nodes (every node empty every cycle)
MN18 M1 DISCHG VSS VSS sg13_hv_nmos role=dischg
MN19 M2 DISCHG VSS VSS sg13_hv_nmos role=dischg
MN20 M3 DISCHG VSS VSS sg13_hv_nmos role=dischg mirror=MN18
MN21 M4 DISCHG VSS VSS sg13_hv_nmos role=dischg mirror=MN19
.ENDS

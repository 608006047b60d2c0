* zadiab_cssal_xor2_x2 -- CSSAL XOR2/XNOR2 (Lavanya & Karpagam, sec. 4.4 and 6;
* Choi et al.'s charge-sharing symmetric adiabatic logic).
*   Y = A xor B, Y_N = not (A xor B)
* The CSSAL stage: supply switch MP1 (gate Dischg) from the power clock Vpc,
* cross-coupled PMOS MP2/MP3 that charge and recover the outputs, the
* cross-coupled NMOS latch MN1/MN2 that holds them, Dischg pull-downs on both
* outputs and on every internal node of the input network, the equalising
* transistor Cx, and the Eval switch MN5 at the foot of the input network.
* Y_N is pulled low when the function is 1 (Y rises), Y when it is 0.
* Drive x2: the same devices; templates/devices.toml [drive] doubles
* the fingers of every role.
.SUBCKT zadiab_cssal_xor2_x2 A A_N B B_N Y Y_N VPC DISCHG EVAL CX VSS VNW
* CX: the phase's Cx control, gate of MCX: a short pulse at the start of the
* wait quarter, while Dischg is high (zadiab/char/clocks.py).
*.PININFO A:I A_N:I B:I B_N:I Y:O Y_N:O VPC:I DISCHG:I EVAL:I CX:I VSS:B VNW:B
* MP1: supply switch from the power clock, gate Dischg
MP1 P DISCHG VPC VNW sg13_hv_pmos role=supply
* MP2: charges Y from Vpc when Y_N is low; recovers Y's charge to Vpc
MP2 Y Y_N P VNW sg13_hv_pmos role=recovery
* MP3: charges Y_N from Vpc when Y is low; recovers Y_N's charge to Vpc
MP3 Y_N Y P VNW sg13_hv_pmos role=recovery
* MN1: cross-coupled NMOS latch, holds Y low while Y_N is high
MN1 Y Y_N VSS VSS sg13_hv_nmos role=latch
* MN2: cross-coupled NMOS latch, holds Y_N low while Y is high
MN2 Y_N Y VSS VSS sg13_hv_nmos role=latch
* MN5: Eval switch, joins the input network to VSS during evaluation
MN5 E EVAL VSS VSS sg13_hv_nmos role=eval
* MN6: Dischg pull-down of Y
MN6 Y DISCHG VSS VSS sg13_hv_nmos role=dischg
* MN7: Dischg pull-down of Y_N
MN7 Y_N DISCHG VSS VSS sg13_hv_nmos role=dischg
* Cx: joins Y and Y_N while Dischg empties them (gate CX): the two outputs
* are discharged together, whatever the data
MCX Y CX Y_N VSS sg13_hv_nmos role=cx
* Input network: fully connected: S1 follows Y_N when A is 1 and Y when A is
* 0, S2 the other output; S1 reaches E through B_N, S2 through B.
MN10 Y_N A S1 VSS sg13_hv_nmos role=input
MN11 Y A_N S1 VSS sg13_hv_nmos role=input
MN12 Y A S2 VSS sg13_hv_nmos role=input
MN13 Y_N A_N S2 VSS sg13_hv_nmos role=input
MN14 S1 B_N E VSS sg13_hv_nmos role=input
MN15 S2 B E VSS sg13_hv_nmos role=input
* MN16/MN17: Dischg pull-downs of the internal nodes S1 and S2
MN16 S1 DISCHG VSS VSS sg13_hv_nmos role=ndischg
MN17 S2 DISCHG VSS VSS sg13_hv_nmos role=ndischg
.ENDS

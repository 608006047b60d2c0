* zadiab_cssal_and2_x1 -- CSSAL AND2/NAND2 (Lavanya & Karpagam, sec. 4.4 and 6;
* Choi et al.'s charge-sharing symmetric adiabatic logic).
*   Y = A and B, Y_N = not (A and B)
* The CSSAL stage: supply switch MP1 (gate Dischg) from the power clock Vpc,
* cross-coupled PMOS MP2/MP3 that charge and recover the outputs, the
* cross-coupled NMOS latch MN1/MN2 that holds them, Dischg pull-downs on both
* outputs and on every internal node of the input network, the equalising
* transistor Cx, and the Eval switch MN5 at the foot of the input network.
* Y_N is pulled low when the function is 1 (Y rises), Y when it is 0.
.SUBCKT zadiab_cssal_and2_x1 A A_N B B_N Y Y_N VPC DISCHG EVAL CX VSS VNW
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
* Input network: fully connected (every internal node is joined to one
* output for every input pattern), after SABL: M follows Y_N when A is 1 and
* Y when A is 0; M (or Y) then reaches the foot E through B (or B_N).
* MN10/MN11 are complement twins; MN12/MN13 mirror each other in the layout.
MN10 Y_N A M VSS sg13_hv_nmos role=input
MN11 Y A_N M VSS sg13_hv_nmos role=input
MN12 M B E VSS sg13_hv_nmos role=input
MN13 Y B_N E VSS sg13_hv_nmos role=input
* MN14: Dischg pull-down of the internal node M
MN14 M DISCHG VSS VSS sg13_hv_nmos role=ndischg
* Balancing (docs/library.md): the complement half is the network's mirror
* image with Y and Y_N swapped.  MB is M with its joins to the outputs swapped
* (Y through A, Y_N through A_N) and no way to the foot E, so that exactly one
* of M and MB is joined to the high output in every input pattern; the
* devices that reach the foot become dummies (off: gate on VSS), which give
* MB and Y_N the terminals M and Y have there.  mirror= names the device
* each one faces across the axis.
MN15 Y A MB VSS sg13_hv_nmos role=balance mirror=MN10
MN16 Y_N A_N MB VSS sg13_hv_nmos role=balance mirror=MN11
* MN17: Dischg pull-down of the balancing node MB
MN17 MB DISCHG VSS VSS sg13_hv_nmos role=ndischg mirror=MN14
MN18 MB VSS Z VSS sg13_hv_nmos role=dummy mirror=MN12
MN19 Y_N VSS Z VSS sg13_hv_nmos role=dummy mirror=MN13
.ENDS

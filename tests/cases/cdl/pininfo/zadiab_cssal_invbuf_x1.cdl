* zadiab_cssal_invbuf_x1 -- CSSAL buffer/inverter with the equalising
* transistor Cx (Lavanya & Karpagam, sec. 4.4 and Fig. 8).
*   Y = A (buffer), Y_N = not A (inverter); dual-rail in, dual-rail out.
* Timing (one power-clock cycle of this stage): Dischg rises at twice the
* rate of Vpc and empties every node; with Dischg low, MP1 connects Vpc, Vpc
* ramps up and the input cells steer it to one output while Eval is high
* (evaluate); Eval falls and MN1/MN2 hold the outputs (hold); Vpc ramps down
* and the high output returns its charge through MP2 or MP3 (recovery).
* Net P: common source of MP2/MP3 behind the supply switch MP1.
* Net E: foot of the input cells, switched to VSS by Eval.
.SUBCKT zadiab_cssal_invbuf_x1 A A_N Y Y_N VPC DISCHG EVAL CX VSS VNW
* CX: the phase's Cx control, gate of MCX: a short pulse at the start of the
* wait quarter, while Dischg is high (zadiab/char/clocks.py).
*.PININFO A:I A_N:I Y:O Y_N:O VPC:I DISCHG:I EVAL:I VSS:B VNW:B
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
* MN3: input cell of the true half, pulls Y low when A_N is high
MN3 Y A_N E VSS sg13_hv_nmos role=input
* MN4: input cell of the complement half, pulls Y_N low when A is high
MN4 Y_N A E VSS sg13_hv_nmos role=input
* MN5: Eval switch, joins the input cells to VSS during evaluation
MN5 E EVAL VSS VSS sg13_hv_nmos role=eval
* MN6: Dischg pull-down of Y
MN6 Y DISCHG VSS VSS sg13_hv_nmos role=dischg
* MN7: Dischg pull-down of Y_N
MN7 Y_N DISCHG VSS VSS sg13_hv_nmos role=dischg
* Cx: joins Y and Y_N while Dischg empties them (gate CX): the two outputs
* are discharged together, whatever the data
MCX Y CX Y_N VSS sg13_hv_nmos role=cx
.ENDS

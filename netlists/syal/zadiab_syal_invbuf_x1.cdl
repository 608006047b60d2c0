* zadiab_syal_invbuf_x1 -- SyAL (Symmetric Adiabatic Logic) buffer/inverter
* (Lavanya & Karpagam, sec. 4.3 and Fig. 6).
*   Y = A (buffer), Y_N = not A (inverter); dual-rail in, dual-rail out.
* SyAL is the ECRL stage with BR transistors added that "operate when the
* power clock and both inverter inputs are low" and give "equal discharge
* paths for both on and off transistors ... for all cases of input
* combinations".  The seed's figure is missing; our reading follows what
* the BR pair must do.  ECRL's recovery stops at |Vtp| (about 0.6 V): the
* high output keeps that charge into the next cycle, and whether VPC then
* charges the same output from |Vtp| (repeat) or the other from 0 while
* the input transistor dumps the first (toggle) follows the data.  A bridge
* that removes the residue must conduct below |Vtp|, which a PMOS (gate at
* 0 V, source at most |Vtp|) cannot: an NMOS gated by a signal that is high
* while VPC is low can.  The row carries one: DISCHG of the stage's phase,
* high in the wait quarter, while VPC and the inputs are low (and into the
* start of evaluate: docs/characterisation.md).  While DISCHG is high BR1
* and BR2 join Y and Y_N through node BR: the two outputs share the residue
* (both at about |Vtp|/2, whichever held it), and as the new input rises
* in the wait both are emptied through the same path, the bridge and the
* one input transistor that is on.  Every evaluation therefore starts from
* the same state whatever the data, and the residue is thrown away in
* every cycle (a toggle's energy, every time).  The mechanism needs only
* that DISCHG is high for some time while VPC is still below |Vtp|; where
* in the wait the pulse lies, and whether the inputs have started to rise,
* does not change it (both orders end with both outputs equal).
* EVAL and CX: rails of the row that pass through (unused here).
.SUBCKT zadiab_syal_invbuf_x1 A A_N Y Y_N VPC DISCHG EVAL CX VSS VNW
*.PININFO A:I A_N:I Y:O Y_N:O VPC:I DISCHG:I EVAL:I CX:I VSS:B VNW:B
* MP1: cross-coupled PMOS, charges Y from VPC when Y_N is low; recovers it
MP1 Y Y_N VPC VNW sg13_hv_pmos role=recovery
* MP2: cross-coupled PMOS, charges Y_N from VPC when Y is low; recovers it
MP2 Y_N Y VPC VNW sg13_hv_pmos role=recovery
* MN1: pull-down of Y (gate A_N); MN2: pull-down of Y_N (gate A)
MN1 Y A_N VSS VSS sg13_hv_nmos role=input
MN2 Y_N A VSS VSS sg13_hv_nmos role=input
* MBR1/MBR2: the BR transistors, NMOS gated by DISCHG, Y and Y_N bridged
* through node BR while DISCHG is high (the wait): one per half, so the
* halves stay mirror images
MBR1 Y DISCHG BR VSS sg13_hv_nmos role=bridge
MBR2 Y_N DISCHG BR VSS sg13_hv_nmos role=bridge
.ENDS

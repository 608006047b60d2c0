* zadiab_syal_invbuf_x1 -- SyAL (Symmetric Adiabatic Logic) buffer/inverter
* (Lavanya & Karpagam, sec. 4.3 and Fig. 6).
*   Y = A (buffer), Y_N = not A (inverter); dual-rail in, dual-rail out.
* SyAL is the ECRL stage with BR transistors added, which "operate when the
* power clock and both inverter inputs are low" so as "to provide equal
* discharge paths for both on and off transistors ... for all cases of
* input combinations".  The paper's figure is missing; our reading follows
* what the BR pair has to do.  ECRL's recovery stops where its PMOS cuts
* off: the high output keeps about |Vtp| (0.85 V on the extracted cell,
* typ) and the low one floats (at -0.4 V once its input has fallen).
* What the next evaluation costs then follows the data: the same output
* again starts from the residue, the other from 0 while its input
* transistor dumps the first (ECRL: about 10 against 52 fJ a cycle, typ
* 10 MHz).  To remove that, the BR pair must conduct between nodes at or
* below |Vtp|, which a PMOS cannot (gate at 0 V, source at most |Vtp|:
* off), so the BR transistors are NMOS, gated by the row's signal that is
* high while VPC and the inputs are low: DISCHG of the stage's phase, high
* through the wait quarter (CX is high then too, but for a sixteenth of a
* period only; docs/characterisation.md).  While DISCHG is high, BR1 and
* BR2 join Y and Y_N through node BR: the two outputs share what the
* recovery left, and once the new input rises both are emptied through the
* same path, the bridge and the one input transistor that is on.  Every
* evaluation starts from the same state whatever the data, and the residue
* is thrown away in every cycle.  The mechanism relies on DISCHG alone, and
* only on its being high for a while when VPC is still below |Vtp|: where
* in the wait the pulse lies, and whether it ends before the inputs rise
* (the outputs then share and stay equal), does not change it.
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
* MBR1/MBR2: the BR transistors, NMOS gated by DISCHG: Y and Y_N bridged
* through node BR while DISCHG is high; one per half, so that the halves
* stay mirror images
MBR1 Y DISCHG BR VSS sg13_hv_nmos role=bridge
MBR2 Y_N DISCHG BR VSS sg13_hv_nmos role=bridge
.ENDS

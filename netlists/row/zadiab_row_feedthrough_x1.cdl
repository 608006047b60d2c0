* zadiab_row_feedthrough_x1 -- power-clock feedthrough: no devices.  Joins
* the row's rails to the block's vertical straps: a Metal3 bar over each
* rail (VSS, VNW, VPC, DISCHG, EVAL, CX), tied to it by vias.  The block
* flow draws the Metal4 straps of every phase over a column of these cells
* and drops Via3 only on the bars of rows of the strap's own phase, so each
* phase's clocks cross the rows of the other phases on Metal4.
.SUBCKT zadiab_row_feedthrough_x1 VPC DISCHG EVAL CX VSS VNW
*.PININFO VPC:I DISCHG:I EVAL:I CX:I VSS:B VNW:B
.ENDS

# zadiab device template: the one place where transistor sizes live.
#
# Every device in a zadiab netlist names a role (role=... in the CDL); its
# model, W (total, um), L (um) and number of fingers come from here.  The
# synthesiser draws W/fingers per finger.  Sizes are checked against the kit
# rules (zadiab.rules) and the architecture's largest finger (zadiab.arch)
# when the template is loaded.
#
# 3.3 V thick-oxide devices, L = 0.45 um (the kit minimum for the hv NMOS,
# Gat.a3; the hv PMOS minimum is 0.40, Gat.a4, but equal L keeps the two
# halves of a cell and both device types on one gate pitch).

[nmos]
model = "sg13_hv_nmos"
l = 0.45

[nmos.roles]
# input evaluation network (the paper's "input cells")
input  = { w = 0.60, fingers = 1 }
# MN1/MN2: cross-coupled NMOS latch that holds the outputs
latch  = { w = 0.20, fingers = 1 }
# Eval: foot of the evaluation tree, gated by the Eval signal; two fingers so
# that it sits on the cell's mirror axis as one finger per half
eval   = { w = 1.20, fingers = 2 }
# Dischg pull-downs: empty the outputs and internal nodes before evaluation
dischg = { w = 0.60, fingers = 1 }
# Cx: equalising transistor between the two outputs (gate CX)
cx     = { w = 0.60, fingers = 1 }
# balancing branches of the input network (docs/library.md): the same
# device as an input cell, so that a balancing node matches its original
balance = { w = 0.60, fingers = 1 }
# dummies that even out terminal counts (off: gate and source on VSS); the
# size of an input cell, whose terminal they stand in for
dummy  = { w = 0.60, fingers = 1 }
# Dischg pull-down of an internal node of the input network; two minimum
# fingers so that a node shared by both halves has one finger per half
ndischg = { w = 0.60, fingers = 2 }
# SyAL's BR transistors: Y and Y_N bridged through two NMOS gated by
# DISCHG; minimum size: they carry only the |Vtp| residue of one output
# (a few fF), which they empty within a small part of the wait quarter
bridge = { w = 0.60, fingers = 1 }

[pmos]
model = "sg13_hv_pmos"
l = 0.45

[pmos.roles]
# MP1: supply switch from the power clock Vpc, off while Dischg is high; two
# fingers, one per half
supply   = { w = 2.00, fingers = 2 }
# MP2/MP3: cross-coupled PMOS that charge the high output from Vpc and give
# its charge back to Vpc in the recovery phase
recovery = { w = 1.00, fingers = 1 }
# the BR pair of SyAL's first reading, PMOS gated by VPC: it cannot conduct
# between outputs at or below |Vtp| while VPC is low, so it is kept only
# for the damaged copy that shows it (tests/cases/zadiab_syalvpc_invbuf_x1.cdl,
# tests/test_styles.py); minimum size, as it was
bridge   = { w = 0.60, fingers = 1 }

[drive]
# Roles whose W and fingers scale with the cell's drive (x2 = twice the
# fingers).  Every device that carries output charge scales, so an x2 cell
# is an x1 cell with each finger doubled and the same per-finger W.
scaled = ["input", "balance", "dummy", "latch", "eval", "dischg", "cx", "ndischg", "supply",
          "recovery", "bridge"]

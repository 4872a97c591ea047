# Two cross-wired inverter halves whose S/D nets form a vertical constraint cycle, broken at the empty column between them.
cell = "ufncl_dogleg_1"
ports = ["G1", "G2", "VGND", "VNB", "VPB", "VPWR", "P", "Q"]
inputs = ["G1", "G2"]
outputs = ["P", "Q"]

[[device]]
name = "MN1"
type = "nfet"
drain = "P"
gate = "G1"
source = "VGND"
body = "VNB"
w = 0.84
l = 0.5

[[device]]
name = "MN2"
type = "nfet"
drain = "Q"
gate = "G2"
source = "VGND"
body = "VNB"
w = 0.84
l = 0.5

[[device]]
name = "MP1"
type = "pfet"
drain = "Q"
gate = "G1"
source = "VPWR"
body = "VPB"
w = 1.26
l = 0.5

[[device]]
name = "MP2"
type = "pfet"
drain = "P"
gate = "G2"
source = "VPWR"
body = "VPB"
w = 1.26
l = 0.5

[placement]
n_row = ["MN1", "|", "MN2"]
p_row = ["MP1", "|", "MP2"]

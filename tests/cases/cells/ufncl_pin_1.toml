# An inverter, whose input and output each lie in one column and get no trunk.
cell = "ufncl_pin_1"
ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
inputs = ["A"]
outputs = ["Y"]

[[device]]
name = "MN1"
type = "nfet"
drain = "Y"
gate = "A"
source = "VGND"
body = "VNB"
w = 0.84
l = 0.5

[[device]]
name = "MP1"
type = "pfet"
drain = "Y"
gate = "A"
source = "VPWR"
body = "VPB"
w = 1.26
l = 0.5

[placement]
n_row = ["MN1"]
p_row = ["MP1"]

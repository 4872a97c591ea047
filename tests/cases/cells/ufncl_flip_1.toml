# Three lone inverter halves whose default sides put W over Y in column 2, which leaves W no track. Flipping MN1 routes it.
cell = "ufncl_flip_1"
ports = ["G1", "G2", "G3", "VGND", "VNB", "VPB", "VPWR", "U", "V", "W", "Y"]
inputs = ["G1", "G2", "G3"]
outputs = ["U", "V", "W", "Y"]

[[device]]
name = "MN1"
type = "nfet"
drain = "Y"
gate = "G1"
source = "VGND"
body = "VNB"
w = 0.84
l = 0.5

[[device]]
name = "MP1"
type = "pfet"
drain = "W"
gate = "G1"
source = "VPWR"
body = "VPB"
w = 1.26
l = 0.5

[[device]]
name = "MN2"
type = "nfet"
drain = "W"
gate = "G2"
source = "VGND"
body = "VNB"
w = 0.84
l = 0.5

[[device]]
name = "MP2"
type = "pfet"
drain = "V"
gate = "G2"
source = "VPWR"
body = "VPB"
w = 1.26
l = 0.5

[[device]]
name = "MN3"
type = "nfet"
drain = "U"
gate = "G3"
source = "VGND"
body = "VNB"
w = 0.84
l = 0.5

[[device]]
name = "MP3"
type = "pfet"
drain = "Y"
gate = "G3"
source = "VPWR"
body = "VPB"
w = 1.26
l = 0.5

[placement]
n_row = ["MN1", "|", "MN2", "|", "MN3"]
p_row = ["MP1", "|", "MP2", "|", "MP3"]
flip = ["MN1"]

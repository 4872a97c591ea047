# TH22 with a row order whose channel leaves Y no track; the error must name what blocks each track.
cell = "ufncl_refused_1"
ports = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
inputs = ["A", "B"]
outputs = ["Y"]

# Set network
[[device]]
name = "MN1"
type = "nfet"
drain = "ZN"
gate = "A"
source = "SN1"
body = "VNB"
w = 0.84
l = 0.5

[[device]]
name = "MN2"
type = "nfet"
drain = "SN1"
gate = "B"
source = "VGND"
body = "VNB"
w = 0.84
l = 0.5

# Hold1 network
[[device]]
name = "MN3"
type = "nfet"
drain = "ZN"
gate = "Y"
source = "HN1"
body = "VNB"
w = 0.84
l = 0.5

[[device]]
name = "MN4"
type = "nfet"
drain = "HN1"
gate = "A"
source = "VGND"
body = "VNB"
w = 0.84
l = 0.5

[[device]]
name = "MN5"
type = "nfet"
drain = "HN1"
gate = "B"
source = "VGND"
body = "VNB"
w = 0.84
l = 0.5

# Reset network
[[device]]
name = "MP1"
type = "pfet"
drain = "ZN"
gate = "A"
source = "SP1"
body = "VPB"
w = 1.26
l = 0.5

[[device]]
name = "MP2"
type = "pfet"
drain = "SP1"
gate = "B"
source = "VPWR"
body = "VPB"
w = 1.26
l = 0.5

# Hold0 network
[[device]]
name = "MP3"
type = "pfet"
drain = "ZN"
gate = "Y"
source = "HP1"
body = "VPB"
w = 1.26
l = 0.5

[[device]]
name = "MP4"
type = "pfet"
drain = "HP1"
gate = "A"
source = "VPWR"
body = "VPB"
w = 1.26
l = 0.5

[[device]]
name = "MP5"
type = "pfet"
drain = "HP1"
gate = "B"
source = "VPWR"
body = "VPB"
w = 1.26
l = 0.5

# Output inverter
[[device]]
name = "MN6"
type = "nfet"
drain = "Y"
gate = "ZN"
source = "VGND"
body = "VNB"
w = 0.84
l = 0.5

[[device]]
name = "MP6"
type = "pfet"
drain = "Y"
gate = "ZN"
source = "VPWR"
body = "VPB"
w = 1.26
l = 0.5

# Left to right; a "|" entry breaks the diffusion.
[placement]
n_row = ["MN2", "MN4", "MN3", "MN1", "|", "MN5", "|", "MN6"]
p_row = ["MP2", "MP1", "MP3", "MP4", "|", "MP5", "|", "MP6"]

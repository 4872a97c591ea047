# TH44 with hints that do not route. Its search also meets a column that no longer solves after a backtrack
# (read by tests/test_wiring.py). The failure must end in the search's own error, track by track.
cell = "ufncl_backtrack_2"
ports = ["A", "B", "C", "D", "VGND", "VNB", "VPB", "VPWR", "Y"]
inputs = ["A", "B", "C", "D"]
outputs = ["Y"]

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
gate = "D"
source = "SN2"
body = "VNB"
w = 0.84
l = 0.5

[[device]]
name = "MN3"
type = "nfet"
drain = "SN2"
gate = "B"
source = "SN3"
body = "VNB"
w = 0.84
l = 0.5

[[device]]
name = "MN4"
type = "nfet"
drain = "SN3"
gate = "C"
source = "VGND"
body = "VNB"
w = 0.84
l = 0.5

[[device]]
name = "MN5"
type = "nfet"
drain = "ZN"
gate = "A"
source = "HN1"
body = "VNB"
w = 0.84
l = 0.5

[[device]]
name = "MN6"
type = "nfet"
drain = "ZN"
gate = "D"
source = "HN1"
body = "VNB"
w = 0.84
l = 0.5

[[device]]
name = "MN7"
type = "nfet"
drain = "ZN"
gate = "C"
source = "HN1"
body = "VNB"
w = 0.84
l = 0.5

[[device]]
name = "MN8"
type = "nfet"
drain = "ZN"
gate = "B"
source = "HN1"
body = "VNB"
w = 0.84
l = 0.5

[[device]]
name = "MN9"
type = "nfet"
drain = "HN1"
gate = "Y"
source = "VGND"
body = "VNB"
w = 0.84
l = 0.5

[[device]]
name = "MN10"
type = "nfet"
drain = "Y"
gate = "ZN"
source = "VGND"
body = "VNB"
w = 0.84
l = 0.5

[[device]]
name = "MP1"
type = "pfet"
drain = "ZN"
gate = "C"
source = "SP1"
body = "VPB"
w = 1.26
l = 0.5

[[device]]
name = "MP2"
type = "pfet"
drain = "SP1"
gate = "D"
source = "SP2"
body = "VPB"
w = 1.26
l = 0.5

[[device]]
name = "MP3"
type = "pfet"
drain = "SP2"
gate = "A"
source = "SP3"
body = "VPB"
w = 1.26
l = 0.5

[[device]]
name = "MP4"
type = "pfet"
drain = "SP3"
gate = "B"
source = "VPWR"
body = "VPB"
w = 1.26
l = 0.5

[[device]]
name = "MP5"
type = "pfet"
drain = "ZN"
gate = "D"
source = "HP1"
body = "VPB"
w = 1.26
l = 0.5

[[device]]
name = "MP6"
type = "pfet"
drain = "ZN"
gate = "A"
source = "HP1"
body = "VPB"
w = 1.26
l = 0.5

[[device]]
name = "MP7"
type = "pfet"
drain = "ZN"
gate = "C"
source = "HP1"
body = "VPB"
w = 1.26
l = 0.5

[[device]]
name = "MP8"
type = "pfet"
drain = "ZN"
gate = "B"
source = "HP1"
body = "VPB"
w = 1.26
l = 0.5

[[device]]
name = "MP9"
type = "pfet"
drain = "HP1"
gate = "Y"
source = "VPWR"
body = "VPB"
w = 1.26
l = 0.5

[[device]]
name = "MP10"
type = "pfet"
drain = "Y"
gate = "ZN"
source = "VPWR"
body = "VPB"
w = 1.26
l = 0.5

[placement]
n_row = ["MN5", "MN8", "MN7", "MN9", "|", "MN10", "MN4", "MN3", "|", "MN6", "|", "MN2", "MN1"]
p_row = ["MP6", "MP8", "MP7", "MP9", "|", "MP10", "|", "MP4", "|", "MP5", "MP1", "MP2", "MP3"]

# TH44 whose channel search reaches a refresh that fails after a backtrack (read by tests/test_wiring.py).
# With HN1 on track 2, the search takes HP1 off track 9 again and solves columns 14 and 16 anew, in that order.
# HN1's stack in column 14 then lies flat into the empty column 15, where the SN1 stack of column 16 lay, and
# column 16 no longer solves. The search must refuse the track and go on, and HN1 moves to track 3.
cell = "ufncl_backtrack_1"
ports = ["A", "B", "C", "D", "VGND", "VNB", "VPB", "VPWR", "Y"]
inputs = ["A", "B", "C", "D"]
outputs = ["Y"]

# Set network: ZN falls when A, D, B and C are all asserted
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

# Hold1 network: ZN stays low while Y is high and any input is asserted
[[device]]
name = "MN5"
type = "nfet"
drain = "ZN"
gate = "C"
source = "HN1"
body = "VNB"
w = 0.84
l = 0.5

[[device]]
name = "MN6"
type = "nfet"
drain = "ZN"
gate = "A"
source = "HN1"
body = "VNB"
w = 0.84
l = 0.5

[[device]]
name = "MN7"
type = "nfet"
drain = "ZN"
gate = "D"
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

# Reset network: ZN rises once every input is deasserted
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
gate = "A"
source = "SP2"
body = "VPB"
w = 1.26
l = 0.5

[[device]]
name = "MP3"
type = "pfet"
drain = "SP2"
gate = "D"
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

# Hold0 network: ZN stays high while Y is low and any input is deasserted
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
gate = "B"
source = "HP1"
body = "VPB"
w = 1.26
l = 0.5

[[device]]
name = "MP7"
type = "pfet"
drain = "ZN"
gate = "A"
source = "HP1"
body = "VPB"
w = 1.26
l = 0.5

[[device]]
name = "MP8"
type = "pfet"
drain = "ZN"
gate = "C"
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

# Output inverter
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
name = "MP10"
type = "pfet"
drain = "Y"
gate = "ZN"
source = "VPWR"
body = "VPB"
w = 1.26
l = 0.5

# Left to right; a "|" entry breaks the diffusion. Both rows break at the same columns, so 3, 11 and 15 are empty.
[placement]
n_row = ["MN10", "|", "MN4", "MN3", "MN2", "|", "MN9", "|", "MN1", "MN5", "MN6", "MN7", "MN8"]
p_row = ["MP10", "|", "MP8", "MP6", "MP5", "|", "MP9", "|", "MP7", "MP1", "MP2", "MP3", "MP4"]

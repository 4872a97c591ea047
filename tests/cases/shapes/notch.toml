# Two li1 fingers of one net joined at their foot, 0.06 um apart above it.
[[shape]]
layer = "li1"
net = "Y"
box = [0.0, 0.0, 0.17, 1.0]

[[shape]]
layer = "li1"
net = "Y"
box = [0.23, 0.0, 0.40, 1.0]

[[shape]]
layer = "li1"
net = "Y"
box = [0.0, 0.0, 0.40, 0.17]

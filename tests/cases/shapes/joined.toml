# A stack's li1 0.06 um above its own S/D strip, both joined by a straight li1 of the same net.
[[shape]]
layer = "li1"
net = "Y"
box = [6.395, 2.545, 6.565, 3.595]

[[shape]]
layer = "li1"
net = "Y"
box = [6.395, 1.75, 6.565, 2.485]

[[shape]]
layer = "li1"
net = "Y"
box = [6.395, 0.445, 6.565, 3.595]

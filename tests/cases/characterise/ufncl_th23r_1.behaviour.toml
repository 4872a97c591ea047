# TH23 with a reset pin CLR, a test case that the library does not ship.
cell = "ufncl_th23r_1"
inputs = ["A", "B", "C", "CLR"]
outputs = ["Y"]
function = "threshold"
threshold = 2
set = "A & B | A & C | B & C"
reset = "all"
reset_pin = "CLR"

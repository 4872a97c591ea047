# TH33 with a clear pin, a test case that is never shipped.
cell = "ufncl_case33n_2"
inputs = ["A", "B", "C", "CLR"]
outputs = ["Y"]
function = "threshold"
threshold = 3
reset = "all"
reset_pin = "CLR"

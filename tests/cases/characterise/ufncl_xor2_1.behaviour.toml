# XOR2, which is not unate in either input.
cell = "ufncl_xor2_1"
inputs = ["A", "B"]
outputs = ["Y"]
function = "combinational"
expression = { Y = "A & !B | !A & B" }

# AND2, a test case that the library does not ship.
cell = "ufncl_and2_1"
inputs = ["A", "B"]
outputs = ["Y"]
function = "combinational"
expression = { Y = "A & B" }

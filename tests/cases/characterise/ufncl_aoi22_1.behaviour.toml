# AND-OR-invert, a test case that the library does not ship.
cell = "ufncl_aoi22_1"
inputs = ["A", "B", "C", "D"]
outputs = ["Y"]
function = "combinational"
expression = { Y = "!(A & B | C & D)" }

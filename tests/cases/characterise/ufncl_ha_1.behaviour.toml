# Half adder with two outputs.
cell = "ufncl_ha_1"
inputs = ["A", "B"]
outputs = ["S", "CO"]
function = "combinational"
expression = { S = "A & !B | !A & B", CO = "A & B" }

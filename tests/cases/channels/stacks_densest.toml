# Columns 0 and 1 hold two stacks each (load 4 from two nets), column 5 three passing trunks (load 3 from three nets).
# The other nets end in columns where a stack may lie flat and covers one track.
tracks = [3, 2, 1]
cover = 2
flat = [2, 3, 4, 6, 7, 8]
top    = "P P . . . . . . ."
bottom = "Q Q . . . . . . ."
middle = ". . C D E . E D C"

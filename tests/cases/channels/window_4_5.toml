# Net X reaches only tracks 4 and 5, as a net with an N contact under another net's P contact and a P contact over another net's N contact does.
tracks = [9, 8, 7, 6, 5, 4, 3, 2, 1]
top    = "A . B . C"
middle = "X A B C X"
bottom = ". . . . ."

[windows]
X = [4, 5]

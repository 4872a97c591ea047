# H has only bottom contacts and Z crosses the channel, so H fills from the bottom track and Z from the top.
tracks = [9, 8, 7, 6, 5, 4, 3, 2, 1]
top    = ". Z . ."
bottom = "H . H Z"

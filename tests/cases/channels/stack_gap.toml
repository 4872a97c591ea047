# A bottom contact of L and a top contact of U share column 1, so U must lie at least two tracks above L.
tracks = [9, 8, 7, 6, 5, 4, 3, 2, 1]
gap = 2
cover = 2
top    = ". U . U"
bottom = "L L . ."

# Ten nets cross column 10 on nine tracks.
tracks = [9, 8, 7, 6, 5, 4, 3, 2, 1]
cover = 2
middle = "N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 . N9 N8 N7 N6 N5 N4 N3 N2 N1 N0"

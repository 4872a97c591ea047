# Six nets cross column 6, with their stacks at both ends.
tracks = [9, 8, 7, 6, 5, 4, 3, 2, 1]
cover = 2
middle = "A B C D E F . F E D C B A"

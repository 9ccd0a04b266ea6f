[code
8 = [7, 7, 7, 7, 5, 3, 1, 0]

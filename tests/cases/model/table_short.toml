# N = 16 has seven bands
[code]
8 = [7, 7, 7, 7, 5, 3, 1, 0]
10 = [7, 7, 7, 5, 3, 2, 1, 0]
12 = [7, 7, 5, 3, 2, 1, 0, 0]
14 = [7, 5, 4, 3, 2, 1, 0, 0]
16 = [7, 5, 3, 2, 1, 0, 0]

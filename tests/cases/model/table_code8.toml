# a code out of the pump's 3 bits
[code]
8 = [7, 7, 7, 7, 5, 3, 1, 0]
10 = [7, 7, 7, 5, 3, 2, 1, 0]
12 = [7, 7, 5, 3, 2, 1, 0, 0]
14 = [7, 5, 4, 3, 2, 1, 0, 8]
16 = [7, 5, 3, 2, 1, 0, 0, 0]

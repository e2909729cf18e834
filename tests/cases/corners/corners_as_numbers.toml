corner = [1, 2]

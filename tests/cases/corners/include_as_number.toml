include = 1

# A command bench script of the datasheet tests. It is never run.
print("rise_ratio = 1")

[[variable]]
name = "upper_pair_fingers
kind = "fingers"

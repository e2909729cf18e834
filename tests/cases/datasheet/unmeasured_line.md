| total supply current at rest, largest over a DC sweep of the input from 0.15 to 1.65 V | at most 10 |  | uA |  |  |  | not measured |

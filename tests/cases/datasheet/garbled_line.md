| total supply current at rest, largest over a DC sweep of the input from 0.15 to 1.65 V | at most 10 | 6.3523 | uA | ff_m40 | 5.9215 | 6.35

* A deck of the datasheet tests. It is never simulated.
.end

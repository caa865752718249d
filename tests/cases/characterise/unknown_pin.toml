# merge whose function names a pin that the cell does not have
[outputs]
Z = "A ^ Q"

# T flip-flop whose held net names a pin that the cell does not have
[ff]
node       = "IQ"
complement = "IQ_N"
clocked_on = "T"
next_state = "!IQ"
clear      = "CLR"

[outputs]
Q = "IQ"

[held]
y1 = "IQ ^ T"
y2 = "IQ & D"

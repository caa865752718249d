# T flip-flop clocked on a pin that the cell does not have
[ff]
node       = "IQ"
complement = "IQ_N"
clocked_on = "CLK"
next_state = "!IQ"
clear      = "CLR"

[outputs]
Q = "IQ"

# T flip-flop that holds one of its ports as an inner net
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
Q = "IQ"

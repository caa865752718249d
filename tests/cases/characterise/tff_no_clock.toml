# T flip-flop whose [ff] has no clocked_on
[ff]
node       = "IQ"
complement = "IQ_N"
next_state = "!IQ"
clear      = "CLR"

[outputs]
Q = "IQ"

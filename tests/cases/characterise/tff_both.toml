# T flip-flop given both a statetable and an ff group
[state]
node = "IQ"
next = "!IQ"

[ff]
node       = "IQ"
complement = "IQ_N"
clocked_on = "T"
next_state = "!IQ"
clear      = "CLR"

[outputs]
Q = "IQ"

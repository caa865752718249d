# Rendezvous state and output
[state]
node  = "IQ"
next  = "!CLR & (A & B | A & IQ | B & IQ)"
clear = "CLR"

[outputs]
Z = "IQ"

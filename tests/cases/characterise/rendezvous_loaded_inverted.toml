# Rendezvous whose loaded output is not the state node
[state]
node   = "IQ"
next   = "!CLR & (A & B | A & IQ | B & IQ)"
clear  = "CLR"
loaded = "Z"

[outputs]
Z = "!IQ"

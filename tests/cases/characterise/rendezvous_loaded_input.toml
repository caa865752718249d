# Rendezvous whose loaded pin is an input
[state]
node   = "IQ"
next   = "!CLR & (A & B | A & IQ | B & IQ)"
clear  = "CLR"
loaded = "A"

[outputs]
Z = "IQ"

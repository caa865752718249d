# Rendezvous whose output is its state node
[state]
node   = "IQ"
next   = "!CLR & (A & B | A & IQ | B & IQ)"
clear  = "CLR"
loaded = "Z"

[outputs]
Z = "IQ"

[held]
maj_n = "!(A & B | A & IQ | B & IQ)"

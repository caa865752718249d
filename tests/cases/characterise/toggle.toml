# a state that toggles, which no statetable row holds
[state]
node = "IQ"
next = "(A & !IQ) | (!A & IQ) | (B & IQ)"

[outputs]
Z = "IQ"

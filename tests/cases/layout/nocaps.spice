* no capacitors
R0 a b 1k

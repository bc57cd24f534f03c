* no subcircuit at all
r1 a b 1k

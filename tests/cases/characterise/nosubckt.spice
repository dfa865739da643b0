* no subcircuit here
R1 a b 1k

* no subcircuit
R1 a b 1

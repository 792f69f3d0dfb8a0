* test input: deck calling a subcircuit that does not exist
r1 a 0 1k
x1 a 0 nosuchcell
.op
.end

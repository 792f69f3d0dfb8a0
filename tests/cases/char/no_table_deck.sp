* test input: deck that runs cleanly but writes no waveform table
v1 a 0 1
r1 a 0 1k
.op
.end

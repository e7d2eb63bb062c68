* ebbwatt failure test: an RC step whose output never reaches 3 V
V1 in 0 PWL(0 0 1n 0 1.1n 1)
R1 in out 1k
C1 out 0 1p
.end

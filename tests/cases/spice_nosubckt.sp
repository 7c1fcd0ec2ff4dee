instance of a subcircuit that is not defined
V1 a 0 dc 0.7
X1 a b missing_buffer
R1 b 0 1k
.tran 1p 100p
.end

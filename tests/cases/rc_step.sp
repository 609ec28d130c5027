* rc step for the library session tests
V1 a 0 pwl(0 0 1n 1)
R1 a b 1k
C1 b 0 1n
.end

* rc filter run far past any sensible stop time
R1 in out 1k
C1 out 0 1p
V1 in 0 sin(0 1 1e9)
.control
tran 1e-13 1
echo "finished = 1"
.endc
.end

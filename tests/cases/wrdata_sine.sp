* wrdata of a 1 MHz sine and its half through a subcircuit
v1 p1 0 sin(0 1 1meg)
xdut p1 divider
.subckt divider top
r1 top early 1k
r2 early 0 1k
.ends
.control
set wr_singlescale
set wr_vecnames
tran 1n 3u 0 1n
wrdata sine.txt v(p1) v(xdut.early)
.endc
.end

clock_2ns.dat: a 2 ns clock and its RC-filtered copy, written by ngspice
V1 clk 0 pulse(0 1.8 1n 0.1n 0.1n 0.9n 2n)
R1 clk q 1k
C1 q 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 4n
wrdata clock_2ns.dat v(clk) v(q)
.endc
.end

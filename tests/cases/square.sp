square wave table for the measurement tests
.option method=trap
v1 a 0 pulse(0 1.8 0 0.1n 0.1n 2.9n 10n)
r1 a 0 1k
.tran 0.1n 30n
.control
set num_threads=1
run
set wr_vecnames
set wr_singlescale
wrdata square.txt v(a) i(v1)
.endc
.end

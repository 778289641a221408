rc test case: writes rc_ac.txt and rc_tran.txt beside it, the ngspice output the measurement tests read
vin a 0 dc 0.9 ac 1 sin(0.9 0.5 1e6)
r1 a b 1k
c1 b 0 159p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 10 1e4 1e8
wrdata rc_ac.txt v(a) v(b)
tran 10n 4u
wrdata rc_tran.txt v(a) v(b)
quit
.endc
.end

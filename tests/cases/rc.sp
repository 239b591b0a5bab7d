rc low-pass written by wrdata for the reader tests
v1 in 0 dc 0 ac 1 pulse(0 1 10n 5n 5n 200n 1u)
r1 in out 1k
c1 out 0 10p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 2 1e6 1e9
let t = v(out)
wrdata rc_ac.dat t
tran 20n 300n
wrdata rc_tran.dat v(in) v(out)
.endc
.end

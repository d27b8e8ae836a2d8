rc low-pass written by wrdata for the reader's test
v1 in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 2 1k 1meg
wrdata rc_ac.txt v(out) i(v1)
.endc
.end

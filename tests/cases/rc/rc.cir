rc single pole at 1 GHz
* ---------------------------------------------------------------------------
* rc.cir : single pole at 1 GHz, ac and 2 GHz sine
* ---------------------------------------------------------------------------
v1   a  0  dc 0 ac 1 sin(0 0.5 2e9)
r1   a  b  159.1549
c1   b  0  1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ac sweep
ac dec 20 1e6 1e11
wrdata rc_ac.dat v(b) v(a)
set filetype=ascii
write rc_ac.raw v(b) v(a)

* sine through the pole
tran 5p 2n 0 5p
wrdata rc_tran.dat v(b) v(a)
.endc
.end

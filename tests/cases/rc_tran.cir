rc_tran  RC low-pass, source of rc_tran.txt
* ---------------------------------------------------------------------------
* rc_tran.cir  ngspice 45 wrdata sample for the table reader
* ---------------------------------------------------------------------------
* Run with ngspice -b rc_tran.cir beside a .spiceinit holding set num_threads=1.

vin in 0 sin(0 1 100meg)
r1 in out 1k
c1 out 0 1p

.control
set wr_singlescale
set wr_vecnames
tran 0.2n 20n
wrdata rc_tran.txt v(out) i(vin) v(in)
.endc
.end

* receive.sp  whole receiver at mid code, tone at the LO
* ---------------------------------------------------------------------------
* Include
* ---------------------------------------------------------------------------
.include ../ip/anser_rx.spice
.include fixture.spice

* ---------------------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------------------
.param vdd     = 1.8
.param flo_mhz = 403.5
.param code    = 8
.param vamp    = 20m
.param phase   = 0
.param cycles  = 300
.param iref    = 20u

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------
Vdd   vdd     0  {vdd}
Vlo   vdd_lo  0  {vdd}
Iref  iref    0  {iref}

* 20 mV from 50 ohm is -30 dBm available.
Vrf   src     0  sin(0 {vamp} {flo_mhz*1e6} 0 0 {phase})
Rs    src     rf_in  50

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
.save v(src) v(rf_in) v(xdut.rf) v(bb0) v(bb1) v(bb2) v(bb3) v(bb4) v(bb5) v(bb6) v(bb7)
+     i(vlna) i(vdd) i(vlo)
* trtol 14 in place of the default 7, as a netlist option so that both runs of the
* pair take it. Against trtol 3.5 it read cg_db within 0.06 dB and S11 within
* 0.15 dB at tt (receive and rx), ss_cold and ff_hot (receive), where the default
* had read rx at tt 0.20 dB and 1.2 dB high, and it takes a fifth less CPU time.
.option trtol=14
.tran 10p {cycles*period} 0 20p

* ---------------------------------------------------------------------------
* Control
* ---------------------------------------------------------------------------
* The second run repeats the first with the tone turned over. Both records go to the
* run folder, where the post script takes half their difference.
.control
set wr_singlescale
set wr_vecnames
set numdgt = 15
run
wrdata receive_0.txt v(src) v(rf_in) v(xdut.rf) v(bb0) v(bb1) v(bb2) v(bb3) v(bb4) v(bb5) v(bb6) v(bb7) i(vlna) i(vdd) i(vlo)
alterparam phase = 180
reset
run
wrdata receive_180.txt v(src) v(rf_in) v(xdut.rf) v(bb0) v(bb1) v(bb2) v(bb3) v(bb4) v(bb5) v(bb6) v(bb7) i(vlna) i(vdd) i(vlo)
.endc
.end

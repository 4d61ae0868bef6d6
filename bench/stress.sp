* stress.sp  terminal voltages around the boosted passive gates
* ---------------------------------------------------------------------------
* Include
* ---------------------------------------------------------------------------
.include ../ip/anser_rx.spice
.include fixture.spice

* ---------------------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------------------
* The first falling edges after the operating point drive the gates below vss, and
* the refresh brings their low level back to bbcm within about 10 cycles. The record
* holds the last two of 24 cycles and a little before them. The post script refuses
* it if a low level moves by more than 3 mV between those two; on the schematic it
* moved by less than 0.1 mV at tt, ss_cold and ff_hot.
.param vdd     = 1.8
.param flo_mhz = 403.5
.param code    = 8
.param iref    = 20u
.param cycles  = 24
.param tstart  = {(cycles-2.1)*period}

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------
Vdd   vdd     0  {vdd}
Vlo   vdd_lo  0  {vdd}
Iref  iref    0  {iref}

* Antenna, no tone
Rs    rf_in   0  50

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
.save v(vdd_lo) v(xdut.rf) v(xdut.bbcm)
+     v(bb0) v(bb1) v(bb2) v(bb3) v(bb4) v(bb5) v(bb6) v(bb7)
+     v(xdut.lo_p0) v(xdut.lo_p1) v(xdut.lo_p2) v(xdut.lo_p3) v(xdut.lo_p4) v(xdut.lo_p5) v(xdut.lo_p6) v(xdut.lo_p7)
+     v(xdut.drv_p0) v(xdut.drv_p1) v(xdut.drv_p2) v(xdut.drv_p3) v(xdut.drv_p4) v(xdut.drv_p5) v(xdut.drv_p6) v(xdut.drv_p7)
+     v(xdut.rfsh0) v(xdut.rfsh1) v(xdut.rfsh2) v(xdut.rfsh3) v(xdut.rfsh4) v(xdut.rfsh5) v(xdut.rfsh6) v(xdut.rfsh7)
+     v(xdut.xlo0.drv) v(xdut.xlo1.drv) v(xdut.xlo2.drv) v(xdut.xlo3.drv) v(xdut.xlo4.drv) v(xdut.xlo5.drv) v(xdut.xlo6.drv) v(xdut.xlo7.drv)
+     v(xdut.off0) v(xdut.off1) v(xdut.off2) v(xdut.off3) v(xdut.off4) v(xdut.off5) v(xdut.off6) v(xdut.off7)
* Gear integration, because with the trapezoidal rule a run at tt on an earlier
* sizing stopped on a step too small at phase 7's first falling edge. Where both
* ran, they gave margin_v and gate_peak_v within 0.4 mV. A 1 ps maximum step in
* place of 2 ps moved margin_v by 0.1 mV and gate_peak_v by 2.7 mV at tt.
.option method=gear
.tran 1p {cycles*period} {tstart} 2p

* ---------------------------------------------------------------------------
* Control
* ---------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt = 15
run
wrdata stress.txt v(vdd_lo) v(xdut.rf) v(xdut.bbcm)
+     v(bb0) v(bb1) v(bb2) v(bb3) v(bb4) v(bb5) v(bb6) v(bb7)
+     v(xdut.lo_p0) v(xdut.lo_p1) v(xdut.lo_p2) v(xdut.lo_p3) v(xdut.lo_p4) v(xdut.lo_p5) v(xdut.lo_p6) v(xdut.lo_p7)
+     v(xdut.drv_p0) v(xdut.drv_p1) v(xdut.drv_p2) v(xdut.drv_p3) v(xdut.drv_p4) v(xdut.drv_p5) v(xdut.drv_p6) v(xdut.drv_p7)
+     v(xdut.rfsh0) v(xdut.rfsh1) v(xdut.rfsh2) v(xdut.rfsh3) v(xdut.rfsh4) v(xdut.rfsh5) v(xdut.rfsh6) v(xdut.rfsh7)
+     v(xdut.xlo0.drv) v(xdut.xlo1.drv) v(xdut.xlo2.drv) v(xdut.xlo3.drv) v(xdut.xlo4.drv) v(xdut.xlo5.drv) v(xdut.xlo6.drv) v(xdut.xlo7.drv)
+     v(xdut.off0) v(xdut.off1) v(xdut.off2) v(xdut.off3) v(xdut.off4) v(xdut.off5) v(xdut.off6) v(xdut.off7)
.endc
.end

* startup.sp  self-biased gate after a supply ramp, lowest code
* ---------------------------------------------------------------------------
* Include
* ---------------------------------------------------------------------------
.include ../ip/anser_rx.spice
.include fixture.spice

* ---------------------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------------------
* The settled run lasts 300 cycles. At 250 cycles, a sixth shorter, the LNA current
* was 1.02 % from the DAC's at ss_cold and code 0 (1.0 mA), and the run failed
* itself; at 300 cycles it is 0.65 % from it.
.param vdd     = 1.8
.param flo_mhz = 403.5
.param code    = 0
.param iref    = 20u
.param cycles  = 300
.param tramp   = 0.6u
.param tlimit  = 5u
.param ramp    = 0
.csparam tsettled = {cycles*period}
.csparam tramped  = {0.9*tramp+tlimit+0.15u}

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------
* With ramp = 0 the supplies and the reference are at their final value from the
* operating point on, and the run gives the settled gate. With ramp = 1 they rise
* from zero together. The clock runs at full swing from the start in both.
Vdd   vdd     0  pwl(0 {vdd*(1-ramp)} {tramp} {vdd})
Vlo   vdd_lo  0  pwl(0 {vdd*(1-ramp)} {tramp} {vdd})
Iref  iref    0  pwl(0 {iref*(1-ramp)} {tramp} {iref})

* Antenna, no tone
Rs    rf_in   0  50

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
.save v(xdut.rf) v(vdd) i(vlna) i(vdd)

* ---------------------------------------------------------------------------
* Control
* ---------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
set numdgt = 15
tran 10p $&tsettled 0 20p
wrdata startup_settled.txt v(xdut.rf) i(vlna) i(vdd)
alterparam ramp = 1
reset
* The ramp run takes a looser step and error control, because its figure is a
* large-signal settling time against a 2 % band. On a 60-cycle run trtol 20 cut
* the steps by 13 % and reltol 3e-3 the CPU time by 31 %. A maximum step of 40 ps
* in place of 20 ps cut the ramp run's CPU time by 22 % at tt and 26 % at ff_hot,
* and moved settle_us by 4.8, 4.0 and 3.6 ns at tt, ss_cold and ff_hot.
option trtol = 20
option reltol = 3e-3
tran 10p $&tramped 0 40p
wrdata startup_ramp.txt v(xdut.rf) v(vdd)
.endc
.end

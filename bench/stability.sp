* stability.sp  loop gain from the decay of a first-harmonic pattern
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
.param code    = 15
.param iref    = 20u
.param settle  = 100
.param watch   = 320
.param kick    = 10n
.param pattern = 5m
.param charge  = {pattern*560p}
.param tkick   = {settle*period}
.param ikick   = {charge/kick}
.param pi      = 3.14159265358979

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------
Vdd   vdd     0  {vdd}
Vlo   vdd_lo  0  {vdd}
Iref  iref    0  {iref}

* Port open. The resistor only gives the pin a DC path for the operating point.
Ropen rf_in   0  1G

* A short current pulse into each path after settling seeds a 5 mV cos(2 pi k/8) pattern.
Ik0   0  bb0  pulse(0 {ikick*cos(2*pi*0/8)} {tkick} 100p 100p {kick} 1)
Ik1   0  bb1  pulse(0 {ikick*cos(2*pi*1/8)} {tkick} 100p 100p {kick} 1)
Ik2   0  bb2  pulse(0 {ikick*cos(2*pi*2/8)} {tkick} 100p 100p {kick} 1)
Ik3   0  bb3  pulse(0 {ikick*cos(2*pi*3/8)} {tkick} 100p 100p {kick} 1)
Ik4   0  bb4  pulse(0 {ikick*cos(2*pi*4/8)} {tkick} 100p 100p {kick} 1)
Ik5   0  bb5  pulse(0 {ikick*cos(2*pi*5/8)} {tkick} 100p 100p {kick} 1)
Ik6   0  bb6  pulse(0 {ikick*cos(2*pi*6/8)} {tkick} 100p 100p {kick} 1)
Ik7   0  bb7  pulse(0 {ikick*cos(2*pi*7/8)} {tkick} 100p 100p {kick} 1)

* ---------------------------------------------------------------------------
* RC reference
* ---------------------------------------------------------------------------
* A second load with its own next stage starts from the same pattern and decays with
* R_L C_B alone.
Xrc   rc0 rc1 rc2 rc3 rc4 rc5 rc6 rc7 rccm 0 bb_load
Crc0  rc0     0  1p
Crc1  rc1     0  1p
Crc2  rc2     0  1p
Crc3  rc3     0  1p
Crc4  rc4     0  1p
Crc5  rc5     0  1p
Crc6  rc6     0  1p
Crc7  rc7     0  1p
.ic v(rc0)={0.6+pattern*cos(2*pi*0/8)} v(rc1)={0.6+pattern*cos(2*pi*1/8)}
+   v(rc2)={0.6+pattern*cos(2*pi*2/8)} v(rc3)={0.6+pattern*cos(2*pi*3/8)}
+   v(rc4)={0.6+pattern*cos(2*pi*4/8)} v(rc5)={0.6+pattern*cos(2*pi*5/8)}
+   v(rc6)={0.6+pattern*cos(2*pi*6/8)} v(rc7)={0.6+pattern*cos(2*pi*7/8)}

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
.save v(bb0) v(bb1) v(bb2) v(bb3) v(bb4) v(bb5) v(bb6) v(bb7)
+     v(rc0) v(rc1) v(rc2) v(rc3) v(rc4) v(rc5) v(rc6) v(rc7)
.tran 10p {tkick+kick+watch*period} 0 20p

* ---------------------------------------------------------------------------
* Control
* ---------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
set numdgt = 15
run
wrdata stability.txt v(bb0) v(bb1) v(bb2) v(bb3) v(bb4) v(bb5) v(bb6) v(bb7) v(rc0) v(rc1) v(rc2) v(rc3) v(rc4) v(rc5) v(rc6) v(rc7)
.endc
.end

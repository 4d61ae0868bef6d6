* two_tone.sp  whole receiver, two tones out of band
* ---------------------------------------------------------------------------
* Include
* ---------------------------------------------------------------------------
.include ../ip/anser_rx.spice
.include fixture.spice

* ---------------------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------------------
.param vdd         = 1.8
.param flo_mhz     = 403.5
.param code        = 8
.param iref        = 20u
.param level_dbm   = -16
.param tones       = 1
.param pilot       = 0
.param pilot_dbm   = -30
.param offset1_mhz = 20
.param offset2_mhz = 39
.param cycles      = 1614
.param record      = 2.6u

* Available power of a source of EMF v into 50 ohm is v^2 / 400 ohm.
.param vtone  = {tones*sqrt(400*1m*pow(10, level_dbm/10))}
.param vpilot = {pilot*sqrt(400*1m*pow(10, pilot_dbm/10))}
.param f1     = {(flo_mhz + offset1_mhz)*1e6}
.param f2     = {(flo_mhz + offset2_mhz)*1e6}
.param fim3   = {(flo_mhz + 2*offset1_mhz - offset2_mhz)*1e6}

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------
Vdd   vdd     0  {vdd}
Vlo   vdd_lo  0  {vdd}
Iref  iref    0  {iref}

* Both tones, and the pilot at the IM3 frequency for the reference run
Vf1   src     tone2  sin(0 {vtone} {f1})
Vf2   tone2   pilot  sin(0 {vtone} {f2})
Vfp   pilot   0      sin(0 {vpilot} {fim3})
Rs    src     rf_in  50

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
* Only the last 2.6 us are kept: the 2 us read window and the earlier window that
* gives the drift. Every tone and product is a multiple of 0.5 MHz, so any 2 us
* window holds whole cycles of each.
.save v(src) v(rf_in) v(bb0) v(bb1) v(bb2) v(bb3) v(bb4) v(bb5) v(bb6) v(bb7) i(vlna) i(vdd)
.tran 10p {cycles*period} {cycles*period - record} 20p

* ---------------------------------------------------------------------------
* Control
* ---------------------------------------------------------------------------
* reltol is set here, after the corner's header, whose own .option line comes last
* in the netlist. The IM3 product at the lowest level sits some 90 dB under the
* tones at the input.
.control
set wr_singlescale
set wr_vecnames
set numdgt = 15
option reltol = 1e-4
run
wrdata two_tone.txt v(src) v(rf_in) v(bb0) v(bb1) v(bb2) v(bb3) v(bb4) v(bb5) v(bb6) v(bb7) i(vlna) i(vdd)
.endc
.end

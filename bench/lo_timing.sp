* lo_timing.sp  LO windows at the switch gates of the whole receiver
* ---------------------------------------------------------------------------
* Include
* ---------------------------------------------------------------------------
.include ../ip/anser_rx.spice
.include fixture.spice

* ---------------------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------------------
.param vdd      = 1.8
.param flo_mhz  = 403.5
.param code     = 8
.param iref     = 20u
.param cycles   = 8
.param vgap     = 0.85
.param vactive  = 1.0
.param vconduct = 1.4
.csparam tper     = {period}
.csparam tstart   = {(cycles-2)*period}
.csparam vgap     = {vgap}
.csparam vactive  = {vactive}
.csparam vconduct = {vconduct}
.csparam vmid     = {vdd/2}

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------
Vdd   vdd     0  {vdd}
Vlo   vdd_lo  0  {vdd}
Iref  iref    0  {iref}
Rs    rf_in   0  50

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
.save v(xdut.lo_p0) v(xdut.lo_p1) v(xdut.lo_p2) v(xdut.lo_p3) v(xdut.lo_p4) v(xdut.lo_p5) v(xdut.lo_p6) v(xdut.lo_p7)
+     v(xdut.lo_a0) v(xdut.lo_a1) v(xdut.lo_a2) v(xdut.lo_a3) v(xdut.lo_a4) v(xdut.lo_a5) v(xdut.lo_a6) v(xdut.lo_a7)
.tran 1p {cycles*period} 0 2p

* ---------------------------------------------------------------------------
* Control
* ---------------------------------------------------------------------------
* Window k ends at boundary k, (k+1)/8 of a period into the second-last cycle, where
* window k+1 (phase 0 after phase 7) begins. Every crossing is the first after its
* boundary, and one found more than half a period later voids the run, because a
* failed measure would keep its old value.
.control
set num_threads=1
run

let gap     = vector(8)
let overlap = vector(8)
let float   = vector(8)
let lag     = vector(8)
let found   = 1
let k = 0
while k < 8
  let next  = k + 1 - 8*floor((k + 1)/8)
  let start = tstart + k*tper/8
  let bound = tstart + (k + 1)*tper/8
  let limit = bound + tper/2

  let t1 = 0
  let t2 = 0
  meas tran t1 when v(xdut.lo_p$&k)=$&vgap fall=1 td=$&bound
  meas tran t2 when v(xdut.lo_p$&next)=$&vgap rise=1 td=$&bound
  let found = found and t1 gt bound and t1 lt limit and t2 gt bound and t2 lt limit
  let gap[k] = (t2 - t1)*1e12

  let t1 = 0
  let t2 = 0
  meas tran t1 when v(xdut.lo_p$&k)=$&vconduct fall=1 td=$&bound
  meas tran t2 when v(xdut.lo_p$&next)=$&vconduct rise=1 td=$&bound
  let found = found and t1 gt bound and t1 lt limit and t2 gt bound and t2 lt limit
  let float[k] = (t2 - t1)*1e12

  let t1 = 0
  let t2 = 0
  meas tran t1 when v(xdut.lo_a$&k)=$&vactive fall=1 td=$&bound
  meas tran t2 when v(xdut.lo_a$&next)=$&vactive rise=1 td=$&bound
  let found = found and t1 gt bound and t1 lt limit and t2 gt bound and t2 lt limit
  let overlap[k] = (t1 - t2)*1e12

  let t1 = 0
  let t2 = 0
  let t3 = 0
  let t4 = 0
  meas tran t1 when v(xdut.lo_p$&k)=$&vmid rise=1 td=$&start
  meas tran t2 when v(xdut.lo_p$&k)=$&vmid fall=1 td=$&bound
  meas tran t3 when v(xdut.lo_a$&k)=$&vmid rise=1 td=$&start
  meas tran t4 when v(xdut.lo_a$&k)=$&vmid fall=1 td=$&bound
  let found = found and t1 gt start and t1 lt limit and t2 gt bound and t2 lt limit and t3 gt start and t3 lt limit and t4 gt bound and t4 lt limit
  let lag[k] = (t3 + t4 - t1 - t2)*0.5e12

  let k = k + 1
end

if found
  let gap_ps            = vecmin(gap)
  let overlap_active_ps = vecmin(overlap)
  let float_ps          = vecmax(float)
  let lag_min_ps        = vecmin(lag)
  let lag_max_ps        = vecmax(lag)
  echo "gap_ps = $&gap_ps"
  echo "overlap_active_ps = $&overlap_active_ps"
  echo "float_ps = $&float_ps"
  echo "lag_min_ps = $&lag_min_ps"
  echo "lag_max_ps = $&lag_max_ps"
  print gap overlap float lag
else
  echo "lo_timing: a window edge was not found within half a period"
end
.endc
.end

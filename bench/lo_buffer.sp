lo_buffer bench: two adjacent phases and their opposites through LO lines into their switches
* ---------------------------------------------------------------------------
* lo_buffer.sp  timing at the switch gates and power of lo_buffer
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* include
* ---------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/lo_buffer.spice
.include ../ip/lo_line.spice
.include ../ip/mixer_passive.spice
.include ../ip/mixer_active.spice

.param vdd      = 1.8
.param flo_mhz  = 403.5
.param tper     = {1/(flo_mhz*1e6)}
.param ncycles  = 6
.param vgap     = 0.85
.param vactive  = 1.0
.param vconduct = 1.4
.param vsettle  = 3m

* lo_pair's clocks start low, so the gates start at their refresh level and
* their low level moves by less than 0.1 mV in the sixth cycle at tt.
.include lo_pair.spice

.csparam tper     = {tper}
.csparam tlast    = {(ncycles-1)*tper}
.csparam tstop    = {ncycles*tper}
.csparam vgap     = {vgap}
.csparam vactive  = {vactive}
.csparam vconduct = {vconduct}
.csparam vsettle  = {vsettle}
.csparam vsupply  = {vdd}

* ---------------------------------------------------------------------------
* control
* ---------------------------------------------------------------------------
.save v(lo_p0) v(lo_p1) v(lo_a0) v(lo_a1) i(vsup0)
.tran 1p {ncycles*tper}

* Crossings are taken in the last LO cycle at the switch gates, phase 1 being
* the later neighbour. Each must fall inside that cycle, because a failed
* measure keeps its old value.
.control
* One thread, because ngspice otherwise spreads the models over every core.
set num_threads=1
run

let found = 1

* fixed levels
let t_p0_rise_085 = 0
let t_p0_fall_085 = 0
let t_p1_rise_085 = 0
let t_p0_fall_con = 0
let t_p1_rise_con = 0
let t_a0_fall_100 = 0
let t_a1_rise_100 = 0
meas tran t_p0_rise_085 when v(lo_p0)=$&vgap     rise=1 td=$&tlast
meas tran t_p0_fall_085 when v(lo_p0)=$&vgap     fall=1 td=$&tlast
meas tran t_p1_rise_085 when v(lo_p1)=$&vgap     rise=1 td=$&tlast
meas tran t_p0_fall_con when v(lo_p0)=$&vconduct fall=1 td=$&tlast
meas tran t_p1_rise_con when v(lo_p1)=$&vconduct rise=1 td=$&tlast
meas tran t_a0_fall_100 when v(lo_a0)=$&vactive  fall=1 td=$&tlast
meas tran t_a1_rise_100 when v(lo_a1)=$&vactive  rise=1 td=$&tlast
let fixed = vector(7)
let fixed[0] = t_p0_rise_085
let fixed[1] = t_p0_fall_085
let fixed[2] = t_p1_rise_085
let fixed[3] = t_p0_fall_con
let fixed[4] = t_p1_rise_con
let fixed[5] = t_a0_fall_100
let fixed[6] = t_a1_rise_100
let found = found and vecmin(fixed) gt tlast and vecmax(fixed) lt tstop

* gate levels
* The high level is lo_p0 at the centre of its window at 0.85 V, and the low
* level its mean over the half period centred on the opposite window, in the
* last cycle and in the one before.
let centre = (t_p0_rise_085 + t_p0_fall_085)/2
let after  = centre + tper/4
let ends   = centre + 3*tper/4
let before = centre - 3*tper/4
let starts = centre - tper/4
let high   = 0
let low    = 0
let low_earlier = 0
meas tran high        find v(lo_p0) at=$&centre
meas tran low         avg  v(lo_p0) from=$&after  to=$&ends
meas tran low_earlier avg  v(lo_p0) from=$&before to=$&starts
let found = found and ends lt tstop and high gt low

* levels on the swing of lo_p0
* lo_p swings from its low level, so 20, 50, 80 and 96 % are taken on low to high.
let swing = high - low
let v_20  = low + 0.2*swing
let v_mid = low + 0.5*swing
let v_80  = low + 0.8*swing
let v_96  = low + 0.96*swing
let v_a   = vsupply/2
let t_p0_rise_mid = 0
let t_p0_fall_mid = 0
let t_p0_rise_96  = 0
let t_p0_fall_96  = 0
let t_p0_rise_20  = 0
let t_p0_rise_80  = 0
let t_p0_fall_80  = 0
let t_p0_fall_20  = 0
let t_a0_rise_mid = 0
let t_a0_fall_mid = 0
meas tran t_p0_rise_mid when v(lo_p0)=$&v_mid rise=1 td=$&tlast
meas tran t_p0_fall_mid when v(lo_p0)=$&v_mid fall=1 td=$&tlast
meas tran t_p0_rise_96  when v(lo_p0)=$&v_96  rise=1 td=$&tlast
meas tran t_p0_fall_96  when v(lo_p0)=$&v_96  fall=1 td=$&tlast
meas tran t_p0_rise_20  when v(lo_p0)=$&v_20  rise=1 td=$&tlast
meas tran t_p0_rise_80  when v(lo_p0)=$&v_80  rise=1 td=$&tlast
meas tran t_p0_fall_80  when v(lo_p0)=$&v_80  fall=1 td=$&tlast
meas tran t_p0_fall_20  when v(lo_p0)=$&v_20  fall=1 td=$&tlast
meas tran t_a0_rise_mid when v(lo_a0)=$&v_a   rise=1 td=$&tlast
meas tran t_a0_fall_mid when v(lo_a0)=$&v_a   fall=1 td=$&tlast
let swung = vector(10)
let swung[0] = t_p0_rise_mid
let swung[1] = t_p0_fall_mid
let swung[2] = t_p0_rise_96
let swung[3] = t_p0_fall_96
let swung[4] = t_p0_rise_20
let swung[5] = t_p0_rise_80
let swung[6] = t_p0_fall_80
let swung[7] = t_p0_fall_20
let swung[8] = t_a0_rise_mid
let swung[9] = t_a0_fall_mid
let found = found and vecmin(swung) gt tlast and vecmax(swung) lt tstop

* peak and supply
let v_p0_peak = 0
let i_sup0    = 0
meas tran v_p0_peak max v(lo_p0) from=$&tlast to=$&tstop
meas tran i_sup0    avg i(vsup0) from=$&tlast to=$&tstop

* figures
let gap_ps            = (t_p1_rise_085 - t_p0_fall_085)*1e12
let float_ps          = (t_p1_rise_con - t_p0_fall_con)*1e12
let width_passive_ps  = (t_p0_fall_mid - t_p0_rise_mid)*1e12
let width_085_ps      = (t_p0_fall_085 - t_p0_rise_085)*1e12
let flat_top_ps       = (t_p0_fall_96 - t_p0_rise_96)*1e12
let width_active_ps   = (t_a0_fall_mid - t_a0_rise_mid)*1e12
let active_excess_ps  = width_active_ps - width_passive_ps
let lag_ps            = (t_a0_rise_mid + t_a0_fall_mid - t_p0_rise_mid - t_p0_fall_mid)*0.5e12
let overlap_active_ps = (t_a0_fall_100 - t_a1_rise_100)*1e12
let rise_ps           = (t_p0_rise_80 - t_p0_rise_20)*1e12
let fall_ps           = (t_p0_fall_20 - t_p0_fall_80)*1e12
* overshoot above the high level, not above vdd
let overshoot_v       = v_p0_peak - high
let power_mw          = -i_sup0*vsupply*1e3
let gate_low_v        = low
let gate_high_v       = high
let gate_k            = swing/vsupply
let gate_low_drift_mv = (low - low_earlier)*1e3
let settled           = abs(low - low_earlier) le vsettle

* The drift is printed in every run; the figures only once the refresh has
* settled, so that an unsettled run gives none.
echo "gate_low_drift_mv = $&gate_low_drift_mv"
if found and settled
  echo "gate_low_v = $&gate_low_v"
  echo "gate_high_v = $&gate_high_v"
  echo "gate_k = $&gate_k"
  echo "gap_ps = $&gap_ps"
  echo "float_ps = $&float_ps"
  echo "width_passive_ps = $&width_passive_ps"
  echo "width_085_ps = $&width_085_ps"
  echo "flat_top_ps = $&flat_top_ps"
  echo "width_active_ps = $&width_active_ps"
  echo "active_excess_ps = $&active_excess_ps"
  echo "lag_ps = $&lag_ps"
  echo "overlap_active_ps = $&overlap_active_ps"
  echo "rise_ps = $&rise_ps"
  echo "fall_ps = $&fall_ps"
  echo "overshoot_v = $&overshoot_v"
  echo "power_mw = $&power_mw"
else
  if found
    let limit_mv = vsettle*1e3
    echo "lo_buffer: the gate low level moved by more than $&limit_mv mV over the last cycle, not settled"
  else
    echo "lo_buffer: a crossing was not found in the last cycle"
  end
end
.endc

.end

lo_buffer power bench: supply power of one phase by stage
* ---------------------------------------------------------------------------
* lo_buffer_power.sp  power of one LO phase split by stage
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* include
* ---------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/lo_buffer.spice
.include ../ip/lo_line.spice
.include ../ip/mixer_passive.spice
.include ../ip/mixer_active.spice

.param vdd     = 1.8
.param flo_mhz = 403.5
.param tper    = {1/(flo_mhz*1e6)}
.param ncycles = 6
.param tlast   = {(ncycles-1)*tper}
.param vgap    = 0.85
.param vsettle = 3m

.include lo_pair.spice

.csparam tper    = {tper}
.csparam tlast   = {tlast}
.csparam tstop   = {ncycles*tper}
.csparam vgap    = {vgap}
.csparam vsettle = {vsettle}
.csparam vsupply = {vdd}

* ---------------------------------------------------------------------------
* control
* ---------------------------------------------------------------------------
.save v(lo_p0) i(vsup0)
.save @m.xbuf0.xmp1.msky130_fd_pr__pfet_01v8[id]
.save @m.xbuf0.xmp2.msky130_fd_pr__pfet_01v8[id]
.save @m.xbuf0.xmp3p.msky130_fd_pr__pfet_01v8[id]
.save @m.xbuf0.xmp4p.msky130_fd_pr__pfet_01v8[id]
.save @m.xbuf0.xmp5a.msky130_fd_pr__pfet_01v8[id]
.save @m.xbuf0.xmp6a.msky130_fd_pr__pfet_01v8[id]
.save @m.xbuf0.xmp3a.msky130_fd_pr__pfet_01v8[id]
.save @m.xbuf0.xmp4a.msky130_fd_pr__pfet_01v8[id]
.tran 1p {ncycles*tper}

.control
* One thread, because ngspice otherwise spreads the models over every core.
set num_threads=1
run

* settling of the refresh
* The low level of lo_p0 is its mean over the half period centred on the
* opposite window, after the window of the last cycle and before it.
let t_rise = 0
let t_fall = 0
meas tran t_rise when v(lo_p0)=$&vgap rise=1 td=$&tlast
meas tran t_fall when v(lo_p0)=$&vgap fall=1 td=$&tlast
let found  = t_rise gt tlast and t_fall gt t_rise and t_fall lt tstop
let centre = (t_rise + t_fall)/2
let after  = centre + tper/4
let ends   = centre + 3*tper/4
let before = centre - 3*tper/4
let starts = centre - tper/4
let low    = 0
let low_earlier = 0
meas tran low         avg v(lo_p0) from=$&after  to=$&ends
meas tran low_earlier avg v(lo_p0) from=$&before to=$&starts
let found = found and ends lt tstop
let gate_low_drift_mv = (low - low_earlier)*1e3
let settled = abs(low - low_earlier) le vsettle

* supply charge by stage
* The kit's PMOS reports its channel current only, which also carries the drain
* junction's share that returns through the n-well, so the parts are scaled to
* the measured supply.
meas tran i_sup0 avg i(vsup0)                                     from=$&tlast to=$&tstop
meas tran i_mp1  avg @m.xbuf0.xmp1.msky130_fd_pr__pfet_01v8[id]   from=$&tlast to=$&tstop
meas tran i_mp2  avg @m.xbuf0.xmp2.msky130_fd_pr__pfet_01v8[id]   from=$&tlast to=$&tstop
meas tran i_mp3p avg @m.xbuf0.xmp3p.msky130_fd_pr__pfet_01v8[id]  from=$&tlast to=$&tstop
meas tran i_mp4p avg @m.xbuf0.xmp4p.msky130_fd_pr__pfet_01v8[id]  from=$&tlast to=$&tstop
meas tran i_mp5a avg @m.xbuf0.xmp5a.msky130_fd_pr__pfet_01v8[id]  from=$&tlast to=$&tstop
meas tran i_mp6a avg @m.xbuf0.xmp6a.msky130_fd_pr__pfet_01v8[id]  from=$&tlast to=$&tstop
meas tran i_mp3a avg @m.xbuf0.xmp3a.msky130_fd_pr__pfet_01v8[id]  from=$&tlast to=$&tstop
meas tran i_mp4a avg @m.xbuf0.xmp4a.msky130_fd_pr__pfet_01v8[id]  from=$&tlast to=$&tstop

* figures
let power_mw        = -i_sup0*vsupply*1e3
let i_channels      = i_mp1 + i_mp2 + i_mp3p + i_mp4p + i_mp5a + i_mp6a + i_mp3a + i_mp4a
let power_input_mw  = power_mw*(i_mp1 + i_mp2)/i_channels
let power_3p_mw     = power_mw*i_mp3p/i_channels
let power_4p_mw     = power_mw*i_mp4p/i_channels
let power_active_mw = power_mw*(i_mp5a + i_mp6a + i_mp3a + i_mp4a)/i_channels

echo "gate_low_drift_mv = $&gate_low_drift_mv"
if found and settled
  echo "power_mw = $&power_mw"
  echo "power_input_mw = $&power_input_mw"
  echo "power_3p_mw = $&power_3p_mw"
  echo "power_4p_mw = $&power_4p_mw"
  echo "power_active_mw = $&power_active_mw"
else
  if found
    let limit_mv = vsettle*1e3
    echo "lo_buffer_power: the gate low level moved by more than $&limit_mv mV over the last cycle, not settled"
  else
    echo "lo_buffer_power: the window of lo_p0 was not found in the last cycle"
  end
end
.endc

.end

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

.param vdd     = 1.8
.param flo_mhz = 403.5
.param tper    = {1/(flo_mhz*1e6)}
.param ncycles = 6
.param tlast   = {(ncycles-1)*tper}

.include lo_pair.spice

* ---------------------------------------------------------------------------
* measures
* ---------------------------------------------------------------------------
.meas tran i_sup0   avg i(vsup0)  from={tlast} to={ncycles*tper}

* Supply charge by stage. The kit's PMOS reports its channel current only, which
* also carries the drain junction's share that returns through the n-well, so the
* parts are scaled to the measured supply.
.meas tran i_mp1   avg @m.xbuf0.xmp1.msky130_fd_pr__pfet_01v8[id]   from={tlast} to={ncycles*tper}
.meas tran i_mp2   avg @m.xbuf0.xmp2.msky130_fd_pr__pfet_01v8[id]   from={tlast} to={ncycles*tper}
.meas tran i_mp3p  avg @m.xbuf0.xmp3p.msky130_fd_pr__pfet_01v8[id]  from={tlast} to={ncycles*tper}
.meas tran i_mp4p  avg @m.xbuf0.xmp4p.msky130_fd_pr__pfet_01v8[id]  from={tlast} to={ncycles*tper}
.meas tran i_mp5a  avg @m.xbuf0.xmp5a.msky130_fd_pr__pfet_01v8[id]  from={tlast} to={ncycles*tper}
.meas tran i_mp6a  avg @m.xbuf0.xmp6a.msky130_fd_pr__pfet_01v8[id]  from={tlast} to={ncycles*tper}
.meas tran i_mp3a  avg @m.xbuf0.xmp3a.msky130_fd_pr__pfet_01v8[id]  from={tlast} to={ncycles*tper}
.meas tran i_mp4a  avg @m.xbuf0.xmp4a.msky130_fd_pr__pfet_01v8[id]  from={tlast} to={ncycles*tper}

* figures
.meas tran power_mw             param='-i_sup0*vdd*1e3'
.meas tran i_channels           param='i_mp1 + i_mp2 + i_mp3p + i_mp4p + i_mp5a + i_mp6a + i_mp3a + i_mp4a'
.meas tran power_input_mw       param='power_mw*(i_mp1 + i_mp2)/i_channels'
.meas tran power_3p_mw          param='power_mw*i_mp3p/i_channels'
.meas tran power_4p_mw          param='power_mw*i_mp4p/i_channels'
.meas tran power_active_mw      param='power_mw*(i_mp5a + i_mp6a + i_mp3a + i_mp4a)/i_channels'

.save i(vsup0)
.save @m.xbuf0.xmp1.msky130_fd_pr__pfet_01v8[id]
.save @m.xbuf0.xmp2.msky130_fd_pr__pfet_01v8[id]
.save @m.xbuf0.xmp3p.msky130_fd_pr__pfet_01v8[id]
.save @m.xbuf0.xmp4p.msky130_fd_pr__pfet_01v8[id]
.save @m.xbuf0.xmp5a.msky130_fd_pr__pfet_01v8[id]
.save @m.xbuf0.xmp6a.msky130_fd_pr__pfet_01v8[id]
.save @m.xbuf0.xmp3a.msky130_fd_pr__pfet_01v8[id]
.save @m.xbuf0.xmp4a.msky130_fd_pr__pfet_01v8[id]

* ---------------------------------------------------------------------------
* control
* ---------------------------------------------------------------------------
.tran 1p {ncycles*tper}

* One thread, because ngspice otherwise spreads the models over every core.
.control
set num_threads=1
.endc

.end

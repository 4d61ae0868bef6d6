lo_buffer bench: two adjacent phases through their LO lines into their switches
* ---------------------------------------------------------------------------
* lo_buffer.sp  timing at the switch gates and power of lo_buffer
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
.param vconduct = 1.4

.include lo_pair.spice

* ---------------------------------------------------------------------------
* measures
* ---------------------------------------------------------------------------
* Crossings are taken in the last LO cycle at the switch gates. Phase 1 is the
* later neighbour.
.meas tran t_p0_rise_085  when v(lo_p0)=0.85        rise=1 td={tlast}
.meas tran t_p0_fall_085  when v(lo_p0)=0.85        fall=1 td={tlast}
.meas tran t_p1_rise_085  when v(lo_p1)=0.85        rise=1 td={tlast}
.meas tran t_p0_fall_con  when v(lo_p0)={vconduct}  fall=1 td={tlast}
.meas tran t_p1_rise_con  when v(lo_p1)={vconduct}  rise=1 td={tlast}
.meas tran t_p0_rise_mid  when v(lo_p0)={vdd/2}     rise=1 td={tlast}
.meas tran t_p0_fall_mid  when v(lo_p0)={vdd/2}     fall=1 td={tlast}
.meas tran t_p0_rise_96   when v(lo_p0)={0.96*vdd}  rise=1 td={tlast}
.meas tran t_p0_fall_96   when v(lo_p0)={0.96*vdd}  fall=1 td={tlast}
.meas tran t_p0_rise_20   when v(lo_p0)={0.2*vdd}   rise=1 td={tlast}
.meas tran t_p0_rise_80   when v(lo_p0)={0.8*vdd}   rise=1 td={tlast}
.meas tran t_p0_fall_80   when v(lo_p0)={0.8*vdd}   fall=1 td={tlast}
.meas tran t_p0_fall_20   when v(lo_p0)={0.2*vdd}   fall=1 td={tlast}
.meas tran t_a0_rise_mid  when v(lo_a0)={vdd/2}     rise=1 td={tlast}
.meas tran t_a0_fall_mid  when v(lo_a0)={vdd/2}     fall=1 td={tlast}
.meas tran t_a0_fall_100  when v(lo_a0)=1.0         fall=1 td={tlast}
.meas tran t_a1_rise_100  when v(lo_a1)=1.0         rise=1 td={tlast}
.meas tran v_p0_peak      max v(lo_p0)  from={tlast} to={ncycles*tper}
.meas tran i_sup0         avg i(vsup0)  from={tlast} to={ncycles*tper}

* figures
.meas tran gap_ps               param='(t_p1_rise_085 - t_p0_fall_085)*1e12'
.meas tran float_ps             param='(t_p1_rise_con - t_p0_fall_con)*1e12'
.meas tran width_passive_ps     param='(t_p0_fall_mid - t_p0_rise_mid)*1e12'
.meas tran width_085_ps         param='(t_p0_fall_085 - t_p0_rise_085)*1e12'
.meas tran flat_top_ps          param='(t_p0_fall_96 - t_p0_rise_96)*1e12'
.meas tran width_active_ps      param='(t_a0_fall_mid - t_a0_rise_mid)*1e12'
.meas tran active_excess_ps     param='width_active_ps - width_passive_ps'
.meas tran lag_ps               param='(t_a0_rise_mid + t_a0_fall_mid - t_p0_rise_mid - t_p0_fall_mid)*0.5e12'
.meas tran overlap_active_ps    param='(t_a0_fall_100 - t_a1_rise_100)*1e12'
.meas tran rise_ps              param='(t_p0_rise_80 - t_p0_rise_20)*1e12'
.meas tran fall_ps              param='(t_p0_fall_20 - t_p0_fall_80)*1e12'
.meas tran overshoot_v          param='v_p0_peak - vdd'
.meas tran power_mw             param='-i_sup0*vdd*1e3'

* ---------------------------------------------------------------------------
* control
* ---------------------------------------------------------------------------
.save v(lo_p0) v(lo_p1) v(lo_a0) v(lo_a1) i(vsup0)
.tran 1p {ncycles*tper}

* One thread, because ngspice otherwise spreads the models over every core.
.control
set num_threads=1
.endc

.end

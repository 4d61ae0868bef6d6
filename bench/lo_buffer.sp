lo_buffer bench: two adjacent phases with their switch loads
* ---------------------------------------------------------------------------
* lo_buffer.sp  widths, gap, delay, flat top and power of lo_buffer
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* include
* ---------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/lo_buffer.spice

.param vdd     = 1.8
.param flo_mhz = 403.5
.param tper    = {1/(flo_mhz*1e6)}
.param ncycles = 6
.temp 27

* ---------------------------------------------------------------------------
* sources
* ---------------------------------------------------------------------------
* Each buffer has its own supply, so power_mw is one phase with its loads.
vsup0  vdd0  0  {vdd}
vsup1  vdd1  0  {vdd}
vbb    bb    0  0.6
vsrc   src   0  0.5
vch    ch    0  0.7

* The 50 % width is exactly tper/8 with 50 ps edges.
vclk0  clk0  0  pulse(0 {vdd} 0        50p 50p {tper/8-50p} {tper})
vclk1  clk1  0  pulse(0 {vdd} {tper/8} 50p 50p {tper/8-50p} {tper})
rclk0  clk0  in0  100
rclk1  clk1  in1  100

* ---------------------------------------------------------------------------
* device under test
* ---------------------------------------------------------------------------
xbuf0  in0  lo_a0  lo_p0  vdd0  0  lo_buffer
xbuf1  in1  lo_a1  lo_p1  vdd1  0  lo_buffer

* passive switches, channel at the ss_cold input bias
xpsw0  ch  lo_p0  ch   0  sky130_fd_pr__nfet_01v8_lvt w=256 l=0.15 nf=32 ad=37.1 as=39.4 pd=265 ps=282
xpsw1  ch  lo_p1  ch   0  sky130_fd_pr__nfet_01v8_lvt w=256 l=0.15 nf=32 ad=37.1 as=39.4 pd=265 ps=282
cwp0   lo_p0  0  30f
cwp1   lo_p1  0  30f

* active switches
xasw0  bb  lo_a0  src  0  sky130_fd_pr__nfet_01v8_lvt w=64  l=0.15 nf=8  ad=9.28 as=11.6 pd=66.3 ps=82.9
xasw1  bb  lo_a1  src  0  sky130_fd_pr__nfet_01v8_lvt w=64  l=0.15 nf=8  ad=9.28 as=11.6 pd=66.3 ps=82.9
cwa0   lo_a0  0  20f
cwa1   lo_a1  0  20f

* ---------------------------------------------------------------------------
* measures
* ---------------------------------------------------------------------------
* Crossings are taken in the last LO cycle. Phase 1 is the later neighbour.
.meas tran t_p0_rise_085  when v(lo_p0)=0.85        rise=1 td={(ncycles-1)*tper}
.meas tran t_p0_fall_085  when v(lo_p0)=0.85        fall=1 td={(ncycles-1)*tper}
.meas tran t_p1_rise_085  when v(lo_p1)=0.85        rise=1 td={(ncycles-1)*tper}
.meas tran t_p0_rise_mid  when v(lo_p0)={vdd/2}     rise=1 td={(ncycles-1)*tper}
.meas tran t_p0_fall_mid  when v(lo_p0)={vdd/2}     fall=1 td={(ncycles-1)*tper}
.meas tran t_p0_rise_96   when v(lo_p0)={0.96*vdd}  rise=1 td={(ncycles-1)*tper}
.meas tran t_p0_fall_96   when v(lo_p0)={0.96*vdd}  fall=1 td={(ncycles-1)*tper}
.meas tran t_p0_rise_20   when v(lo_p0)={0.2*vdd}   rise=1 td={(ncycles-1)*tper}
.meas tran t_p0_rise_80   when v(lo_p0)={0.8*vdd}   rise=1 td={(ncycles-1)*tper}
.meas tran t_p0_fall_80   when v(lo_p0)={0.8*vdd}   fall=1 td={(ncycles-1)*tper}
.meas tran t_p0_fall_20   when v(lo_p0)={0.2*vdd}   fall=1 td={(ncycles-1)*tper}
.meas tran t_a0_rise_mid  when v(lo_a0)={vdd/2}     rise=1 td={(ncycles-1)*tper}
.meas tran t_a0_fall_mid  when v(lo_a0)={vdd/2}     fall=1 td={(ncycles-1)*tper}
.meas tran t_a0_fall_100  when v(lo_a0)=1.0         fall=1 td={(ncycles-1)*tper}
.meas tran t_a1_rise_100  when v(lo_a1)=1.0         rise=1 td={(ncycles-1)*tper}
.meas tran i_sup0         avg i(vsup0) from={(ncycles-1)*tper} to={ncycles*tper}
.meas tran v_p0_peak      max v(lo_p0)  from={(ncycles-1)*tper} to={ncycles*tper}

* figures
.meas tran gap_ps               param='(t_p1_rise_085 - t_p0_fall_085)*1e12'
.meas tran width_passive_ps     param='(t_p0_fall_mid - t_p0_rise_mid)*1e12'
.meas tran width_085_ps         param='(t_p0_fall_085 - t_p0_rise_085)*1e12'
.meas tran flat_top_ps          param='(t_p0_fall_96 - t_p0_rise_96)*1e12'
.meas tran width_active_ps      param='(t_a0_fall_mid - t_a0_rise_mid)*1e12'
.meas tran active_excess_ps     param='width_active_ps - width_passive_ps'
.meas tran active_delay_ps      param='(t_a0_rise_mid + t_a0_fall_mid - t_p0_rise_mid - t_p0_fall_mid)*0.5e12'
.meas tran overlap_active_ps    param='(t_a0_fall_100 - t_a1_rise_100)*1e12'
.meas tran rise_ps              param='(t_p0_rise_80 - t_p0_rise_20)*1e12'
.meas tran fall_ps              param='(t_p0_fall_20 - t_p0_fall_80)*1e12'
.meas tran overshoot_v          param='v_p0_peak - vdd'
.meas tran power_mw             param='-i_sup0*vdd*1e3'

* ---------------------------------------------------------------------------
* control
* ---------------------------------------------------------------------------
.tran 1p {ncycles*tper}

* One thread, because ngspice otherwise spreads the models over every core.
.control
set num_threads=1
.endc

.end

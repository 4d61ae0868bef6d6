* lo_buffer_pair.sp  two adjacent LO phases through their lines to the switch gates
* ---------------------------------------------------------------------------
* Include
* ---------------------------------------------------------------------------
.include ../ip/lo_buffer.spice
.include ../ip/lo_line.spice

* ---------------------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------------------
.param vdd     = 1.8
.param flo_mhz = 403.5
.param tper    = {1/(flo_mhz*1e6)}
.param ncycles = 6

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------
* Phase 1 is the later neighbour. The 50 % width is exactly tper/8 with 50 ps edges.
Vdd    vdd    0      {vdd}
Vch    ch     0      0.7
Vbb    bb     0      0.6
Vsrc   src    0      0.5

Vclk0  clk0   0      pulse(0 {vdd} 0        50p 50p {tper/8-50p} {tper})
Vclk1  clk1   0      pulse(0 {vdd} {tper/8} 50p 50p {tper/8-50p} {tper})
Rclk0  clk0   in0    100
Rclk1  clk1   in1    100

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
Xbuf0  in0    lo_a0  lo_p0  vdd  0  lo_buffer
Xbuf1  in1    lo_a1  lo_p1  vdd  0  lo_buffer

* LO lines to the core's gate straps
Xlp0   lo_p0  gp0    0      lo_line length=150
Xlp1   lo_p1  gp1    0      lo_line length=150
Xla0   lo_a0  ga0    0      lo_line length=150
Xla1   lo_a1  ga1    0      lo_line length=150

* Passive switches, channel at the input bias
Xpsw0  ch     gp0    ch     0  sky130_fd_pr__nfet_01v8_lvt w=256 l=0.15 nf=32 ad=37.1 as=39.4 pd=265  ps=282
Xpsw1  ch     gp1    ch     0  sky130_fd_pr__nfet_01v8_lvt w=256 l=0.15 nf=32 ad=37.1 as=39.4 pd=265  ps=282

* Active switches
Xasw0  bb     ga0    src    0  sky130_fd_pr__nfet_01v8_lvt w=64  l=0.15 nf=8  ad=9.28 as=11.6 pd=66.3 ps=82.9
Xasw1  bb     ga1    src    0  sky130_fd_pr__nfet_01v8_lvt w=64  l=0.15 nf=8  ad=9.28 as=11.6 pd=66.3 ps=82.9

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------
* Crossings at the switch gates, in the last LO cycle
.meas tran t_a0_fall   when v(ga0)=1.0      fall=1 td={(ncycles-1)*tper}
.meas tran t_a1_rise   when v(ga1)=1.0      rise=1 td={(ncycles-1)*tper}
.meas tran t_p0_fall   when v(gp0)=0.85     fall=1 td={(ncycles-1)*tper}
.meas tran t_p1_rise   when v(gp1)=0.85     rise=1 td={(ncycles-1)*tper}
.meas tran t_p0_up     when v(gp0)={vdd/2}  rise=1 td={(ncycles-1)*tper}
.meas tran t_p0_down   when v(gp0)={vdd/2}  fall=1 td={(ncycles-1)*tper}
.meas tran t_a0_up     when v(ga0)={vdd/2}  rise=1 td={(ncycles-1)*tper}
.meas tran t_a0_down   when v(ga0)={vdd/2}  fall=1 td={(ncycles-1)*tper}
.meas tran i_supply    avg i(vdd) from={(ncycles-1)*tper} to={ncycles*tper}

.meas tran overlap_active_ps  param='(t_a0_fall - t_a1_rise)*1e12'
.meas tran gap_passive_ps     param='(t_p1_rise - t_p0_fall)*1e12'
.meas tran active_delay_ps    param='(t_a0_up + t_a0_down - t_p0_up - t_p0_down)*0.5e12'
.meas tran power_mw           param='-i_supply*vdd*0.5e3'

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
* A 1 ps step for crossings a few ps apart; power_mw is one phase with its loads.
.save v(ga0) v(ga1) v(gp0) v(gp1) i(vdd)
.tran 1p {ncycles*tper}
.end

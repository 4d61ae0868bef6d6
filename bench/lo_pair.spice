* ---------------------------------------------------------------------------
* lo_pair.spice  two adjacent LO phases with their lines and switches
* ---------------------------------------------------------------------------
* The deck that includes this file sets vdd and tper.

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------
* Each buffer has its own supply, so the power of one phase with its loads is
* read from vsup0.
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
* Device under test
* ---------------------------------------------------------------------------
xbuf0  in0  drv_a0  drv_p0  vdd0  0  lo_buffer
xbuf1  in1  drv_a1  drv_p1  vdd1  0  lo_buffer

* LO lines as in anser_rx
xlp0   drv_p0  lo_p0  0  lo_line  length=100
xlp1   drv_p1  lo_p1  0  lo_line  length=100
xla0   drv_a0  lo_a0  0  lo_line  length=100
xla1   drv_a1  lo_a1  0  lo_line  length=100

* passive switches, channel at the ss_cold input bias
xpsw0  ch  lo_p0  ch   0  sky130_fd_pr__nfet_01v8_lvt w=208 l=0.15 nf=26 ad=30.16 as=32.48 pd=215.5 ps=232.1
xpsw1  ch  lo_p1  ch   0  sky130_fd_pr__nfet_01v8_lvt w=208 l=0.15 nf=26 ad=30.16 as=32.48 pd=215.5 ps=232.1

* active switches
xasw0  bb  lo_a0  src  0  sky130_fd_pr__nfet_01v8_lvt w=64  l=0.15 nf=8  ad=9.28 as=11.6 pd=66.3 ps=82.9
xasw1  bb  lo_a1  src  0  sky130_fd_pr__nfet_01v8_lvt w=64  l=0.15 nf=8  ad=9.28 as=11.6 pd=66.3 ps=82.9

* gate straps inside rf_core, the largest of each kind in its extraction
cstp0  lo_p0  0  49f
cstp1  lo_p1  0  49f
csta0  lo_a0  0  40f
csta1  lo_a1  0  40f

* ---------------------------------------------------------------------------
* lo_pair.spice  two adjacent LO phases, neighbours, lines and switches
* ---------------------------------------------------------------------------
* The deck that includes this file sets vdd and tper, and includes lo_buffer,
* lo_line and both mixers.

.param vchannel = 0.7
.param vbbcm    = {vchannel + 0.03}

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------
* Each buffer has its own supply, so the power of one phase with its loads is
* read from vsup0.
vsup0  vdd0  0  {vdd}
vsup1  vdd1  0  {vdd}
vsup4  vdd4  0  {vdd}
vsup5  vdd5  0  {vdd}
vsup3  vdd3  0  {vdd}
vsup7  vdd7  0  {vdd}
vbb    bb    0  0.6
vsrc   src   0  0.5
vch    ch    0  {vchannel}

* The refresh level is bbcm, one path's share of the DAC current through R_L
* above the baseband, about 30 mV.
vref   ref   0  {vbbcm}

* The 50 % width is exactly tper/8 with 50 ps edges. Phases 4 and 5 run half a
* period later and refresh phases 0 and 1, and the other way round. Phases 7 and
* 3 open the windows of phases 0 and 4 and refresh each other; their own windows
* wait for no one. Every clock starts low, so the operating point leaves each
* gate at its refresh level.
vclk0  clk0  0  pulse(0 {vdd} 0                50p 50p {tper/8-50p} {tper})
vclk1  clk1  0  pulse(0 {vdd} {tper/8}         50p 50p {tper/8-50p} {tper})
vclk4  clk4  0  pulse(0 {vdd} {tper/2}         50p 50p {tper/8-50p} {tper})
vclk5  clk5  0  pulse(0 {vdd} {tper/2+tper/8}  50p 50p {tper/8-50p} {tper})
vclk3  clk3  0  pulse(0 {vdd} {3*tper/8}       50p 50p {tper/8-50p} {tper})
vclk7  clk7  0  pulse(0 {vdd} {7*tper/8}       50p 50p {tper/8-50p} {tper})
rclk0  clk0  in0  100
rclk1  clk1  in1  100
rclk4  clk4  in4  100
rclk5  clk5  in5  100
rclk3  clk3  in3  100
rclk7  clk7  in7  100

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
xbuf0  in0  drv_a0  drv_p0  rfsh0  ref  prev0  off0  vdd0  0  lo_buffer
xbuf1  in1  drv_a1  drv_p1  rfsh1  ref  prev1  off1  vdd1  0  lo_buffer
xbuf4  in4  drv_a4  drv_p4  rfsh4  ref  prev4  off4  vdd4  0  lo_buffer
xbuf5  in5  drv_a5  drv_p5  rfsh5  ref  prev5  off5  vdd5  0  lo_buffer
xbuf3  in3  drv_a3  drv_p3  rfsh3  ref  vdd3   off3  vdd3  0  lo_buffer
xbuf7  in7  drv_a7  drv_p7  rfsh7  ref  vdd7   off7  vdd7  0  lo_buffer

* LO lines as in anser_rx
xlp0   drv_p0  lo_p0  0  lo_line  length=100
xlp1   drv_p1  lo_p1  0  lo_line  length=100
xlp4   drv_p4  lo_p4  0  lo_line  length=100
xlp5   drv_p5  lo_p5  0  lo_line  length=100
xla0   drv_a0  lo_a0  0  lo_line  length=100
xla1   drv_a1  lo_a1  0  lo_line  length=100
xla4   drv_a4  lo_a4  0  lo_line  length=100
xla5   drv_a5  lo_a5  0  lo_line  length=100
xlp3   drv_p3  lo_p3  0  lo_line  length=100
xlp7   drv_p7  lo_p7  0  lo_line  length=100
xla3   drv_a3  lo_a3  0  lo_line  length=100
xla7   drv_a7  lo_a7  0  lo_line  length=100

* refresh taps as in anser_rx
xlr0   drv_p4  rfsh0  0  lo_line  length=50
xlr1   drv_p5  rfsh1  0  lo_line  length=50
xlr4   drv_p0  rfsh4  0  lo_line  length=50
xlr5   drv_p1  rfsh5  0  lo_line  length=50
xlr3   drv_p7  rfsh3  0  lo_line  length=50
xlr7   drv_p3  rfsh7  0  lo_line  length=50

* off links as in anser_rx
xlf7   off7  prev0  0  lo_line  length=120
xlf0   off0  prev1  0  lo_line  length=120
xlf3   off3  prev4  0  lo_line  length=120
xlf4   off4  prev5  0  lo_line  length=120
xlf1   off1  prev2  0  lo_line  length=120
xlf5   off5  prev6  0  lo_line  length=120

* NAND inputs of phases 2 and 6, which are not here
xnl2   0  prev2  0     0  sky130_fd_pr__nfet_01v8  w=10  l=0.15
xpl2   vdd1  prev2  vdd1  vdd1  sky130_fd_pr__pfet_01v8  w=1  l=0.15
xnl6   0  prev6  0     0  sky130_fd_pr__nfet_01v8  w=10  l=0.15
xpl6   vdd5  prev6  vdd5  vdd5  sky130_fd_pr__pfet_01v8  w=1  l=0.15

* Switches of the six phases from the mixers' own netlists, the other gates
* grounded. The passive channel sits at the ss_cold input bias.
xpsw   ch   ch ch ch ch ch ch ch ch  lo_p0 lo_p1 0 lo_p3 lo_p4 lo_p5 0 lo_p7  0  mixer_passive
xasw   src  bb bb bb bb bb bb bb bb  lo_a0 lo_a1 0 lo_a3 lo_a4 lo_a5 0 lo_a7  0  mixer_active

* gate straps inside rf_core, the largest of each kind in its extraction
cstp0  lo_p0  0  49f
cstp1  lo_p1  0  49f
cstp4  lo_p4  0  49f
cstp5  lo_p5  0  49f
cstp3  lo_p3  0  49f
cstp7  lo_p7  0  49f
csta0  lo_a0  0  40f
csta1  lo_a1  0  40f
csta4  lo_a4  0  40f
csta5  lo_a5  0  40f
csta3  lo_a3  0  40f
csta7  lo_a7  0  40f

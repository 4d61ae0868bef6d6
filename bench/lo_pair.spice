* ---------------------------------------------------------------------------
* lo_pair.spice  two adjacent LO phases, their opposites, lines and switches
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
vbb    bb    0  0.6
vsrc   src   0  0.5
vch    ch    0  {vchannel}

* The refresh level is bbcm, one path's share of the DAC current through R_L
* above the baseband, about 30 mV.
vref   ref   0  {vbbcm}

* The 50 % width is exactly tper/8 with 50 ps edges. Phases 4 and 5 run half a
* period later and refresh phases 0 and 1, and the other way round. Every clock
* starts low, so the operating point leaves each gate at its refresh level.
vclk0  clk0  0  pulse(0 {vdd} 0                50p 50p {tper/8-50p} {tper})
vclk1  clk1  0  pulse(0 {vdd} {tper/8}         50p 50p {tper/8-50p} {tper})
vclk4  clk4  0  pulse(0 {vdd} {tper/2}         50p 50p {tper/8-50p} {tper})
vclk5  clk5  0  pulse(0 {vdd} {tper/2+tper/8}  50p 50p {tper/8-50p} {tper})
rclk0  clk0  in0  100
rclk1  clk1  in1  100
rclk4  clk4  in4  100
rclk5  clk5  in5  100

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
xbuf0  in0  drv_a0  drv_p0  rfsh0  ref  vdd0  0  lo_buffer
xbuf1  in1  drv_a1  drv_p1  rfsh1  ref  vdd1  0  lo_buffer
xbuf4  in4  drv_a4  drv_p4  rfsh4  ref  vdd4  0  lo_buffer
xbuf5  in5  drv_a5  drv_p5  rfsh5  ref  vdd5  0  lo_buffer

* LO lines as in anser_rx
xlp0   drv_p0  lo_p0  0  lo_line  length=100
xlp1   drv_p1  lo_p1  0  lo_line  length=100
xlp4   drv_p4  lo_p4  0  lo_line  length=100
xlp5   drv_p5  lo_p5  0  lo_line  length=100
xla0   drv_a0  lo_a0  0  lo_line  length=100
xla1   drv_a1  lo_a1  0  lo_line  length=100
xla4   drv_a4  lo_a4  0  lo_line  length=100
xla5   drv_a5  lo_a5  0  lo_line  length=100

* refresh taps as in anser_rx
xlr0   drv_p4  rfsh0  0  lo_line  length=50
xlr1   drv_p5  rfsh1  0  lo_line  length=50
xlr4   drv_p0  rfsh4  0  lo_line  length=50
xlr5   drv_p1  rfsh5  0  lo_line  length=50

* Switches of the four phases from the mixers' own netlists, the other gates
* grounded. The passive channel sits at the ss_cold input bias.
xpsw   ch   ch ch ch ch ch ch ch ch  lo_p0 lo_p1 0 0 lo_p4 lo_p5 0 0  0  mixer_passive
xasw   src  bb bb bb bb bb bb bb bb  lo_a0 lo_a1 0 0 lo_a4 lo_a5 0 0  0  mixer_active

* gate straps inside rf_core, the largest of each kind in its extraction
cstp0  lo_p0  0  49f
cstp1  lo_p1  0  49f
cstp4  lo_p4  0  49f
cstp5  lo_p5  0  49f
csta0  lo_a0  0  40f
csta1  lo_a1  0  40f
csta4  lo_a4  0  40f
csta5  lo_a5  0  40f

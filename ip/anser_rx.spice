* ---------------------------------------------------------------------------
* anser_rx.spice  receiver front-end, top level
* ---------------------------------------------------------------------------

.subckt anser_rx rf_in bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7
+ lo_in0 lo_in1 lo_in2 lo_in3 lo_in4 lo_in5 lo_in6 lo_in7
+ trim0 trim1 trim2 trim3 iref vdd vdd_lo vss vss_lna

Xinput rf_in rf vss dc_block

Xcore rf bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7
+ lo_a0 lo_a1 lo_a2 lo_a3 lo_a4 lo_a5 lo_a6 lo_a7
+ lo_p0 lo_p1 lo_p2 lo_p3 lo_p4 lo_p5 lo_p6 lo_p7 vss vss_lna rf_core

Xload bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 bbcm vss bb_load

Xdac iref trim0 trim1 trim2 trim3 bbcm vdd vss bias_dac

* LO buffers, one per phase
Xlo0 lo_in0 drv_a0 drv_p0 vdd_lo vss lo_buffer
Xlo1 lo_in1 drv_a1 drv_p1 vdd_lo vss lo_buffer
Xlo2 lo_in2 drv_a2 drv_p2 vdd_lo vss lo_buffer
Xlo3 lo_in3 drv_a3 drv_p3 vdd_lo vss lo_buffer
Xlo4 lo_in4 drv_a4 drv_p4 vdd_lo vss lo_buffer
Xlo5 lo_in5 drv_a5 drv_p5 vdd_lo vss lo_buffer
Xlo6 lo_in6 drv_a6 drv_p6 vdd_lo vss lo_buffer
Xlo7 lo_in7 drv_a7 drv_p7 vdd_lo vss lo_buffer

* LO lines
* The buffers (41.5 x 12.4 um each) stand in a column of 99 um at rf_core's left
* edge, where its gate straps end (lo_a at the bottom, lo_p at the top), in phase
* order and centred on the core's 48 um. The farthest output is about 80 um from
* its strap. Every line is routed to 100 um, so that no pair of phases is skewed
* by its wiring, and phases 7 and 0, which are neighbours in time but the
* column's two ends, match the rest.
Xlp0 drv_p0 lo_p0 vss lo_line length=100
Xlp1 drv_p1 lo_p1 vss lo_line length=100
Xlp2 drv_p2 lo_p2 vss lo_line length=100
Xlp3 drv_p3 lo_p3 vss lo_line length=100
Xlp4 drv_p4 lo_p4 vss lo_line length=100
Xlp5 drv_p5 lo_p5 vss lo_line length=100
Xlp6 drv_p6 lo_p6 vss lo_line length=100
Xlp7 drv_p7 lo_p7 vss lo_line length=100
Xla0 drv_a0 lo_a0 vss lo_line length=100
Xla1 drv_a1 lo_a1 vss lo_line length=100
Xla2 drv_a2 lo_a2 vss lo_line length=100
Xla3 drv_a3 lo_a3 vss lo_line length=100
Xla4 drv_a4 lo_a4 vss lo_line length=100
Xla5 drv_a5 lo_a5 vss lo_line length=100
Xla6 drv_a6 lo_a6 vss lo_line length=100
Xla7 drv_a7 lo_a7 vss lo_line length=100
.ends anser_rx

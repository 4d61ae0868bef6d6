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
Xlo0 lo_in0 lo_a0 lo_p0 vdd_lo vss lo_buffer
Xlo1 lo_in1 lo_a1 lo_p1 vdd_lo vss lo_buffer
Xlo2 lo_in2 lo_a2 lo_p2 vdd_lo vss lo_buffer
Xlo3 lo_in3 lo_a3 lo_p3 vdd_lo vss lo_buffer
Xlo4 lo_in4 lo_a4 lo_p4 vdd_lo vss lo_buffer
Xlo5 lo_in5 lo_a5 lo_p5 vdd_lo vss lo_buffer
Xlo6 lo_in6 lo_a6 lo_p6 vdd_lo vss lo_buffer
Xlo7 lo_in7 lo_a7 lo_p7 vdd_lo vss lo_buffer
.ends anser_rx

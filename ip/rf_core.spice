* ---------------------------------------------------------------------------
* rf_core.spice  LNA with both switch arrays
* ---------------------------------------------------------------------------

.subckt rf_core rf bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7
+ lo_a0 lo_a1 lo_a2 lo_a3 lo_a4 lo_a5 lo_a6 lo_a7
+ lo_p0 lo_p1 lo_p2 lo_p3 lo_p4 lo_p5 lo_p6 lo_p7 vss vss_lna

Xlna rf y vss_lna vss lna

Xactive y bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7
+ lo_a0 lo_a1 lo_a2 lo_a3 lo_a4 lo_a5 lo_a6 lo_a7 vss mixer_active

Xpassive rf bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7
+ lo_p0 lo_p1 lo_p2 lo_p3 lo_p4 lo_p5 lo_p6 lo_p7 vss mixer_passive

* Wire loads, estimated
Cbb0 bb0 vss 40f                                      $ baseband taps between the two arrays
Cbb1 bb1 vss 40f
Cbb2 bb2 vss 40f
Cbb3 bb3 vss 40f
Cbb4 bb4 vss 40f
Cbb5 bb5 vss 40f
Cbb6 bb6 vss 40f
Cbb7 bb7 vss 40f
.ends rf_core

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

.ends rf_core

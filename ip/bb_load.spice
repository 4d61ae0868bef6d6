* ---------------------------------------------------------------------------
* bb_load.spice  baseband RC loads and common node
* ---------------------------------------------------------------------------

.subckt bb_load bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 bbcm vss

* load resistors, n-diffusion
XRL0  bbcm bb0 vss  sky130_fd_pr__res_generic_nd w=4 l=6  $ 1.5 squares give 179 ohm, the most that holds S11 at ss_cold
XRL1  bbcm bb1 vss  sky130_fd_pr__res_generic_nd w=4 l=6
XRL2  bbcm bb2 vss  sky130_fd_pr__res_generic_nd w=4 l=6
XRL3  bbcm bb3 vss  sky130_fd_pr__res_generic_nd w=4 l=6
XRL4  bbcm bb4 vss  sky130_fd_pr__res_generic_nd w=4 l=6
XRL5  bbcm bb5 vss  sky130_fd_pr__res_generic_nd w=4 l=6
XRL6  bbcm bb6 vss  sky130_fd_pr__res_generic_nd w=4 l=6
XRL7  bbcm bb7 vss  sky130_fd_pr__res_generic_nd w=4 l=6

* path capacitors to vss
XCB0  bb0 vss  sky130_fd_pr__cap_mim_m3_1 w=264.6 l=264.6  $ 140 pF, all the common mode sees, so that the bias loop settles fast
XCB1  bb1 vss  sky130_fd_pr__cap_mim_m3_1 w=264.6 l=264.6
XCB2  bb2 vss  sky130_fd_pr__cap_mim_m3_1 w=264.6 l=264.6
XCB3  bb3 vss  sky130_fd_pr__cap_mim_m3_1 w=264.6 l=264.6
XCB4  bb4 vss  sky130_fd_pr__cap_mim_m3_1 w=264.6 l=264.6
XCB5  bb5 vss  sky130_fd_pr__cap_mim_m3_1 w=264.6 l=264.6
XCB6  bb6 vss  sky130_fd_pr__cap_mim_m3_1 w=264.6 l=264.6
XCB7  bb7 vss  sky130_fd_pr__cap_mim_m3_1 w=264.6 l=264.6

* path capacitors across opposite paths, each in two halves turned opposite ways
XCD0A bb0 bb4  sky130_fd_pr__cap_mim_m3_1 w=264.6 l=198.45 $ 210 pF a pair, doubled where bb4 = -bb0, so odd patterns keep 560 pF
XCD0B bb4 bb0  sky130_fd_pr__cap_mim_m3_1 w=264.6 l=198.45 $ metal3 plate on bb0, so every path carries one bottom plate
XCD1A bb1 bb5  sky130_fd_pr__cap_mim_m3_1 w=264.6 l=198.45
XCD1B bb5 bb1  sky130_fd_pr__cap_mim_m3_1 w=264.6 l=198.45
XCD2A bb2 bb6  sky130_fd_pr__cap_mim_m3_1 w=264.6 l=198.45
XCD2B bb6 bb2  sky130_fd_pr__cap_mim_m3_1 w=264.6 l=198.45
XCD3A bb3 bb7  sky130_fd_pr__cap_mim_m3_1 w=264.6 l=198.45
XCD3B bb7 bb3  sky130_fd_pr__cap_mim_m3_1 w=264.6 l=198.45

* common-mode bypass
XCCM  bbcm vss  sky130_fd_pr__cap_mim_m3_1 w=158 l=158  $ kept near 50 pF because start-up charges it from the DAC

* wire loads, estimated
CWCM  bbcm vss  50f   $ star node spanning eight resistors
CWB0  bb0  vss  20f
CWB1  bb1  vss  20f
CWB2  bb2  vss  20f
CWB3  bb3  vss  20f
CWB4  bb4  vss  20f
CWB5  bb5  vss  20f
CWB6  bb6  vss  20f
CWB7  bb7  vss  20f

* bottom plates of the capacitors across, estimated
* The kit's MIM model has no substrate capacitance. Each path carries one metal3
* plate of 52500 um2, at 12.4 aF/um2 as in dc_block.
CPB0  bb0  vss  0.65p
CPB1  bb1  vss  0.65p
CPB2  bb2  vss  0.65p
CPB3  bb3  vss  0.65p
CPB4  bb4  vss  0.65p
CPB5  bb5  vss  0.65p
CPB6  bb6  vss  0.65p
CPB7  bb7  vss  0.65p
.ends bb_load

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

* path capacitors, 4 x 140 pF
XCB0A bb0 vss  sky130_fd_pr__cap_mim_m3_1 w=264.6 l=264.6  $ 140 pF each at 2 fF/um2, pole near 1.6 MHz with four
XCB0B bb0 vss  sky130_fd_pr__cap_mim_m3_1 w=264.6 l=264.6
XCB0C bb0 vss  sky130_fd_pr__cap_mim_m3_1 w=264.6 l=264.6
XCB0D bb0 vss  sky130_fd_pr__cap_mim_m3_1 w=264.6 l=264.6

XCB1A bb1 vss  sky130_fd_pr__cap_mim_m3_1 w=264.6 l=264.6
XCB1B bb1 vss  sky130_fd_pr__cap_mim_m3_1 w=264.6 l=264.6
XCB1C bb1 vss  sky130_fd_pr__cap_mim_m3_1 w=264.6 l=264.6
XCB1D bb1 vss  sky130_fd_pr__cap_mim_m3_1 w=264.6 l=264.6

XCB2A bb2 vss  sky130_fd_pr__cap_mim_m3_1 w=264.6 l=264.6
XCB2B bb2 vss  sky130_fd_pr__cap_mim_m3_1 w=264.6 l=264.6
XCB2C bb2 vss  sky130_fd_pr__cap_mim_m3_1 w=264.6 l=264.6
XCB2D bb2 vss  sky130_fd_pr__cap_mim_m3_1 w=264.6 l=264.6

XCB3A bb3 vss  sky130_fd_pr__cap_mim_m3_1 w=264.6 l=264.6
XCB3B bb3 vss  sky130_fd_pr__cap_mim_m3_1 w=264.6 l=264.6
XCB3C bb3 vss  sky130_fd_pr__cap_mim_m3_1 w=264.6 l=264.6
XCB3D bb3 vss  sky130_fd_pr__cap_mim_m3_1 w=264.6 l=264.6

XCB4A bb4 vss  sky130_fd_pr__cap_mim_m3_1 w=264.6 l=264.6
XCB4B bb4 vss  sky130_fd_pr__cap_mim_m3_1 w=264.6 l=264.6
XCB4C bb4 vss  sky130_fd_pr__cap_mim_m3_1 w=264.6 l=264.6
XCB4D bb4 vss  sky130_fd_pr__cap_mim_m3_1 w=264.6 l=264.6

XCB5A bb5 vss  sky130_fd_pr__cap_mim_m3_1 w=264.6 l=264.6
XCB5B bb5 vss  sky130_fd_pr__cap_mim_m3_1 w=264.6 l=264.6
XCB5C bb5 vss  sky130_fd_pr__cap_mim_m3_1 w=264.6 l=264.6
XCB5D bb5 vss  sky130_fd_pr__cap_mim_m3_1 w=264.6 l=264.6

XCB6A bb6 vss  sky130_fd_pr__cap_mim_m3_1 w=264.6 l=264.6
XCB6B bb6 vss  sky130_fd_pr__cap_mim_m3_1 w=264.6 l=264.6
XCB6C bb6 vss  sky130_fd_pr__cap_mim_m3_1 w=264.6 l=264.6
XCB6D bb6 vss  sky130_fd_pr__cap_mim_m3_1 w=264.6 l=264.6

XCB7A bb7 vss  sky130_fd_pr__cap_mim_m3_1 w=264.6 l=264.6
XCB7B bb7 vss  sky130_fd_pr__cap_mim_m3_1 w=264.6 l=264.6
XCB7C bb7 vss  sky130_fd_pr__cap_mim_m3_1 w=264.6 l=264.6
XCB7D bb7 vss  sky130_fd_pr__cap_mim_m3_1 w=264.6 l=264.6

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
.ends bb_load

* ---------------------------------------------------------------------------
* mixer_passive.spice  8-path passive mixer from the input to baseband
* ---------------------------------------------------------------------------

.subckt mixer_passive rf bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7
+ lo_p0 lo_p1 lo_p2 lo_p3 lo_p4 lo_p5 lo_p6 lo_p7 vss

* Switches, path k in window k+4
* Path k is tied back to the input half an LO period after its active window, which closes the
* translational loop with positive real gain.
XM0 bb0 lo_p4 rf vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=12 ad=13.92 as=15.31 pd=99.5 ps=109.4 $ narrowed to fit the power budget beside the 1.7 mA LNA
XM1 bb1 lo_p5 rf vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=12 ad=13.92 as=15.31 pd=99.5 ps=109.4 $ same as XM0
XM2 bb2 lo_p6 rf vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=12 ad=13.92 as=15.31 pd=99.5 ps=109.4 $ same as XM0
XM3 bb3 lo_p7 rf vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=12 ad=13.92 as=15.31 pd=99.5 ps=109.4 $ same as XM0
XM4 bb4 lo_p0 rf vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=12 ad=13.92 as=15.31 pd=99.5 ps=109.4 $ same as XM0
XM5 bb5 lo_p1 rf vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=12 ad=13.92 as=15.31 pd=99.5 ps=109.4 $ same as XM0
XM6 bb6 lo_p2 rf vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=12 ad=13.92 as=15.31 pd=99.5 ps=109.4 $ same as XM0
XM7 bb7 lo_p3 rf vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=12 ad=13.92 as=15.31 pd=99.5 ps=109.4 $ same as XM0

.ends mixer_passive

* ---------------------------------------------------------------------------
* mixer_passive.spice  8-path passive mixer from the input to baseband
* ---------------------------------------------------------------------------

.subckt mixer_passive rf bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7
+ lo_p0 lo_p1 lo_p2 lo_p3 lo_p4 lo_p5 lo_p6 lo_p7 vss

* Switches, path k in window k+4
* Path k is tied back to the input half an LO period after its active window, which closes the
* translational loop with positive real gain.
XM0 bb0 lo_p4 rf vss sky130_fd_pr__nfet_01v8_lvt w=208 l=0.15 nf=26 ad=30.16 as=32.48 pd=215.5 ps=232.1 $ 12.1 ohm at ss_cold, 6.2 ohm at tt with the channel at the 1.2 mA LNA's V_GS; gate charge against LO power
XM1 bb1 lo_p5 rf vss sky130_fd_pr__nfet_01v8_lvt w=208 l=0.15 nf=26 ad=30.16 as=32.48 pd=215.5 ps=232.1 $ same as XM0
XM2 bb2 lo_p6 rf vss sky130_fd_pr__nfet_01v8_lvt w=208 l=0.15 nf=26 ad=30.16 as=32.48 pd=215.5 ps=232.1 $ same as XM0
XM3 bb3 lo_p7 rf vss sky130_fd_pr__nfet_01v8_lvt w=208 l=0.15 nf=26 ad=30.16 as=32.48 pd=215.5 ps=232.1 $ same as XM0
XM4 bb4 lo_p0 rf vss sky130_fd_pr__nfet_01v8_lvt w=208 l=0.15 nf=26 ad=30.16 as=32.48 pd=215.5 ps=232.1 $ same as XM0
XM5 bb5 lo_p1 rf vss sky130_fd_pr__nfet_01v8_lvt w=208 l=0.15 nf=26 ad=30.16 as=32.48 pd=215.5 ps=232.1 $ same as XM0
XM6 bb6 lo_p2 rf vss sky130_fd_pr__nfet_01v8_lvt w=208 l=0.15 nf=26 ad=30.16 as=32.48 pd=215.5 ps=232.1 $ same as XM0
XM7 bb7 lo_p3 rf vss sky130_fd_pr__nfet_01v8_lvt w=208 l=0.15 nf=26 ad=30.16 as=32.48 pd=215.5 ps=232.1 $ same as XM0

.ends mixer_passive

* ---------------------------------------------------------------------------
* mixer_active.spice  8-path active mixer on the LNA drain
* ---------------------------------------------------------------------------

.subckt mixer_active y bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7
+ lo_a0 lo_a1 lo_a2 lo_a3 lo_a4 lo_a5 lo_a6 lo_a7 vss

* Switches, path k in window k
* lvt with 1.2 V of overdrive at ss_cold keeps y above the LNA's saturation voltage at 1.8 mA.
XM0 bb0 lo_a0 y vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.3 ps=82.9  $ about 20 ohm at tt
XM1 bb1 lo_a1 y vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.3 ps=82.9  $ same as XM0
XM2 bb2 lo_a2 y vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.3 ps=82.9  $ same as XM0
XM3 bb3 lo_a3 y vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.3 ps=82.9  $ same as XM0
XM4 bb4 lo_a4 y vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.3 ps=82.9  $ same as XM0
XM5 bb5 lo_a5 y vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.3 ps=82.9  $ same as XM0
XM6 bb6 lo_a6 y vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.3 ps=82.9  $ same as XM0
XM7 bb7 lo_a7 y vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.3 ps=82.9  $ same as XM0

.ends mixer_active

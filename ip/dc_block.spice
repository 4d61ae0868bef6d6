* ---------------------------------------------------------------------------
* dc_block.spice  series input capacitor
* ---------------------------------------------------------------------------

* The input pin may see a grounded source or antenna, so the self-biased gate is kept off it.
* Two MIM layers are stacked with the middle plate (metal4) on the gate side. The outer plates face the
* pin, so the metal3 plate's substrate capacitance loads the source and not the feedback node.
.subckt dc_block pad rf bias vss
XC0 rf  pad sky130_fd_pr__cap_mim_m3_1 w=111.6 l=111.6  $ 25 pF, 100 pF in all gives 4 ohm at 403.5 MHz
XC1 rf  pad sky130_fd_pr__cap_mim_m3_1 w=111.6 l=111.6  $ same as XC0
XC2 pad rf  sky130_fd_pr__cap_mim_m3_2 w=111.6 l=111.6  $ stacked over XC0
XC3 pad rf  sky130_fd_pr__cap_mim_m3_2 w=111.6 l=111.6  $ stacked over XC1

* Gate bias
* The passive gates are refreshed to bbcm, so no passive switch conducts while the
* LO is stopped or at an operating point. This resistor then holds the gate at the
* baseband level; while the LO runs, the switches override it.
XRB rf  bias vss sky130_fd_pr__res_high_po_0p35 l=100  $ 100 kohm, 0.05 % of the source's conductance

* Parasitics, estimated
Cbottom pad vss 310f                                  $ metal3 plates to substrate, 25000 um2 at 12.4 aF/um2
Cwire   rf  vss 30f                                   $ middle-plate strap to the core
.ends dc_block

* ---------------------------------------------------------------------------
* dc_block.spice  series input capacitor
* ---------------------------------------------------------------------------

* The input pin may see a grounded source or antenna, so the self-biased gate is kept off it.
* Two MIM layers are stacked with the middle plate (metal4) on the gate side. The outer plates face the
* pin, so the metal3 plate's substrate capacitance loads the source and not the feedback node.
.subckt dc_block pad rf vss
XC0 rf  pad sky130_fd_pr__cap_mim_m3_1 w=111.6 l=111.6  $ 25 pF, 100 pF in all gives 4 ohm at 403.5 MHz
XC1 rf  pad sky130_fd_pr__cap_mim_m3_1 w=111.6 l=111.6  $ same as XC0
XC2 pad rf  sky130_fd_pr__cap_mim_m3_2 w=111.6 l=111.6  $ stacked over XC0
XC3 pad rf  sky130_fd_pr__cap_mim_m3_2 w=111.6 l=111.6  $ stacked over XC1

* Parasitics, estimated
Cbottom pad vss 310f                                  $ metal3 plates to substrate, 25000 um2 at 12.4 aF/um2
Cwire   rf  vss 30f                                   $ middle-plate strap to the core
.ends dc_block

* ---------------------------------------------------------------------------
* lna.spice  common-source LNA of the receiver
* ---------------------------------------------------------------------------

* The source stays on its own pin so that a bench can read the LNA current.
.subckt lna g d s vss
XM1 d g s vss sky130_fd_pr__nfet_01v8_lvt w=180 l=0.35 nf=36
+ ad=26.1 as=27.55 pd=190.44 ps=201.02                $ L 0.35 um for 0.36 pF less at the port and gamma 1.88 at ff_hot; gm near 20 mS at 1.7 mA

.ends lna

* ---------------------------------------------------------------------------
* lna.spice  common-source LNA of the receiver
* ---------------------------------------------------------------------------

* The source stays on its own pin so that a bench can read the LNA current.
.subckt lna g d s vss
XM1 d g s vss sky130_fd_pr__nfet_01v8_lvt w=250 l=0.5 nf=50
+ ad=36.25 as=37.7 pd=264.5 ps=275.1                  $ gm near 20 mS at 1.8 mA in moderate inversion, gate near 0.65 V

.ends lna

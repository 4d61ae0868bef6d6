* ---------------------------------------------------------------------------
* lna.spice  common-source LNA of the receiver
* ---------------------------------------------------------------------------

* The source stays on its own pin so that a bench can read the LNA current.
.subckt lna g d s vss
XM1 d g s vss sky130_fd_pr__nfet_01v8_lvt w=300 l=0.3 nf=60
+ ad=43.5 as=44.95 pd=317.4 ps=327.98                 $ gm near 20 mS at 1.2 mA; V_GS 60 mV under 180/0.35 for passive overdrive, 0.15 pF more at the port

.ends lna

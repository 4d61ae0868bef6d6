* ---------------------------------------------------------------------------
* lo_buffer.spice  one LO phase, passive and active switch drivers
* ---------------------------------------------------------------------------

.subckt lo_buffer in lo_a lo_p vdd vss

* input stage
XMN1  n1   in   vss vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1  ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about 6 fF on the clock line
XMP1  n1   in   vdd vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1  ad=1.16  as=1.16  pd=8.58 ps=8.58 $ P/N 2.7, threshold at mid-rail

* shared driver
XMN2  n2   n1   vss vss sky130_fd_pr__nfet_01v8 w=6    l=0.15 nf=1  ad=1.74  as=1.74  pd=12.6 ps=12.6 $ fan-out near 4 from stage 1
XMP2  n2   n1   vdd vdd sky130_fd_pr__pfet_01v8 w=15   l=0.15 nf=2  ad=4.35  as=4.35  pd=31.2 ps=31.2 $ balanced

* passive branch
* The gap between adjacent passive phases is trimmed with the NMOS of stages
* 3P and 4P, because they move it by nearly the same amount at every corner.
* It grows by about 2 ps for 0.5 um less on XMN3P and by about 1.7 ps for 5 um
* more on XMN4P. A PMOS change moves the gap about 1.6 times more at ss_cold
* than at tt, and the NMOS must be retuned after it.
XMN3P n3p  n2   vss vss sky130_fd_pr__nfet_01v8 w=6.25 l=0.15 nf=1  ad=1.81  as=1.81  pd=13.08 ps=13.08 $ mild skew, sets the passive gap
XMP3P n3p  n2   vdd vdd sky130_fd_pr__pfet_01v8 w=22   l=0.15 nf=3  ad=4.25   as=4.25   pd=30.49 ps=30.49 $ fan-out near 4 into stage 4P
XMN4P lo_p n3p  vss vss sky130_fd_pr__nfet_01v8 w=34   l=0.15 nf=5 ad=5.92  as=5.92  pd=42.54 ps=42.54 $ fall near 20 ps, early lo_p fall for the gap
XMP4P lo_p n3p  vdd vdd sky130_fd_pr__pfet_01v8 w=85  l=0.15 nf=10 ad=14.79  as=14.79  pd=105.5  ps=105.5  $ rise near 30 ps into 0.28 pF, wider gains little

* active delay
* Every active window is held back against its passive window, so the loop gain
* turns forward and cancels part of the lag that the port capacitance brings.
* Channels of 0.3 um give about 70 ps a stage at tt with little power, and the
* delay grows 1.65 times from ff_hot to ss_cold, where the match needs it most.
* The two stages are alike, so their rise and fall skews cancel in the width.
XMN5A d1a  n2   vss vss sky130_fd_pr__nfet_01v8 w=3    l=0.25  nf=1  ad=0.87  as=0.87  pd=6.58 ps=6.58 $ long channel for delay
XMP5A d1a  n2   vdd vdd sky130_fd_pr__pfet_01v8 w=7    l=0.25  nf=1  ad=2.03  as=2.03  pd=14.58 ps=14.58 $ balanced
XMN6A d2a  d1a  vss vss sky130_fd_pr__nfet_01v8 w=3    l=0.25  nf=1  ad=0.87  as=0.87  pd=6.58 ps=6.58 $ as stage 5A, skews cancel
XMP6A d2a  d1a  vdd vdd sky130_fd_pr__pfet_01v8 w=7    l=0.25  nf=1  ad=2.03  as=2.03  pd=14.58 ps=14.58 $ as stage 5A

* active branch
* lo_a is 32 to 34 ps wider than lo_p at the corners, and its centre lags that of
* lo_p by 132 ps at tt, 182 ps at ss_cold and 110 ps at ff_hot. Its width falls by
* about 6 ps per um of XMP3A at tt and 8 ps per um at ss_cold.
XMN3A n3a  d2a  vss vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1  ad=1.16  as=1.16  pd=8.58 ps=8.58 $ fast n3a fall, lo_a rises early
XMP3A n3a  d2a  vdd vdd sky130_fd_pr__pfet_01v8 w=7.5  l=0.15 nf=2  ad=2.17  as=2.17  pd=16.16 ps=16.16 $ slow n3a rise, sets the active width
XMN4A lo_a n3a  vss vss sky130_fd_pr__nfet_01v8 w=8    l=0.15 nf=2  ad=2.32  as=2.32  pd=17.2 ps=17.2 $ fall near 35 ps into 0.09 pF
XMP4A lo_a n3a  vdd vdd sky130_fd_pr__pfet_01v8 w=24   l=0.15 nf=4  ad=5.22  as=5.22  pd=37.7 ps=37.7 $ strong pull-up, overlap at 1.0 V
.ends lo_buffer

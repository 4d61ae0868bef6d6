* ---------------------------------------------------------------------------
* lo_buffer.spice  one LO phase, passive and active switch drivers
* ---------------------------------------------------------------------------

.subckt lo_buffer in lo_a lo_p vdd vss

* input stage
XMN1  n1   in   vss vss sky130_fd_pr__nfet_01v8 w=1.5   l=0.15 nf=1  ad=0.435 as=0.435 pd=3.58  ps=3.58  $ about 6 fF on the clock line
XMP1  n1   in   vdd vdd sky130_fd_pr__pfet_01v8 w=4     l=0.15 nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ P/N 2.7, threshold at mid-rail

* shared driver
XMN2  n2   n1   vss vss sky130_fd_pr__nfet_01v8 w=6     l=0.15 nf=1  ad=1.74  as=1.74  pd=12.6  ps=12.6  $ fan-out near 4 from stage 1
XMP2  n2   n1   vdd vdd sky130_fd_pr__pfet_01v8 w=15    l=0.15 nf=2  ad=4.35  as=4.35  pd=31.2  ps=31.2  $ balanced

* passive branch
* The gap between adjacent passive phases is trimmed with XMN3P. On the drawn
* buffer it grows by about 3 ps at tt and 4 ps at ss_cold for 0.25 um less, but
* by only 2 ps at ff_cold, where it is smallest. A PMOS change moves the gap
* more at ss_cold than at tt, and XMN3P must be retuned after it.
XMN3P n3p  n2   vss vss sky130_fd_pr__nfet_01v8 w=6.5   l=0.15 nf=1  ad=1.88  as=1.88  pd=13.58 ps=13.58 $ sets the passive gap, 5.3 ps at ff_cold in the receiver
XMP3P n3p  n2   vdd vdd sky130_fd_pr__pfet_01v8 w=22    l=0.15 nf=3  ad=4.25  as=4.25  pd=30.49 ps=30.49 $ fan-out near 4 into stage 4P
XMN4P lo_p n3p  vss vss sky130_fd_pr__nfet_01v8 w=38    l=0.15 nf=5  ad=6.61  as=6.61  pd=47.34 ps=47.34 $ fall near 33 ps at the switch gate, early lo_p fall for the gap
XMP4P lo_p n3p  vdd vdd sky130_fd_pr__pfet_01v8 w=85    l=0.15 nf=10 ad=14.79 as=14.79 pd=105.5 ps=105.5 $ rise near 46 ps into 0.26 pF of switch, strap and line

* active delay
* Every active window is held back against its passive window, so the loop gain
* turns forward and cancels part of the lag that the port capacitance brings.
* The delay grows 1.7 times from ff_hot to ss_cold, where the match needs it
* most. The drawn stages carry about 9 fF of wiring each, so their channels are
* shorter than the schematic alone would need. The two stages are alike, so
* their rise and fall skews cancel in the width.
XMN5A d1a  n2   vss vss sky130_fd_pr__nfet_01v8 w=3     l=0.28 nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58  $ long channel for delay, holds S11 at ss, 1.62 V, 85 C
XMP5A d1a  n2   vdd vdd sky130_fd_pr__pfet_01v8 w=7     l=0.28 nf=1  ad=2.03  as=2.03  pd=14.58 ps=14.58 $ balanced
XMN6A d2a  d1a  vss vss sky130_fd_pr__nfet_01v8 w=3     l=0.28 nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58  $ as stage 5A, skews cancel
XMP6A d2a  d1a  vdd vdd sky130_fd_pr__pfet_01v8 w=7     l=0.28 nf=1  ad=2.03  as=2.03  pd=14.58 ps=14.58 $ as stage 5A

* active branch
* On the drawn buffer, behind its LO line, lo_a is 65 to 72 ps wider than lo_p at
* the corners, and its centre lags that of lo_p by 161 ps at tt, 227 ps at ss_cold
* and 133 ps at ff_hot. Its width falls by about 8 ps per um of XMP3A.
XMN3A n3a  d2a  vss vss sky130_fd_pr__nfet_01v8 w=4     l=0.15 nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ fast n3a fall, lo_a rises early
XMP3A n3a  d2a  vdd vdd sky130_fd_pr__pfet_01v8 w=6     l=0.15 nf=2  ad=1.74  as=1.74  pd=13.16 ps=13.16 $ slow n3a rise, sets the active width
XMN4A lo_a n3a  vss vss sky130_fd_pr__nfet_01v8 w=5     l=0.15 nf=1  ad=1.45  as=1.45  pd=10.58 ps=10.58 $ fall near 40 ps into the 64 um switch and its line
XMP4A lo_a n3a  vdd vdd sky130_fd_pr__pfet_01v8 w=14    l=0.15 nf=2  ad=4.06  as=4.06  pd=29.16 ps=29.16 $ overlap above 1.0 V at least 17 ps at ss_hot on the block bench
.ends lo_buffer

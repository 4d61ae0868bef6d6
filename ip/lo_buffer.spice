* ---------------------------------------------------------------------------
* lo_buffer.spice  one LO phase, passive and active switch drivers
* ---------------------------------------------------------------------------

.subckt lo_buffer in lo_a lo_p rfsh vref prev off vdd vss

* input stage
XMN1  n1   in   vss vss sky130_fd_pr__nfet_01v8 w=1.5   l=0.15 nf=1  ad=0.435 as=0.435 pd=3.58  ps=3.58  $ about 6 fF on the clock line
XMP1  n1   in   vdd vdd sky130_fd_pr__pfet_01v8 w=4     l=0.15 nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ P/N 2.7, threshold at mid-rail

* shared driver
XMN2  n2   n1   vss vss sky130_fd_pr__nfet_01v8 w=6     l=0.15 nf=1  ad=1.74  as=1.74  pd=12.6  ps=12.6  $ fan-out near 4 from stage 1
XMP2  n2   n1   vdd vdd sky130_fd_pr__pfet_01v8 w=15    l=0.15 nf=2  ad=4.35  as=4.35  pd=31.2  ps=31.2  $ balanced

* passive branch
* Stage 3P is a NAND of n2 and prev, the previous phase's off node, which is high
* only once that phase's driver has pulled its gate down. The window therefore
* starts on the end of the previous window, through the same kinds of stages at
* every corner, and the gap at 0.85 V follows the previous gate's falling tail
* instead of a delay of its own. The window ends on n2 through XMP3P. off is this
* phase's own node, taken to the next phase's buffer.
XMN3P off  prev n3s vss sky130_fd_pr__nfet_01v8 w=11    l=0.15 nf=1  $ late input nearest the output
XMN3Q n3s  n2   vss vss sky130_fd_pr__nfet_01v8 w=11    l=0.15 nf=1
XMP3P off  n2   vdd vdd sky130_fd_pr__pfet_01v8 w=28    l=0.15 nf=4  $ fast off rise, which ends this window and opens the next
XMP3Q off  prev vdd vdd sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1  $ holds off while prev is low; small load on the previous phase
XMN4P drv  off  vss vss sky130_fd_pr__nfet_01v8 w=18    l=0.15 nf=2
XMP4P drv  off  vdd vdd sky130_fd_pr__pfet_01v8 w=52    l=0.15 nf=6  $ drives C_c in series with 96 um of switch

* gate coupling and refresh
* The passive gate swings from vref (bbcm) to vref + k vdd, k near 0.85, so its
* overdrive no longer depends on the LNA's V_GS. Both MIM layers are stacked with
* the middle plate on lo_p; the outer plates take drv's substrate capacitance.
* The refresh device takes its gate from phase k+4's lo_p, so no terminal pair of
* it sees more than k vdd. The keeper only sets lo_p at the operating point, where
* every phase is high and every refresh device has V_GS = 0.
XC1   lo_p drv  sky130_fd_pr__cap_mim_m3_1 w=30 l=8.1                                              $ 0.65 pF, k near 0.84 with the other layer
XC2   drv  lo_p sky130_fd_pr__cap_mim_m3_2 w=30 l=8.1                                              $ stacked over XC1
XMR   lo_p rfsh vref vss sky130_fd_pr__nfet_01v8 w=8     l=0.15 nf=2  ad=1.16  as=2.32  pd=9.16  ps=18.32 $ about 70 ohm, restores the low level within one window
XMK   lo_p vdd  vref vss sky130_fd_pr__nfet_01v8 w=0.42  l=8    nf=1  ad=0.12  as=0.12  pd=1.42  ps=1.42  $ about 90 kohm; l=20 has a negative pclm at ss

* active delay
* Every active window is held back against its passive window, so the loop gain
* turns forward and cancels part of the lag that the port capacitance brings.
* The delay grows 1.8 times from ff_hot to ss_cold, where the match needs it
* most. The drawn stages carry about 9 fF of wiring each, so their channels are
* shorter than the schematic alone would need. The two stages are alike, so
* their rise and fall skews cancel in the width.
XMN5A d1a  n2   vss vss sky130_fd_pr__nfet_01v8 w=3     l=0.25 nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58  $ long channel for delay
XMP5A d1a  n2   vdd vdd sky130_fd_pr__pfet_01v8 w=7     l=0.25 nf=1  ad=2.03  as=2.03  pd=14.58 ps=14.58 $ balanced
XMN6A d2a  d1a  vss vss sky130_fd_pr__nfet_01v8 w=3     l=0.25 nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58  $ as stage 5A, skews cancel
XMP6A d2a  d1a  vdd vdd sky130_fd_pr__pfet_01v8 w=7     l=0.25 nf=1  ad=2.03  as=2.03  pd=14.58 ps=14.58 $ as stage 5A

* active branch
* On the drawn buffer, behind its LO line, lo_a is 63 to 79 ps wider than lo_p at
* the corners, and its centre lags that of lo_p by 140 ps at tt, 198 ps at ss_cold
* and 115 ps at ff_hot. Its width falls by about 8 ps per um of XMP3A.
XMN3A n3a  d2a  vss vss sky130_fd_pr__nfet_01v8 w=4     l=0.15 nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ fast n3a fall, lo_a rises early
XMP3A n3a  d2a  vdd vdd sky130_fd_pr__pfet_01v8 w=6     l=0.15 nf=2  ad=1.74  as=1.74  pd=13.16 ps=13.16 $ slow n3a rise, sets the active width
XMN4A lo_a n3a  vss vss sky130_fd_pr__nfet_01v8 w=5     l=0.15 nf=1  ad=1.45  as=1.45  pd=10.58 ps=10.58 $ fall near 40 ps into the 64 um switch and its line
XMP4A lo_a n3a  vdd vdd sky130_fd_pr__pfet_01v8 w=14    l=0.15 nf=2  ad=4.06  as=4.06  pd=29.16 ps=29.16 $ overlap above 1.0 V at least 17 ps at ss_hot on the block bench
.ends lo_buffer

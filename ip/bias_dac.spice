* ---------------------------------------------------------------------------
* bias_dac.spice  4-bit PMOS current DAC for the LNA bias
* ---------------------------------------------------------------------------

.subckt bias_dac iref trim0 trim1 trim2 trim3 out vdd vss

* reference diode, 10 units of 2 uA
XMREF iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=20  l=2 nf=10 ad=3.48  as=3.48  pd=27.48  ps=27.48  $ unit finger w=2 l=2 carries 2 uA, vdsat near 0.22 V

* fixed part, 504 units
XMF1  out  iref vdd vdd sky130_fd_pr__pfet_01v8 w=168 l=2 nf=84 ad=24.93 as=24.93 pd=196.9  ps=196.9  $ 6 x 84 units give 1.008 mA
XMF2  out  iref vdd vdd sky130_fd_pr__pfet_01v8 w=168 l=2 nf=84 ad=24.93 as=24.93 pd=196.9  ps=196.9
XMF3  out  iref vdd vdd sky130_fd_pr__pfet_01v8 w=168 l=2 nf=84 ad=24.93 as=24.93 pd=196.9  ps=196.9
XMF4  out  iref vdd vdd sky130_fd_pr__pfet_01v8 w=168 l=2 nf=84 ad=24.93 as=24.93 pd=196.9  ps=196.9
XMF5  out  iref vdd vdd sky130_fd_pr__pfet_01v8 w=168 l=2 nf=84 ad=24.93 as=24.93 pd=196.9  ps=196.9
XMF6  out  iref vdd vdd sky130_fd_pr__pfet_01v8 w=168 l=2 nf=84 ad=24.93 as=24.93 pd=196.9  ps=196.9

* bit sources, 12 units per LSB
XMB0  src0 iref vdd vdd sky130_fd_pr__pfet_01v8 w=24  l=2 nf=12 ad=3.89  as=3.89  pd=30.71  ps=30.71  $ 24 uA, 2.0 % of the code-8 current
XMB1  src1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=48  l=2 nf=24 ad=7.37  as=7.37  pd=58.19  ps=58.19
XMB2  src2 iref vdd vdd sky130_fd_pr__pfet_01v8 w=96  l=2 nf=48 ad=14.33 as=14.33 pd=113.15 ps=113.15
XMB3A src3 iref vdd vdd sky130_fd_pr__pfet_01v8 w=96  l=2 nf=48 ad=14.33 as=14.33 pd=113.15 ps=113.15
XMB3B src3 iref vdd vdd sky130_fd_pr__pfet_01v8 w=96  l=2 nf=48 ad=14.33 as=14.33 pd=113.15 ps=113.15

* series switches
XMS0  out  sel0 src0 vdd sky130_fd_pr__pfet_01v8 w=5   l=0.15 nf=1 ad=1.45  as=1.45  pd=10.58  ps=10.58  $ width follows the bit current
XMS1  out  sel1 src1 vdd sky130_fd_pr__pfet_01v8 w=10  l=0.15 nf=2 ad=2.90  as=2.90  pd=21.16  ps=21.16
XMS2  out  sel2 src2 vdd sky130_fd_pr__pfet_01v8 w=20  l=0.15 nf=4 ad=4.35  as=4.35  pd=31.74  ps=31.74
XMS3  out  sel3 src3 vdd sky130_fd_pr__pfet_01v8 w=40  l=0.15 nf=8 ad=7.25  as=7.25  pd=52.90  ps=52.90

* trim inverters
XMP0  sel0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ static input, minimum size
XMN0  sel0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP1  sel1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMN1  sel1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP2  sel2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMN2  sel2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP3  sel3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMN3  sel3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire loads, estimated
CWG   iref vss  140f  $ mirror gate line across 694 units
CWO   out  vss  100f
CWS0  src0 vss  10f
CWS1  src1 vss  10f
CWS2  src2 vss  10f
CWS3  src3 vss  20f
CWT0  sel0 vss  5f
CWT1  sel1 vss  5f
CWT2  sel2 vss  5f
CWT3  sel3 vss  5f
.ends bias_dac

* ---------------------------------------------------------------------------
* bias_dac.spice  4-bit PMOS current DAC for the LNA bias
* ---------------------------------------------------------------------------

.subckt bias_dac iref trim0 trim1 trim2 trim3 out vdd vss

* reference diode, 10 units of 2 uA
XMREF iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=20  l=2 nf=10 ad=3.48  as=3.48  pd=27.48  ps=27.48  $ unit finger w=2 l=2 carries 2 uA, vdsat near 0.22 V

* fixed part, 711 units
XMF1  out  iref vdd vdd sky130_fd_pr__pfet_01v8 w=158 l=2 nf=79 ad=23.49 as=23.49 pd=185.5  ps=185.5  $ 9 x 79 units give 1.422 mA, code 8 at 1.694 mA
XMF2  out  iref vdd vdd sky130_fd_pr__pfet_01v8 w=158 l=2 nf=79 ad=23.49 as=23.49 pd=185.5  ps=185.5 
XMF3  out  iref vdd vdd sky130_fd_pr__pfet_01v8 w=158 l=2 nf=79 ad=23.49 as=23.49 pd=185.5  ps=185.5 
XMF4  out  iref vdd vdd sky130_fd_pr__pfet_01v8 w=158 l=2 nf=79 ad=23.49 as=23.49 pd=185.5  ps=185.5 
XMF5  out  iref vdd vdd sky130_fd_pr__pfet_01v8 w=158 l=2 nf=79 ad=23.49 as=23.49 pd=185.5  ps=185.5 
XMF6  out  iref vdd vdd sky130_fd_pr__pfet_01v8 w=158 l=2 nf=79 ad=23.49 as=23.49 pd=185.5  ps=185.5 
XMF7  out  iref vdd vdd sky130_fd_pr__pfet_01v8 w=158 l=2 nf=79 ad=23.49 as=23.49 pd=185.5  ps=185.5 
XMF8  out  iref vdd vdd sky130_fd_pr__pfet_01v8 w=158 l=2 nf=79 ad=23.49 as=23.49 pd=185.5  ps=185.5 
XMF9  out  iref vdd vdd sky130_fd_pr__pfet_01v8 w=158 l=2 nf=79 ad=23.49 as=23.49 pd=185.5  ps=185.5 

* bit sources, 17 units per LSB
XMB0  src0 iref vdd vdd sky130_fd_pr__pfet_01v8 w=34  l=2 nf=17 ad=5.51  as=5.51  pd=43.51  ps=43.51  $ 34 uA, 1.9 % of the code-8 current
XMB1  src1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=68  l=2 nf=34 ad=10.44 as=10.44 pd=82.44  ps=82.44
XMB2  src2 iref vdd vdd sky130_fd_pr__pfet_01v8 w=136 l=2 nf=68 ad=20.30 as=20.30 pd=160.30 ps=160.30
XMB3A src3 iref vdd vdd sky130_fd_pr__pfet_01v8 w=136 l=2 nf=68 ad=20.30 as=20.30 pd=160.30 ps=160.30
XMB3B src3 iref vdd vdd sky130_fd_pr__pfet_01v8 w=136 l=2 nf=68 ad=20.30 as=20.30 pd=160.30 ps=160.30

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
CWG   iref vss  200f  $ mirror gate line across 1030 units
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

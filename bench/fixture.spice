* ---------------------------------------------------------------------------
* fixture.spice  clock, code, receiver and loads of the receiver benches
* ---------------------------------------------------------------------------
* The deck that includes this file sets vdd, flo_mhz and code.

.param period = {1/(flo_mhz*1e6)}
.param edge   = 50p
.param bit0   = {code - 2*floor(code/2)}
.param bit1   = {floor(code/2) - 2*floor(code/4)}
.param bit2   = {floor(code/4) - 2*floor(code/8)}
.param bit3   = {floor(code/8) - 2*floor(code/16)}

* ---------------------------------------------------------------------------
* Simulator
* ---------------------------------------------------------------------------
* KLU in place of Sparse cut the CPU time of a receive tone pair by 11 % at tt and
* 15 % at ss_cold, with every figure within 0.002 dB (the leak within 0.04 dB).
.option klu

* ---------------------------------------------------------------------------
* Clock
* ---------------------------------------------------------------------------
* Every phase starts high, so the operating point is the self-biased state with all
* sixteen switches on. Phase k falls at (k+1)/8 of the first period and then runs at 12.5 %.
Vc0   clk0    0  pulse({vdd} 0 {1*period/8-edge/2} {edge} {edge} {7*period/8-edge} {period})
Vc1   clk1    0  pulse({vdd} 0 {2*period/8-edge/2} {edge} {edge} {7*period/8-edge} {period})
Vc2   clk2    0  pulse({vdd} 0 {3*period/8-edge/2} {edge} {edge} {7*period/8-edge} {period})
Vc3   clk3    0  pulse({vdd} 0 {4*period/8-edge/2} {edge} {edge} {7*period/8-edge} {period})
Vc4   clk4    0  pulse({vdd} 0 {5*period/8-edge/2} {edge} {edge} {7*period/8-edge} {period})
Vc5   clk5    0  pulse({vdd} 0 {6*period/8-edge/2} {edge} {edge} {7*period/8-edge} {period})
Vc6   clk6    0  pulse({vdd} 0 {7*period/8-edge/2} {edge} {edge} {7*period/8-edge} {period})
Vc7   clk7    0  pulse({vdd} 0 {8*period/8-edge/2} {edge} {edge} {7*period/8-edge} {period})
Rc0   clk0    lo_in0  100
Rc1   clk1    lo_in1  100
Rc2   clk2    lo_in2  100
Rc3   clk3    lo_in3  100
Rc4   clk4    lo_in4  100
Rc5   clk5    lo_in5  100
Rc6   clk6    lo_in6  100
Rc7   clk7    lo_in7  100

* ---------------------------------------------------------------------------
* Code
* ---------------------------------------------------------------------------
Vt0   code0   0  {vdd*bit0}
Vt1   code1   0  {vdd*bit1}
Vt2   code2   0  {vdd*bit2}
Vt3   code3   0  {vdd*bit3}
Rt0   code0   trim0  1k
Rt1   code1   trim1  1k
Rt2   code2   trim2  1k
Rt3   code3   trim3  1k

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
Vlna  vss_lna 0  0

Xdut  rf_in bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7
+     lo_in0 lo_in1 lo_in2 lo_in3 lo_in4 lo_in5 lo_in6 lo_in7
+     trim0 trim1 trim2 trim3 iref vdd vdd_lo 0 vss_lna anser_rx

* Next stage
Cl0   bb0     0  1p
Cl1   bb1     0  1p
Cl2   bb2     0  1p
Cl3   bb3     0  1p
Cl4   bb4     0  1p
Cl5   bb5     0  1p
Cl6   bb6     0  1p
Cl7   bb7     0  1p

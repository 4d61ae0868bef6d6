=====================================
Anser receiver front-end: datasheet
=====================================

1. Design
=========

Anser is a current-reuse receiver front-end for the 402 to 405 MHz MedRadio band
on SKY130 (sky130A, 1.8 V devices only). A common-source LNA is stacked under an
8-path active mixer, and each path ends in an RC load with its pole near 1.5 MHz.
An 8-path passive mixer ties each baseband node back to the input half an LO
period after its own active window. That frequency-translational loop sets a
50 ohm match from the LO, biases the LNA gate from the baseband common mode and
centres the cancellation of switch noise at gm·Rs = 1. The baseband follows the
port, so conversion gain is near unity. A 4-bit PMOS DAC sets the LNA current
through the loads, and its code trims gm·Rs for the process corner. A series
capacitor inside the IP keeps the self-biased gate off the pin, so the input
takes a grounded source or antenna with no external part.

::

               vdd                 vdd
                |                   |
      iref ->[bias_dac]<- trim<3:0> |
                | I_dac (common mode only)
              bbcm ---+---- ... ---+            bb_load: 8 x R_L from bbcm,
                     R_L          R_L                    8 x C_B to vss
                      |            |
      bb<0> ----------+  ...  bb<7>+----------> eight baseband outputs
        |  |                  |  |
        |  +--[active k]--y   |  +--[passive]--+
        |       (lo_a<k>) |   |   (lo_p<k+4>)  |
        |              [lna] gate = rf --------+--[dc_block]-- rf_in
        |                 |
        |              vss_lna
      lo_in<k> ->[lo_buffer x8]-> lo_a<k> (active switch k)
                                  lo_p<k> (passive switch of bb<k+4>)

The blocks are listed below. The LNA and both switch arrays form rf_core, which
is drawn in Magic from the kit's device generators with the eight paths of each
array in a common-centroid order. The LO buffer is drawn from the same
generators, one phase a cell, and the top level carries each LO line from a
buffer to rf_core's gate strap as one pi section of metal 2. The loads, the DAC
and the series capacitor are simulated from their schematics.

=============  ==========================================================  ==========
Cell           Contents                                                    Drawn
=============  ==========================================================  ==========
anser_rx       top level, wiring and the 16 LO lines                       no
rf_core        lna, mixer_active and mixer_passive                         yes
lna            nfet_01v8_lvt, 300/0.3 um in 60 fingers                     in rf_core
mixer_active   8 lvt switches of 64/0.15 um                                in rf_core
mixer_passive  8 lvt switches of 208/0.15 um, bb<k> gated by lo_p<k+4>     in rf_core
dc_block       100 pF of stacked MIM in series with the input              no
bb_load        8 n-diffusion R_L of 179 ohm, 8 MIM C_B of 560 pF           no
bias_dac       PMOS mirror of iref, 1.01 to 1.37 mA in 16 codes            no
lo_buffer      one phase, passive output and delayed active output         yes
lo_line        one LO line, 100 um of metal 2 as a pi section              no
=============  ==========================================================  ==========

The LNA carries 1.2 mA. A 300/0.3 um device reaches gm·Rs = 1 there with its
V_GS 60 mV below that of a 180/0.35 um device at 1.7 mA, and the passive
switches' channel sits at that V_GS. The overdrive gained lets switches of
208 um and a lighter LO driver hold the match, which takes the IP from 15.8 to
12.4 mW at tt (section 8).

Each LO buffer holds its active window back against its passive window, by 108
to 118 ps at ff_hot and 185 to 199 ps at ss_cold, measured at the switch gates.
The delay turns the loop gain forward against the lag of the port capacitance
and keeps the match at ss_cold and at the slow, hot crossing.

2. Ports
========

The ports of anser_rx are listed below in netlist order.

================  =========  ==============================================  ===========================================
Port              Direction  Level                                           Function
================  =========  ==============================================  ===========================================
rf_in             in         any DC, 50 ohm source                           antenna input
bb0 to bb7        out        DC at the LNA gate bias, about 0.6 to 0.7 V     baseband phases, path k on bb<k>
lo_in0 to lo_in7  in         0 or vdd, 12.5 % duty                           8-phase LO, lo_in k high in window k
trim0 to trim3    in         0 or vdd, static                                DAC code, trim0 is the LSB
iref              in         20 uA sunk                                      reference of bias_dac
vdd, vdd_lo       supply     1.62 to 1.98 V, same level                      core and LO buffers
vss, vss_lna      ground     0 V                                             vss_lna is the LNA source alone
================  =========  ==============================================  ===========================================

3. Operating conditions
=======================

The IP is specified over the conditions below. The testbenches drive it as the
last column says.

=================  =============================================  =============================================
Condition          Range                                          Testbench
=================  =============================================  =============================================
Supply             1.62 to 1.98 V on vdd and vdd_lo               ideal sources
Temperature        -20 to 85 C                                    -20 C at ss_cold, 85 C at ff_hot
Process            tt, ss and ff, kit resistors and capacitors    the sign-off corners below
                   low, nominal or high
LO                 402 to 405 MHz, 8 phases of 12.5 % duty        pulses of 50 ps edges through 100 ohm each
Reference current  20 uA into iref                                ideal current source
Trim code          static, 0 or vdd on trim0 to trim3             sources through 1 kohm
Source             50 ohm at any DC level                         ideal source behind 50 ohm, no capacitor
Baseband load      1 pF on each bb output                         1 pF for the next stage
=================  =============================================  =============================================

The sign-off corners, at which every row of section 4 is judged, are listed
below. The LO is at 403.5 MHz unless a row says otherwise.

=======  =======  =======  ========  ===========
Corner   Process  vdd (V)  Temp (C)  Res and cap
=======  =======  =======  ========  ===========
tt       tt       1.80     27        nominal
ss_cold  ss       1.62     -20       high
ff_hot   ff       1.98     85        low
=======  =======  =======  ========  ===========

4. Specification
================

4.1 Receiver
------------

Every transistor figure in this section comes from one clean-clone run of
``.ci/run`` (``make test``) at commit ad8237d, by the bench named. In that run
every bench simulated rf_core from its extraction (Magic, capacitance only,
fingers folded by ``make layout``) and the other blocks from their schematics.
The column Kind calls this *extracted*. The sign-off tool's own table labels
the same rows "schematic", because of the blocks that stay schematic. The rows
marked *model* come from the Verilog-A model (section 4.3), with its parameters
from block runs of the same corner on the extracted core. The run's verdict on
signoff/anser.toml was SIGNOFF OPEN, with noise_figure the one open item.
The rows lo_leakage and lo8_leakage were added after that run. Their figures
are those that the run's receive bench printed (section 8).

The table below holds every row of the specification and the project's own rows
gate_grounded_port, lo_leakage and lo8_leakage. A blank cell is a corner at
which the row is not run.

========================  =================  =================  =======  ======  =========  =============
Row                       Limit              tt                 ss_cold  ff_hot  Kind       Run
========================  =================  =================  =======  ======  =========  =============
function_typical          at least -5 dB     -1.61                               extracted  CI, receive
function                  at least -5 dB     -1.61              -2.90    -1.41   extracted  CI, receive
conversion_gain           at least -5 dB     -1.64              -2.91    -1.44   extracted  CI, rx
s11                       at most -9 dB      -16.43             -12.16   -14.26  extracted  CI, rx
s11_band_edges            at most -9 dB      -16.45 and -16.40                   extracted  CI, rx
gmrs                      0.75 to 1.25       0.963              1.064    0.863   extracted  CI, rx
gmrs_untrimmed (stretch)  reported           1.036              1.111    0.956   extracted  CI, rx
power                     at most 20 mW, tt  15.8               12.5     20.6    extracted  CI, rx
noise_figure              at most 6 dB       7.38               6.67     8.03    model      CI, model
model_agreement           at most 1 dB       0.36               0.64     0.29    model      CI, model
iip3_oob (stretch)        at least +10 dBm   28.6               18.3     32.4    model      CI, model
loop_gain                 at most 0.8        0.65               0.52     0.59    extracted  CI, stability
startup                   at most 5 us       2.88               3.28     2.52    extracted  CI, startup
conversion_gain_mismatch  at least -5 dB     -1.67 to -1.64                      extracted  CI, rx
s11_mismatch              at most -9 dB      -16.46 to -16.34                    extracted  CI, rx
gmrs_mismatch             0.75 to 1.25       0.949 to 0.962                      extracted  CI, rx
gate_grounded_port        0.5 to 0.8 V       0.665              0.710    0.619   extracted  CI, startup
lo_leakage                at most -57 dBm    -71.2              -80.7    -68.8   extracted  CI, receive
lo8_leakage               at most -47 dBm    -32.2              -33.9    -30.6   extracted  CI, receive
========================  =================  =================  =======  ======  =========  =============

The rows are measured as follows.

- function and function_typical hold the DAC at mid code 8. Every other rx row
  is taken after trim (section 5), at the code chosen for the corner.
- Conversion gain is the first-harmonic amplitude across the eight baseband
  outputs over the amplitude at rf_in, with the tone at the LO, over the last 50
  of 300 LO cycles from the self-biased operating point. Each figure is half the
  difference of two runs with the tone at 0 and 180 degrees. S11 comes from the
  same pair.
- s11_band_edges is S11 with the LO at 402 and at 405 MHz, in that order, at tt.
- gm·Rs is Re(I_lna / V_gate) at the LO times 50 ohm, with V_gate the LNA gate
  behind the series capacitor. gmrs_untrimmed is the trim's block-run estimate at
  code 8, at the corner.
- Power counts vdd and vdd_lo, with the LO buffers and without the bench's clock
  sources. The limit applies at tt only.
- loop_gain is the first-harmonic gain of the loop at the LO with the input port
  open and the DAC at code 15, from the decay rate of a baseband pattern.
- The pair runs with trtol 14, which reads within 0.06 dB (gain) and 0.15 dB
  (S11) of a tighter step control; the default read S11 at tt 1.2 dB high
  (failures, section 2).
- noise_figure is the model's NF at a 100 kHz IF with the source at 290 K, an
  estimate (section 10). iip3_oob is the model's, two tones at 20 and 39 MHz
  above the LO with the IM3 product read at 1 MHz, from the LNA's cubic term.
- startup is the time from the supply's 90 % point until the LNA gate, averaged
  over each LO cycle, stays within 2 % of its final value, at code 0 with the LO
  running. gate_grounded_port is that final value with a grounded 50 ohm source.
- The mismatch rows give the least and greatest figure over five fixed seeds at
  tt. Section 6 gives the spread.

Each 300-cycle run fails itself unless the LNA current is within 1 % of the DAC
current and conversion gain moved less than 0.05 dB between the last two
50-cycle windows. The input impedance after trim is 43.8 - j12.9 ohm at tt,
69.0 - j23.0 ohm at ss_cold and 37.6 - j11.8 ohm at ff_hot. The loop gain is an
upper bound: its decay fit includes a floor left by the pattern before the kick
(failures, section 2).

The start-up at tt is shown below, drawn by ``make plots`` (doc/plots.py) from the
startup bench's ramp record of the same CI run, on the extracted core. The
dashed lines mark the supply's 90 % point and the settling time that the bench
measures, and the dotted line the limit.

.. image:: startup_tt.png
   :width: 640

4.2 Drawn core
--------------

The drawn core has a sign-off configuration of its own (signoff/rf_core.toml),
which the same CI run judged SIGNOFF PASS: KLayout and Magic DRC, LVS, the
extraction, the planted layout fault and the rows below, all on the extracted
core.

=================  ==============  ======  =======  ======  =========  =================
Row                Limit           tt      ss_cold  ff_hot  Kind       Run
=================  ==============  ======  =======  ======  =========  =================
port_capacitance   at most 2.5 pF  2.04    2.10     1.93    extracted  CI, rf_core_port
switch_resistance  reported, ohm   5.68    14.84    4.43    extracted  CI, rf_core_rsw
=================  ==============  ======  =======  ======  =========  =================

The port capacitance limit is the most that keeps the specification's S11 of
-9 dB at ss_cold, to first order, from the schematic core. The switch resistance
is one passive switch with its gate at vdd and its channel at the level that the
drawn LNA sets at 1.8 mA. At ss_cold it is far over the architecture's budget of
8 ohm, and the match still holds there.

4.3 Model against transistors
-----------------------------

The baseband model (model/anser_bb.va, compiled by OpenVAF with ``make model``)
is the loop's first-harmonic equivalent in complex form, I and Q around the LO.
It holds the source behind 50 ohm at 290 K, the pin's capacitance, the series
capacitor and the core side's capacitance, R_sw, the fundamental a = sinc(pi/8)
of the passive staircase between the port and the path amplitude, the LNA's gm
with its cubic term gm3 injected through the active mixer, and the eight loads
R_L with C_B. Each resistive element and the LNA's drain carry white noise at
the density that .noise gives for them. The DAC's common-mode noise, 0.001 of
the noise factor in the noise budget, is left out.

The model bench (bench/model.py) takes every parameter from block runs at the
corner and at the trimmed code, on the extracted core through rf_core's own
ports: the trim search, .op, .ac and .noise of the LNA, the passive switch, the
load, the DAC and the series capacitor, a DC sweep of the LNA gate for gm3, and a
six-cycle run of one LO buffer driving the passive switch, which gives R_sw over
the real window as 1 / (8 <g>). It then runs the model and the transistor pair
of the receive bench at the same code. The parameters of the CI run are listed
below.

==============================  ========  ========  ========
Parameter                       tt        ss_cold   ff_hot
==============================  ========  ========  ========
code                            5         7         3
gm at the LO (mS)               19.73     21.74     17.74
gm3 (A/V³)                      -0.0508   -0.0605   -0.0402
LNA γ from .noise               1.772     1.670     1.880
R_sw static (ohm)               5.62      14.61     4.38
R_sw over the window (ohm)      6.75      17.33     5.13
R_L (ohm)                       179.2     182.2     177.0
C_B (pF)                        561       626       499
series capacitor (pF)           99.9      111.6     88.8
core side of the port (pF)      1.927     1.989     1.883
==============================  ========  ========  ========

The core side of the port is rf_core's rf port with every passive switch off,
plus 0.03 pF of the series capacitor's strap; 0.31 pF sits on the pin. The table
below compares the model with the transistors at the LO.

=====================================  ==============  ==============  ==============
Figure at the LO                       tt              ss_cold         ff_hot
=====================================  ==============  ==============  ==============
conversion gain, transistors (dB)      -1.64           -2.91           -1.44
conversion gain, model (dB)            -1.28           -2.27           -1.15
model_agreement (dB)                   0.36            0.64            0.29
S11, transistors (dB)                  -16.43          -12.16          -14.26
S11, model (dB)                        -14.92          -11.04          -14.29
Z_in, transistors (ohm)                43.8 - j12.9    69.0 - j23.0    37.6 - j11.8
Z_in, model (ohm)                      44.5 - j16.3    61.5 - j30.3    39.2 - j13.7
=====================================  ==============  ==============  ==============

The model reads the gain 0.3 to 0.6 dB high, most at ss_cold, where the real
window cuts the switch's conduction most and the model's Re(Z_in) is lowest
against the transistors. With the static R_sw the model read 0.88 dB high at
ss_cold (failures, section 6). The transistor figures here come from the model
bench's own pair and match the rx rows of section 4.1. The model's S11 and
conversion gain against the RF offset at tt are shown below (``make plots``,
model, from the same CI run's records).

.. image:: model_s11_tt.png
   :width: 640

.. image:: model_gain_tt.png
   :width: 640

5. Trim
=======

The trim search picks, for each process corner, the code that brings gm·Rs
nearest 1 at 1.8 V and 27 C, and that code then holds at the corner's supply and
temperature. The search uses block runs of the DAC and of the LNA through
rf_core's ports (seconds each). The table below gives the code and gm·Rs before
and after trim, both from those block runs and in the circuit. The in-circuit
figure at code 8 is the receive bench's, and rx prints the others. All come from
the CI run, on the extracted core.

=======  ====  ==========  ==============  ==============  =================  =================
Corner   Code  I_dac (mA)  Code 8, block   Code 8,         Trimmed, block     Trimmed,
                           at the corner   in circuit      at 1.8 V and 27 C  in circuit
=======  ====  ==========  ==============  ==============  =================  =================
tt       5     1.697       1.036           0.995           1.002              0.963
ss_cold  7     1.759       1.111           1.075           1.005              1.064
ff_hot   3     1.634       0.956           0.914           0.997              0.863
=======  ====  ==========  ==============  ==============  =================  =================

I_dac is the DAC current in the circuit at the trimmed code. The trim removes the
process spread at 27 C, where the block figure lands within 0.5 % of 1 at every
corner. In the circuit gm·Rs reads 3 to 4 % below the block run at the same
code and corner (0.995 against 1.036 at tt at code 8), so the trim, which
centres the block figure, leaves the in-circuit figure at 0.963 at tt. The
corner's temperature moves it further, up at -20 C (1.064) and down at 85 C
(0.863). Measured in the circuit, the error of gm·Rs from 1 is 0.5, 7.5 and
8.6 % at code 8 and 3.7, 6.4 and 13.7 % after trim, at tt, ss_cold and ff_hot.
Every figure stays inside the gmrs row's range of 0.75 to 1.25.

6. Mismatch
===========

The trimmed receiver was run at tt over five fixed mismatch seeds in CI and over
30 seeds outside CI (``make mismatch`` at commit ad8237d), whose first five are
the same seeds. The 30-seed run is recorded in the crossings and mismatch
document, section 7, on the extracted core. Its spread is given below with the
CI run's range.

==========  ================  =======  =======  =======  ==================
Figure      5 seeds, CI       Min      Max      Mean     Standard deviation
==========  ================  =======  =======  =======  ==================
cg_db       -1.666 to -1.638  -1.671   -1.622   -1.649   0.014
s11_db      -16.46 to -16.34  -16.51   -16.24   -16.40   0.076
gmrs        0.949 to 0.962    0.946    0.973    0.959    0.0072
power_mw    15.72 to 15.80    15.71    15.85    15.78    0.037
==========  ================  =======  =======  =======  ==================

Each sample runs its own trim search, which chose codes 4 to 6 over the 30
seeds. Every sample meets conversion_gain, s11 and gmrs with wide margin.

7. Crossings
============

The specification's ranges also allow corners that the sign-off corners do not
cover. Five crossings, each an extreme corner with one setting moved, were run
once outside CI (``make crossings`` at commit ad8237d) and are recorded in the crossings and
mismatch document. The trimmed receiver gave the figures below there, on the
extracted core.

==============  ==================================  ====  =====  ======  =====  ========
Corner          Setting                             Code  cg_db  s11_db  gmrs   power_mw
==============  ==================================  ====  =====  ======  =====  ========
ss_hot          ss, 1.62 V, 85 C, res and cap high  7     -2.97  -10.87  0.862  13.0
ff_cold         ff, 1.98 V, -20 C, low              3     -1.07  -12.60  1.057  19.2
ff_hot_low      ff, 1.62 V, 85 C, low               3     -2.41  -16.41  0.858  13.4
ff_hot_rc_high  ff, 1.98 V, 85 C, high              3     -1.00  -16.46  0.862  20.6
ss_cold_rc_low  ss, 1.62 V, -20 C, low              7     -3.84  -14.83  1.066  12.5
==============  ==================================  ====  =====  ======  =====  ========

Conversion gain, S11 and gm·Rs hold at every crossing. The tightest case is
ss_hot, with S11 at -10.87 dB and the overlap of adjacent active LO windows down
to 0.4 ps against 12.8 ps or more at the sign-off corners. At every crossing
the DAC stays monotonic, the passive LO windows never overlap and the baseband
pole stays between 1.18 and 2.14 MHz. The stability and start-up benches were
not run at the crossings.

8. LO leakage at the port
=========================

The LO reaches the antenna because both switch arrays kick charge into the port,
and the LO is in band. The receive bench prints the power delivered into the
50 ohm source at f_LO and at 8 f_LO, from the mean of its 0 and 180 degree runs
(which removes the tone), at code 8. The table below gives it from the CI run,
on the extracted core. The specification sets no limit on it. The project's own
rows lo_leakage and lo8_leakage hold it to -57 dBm at f_LO and -47 dBm at 8 f_LO
(3.23 GHz), the receiver spurious limits commonly applied to MedRadio devices
below and above 1 GHz. A receive run at tt on the current tree gave -71.16 and
-32.16 dBm. The figure at f_LO is a small residue of two large runs and is
known to a few dB only: at tt it read -66.4 dBm with the pair's default step
control and -71.2 dBm with trtol 14.

The figure at 8 f_LO misses its limit by 13 to 16 dB at every corner. At each
window change the port floats for about 33 ps, which is the gap plus the edges
of lo_p between 0.85 V and the conduction level near 1.4 V. The passive switch
that turns off leaves about half of its channel charge (about 70 fC, 35 mV on
the 2 pF port) on rf until the next switch ties rf to its 560 pF path.

=======  ==============  ================
Corner   f_LO (dBm)      8 f_LO (dBm)
=======  ==============  ================
tt       -71.2           -32.2
ss_cold  -80.7           -33.9
ff_hot   -68.8           -30.6
=======  ==============  ================

9. Area
=======

The drawn core is shown below (``make plot``). The table gives the area of each
block. rf_core is drawn. The other blocks are schematic, so their area is that of
their capacitor plates or an estimate from their devices (twice the gate area for
diffusion and contacts), with no wiring.

.. image:: rf_core_layout.png
   :width: 640

===============================  ==========  ===============================================
Block                            Area (mm²)  Source
===============================  ==========  ===============================================
rf_core                          0.0087      drawn, 181.25 x 48.05 um
bb_load C_B                      2.240       32 plates of 264.6 x 264.6 um of single MIM
bb_load bypass and R_L           0.025       one 158 x 158 um plate, R_L bodies 192 um²
dc_block                         0.025       two stacked pairs of 111.6 x 111.6 um
bias_dac and 8 lo_buffer         about 0.01  device estimate
total                            about 2.31
===============================  ==========  ===============================================

C_B takes 97 % of the area. Stacking a second MIM layer over it, as the input
capacitor does, would halve it.

10. Noise figure
================

ngspice has no periodic noise analysis and its devices are silent in transient,
so every noise figure here is an estimate. The row noise_figure is judged on the
model's figure at a 100 kHz IF with the source at 290 K (section 4.3), whose
noise sources are the LNA's drain, the passive switch and the loads at their
.noise densities at the corner. The noise budget (``make noise-budget``)
combines the same block runs in the first-harmonic equivalent of the
architecture (section 3), with the static switch resistance and the port
capacitance lumped at the pin, and gives the parts of the noise factor at the
baseband node. The table below gives the budget's parts from its run on the
schematic with the present sizing (section 4 of the noise budget), its totals
from its run on the extracted core (section 7) and the model's figures from the
CI run.

=======================================  =======  =======  =======
Part of the noise factor                 tt       ss_cold  ff_hot
=======================================  =======  =======  =======
source, with folding                     1.053    1.053    1.053
load R_L                                 2.440    1.946    2.995
LNA                                      1.912    1.610    2.209
passive switches                         0.004    0.008    0.005
DAC, 1 % R_L mismatch                    0.001    0.001    0.001
noise factor F, schematic                5.411    4.618    6.263
noise factor F, extracted                5.414    4.627    6.266
NF estimate, extracted (dB)              7.34     6.65     7.97
NF, model (dB), row noise_figure         7.38     6.67     8.03
NF in the load current, extracted (dB)   4.77     4.31     5.20
NF in the load current, model (dB)       4.85     4.36     5.29
=======================================  =======  =======  =======

The model and the budget agree within 0.06 dB. The model takes R_sw over the
real LO window (about 20 % above the static figure) and splits the port
capacitance at the series capacitor, and it leaves out the DAC's noise. The
load's noise is the largest part. The loop cancels it in the current of the
load branch, not in the voltage of the baseband node, which is the output. The
figure in the load current is what a next stage holding the far end of each R_L
at a virtual ground would see. It is a figure of its own and not the row.

The equations bound the row. At ff_hot, with R_L free, gm·Rs anywhere from 0.75
to 1.25, γ and the port capacitance as measured on the extracted core and S11 of
the equivalent held at -9 dB, no sizing gives less than 6.75 dB (at gm·Rs 0.75
and R_L 308 ohm). Four sizing attempts are recorded in the failures, section 4,
and the row stays unmet with its best figure, 8.03 dB at ff_hot. The NF against
IF at tt is shown below (``make plots``, model, from the CI run's records). The
load-current figure rises above 1 MHz, where C_B takes the branch current.

.. image:: model_nf_tt.png
   :width: 640

11. Open items
==============

The first two items below stand in the open items of the sign-off
(signoff/pending). The others are limits of the verification that no row gates.

==========================  ==================================================================
Item                        State
==========================  ==================================================================
noise_figure                Missed at every corner, 8.03 dB at ff_hot from the model against
                            6 dB, with a bound of 6.75 dB from the equations (section 10).
lo8_leakage                 Missed at every corner, -30.6 to -33.9 dBm at 8 f_LO into the
                            source against -47 dBm, from the switch charge (section 8).
loop gain measurement       The decay fit includes a floor, so loop_gain is an upper bound
                            that moves with the watch length (failures, section 2).
model linearity             iip3_oob counts the LNA's cubic term only; the switches' own
                            nonlinearity is not in the model.
LO leakage at f_LO          -71.2 dBm into the source at tt against the -57 dBm of
                            lo_leakage, known to a few dB only (section 8).
active LO overlap, ss_hot   A fraction of a picosecond at the ss_hot crossing (section 7). A
                            slower LO buffer would open a gap between active windows there.
crossings                   The stability and start-up benches were not run at the crossings.
CI time                     104 to 141 CPU minutes on this machine (README, section 3). A host
                            two to three times slower would exceed the aims of 30 minutes and
                            about 200 CPU minutes.
==========================  ==================================================================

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
                     R_L          R_L                    8 x C_B to vss,
                                                        4 x C_D across k, k+4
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
bb_load        8 n-diffusion R_L of 179 ohm, 8 MIM C_B of 140 pF to vss,   no
               4 MIM C_D of 210 pF across opposite paths
bias_dac       PMOS mirror of iref, 1.01 to 1.37 mA in 16 codes            no
lo_buffer      one phase, passive output and delayed active output         yes
lo_line        one LO line, 100 um of metal 2 as a pi section              no
=============  ==========================================================  ==========

The LNA carries 1.25 to 1.29 mA after trim. A 300/0.3 um device reaches
gm·Rs = 1 there with its V_GS about 60 mV below that of a 180/0.35 um device at
1.7 mA, and the passive
switches' channel sits at that V_GS. The overdrive gained lets switches of
208 um and a lighter LO driver hold the match, which takes the IP from 15.8 to
12.55 mW at tt (section 8).

Each LO buffer holds its active window back against its passive window, by 125
to 135 ps at ff_hot and 214 to 228 ps at ss_cold, measured at the switch gates.
The delay turns the loop gain forward against the lag of the port capacitance
and keeps the match at ss_cold and at the slow, hot crossing.

2. Ports
========

The ports of anser_rx are listed below in netlist order.

================  =========  ==============================================  ===========================================
Port              Direction  Level                                           Function
================  =========  ==============================================  ===========================================
rf_in             in         any DC, 50 ohm source                           antenna input
bb0 to bb7        out        DC at the LNA gate bias, 0.56 to 0.67 V        baseband phases, path k on bb<k>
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
``.ci/run`` (``make test``) at commit 7e29d00, by the bench named. In that run
every bench simulated rf_core and the eight LO buffers from their extractions
(Magic, capacitance only, fingers folded by ``make layout``) and the other
blocks from their schematics. The column Kind calls this *extracted*. The
sign-off tool's own table labels the same rows "schematic", because of the
blocks that stay schematic. The rows marked *model* come from the Verilog-A
model (section 4.3), with its parameters from block runs of the same corner on
the extracted core. The run's verdict on signoff/anser.toml was SIGNOFF OPEN,
with noise_figure and lo8_leakage open.

The table below holds every row of the specification and the project's own rows
gate_grounded_port, trim_nearest, trim_agreement, lo_leakage, lo8_leakage,
lo_passive_gap and lo_active_overlap. A blank cell is a corner at which the row is not run.

============================  =================  =================  =======  ======  =========  ==============
Row                           Limit              tt                 ss_cold  ff_hot  Kind       Run
============================  =================  =================  =======  ======  =========  ==============
function_typical              at least -5 dB     -2.10                               extracted  CI, receive
function                      at least -5 dB     -2.10              -3.24    -1.90   extracted  CI, receive
conversion_gain               at least -5 dB     -2.04              -3.12    -1.87   extracted  CI, rx
s11                           at most -9 dB      -17.21             -11.48   -15.32  extracted  CI, rx
s11_band_edges                at most -9 dB      -17.23 and -17.19                   extracted  CI, rx
gmrs                          0.75 to 1.25       0.998              1.095    0.894   extracted  CI, rx
gmrs_untrimmed (stretch)      reported           0.956              1.031    0.867   extracted  CI, rx
power                         at most 20 mW, tt  12.55              9.89     16.12   extracted  CI, rx
noise_figure                  at most 6 dB       7.32               6.57     7.98    model      CI, model
model_agreement               at most 1 dB       0.60               0.89     0.53    model      CI, model
iip3_oob (stretch)            at least +10 dBm   21.8               13.6     24.7    model      CI, model
loop_gain                     at most 0.8        0.47               0.44     0.59    extracted  CI, stability
startup                       at most 5 us       1.15               1.32     0.98    extracted  CI, startup
conversion_gain_mismatch      at least -5 dB     -2.05 to -2.04                      extracted  CI, rx
s11_mismatch                  at most -9 dB      -17.31 to -17.11                    extracted  CI, rx
gmrs_mismatch                 0.75 to 1.25       0.995 to 1.001                      extracted  CI, rx
gate_grounded_port            0.5 to 0.8 V       0.605              0.655    0.552   extracted  CI, startup
trim_nearest                  at least 0         0.0106             0.0108   0.0028  extracted  CI, trim
trim_agreement                -0.7 to 0.7 %      -0.06              -0.08    -0.06   extracted  CI, trim
lo_leakage                    at most -57 dBm    -67.4              -65.9    -67.2   extracted  CI, receive
lo8_leakage                   at most -47 dBm    -31.6              -32.8    -30.3   extracted  CI, receive
lo_passive_gap                at least 3 ps      10.00              7.51     9.59    extracted  CI, lo_timing
lo_active_overlap             at least 5 ps      36.9               31.3     42.3    extracted  CI, lo_timing
lo_passive_gap_mismatch       at least 3 ps      7.68 to 10.11                       extracted  CI, lo_timing
lo_active_overlap_mismatch    at least 5 ps      33.3 to 39.2                        extracted  CI, lo_timing
============================  =================  =================  =======  ======  =========  ==============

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
  code 8, at the corner, on the trim's scale (section 5).
- trim_nearest and trim_agreement hold the trim against the whole receiver at
  the corner's process, 1.8 V and 27 C (section 5).
- Power counts vdd and vdd_lo, with the LO buffers and without the bench's clock
  sources. The limit applies at tt only.
- loop_gain is the first-harmonic gain of the loop at the LO with the input port
  open and the DAC at code 15, from the decay rate of a baseband pattern.
- The pair runs with trtol 14, which reads within 0.06 dB (gain) and 0.15 dB
  (S11) of a tighter step control; the default read S11 at tt 1.2 dB high
  (failures, section 2).
- noise_figure is the model's NF at a 100 kHz IF with the source at 290 K, an
  estimate (section 10). The locked row carries four sizing attempts as out of
  reach, each with its record in doc/attempts. iip3_oob is the model's, two tones at 20 and 39 MHz
  above the LO with the IM3 product read at 1 MHz, from the LNA's cubic term.
- startup is the time from the supply's 90 % point until the LNA gate, averaged
  over each LO cycle, stays within 2 % of its final value, at code 0 with the LO
  running. The bench ramps vdd, vdd_lo and iref together from zero over 0.6 us,
  with the clock at full swing from the start. A faster supply ramp settles
  later. gate_grounded_port is that final value with a grounded 50 ohm source.
- The mismatch rows give the least and greatest figure over five fixed seeds at
  tt (ten for the LO windows). Section 6 gives the spread.
- lo_passive_gap and lo_active_overlap are the worst of the eight adjacent pairs
  of LO windows at the switch gates of the whole receiver, over eight LO cycles
  with the LO lines in place (section 8.2).

Each 300-cycle run fails itself unless the LNA current is within 1 % of the DAC
current and conversion gain moved less than 0.05 dB between the last two
50-cycle windows, and every run of the CI run ended with the LNA current
within 0.03 % of the DAC's. The input impedance after trim is 49.1 - j13.8 ohm
at tt, 75.3 - j22.7 ohm at ss_cold and 41.1 - j13.0 ohm at ff_hot. The loop gain comes
from one exponential fitted over the whole watch, and the decay is not a single
exponential, so the figure depends on the watch length (failures, section 2).

The start-up at tt is shown below, drawn by ``make plots`` (doc/plots.py) from the
startup bench's ramp record of the same CI run, on the extracted core. The
dashed lines mark the supply's 90 % point and the settling time that the bench
measures, and the dotted line the limit.

.. image:: startup_tt.png
   :width: 640

4.2 Drawn blocks
----------------

Each drawn block has a sign-off configuration of its own (signoff/rf_core.toml
and signoff/lo_buffer.toml), which the same CI run judged SIGNOFF PASS: KLayout
and Magic DRC, LVS, the extraction, rf_core's planted layout fault and the rows
below, all on the extractions.

=================  ==============  ======  =======  ======  =========  =================
Row                Limit           tt      ss_cold  ff_hot  Kind       Run
=================  ==============  ======  =======  ======  =========  =================
port_capacitance   at most 2.5 pF  1.94    2.05     1.94    extracted  CI, rf_core_port
switch_resistance  reported, ohm   6.18    12.11    5.06    extracted  CI, rf_core_rsw
overlap_active     at least 5 ps   40.5    34.3     46.7    extracted  CI, lo_buffer
=================  ==============  ======  =======  ======  =========  =================

The port capacitance limit is the most that keeps the specification's S11 of
-9 dB at ss_cold, to first order, from the schematic core. The switch resistance
is one passive switch with its gate at vdd and its channel at the level that the
drawn LNA sets at 1.2 mA. The 300/0.3 um LNA sets that level 55 to 67 mV lower
than the 180/0.35 um LNA at 1.8 mA did, so a switch of 208 um measures 12.1 ohm
at ss_cold against 14.8 ohm for the earlier 256 um. The buffer's row is the
active overlap of two adjacent extracted buffers behind 100 um LO lines, at
their switch gates (bench/lo_buffer.sp). The buffer's extraction carries 136 fF
of wiring.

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
six-cycle run of one LO buffer driving the passive switch through its LO line,
which gives R_sw over the real window as 1 / (8 <g>). It then runs the model and
the transistor pair of the receive bench at the same code. The parameters of
the CI run are listed below.

==============================  ========  ========  ========
Parameter                       tt        ss_cold   ff_hot
==============================  ========  ========  ========
code                            11        12        10
gm at the LO (mS)               20.55     22.47     18.42
gm3 (A/V³)                      0.150     0.168     0.140
LNA γ from .noise               1.676     1.574     1.760
R_sw static (ohm)               6.22      12.39     5.08
R_sw over the window (ohm)      8.20      17.72     6.39
R_L (ohm)                       179.2     182.2     177.0
C_B for the signal (pF)         562       627       499
series capacitor (pF)           99.9      111.6     88.8
core side of the port (pF)      1.895     1.960     1.859
==============================  ========  ========  ========

The core side of the port is rf_core's rf port with every passive switch off,
plus 0.03 pF of the series capacitor's strap; 0.31 pF sits on the pin. The
LNA at 1.25 to 1.29 mA sits nearer weak inversion than the 180/0.35 um device did at
its 1.7 mA, and its gm3 changed sign (-0.051 A/V³ before at tt). The table
below compares the model with the transistors at the LO.

=====================================  ==============  ==============  ==============
Figure at the LO                       tt              ss_cold         ff_hot
=====================================  ==============  ==============  ==============
conversion gain, transistors (dB)      -2.04           -3.12           -1.87
conversion gain, model (dB)            -1.44           -2.22           -1.34
model_agreement (dB)                   0.60            0.89            0.53
S11, transistors (dB)                  -17.21          -11.48          -15.32
S11, model (dB)                        -14.71          -10.64          -14.76
Z_in, transistors (ohm)                49.1 - j13.8    75.3 - j22.7    41.1 - j13.0
Z_in, model (ohm)                      47.8 - j18.2    63.4 - j31.9    41.8 - j14.9
=====================================  ==============  ==============  ==============

The model reads the gain 0.5 to 0.9 dB high, most at ss_cold, where its
Re(Z_in) is 12 ohm low against the transistors. The error grew by about 0.2 dB
at every corner with the power sizing, a cause not isolated here, and by
0.05 dB at ss_cold with the longer delay stages of the LO buffer, whose lag the
model does not hold; the row still holds, with 0.11 dB to spare at ss_cold. The transistor figures here come from the model
bench's own pair and match the rx rows of section 4.1. The model's S11 and
conversion gain against the RF offset at tt are shown below (``make plots``,
model, from the same CI run's records).

.. image:: model_s11_tt.png
   :width: 640

.. image:: model_gain_tt.png
   :width: 640

5. Trim
=======

The trim picks, for each process corner, the code that brings gm·Rs nearest 1
at 1.8 V and 27 C with the LO at 403.5 MHz, and that code then holds at the
corner's supply and temperature. It takes two steps. Block runs of the DAC and
of the LNA through rf_core's ports give a gm·Rs figure at every code in
seconds, with the baseband nodes tied to the gate. That figure reads 4.6 to
5.1 % high, because in the loop the baseband swings against the gate at the LO
and the drain conductance subtracts from gm. A 150-cycle tone pair of the whole
receiver at the block runs' choice then gives the in-circuit gm·Rs there, over
its last 50 cycles, and its ratio to the block figure scales the whole table.
The trim takes the code nearest 1 on the scaled table. The short pair fails
unless gm·Rs moved less than 0.2 % over its last 25 cycles and the LNA current
is within 1 % of the DAC's; gm·Rs settles long before the gain, because the
baseband pattern moves the drain only through the drain conductance.

The row trim_nearest runs the whole receiver over 300 cycles at the chosen code
and at both neighbours, at each process corner, 1.8 V and 27 C, and fails unless
the chosen code is the nearest to 1. trim_agreement holds the scaled figure at
the chosen code within 0.7 % of the receiver's, half a code step. The table
gives the code and gm·Rs before and after trim, all from the CI run on the
extracted core. Code 8 in circuit is the receive bench's, and the trimmed
figures in circuit come from the trim bench (1.8 V and 27 C) and from rx (at the
corner).

=======  ====  ==========  =============  ==========  =========  =========  ==========
Corner   Code  I_dac (mA)  Code 8, trim   Code 8, in  Trimmed,   Trimmed,   Trimmed,
                           figure at the  circuit     trim       in         in circuit
                           corner                     figure     circuit    at the
                                                                 at 27 C    corner
=======  ====  ==========  =============  ==========  =========  =========  ==========
tt       11    1.270       0.956          0.957       0.998      0.998      0.998
ss_cold  12    1.289       1.031          1.036       0.998      0.999      1.095
ff_hot   10    1.250       0.867          0.868       0.994      0.994      0.894
=======  ====  ==========  =============  ==========  =========  =========  ==========

I_dac is the DAC current in the circuit at the trimmed code, and the scale is
0.955, 0.956 and 0.952 at tt, ss_cold and ff_hot. At 27 C the neighbours lie
1.4 % of gm·Rs either side (0.985 and 1.012 at tt), and at ff_hot 1 falls
nearly midway between codes 10 and 11, so trim_nearest has 0.0028 to spare
there. The corner's temperature moves gm·Rs after trim, up at -20 C (1.095) and
down at 85 C (0.894). Measured in the circuit, the error of gm·Rs from 1 is 4.3,
3.6 and 13.2 % at code 8 and 0.2, 9.5 and 10.6 % after trim, at tt, ss_cold and
ff_hot. Every figure stays inside the gmrs row's range of 0.75 to 1.25.

6. Mismatch
===========

The trimmed receiver was run at tt over five fixed mismatch seeds in CI, and the
LO windows over ten. The ranges are given below, from the CI run at 7e29d00.
Every seed's trim chose code 11.

==================  =================
Figure              Seeds, CI
==================  =================
cg_db               -2.049 to -2.037
s11_db              -17.31 to -17.11
gmrs                0.995 to 1.001
passive gap (ps)    7.68 to 10.11
active overlap (ps) 33.31 to 39.18
==================  =================

A 30-seed run of the trimmed receiver outside CI (``make mismatch``) is recorded
in the crossings and mismatch document, section 7, for the design before the
power sizing (commit ad8237d, spread of cg_db 0.014 dB and of S11 0.076 dB in
standard deviation); it was not repeated for the present design.

7. Crossings
============

The specification's ranges also allow corners that the sign-off corners do not
cover. Five crossings, each an extreme corner with one setting moved, were run
once outside CI (``python3 sweeps/crossings.py CORNER``, which ``make
crossings`` runs for all five) on the circuit of commit 7e29d00, with the block
benches, the LO buffer and LO windows on their extractions and the trimmed
receiver. The trimmed receiver gave the figures below there, on the extracted
core and buffers.

==============  ==================================  ====  =====  ======  =====  ========
Corner          Setting                             Code  cg_db  s11_db  gmrs   power_mw
==============  ==================================  ====  =====  ======  =====  ========
ss_hot          ss, 1.62 V, 85 C, res and cap high  12    -3.36  -9.36   0.891  10.2
ff_cold         ff, 1.98 V, -20 C, low              10    -1.55  -13.74  1.095  15.3
ff_hot_low      ff, 1.62 V, 85 C, low               10    -2.89  -16.45  0.889  10.6
ff_hot_rc_high  ff, 1.98 V, 85 C, high              10    -1.35  -15.77  0.894  16.1
ss_cold_rc_low  ss, 1.62 V, -20 C, low              12    -4.08  -14.31  1.096  9.9
==============  ==================================  ====  =====  ======  =====  ========

Conversion gain, S11 and gm·Rs hold at every crossing. The tightest case is
ss_hot, with S11 at -9.36 dB against the -9 dB limit, Z_in = 81.0 - j34.1 ohm,
and the overlap of adjacent active LO windows at 12.1 ps; conversion gain is
lowest at ss_cold_rc_low, -4.08 dB. At every crossing of the table the DAC
stays monotonic, the passive LO windows stay apart (5.38 ps at ff_cold is the
smallest gap) and the baseband pole stays between 1.17 and 2.14 MHz. The
stability and start-up benches were not run at the crossings.

8. LO path
==========

8.1 Power
---------

Power counts vdd and vdd_lo, from the rx run of the CI run at the trimmed code.
The LO supply feeds only the eight buffers; the core supply feeds the DAC, whose
current is the LNA's, and its reference. The table splits the power by supply.

=============================  ======  =======  ======  ===========
Part (mW)                      tt      ss_cold  ff_hot  Before, tt
=============================  ======  =======  ======  ===========
core supply, DAC and LNA       2.32    2.12     2.51    3.1
LO supply, eight buffers       10.23   7.77     13.61   12.7
whole IP                       12.55   9.89     16.12   15.8
=============================  ======  =======  ======  ===========

The column Before is the clean-clone run at ad8237d, whose LO share is the
difference of the whole and the core's 1.70 mA. One buffer phase takes
1.25 mW at tt on its extraction, with its LO line and its two switches and the
core's straps as loads (bench/lo_buffer.sp), and 1.09 mW on its schematic,
split by stage below (bench/lo_buffer_power.sp, each stage's PMOS channel
charge scaled to the measured supply).

==============  ======  ==============  ========  ========  =============
Corner          Total   Stages 1 and 2  Stage 3P  Stage 4P  Active branch
==============  ======  ==============  ========  ========  =============
tt              1.09    0.13            0.22      0.46      0.28
ss_cold         0.83    0.10            0.17      0.34      0.21
ff_hot          1.44    0.17            0.29      0.63      0.36
==============  ======  ==============  ========  ========  =============

The passive switch's gate takes about 0.27 mW of stage 4P's share at tt, and
the switch gates, LO lines and gate straps together take about 4 mW of the
eight phases. The whole IP takes 12.55 mW at tt, 0.05 mW over the budget of
12.5 mW, because the trim now sets the LNA at 1.27 mA to centre gm·Rs in the
circuit (1.20 mA centred the block figure); the aim of 11 mW is not met. Three sizing attempts and the analysis are in the failures,
section 1: a weaker passive driver alone lost S11 at ss_cold and ss_hot, and
the sizing kept first lowered the LNA's V_GS (300/0.3 um at 1.2 mA), which
gave the passive switches the overdrive to shrink to 208 um with their driver.
A lower vdd_lo is no economy mode, because the passive switch's channel sits at
the LNA's V_GS and the switch would lose its overdrive.

8.2 LO windows at the switch gates
----------------------------------

The LO lines run from a column of buffers at rf_core's left edge to the core's
gate straps, all routed to 100 um of metal 2 and carried in anser_rx as pi
sections with the kit's sheet resistance. The lo_timing bench runs the whole
receiver, extracted core and buffers, and measures every adjacent pair of
phases at the switch gates, phase 7 to phase 0 included. The table gives the
worst passive gap at 0.85 V, the worst active overlap above 1.0 V, the longest
floating time of the port (from one lo_p falling through 1.4 V to the next
rising through it) and the range over the phases of the active window's lag.
The sign-off corners come from the CI run, the crossings from
``python3 sweeps/crossings.py`` on the circuit of commit 7e29d00.

==============  ========  ============  ==========  ==========
Corner          Gap (ps)  Overlap (ps)  Float (ps)  Lag (ps)
==============  ========  ============  ==========  ==========
tt              10.00     36.9          55.1        152 to 163
ss_cold         7.51      31.3          73.3        214 to 228
ff_hot          9.59      42.3          47.5        125 to 135
ss_hot          32.43     12.1          105.7       209 to 223
ff_cold         5.38      30.3          35.4        115 to 123
ff_hot_low      20.74     23.6          86.9        176 to 188
ff_hot_rc_high  9.42      42.3          48.1        125 to 134
ss_cold_rc_low  7.50      31.4          72.5        215 to 228
==============  ========  ============  ==========  ==========

Every corner and crossing of the table holds a gap of at least 3 ps and an
overlap of at least 5 ps. Over ten mismatch seeds the gap lies between 7.68 and
10.11 ps at tt (CI) and lay between 3.41 and 5.04 ps at ff_cold, where it is
smallest of the table, with the shorter delay stages (commit c94619a), which
leave the passive branch as it is. The slow, cold corner at 1.98 V fails the
gap (section 12). The lag, 110 to 182 ps at the sign-off corners before the LO
lines and the power sizing, now spans 115 to 228 ps over the corners and
crossings.

8.3 LO leakage at the port
--------------------------

The LO reaches the antenna because both switch arrays kick charge into the port,
and the LO is in band. The receive bench prints the power delivered into the
50 ohm source at f_LO and at 8 f_LO, from the mean of its 0 and 180 degree runs
(which removes the tone), at code 8. The specification sets no limit on it. The
project's own rows lo_leakage and lo8_leakage hold it to -57 dBm at f_LO and
-47 dBm at 8 f_LO (3.23 GHz), the receiver spurious limits commonly applied to
MedRadio devices below and above 1 GHz. The table gives it from the CI run, on
the extracted core and buffers. The figure at f_LO is a small residue of two
large runs and is known to a few dB only: at tt it read -66.4 dBm with the
pair's default step control and -71.2 dBm with trtol 14 in an earlier run.

=======  ==============  ================  ===========================
Corner   f_LO (dBm)      8 f_LO (dBm)      8 f_LO before sizing (dBm)
=======  ==============  ================  ===========================
tt       -67.4           -31.6             -32.2
ss_cold  -65.9           -32.8             -33.9
ff_hot   -67.2           -30.3             -30.6
=======  ==============  ================  ===========================

The figure at 8 f_LO misses its limit by 14 to 17 dB at every corner. The
longer delay stages of the LO buffer, which move the active window's edges
against the passive ones, raised it at ss_cold by 1.2 dB and the figure at f_LO
there by 7 dB; at tt and ff_hot both moved by at most 1.3 dB. At each
window change the port floats for 47 to 73 ps at the sign-off corners, the time
in the table of section 8.2, and the passive switch that turns off leaves about
half of its channel charge on rf until the next switch ties rf to its 560 pF
path. The power sizing lengthened the floating time (the slower passive edges)
but took a fifth of the channel charge off with the narrower switch, and the
emission moved by at most 0.5 dB.

9. Area
=======

The drawn blocks are shown below (``make plot``). The table gives the area of
each block. rf_core and lo_buffer are drawn. The other blocks are schematic, so
their area is that of their capacitor plates or an estimate from their devices
(twice the gate area for diffusion and contacts), with no wiring.

.. image:: rf_core_layout.png
   :width: 640

.. image:: lo_buffer_layout.png
   :width: 640

===============================  ==========  ===============================================
Block                            Area (mm²)  Source
===============================  ==========  ===============================================
rf_core                          0.0076      drawn, 158.1 x 48.05 um
8 lo_buffer                      0.0041      drawn, 41.5 x 12.4 um each
bb_load C_B and C_D              0.980       8 plates of 264.6 x 264.6 um and 4 of
                                             264.6 x 396.9 um of single MIM
bb_load bypass and R_L           0.025       one 158 x 158 um plate, R_L bodies 192 um²
dc_block                         0.025       two stacked pairs of 111.6 x 111.6 um
bias_dac                         about 0.006 device estimate
total                            about 1.05
===============================  ==========  ===============================================

The baseband capacitors take 93 % of the area. Each path has 140 pF to vss and
shares 210 pF with its opposite path, which the signal drives in antiphase, so
a path presents 560 pF to the signal and 140 pF to the common mode, and the
self-bias loop settles four times faster than with 560 pF to vss, which took
2.31 mm². Stacking a second MIM layer, as the input capacitor does, would halve
the area again.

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
extracted core and buffer with the present sizing (``make noise-budget``, run at
commit e25e836 outside CI) and the model's figures from the CI run.

=======================================  =======  =======  =======
Part of the noise factor                 tt       ss_cold  ff_hot
=======================================  =======  =======  =======
source, with folding                     1.053    1.053    1.053
load R_L                                 2.443    1.963    3.007
LNA                                      1.798    1.512    2.049
passive switches                         0.007    0.010    0.007
DAC, 1 % R_L mismatch                    0.001    0.001    0.001
noise factor F, extracted                5.301    4.538    6.117
NF estimate, extracted (dB)              7.24     6.57     7.87
NF, model (dB), row noise_figure         7.32     6.57     7.98
NF in the load current, extracted (dB)   4.60     4.14     4.98
NF in the load current, model (dB)       4.78     4.25     5.20
=======================================  =======  =======  =======

The budget was run at the trim's earlier codes (8, 9 and 7) and not repeated;
the model at the present codes reads within 0.11 dB of it, and at those codes
it agreed within 0.06 dB. The model takes R_sw over the
real LO window (about 20 % above the static figure) and splits the port
capacitance at the series capacitor, and it leaves out the DAC's noise. The
load's noise is the largest part. The loop cancels it in the current of the
load branch, not in the voltage of the baseband node, which is the output. The
figure in the load current is what a next stage holding the far end of each R_L
at a virtual ground would see. It is a figure of its own and not the row.

The equations bound the row. At ff_hot, with R_L free, gm·Rs anywhere from 0.75
to 1.25, γ and the port capacitance as measured on the extracted core and S11 of
the equivalent held at -9 dB, no sizing gives less than 6.65 dB (at gm·Rs 0.75
and R_L 307 ohm). Four sizing attempts are recorded in the failures, section 4,
and the row stays unmet with its figure, 7.98 dB at ff_hot (7.93 dB with the
trim that centred its block-run figure, at code 7). The power
sizing lowered the estimate by about 0.1 dB at every corner, through the LNA's
lower γ at its lower current density. The NF against
IF at tt is shown below (``make plots``, model, from the CI run's records). The
load-current figure rises above 1 MHz, where C_B takes the branch current.

.. image:: model_nf_tt.png
   :width: 640

11. Out-of-band linearity on transistors
========================================

``make two-tone`` (sweeps/two_tone.py with sweeps/two_tone.toml, outside CI)
runs the whole receiver on transistors, extracted core and buffers at the
trimmed code, with two tones of equal available power at 20 and 39 MHz above
the LO, over about 1600 LO cycles from the operating point at reltol 1e-4. IM3
at the 1 MHz IF is read from the first harmonic of the eight outputs, and a
pilot tone at the IM3 frequency gives the gain that refers it to the input. The
image at -1 MHz, 35 to 50 dB under the product, measures the run's own error.
IIP3 is judged only from a pair of levels whose IM3 slope is within 0.3 of
3 dB/dB. The design before the power sizing was run at commit b87aa4c and the
present design at 94ae91c.

=======  =======  =======================  ======================  ===========
Corner   Design   IIP3 per level (dBm)     Slope, -16 to -10 dBm   IIP3 judged
                  at -16, -10, -4 dBm
=======  =======  =======================  ======================  ===========
tt       before   22.1, 22.0, 21.9         3.04                    +21.9 dBm
tt       present  12.1, 12.8, 14.8         2.75                    +12.5 dBm
ss_cold  before   9.0, 9.7, 12.3           2.76                    +9.3 dBm
ss_cold  present  4.3, 5.9, 10.2           2.46                    +4.0 dBm
=======  =======  =======================  ======================  ===========

The present design's figure at ss_cold is judged from -28 and -22 dBm per tone
(4.06 and 3.88 dBm, slope 3.06 dB/dB), run at commit 8daedde. With the split
baseband capacitors (commit 5337ab2) it gives +3.8 dBm there (-28 and -22 dBm,
slope 3.00) and +12.5 dBm at tt (-16 and -10 dBm, slope 2.74), outside CI.
The present receiver, with the trim centred on its own gm·Rs (codes 11 and 12)
and the longer delay stages, gives +12.54 dBm at tt (12.16 and 12.93 dBm per
level at -16 and -10 dBm, slope 2.74) and +3.76 dBm at ss_cold (3.81 and
3.72 dBm at -28 and -22 dBm, slope 3.03), by ``make two-tone`` on the circuit of
commit 7e29d00. At ss_cold the trimmed code with the shorter stages gave
+3.87 dBm.

The model's iip3_oob, which counts the LNA's cubic term only, gives 21.8 and
13.6 dBm at tt and ss_cold (28.6 and 18.3 dBm before the power sizing). On transistors the
stretch limit of +10 dBm is missed at ss_cold by both designs, and the power
sizing lowered the IIP3 by about 9 dB at tt and by 4.6 dB at ss_cold at
-16 dBm per tone, where no pair of levels now has a slope near 3. The cause is
the LNA's current density: at 1.2 mA its gm3 / gm at ss_cold is 8.7 V^-2 against
2.8 V^-2 for the 180/0.35 um LNA, and restoring it costs the power budget
(failures, section 1). The loss stands in the open items. Bringing the model's
figure to the transistors' needs the mechanisms that steepen the product below
a slope of 3, which the model does not hold.

At ss_cold the product compresses above -16 dBm per tone. A further run of the
design before the power sizing at -28, -22 and -16 dBm (``make two-tone
TWO_TONE_CORNERS=ss_cold TWO_TONE_LEVELS=-28,-22,-16,-10,-4``, commit b87aa4c)
gave slopes of 2.90 to 3.00 dB/dB there and an IIP3 of +8.8 dBm, which is the
better figure for that design than the +9.3 dBm of the -16 and -10 dBm pair.
The present design at the same two lowest levels gives +4.0 dBm with a slope of
3.06 dB/dB, 4.8 dB under the earlier design and 6 dB under the stretch limit.
A channel-referred drive of the passive gates, meant to win this back, was
built but is not in the receiver. Its sixth sizing, drawn, gave +4.3 dBm at
ss_cold at the same two levels (slope 3.07 dB/dB), so the lower switch
resistance alone does not restore the IIP3. The seventh, with the LNA at
1.69 mA, gave +15.1 dBm at ss_cold from -22 and -16 dBm (slope 2.78 dB/dB),
and at tt +19.3 and +17.6 dBm per level at -16 and -10 dBm with no cubic pair,
but took 13.65 mW at tt (failures, section 7).

12. Open items
==============

The items noise_figure, lo8_leakage, transistor IIP3, passive drive, device
stress and the passive gap at 1.98 V stand in the open items of the sign-off
(signoff/pending). The others are limits of the verification that no row gates.

==========================  ==================================================================
Item                        State
==========================  ==================================================================
noise_figure                Missed at every corner, 7.98 dB at ff_hot from the model against
                            6 dB, with a bound of 6.65 dB from the equations (section 10).
                            Out of reach after four recorded attempts (doc/attempts).
lo8_leakage                 Missed at every corner, -30.3 to -32.8 dBm at 8 f_LO into the
                            source against -47 dBm, from the switch charge (section 8.3).
power budget                12.55 mW at tt, 0.05 mW over the 12.5 mW budget and over the
                            11 mW aim, since the trim sets the LNA at 1.27 mA to centre
                            gm·Rs in the circuit (section 8.1).
loop gain measurement       The decay of the kicked pattern is not a single exponential, so
                            loop_gain moves with the watch length (failures, section 2).
passive gap at 1.98 V       The passive gap at 0.85 V fails its 3 ps at ss, 1.98 V and -20 C
                            (res and cap high), a corner that the crossings of section 7
                            leave out, and under mismatch adjacent passive windows overlap
                            at 0.85 V there.
transistor IIP3             Lower after the power sizing: +12.5 dBm at tt (+21.9 before) and
                            +3.8 dBm at ss_cold (+8.8 before), under the +10 dBm stretch
                            limit (section 11).
passive drive               The channel-referred drive of the passive gates, which would
                            free the LNA's bias for linearity, is built and drawn but not in
                            the receiver. Eight sizings and window timings are recorded.
                            The seventh, drawn, with the LNA at 1.69 mA, gives +15.1 dBm of
                            IIP3 at ss_cold and the best match so far, but takes 13.65 mW at
                            tt, fails model_agreement at ss_cold (1.19 dB) and leaves a
                            passive gap of 0.07 ps at ff_hot; trimmed to 12.17 mW it loses
                            the match at ss_cold (failures, section 7).
device stress               Not built in this receiver. On the drawn drives the boosted
                            devices keep 0.19 V inside vdd_lo, and the capacitor's driver
                            is kicked 73 to 120 mV past the rails, as is every CMOS stage
                            whose output rests at a rail (failures, section 7).
model linearity             iip3_oob counts the LNA's cubic term only and reads 9 to 10 dB
                            above the transistors (section 11).
model agreement margin      0.89 dB at ss_cold against the 1 dB limit, 0.2 dB more than
                            before the power sizing, with the cause not isolated, and
                            0.05 dB more with the longer delay stages. The model has no
                            floating time and no lag between the windows, and the drives
                            with longer floats read 1.19 to 1.49 dB there (failures,
                            section 7).
LO leakage at f_LO          -65.9 dBm into the source at ss_cold against the -57 dBm of
                            lo_leakage, known to a few dB only (section 8.3).
crossings                   The stability and start-up benches were not run at the crossings.
mismatch                    The 30-seed run of the receiver was not repeated after the power
                            sizing (section 6).
standby                     No standby state is built, so the wake-up from a held or a leaked
                            state is not shown.
CI time                     165.7 CPU minutes and 23 minutes on this machine, clean-clone
                            run at 7e29d00 (README, section 3). A host two to three times
                            slower would take 50 to 70 minutes on 8 cores, over the aim of
                            30 minutes, and more than CI's 120 minutes on 2 cores.
==========================  ==================================================================

# Anser

Anser is a current-reuse receiver front-end for the 402 to 405 MHz MedRadio band
on SKY130 (sky130A, 1.8 V devices only), the input of a wearable patient monitor.
A common-source LNA is stacked under an 8-path active mixer. Each path ends in an
RC load, and an 8-path passive mixer ties each baseband node back to the input
half an LO period after its own active window. That frequency-translational loop
sets a 50 ohm match from the LO, biases the LNA gate from the baseband common
mode and centres the cancellation of switch noise at gm·Rs = 1. A series
capacitor inside the IP keeps the self-biased gate off the pin, so the input
takes a grounded source or antenna with no external part.

The LNA and both switch arrays form the drawn core, rf_core, laid out in Magic
from the kit's device generators with the eight paths of each array in a
common-centroid order. The LO buffer is drawn too, one phase a cell. Every bench
simulates the extractions of both; the loads, the DAC and the series capacitor
stay schematic. The top level carries each LO line from a buffer to the core's
gate strap as one pi section of metal 2 (100 um, from the buffers' floorplan in
ip/anser_rx.spice). Each LO buffer holds its active window back against its
passive window (by 125 to 228 ps at the switch gates), which turns the loop gain
forward against the lag of the port capacitance and keeps the match at ss_cold
and ss_hot. The LNA runs at 1.25 to 1.29 mA after trim from a 300/0.3 um device,
which sets the passive switches' channel about 60 mV lower than a 180/0.35 um
LNA at the same gm and so lets narrower switches and a lighter LO driver hold
the match.

## 1. Block diagram

```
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
```

The blocks are one file each in `ip/`.

| Cell | File | Contents |
|---|---|---|
| anser_rx | ip/anser_rx.spice | top level, wiring and the 16 LO lines |
| rf_core | ip/rf_core.spice, layout/rf_core.tcl | lna, mixer_active, mixer_passive; drawn |
| lna | ip/lna.spice | nfet_01v8_lvt, 300/0.3 um in 60 fingers, source on its own pin |
| mixer_active | ip/mixer_active.spice | 8 lvt switches, 64/0.15 um |
| mixer_passive | ip/mixer_passive.spice | 8 lvt switches, 208/0.15 um, bb<k> gated by lo_p<k+4> |
| dc_block | ip/dc_block.spice | 100 pF of stacked MIM in series with the input |
| bb_load | ip/bb_load.spice | 8 n-diffusion R_L of 179 ohm, 8 MIM C_B of 140 pF to vss, 4 MIM C_D of 210 pF across opposite paths (560 pF a path for the signal), 50 pF on bbcm |
| bias_dac | ip/bias_dac.spice | PMOS mirror of iref, 1.01 to 1.37 mA in 16 codes |
| lo_buffer | ip/lo_buffer.spice, layout/lo_buffer.tcl | one phase, inverter chain with a passive output and a delayed active output; drawn |
| lo_line | ip/lo_line.spice | one LO line, a pi section of metal 2 |

## 2. Ports

The ports of anser_rx are listed below in netlist order.

| Port | Direction | Level | Purpose |
|---|---|---|---|
| rf_in | in | any DC, 50 ohm source | antenna input |
| bb0 to bb7 | out | DC equal to the LNA gate bias, about 0.56 to 0.67 V | baseband phases |
| lo_in0 to lo_in7 | in | 0 or vdd, 12.5 % duty | 8-phase clock, lo_in k high in window k |
| trim0 to trim3 | in | 0 or vdd, static | DAC code, trim0 is the LSB |
| iref | in | 20 uA sunk by the bench | reference of bias_dac |
| vdd, vdd_lo | supply | 1.62 to 1.98 V | core and LO buffers |
| vss, vss_lna | ground | 0 | vss_lna is the LNA source alone |

## 3. Results

The datasheet (doc/datasheet.rst) holds these figures with the model's
parameters, the trim, the LO path, the mismatch spread, the crossings, the
transistor two-tone and the noise figure, and `make plots` draws its plots from
a sign-off run.

Every figure below comes from one clean-clone run of `.ci/run` (`make test`) at
commit 7e29d00, with an empty HOME, bench and corner as named. Every transistor
bench simulates rf_core and the eight LO buffers from their extractions (Magic,
capacitance only, fingers folded by `make layout`) and the other blocks from
their schematics; signoff's own table calls these rows "schematic" because of
those blocks. The rows of the model bench come from the Verilog-A model, whose
parameters come from block runs at the same corner on the extracted core. The
corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, res and cap high) and
ff_hot (ff, 1.98 V, 85 C, res and cap low); the LO is at 403.5 MHz unless
stated. The column Before gives the worst corner's figure of the clean-clone run
at e6791de, with the trim that centred its block-run figure and the shorter
delay stages in the LO buffer. That run had no trim rows; their Before figures
come from `signoff sim signoff/anser.toml trim` at commit b0d7c8d.

| Row | Limit | tt | ss_cold | ff_hot | Before | Bench |
|---|---|---|---|---|---|---|
| function (cg_db at code 8) | at least -5 dB | -2.10 | -3.24 | -1.90 | -3.19 | receive |
| conversion_gain (after trim) | at least -5 dB | -2.04 | -3.12 | -1.87 | -3.15 | rx |
| s11 (after trim) | at most -9 dB | -17.21 | -11.48 | -15.32 | -11.26 | rx |
| s11_band_edges, 402 and 405 MHz | at most -9 dB | -17.23, -17.19 | | | -16.06 | rx |
| gmrs (after trim) | 0.75 to 1.25 | 0.998 | 1.095 | 0.894 | 0.855 to 1.051 | rx |
| gmrs_untrimmed (code 8, stretch) | reported | 0.956 | 1.031 | 0.867 | 0.911 to 1.078, block | rx |
| power | at most 20 mW at tt | 12.55 | 9.89 | 16.12 | 12.39 at tt | rx |
| loop_gain (code 15, port open) | at most 0.8 | 0.47 | 0.44 | 0.59 | 0.50 | stability |
| startup (settle_us, code 0) | at most 5 us | 1.15 | 1.32 | 0.98 | 1.32 | startup |
| gate_grounded_port (own row) | 0.5 to 0.8 V | 0.605 | 0.655 | 0.552 | 0.552 to 0.655 | startup |
| trim_nearest (own row) | at least 0 | 0.0106 | 0.0108 | 0.0028 | -0.0140 | trim |
| trim_agreement (own row, %) | -0.7 to 0.7 | -0.06 | -0.08 | -0.06 | 5.1 | trim |
| lo_leakage (own row, f_LO) | at most -57 dBm | -67.4 | -65.9 | -67.2 | -68.2 | receive |
| lo8_leakage (own row, 8 f_LO) | at most -47 dBm | -31.6 | -32.8 | -30.3 | -30.3 | receive, open |
| lo_passive_gap (own row) | at least 3 ps | 10.00 | 7.51 | 9.59 | 6.91 | lo_timing |
| lo_active_overlap (own row) | at least 5 ps | 36.9 | 31.3 | 42.3 | 29.9 | lo_timing |
| noise_figure (model, estimate) | at most 6 dB | 7.32 | 6.57 | 7.98 | 7.93 | model, open |
| model_agreement | at most 1 dB | 0.60 | 0.89 | 0.53 | 0.86 | model |
| iip3_oob (model, stretch) | at least +10 dBm | 21.8 | 13.6 | 24.7 | 13.3 | model |

The trim chose codes 11, 12 and 10 at tt, ss_cold and ff_hot. Over five
mismatch seeds at tt, conversion gain lies between -2.05 and -2.04 dB, S11
between -17.31 and -17.11 dB and gm·Rs between 0.995 and 1.001; over ten seeds
the passive gap lies between 7.68 and 10.11 ps and the active overlap between
33.3 and 39.2 ps. The input impedance after trim is 49.1 - j13.8 ohm at tt,
75.3 - j22.7 ohm at ss_cold and 41.1 - j13.0 ohm at ff_hot. Power at ss_cold and
ff_hot is printed by rx; the specification bounds it at tt only.

Every row that was met is still met. Against the run at e6791de the trim now
centres the receiver's own gm·Rs (datasheet, section 5), so the LNA carries
1.27, 1.29 and 1.25 mA in place of 1.20, 1.22 and 1.18 mA, and the active LO
window lags the passive one by 17 to 29 ps more, which holds S11 at the ss_hot
crossing at the higher code (section 3.2). S11 improves at every corner and
conversion gain after trim by 0.03 dB. The trade is power at tt (12.55 mW
against 12.39, over the architecture's budget of 12.5 mW), the margin of
model_agreement at ss_cold (0.89 dB against 0.86), loop_gain at ff_hot (0.59
against 0.40), lo_leakage at ss_cold (-65.9 dBm against -73.0), lo8_leakage at
ss_cold (-32.8 dBm against -34.0, with its worst corner still -30.3 dBm), the
model's NF at ff_hot (7.98 dB against 7.93) and conversion gain at code 8
(-2.10 dB against -2.07 at tt). doc/failures.rst gives both changes with their
runs (sections 1 and 2).

The model reads the conversion gain at the LO as -1.44, -2.22 and -1.34 dB and
S11 as -14.71, -10.64 and -14.76 dB at tt, ss_cold and ff_hot. Its noise figure
at a 100 kHz IF is an estimate from .noise of the blocks (ngspice has no
periodic noise analysis). It misses the 6 dB limit at every corner; the
first-harmonic equations allow no better than 6.65 dB at ff_hot with S11 at its
limit (`make noise-budget`, extracted core and buffer), after four recorded
sizing attempts, and the locked row carries them as out of reach. Each attempt
has its record in doc/attempts (noise_figure_1.rst to noise_figure_4.rst: the
sizing, its figures with their runs, and why it was dropped), which the locked
row names; the row stays printed as unmet and in signoff/pending. When the
next stage senses the load current at a virtual ground, the model gives 4.78,
4.25 and 5.20 dB (nf_current_db, a figure of its own and not the row). The
model's out-of-band IIP3 counts the LNA's cubic term only; section 3.3 gives the
transistors' figure.

The drawn blocks have configurations of their own (signoff/rf_core.toml and
signoff/lo_buffer.toml), which the same run signed off (SIGNOFF PASS): DRC
(KLayout and Magic), LVS, extraction, the layout fault of rf_core and the rows
below, on the extractions.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| port_capacitance (rf_core) | at most 2.5 pF | 1.94 | 2.05 | 1.94 | rf_core_port |
| switch_resistance (rf_core, stretch, ohm) | reported | 6.18 | 12.11 | 5.06 | rf_core_rsw |
| overlap_active (lo_buffer) | at least 5 ps | 40.5 | 34.3 | 46.7 | lo_buffer |

The port capacitance limit follows from the specification's S11 of -9 dB at
ss_cold, first order, from the schematic core; signoff/rf_core.toml gives the
derivation. The switch resistance is one passive switch with its gate at vdd
and its channel at the level that the drawn LNA sets at 1.2 mA (0.62, 0.66 and
0.56 V). Over its real LO window, behind its LO line, the same switch acts as
8.20, 17.72 and 6.39 ohm at the trimmed code's level (the model bench's block
run), the figure the model takes. The buffer's row is the active overlap of two adjacent extracted buffers
through 100 um LO lines into their switches.

The crossings of the specification's ranges, the LO windows at every corner
and crossing, and the mismatch runs are recorded in doc/crossings.rst, and the
design failures, with the three power attempts, in doc/failures.rst.

Notes on the figures:

- gm·Rs is Re(I_lna / V_gate) at the LO times 50 ohm, with V_gate the LNA gate
  behind the series capacitor. gmrs_untrimmed is the block-run estimate (DAC and
  LNA through rf_core's ports) at code 8 at the corner, on the trim's scale
  (datasheet, section 5), the spread before trim.
- Each 300-cycle figure is half the difference of two runs with the tone at 0
  and 180 degrees, from an operating point with every clock phase held high, at
  trtol 14 (doc/failures.rst, section 2). A run fails itself unless the LNA
  current is within 1 % of the DAC current and cg_db moved less than 0.05 dB
  between the last two 50-cycle windows. S11 settles more slowly than the gain;
  its drift is printed by every run as s11_drift_db (at most 0.08 dB in this
  run, with S11 at least 2.4 dB inside its limit).
- The loop gain comes from one exponential fitted to the decay of the kicked
  pattern over the whole watch. That decay is not a single exponential, so the
  figure depends on the watch length (doc/failures.rst, section 2).
- lo_timing runs the whole receiver for eight LO cycles and measures every
  adjacent pair of phases at the switch gates, phase 7 to phase 0 included.

### 3.1 Power

Power counts vdd and vdd_lo, from the rx run at the trimmed code. The table
splits it by supply; the LO supply feeds only the eight buffers, and the core
supply the DAC (the LNA's current) and its reference.

| Part | tt | ss_cold | ff_hot | Before, tt |
|---|---|---|---|---|
| core supply: DAC and LNA (mW) | 2.32 | 2.12 | 2.51 | 2.19 |
| LO supply: eight buffers (mW) | 10.23 | 7.77 | 13.61 | 10.19 |
| whole IP (mW) | 12.55 | 9.89 | 16.12 | 12.39 |

One buffer takes 1.25 mW at tt on its extraction with its line and switches
(the buffer bench, `signoff sim signoff/anser.toml lo_buffer` at 7e29d00's
circuit), and 1.09 mW on its schematic, split as 0.13 mW for stages 1
and 2, 0.22 mW for stage 3P, 0.46 mW for stage 4P (about 0.27 mW of it the
passive switch's gate) and 0.28 mW for the active branch (bench/lo_buffer_power.sp).
The whole IP takes 12.55 mW at tt, 0.05 mW over the architecture's budget of
12.5 mW and 7.45 mW inside the specification's 20 mW: the trim now sets the LNA
at 1.27 mA to centre gm·Rs, 0.13 mW more on the core supply than the 1.20 mA
that centred the block figure. The 11 mW aim is not met either, since the
switch gates, the LO lines and the core's straps alone take about 4 mW and
every weaker passive driver that was tried lost S11 at ss_hot
(doc/failures.rst, section 1).

### 3.2 LO windows

The table gives the LO windows at the switch gates of the whole receiver
(lo_timing) at the sign-off corners, from the CI run, and at the crossings,
from `python3 sweeps/crossings.py CORNER` on the circuit of commit 7e29d00. Gap is the worst passive gap at 0.85 V, Overlap the worst active
overlap above 1.0 V, Float the longest time from one lo_p falling through 1.4 V
to the next rising through it, and Lag the range over the eight phases of the
active window's centre behind the passive one's.

| Corner | Gap (ps) | Overlap (ps) | Float (ps) | Lag (ps) |
|---|---|---|---|---|
| tt | 10.00 | 36.9 | 55.1 | 152 to 163 |
| ss_cold | 7.51 | 31.3 | 73.3 | 214 to 228 |
| ff_hot | 9.59 | 42.3 | 47.5 | 125 to 135 |
| ss_hot | 32.43 | 12.1 | 105.7 | 209 to 223 |
| ff_cold | 5.38 | 30.3 | 35.4 | 115 to 123 |
| ff_hot_low | 20.74 | 23.6 | 86.9 | 176 to 188 |
| ff_hot_rc_high | 9.42 | 42.3 | 48.1 | 125 to 134 |
| ss_cold_rc_low | 7.50 | 31.4 | 72.5 | 215 to 228 |

Over ten mismatch seeds at ff_cold, where the gap is smallest of the corners
run, it lay between 3.41 and 5.04 ps with the shorter delay stages (commit
c94619a), which leave the passive branch as it is. At ss, 1.98 V and -20 C (res and cap
high), a corner of the specification's ranges that the table leaves out, the
passive gap fails its 3 ps, and under mismatch adjacent passive windows overlap
at 0.85 V there; it stands in signoff/pending. At the ss_hot crossing the
trimmed receiver gives S11 -9.36 dB at code 12, the tightest case of the
specification's ranges (datasheet, section 7).

### 3.3 Out-of-band linearity on transistors

`make two-tone` runs the whole receiver on transistors (extracted core and
buffers, trimmed code) with two tones of equal available power at 20 and 39 MHz
above the LO and reads IM3 at the 1 MHz IF from the first harmonic of the eight
outputs, at reltol 1e-4 over about 1600 LO cycles; a pilot tone at the IM3
frequency gives the gain that refers the product to the input. It was run on
the design before the power sizing (commit b87aa4c) and on the present one
(94ae91c), outside CI. IIP3 is judged only from a pair of levels whose IM3
slope is within 0.3 of 3 dB/dB.

| Corner | Design | IIP3 per level, -16 / -10 / -4 dBm | Slope, -16 to -10 dBm | IIP3 judged |
|---|---|---|---|---|
| tt | before | 22.1 / 22.0 / 21.9 dBm | 3.04 | +21.9 dBm |
| tt | present | 12.1 / 12.8 / 14.8 dBm | 2.75 | +12.5 dBm |
| ss_cold | before | 9.0 / 9.7 / 12.3 dBm | 2.76 | +9.3 dBm |
| ss_cold | present | 4.3 / 5.9 / 10.2 dBm | 2.46 | +4.0 dBm, from -28 and -22 dBm (slope 3.06) |
| tt | present, split load | 12.1 / 12.9 / not run | 2.74 | +12.5 dBm |
| ss_cold | present, split load | -28 / -22 dBm: 3.81 / 3.80 | 3.00 | +3.8 dBm |
| tt | present, code 11 | 12.2 / 12.9 / not run | 2.74 | +12.5 dBm |
| ss_cold | present, code 12 | -28 / -22 dBm: 3.81 / 3.72 | 3.03 | +3.8 dBm |

The power sizing lowered the transistor IIP3 by about 9 dB at tt and, at
-16 dBm, by 4.6 dB at ss_cold, where no pair of levels now has a slope near 3.
The specification's stretch limit of +10 dBm is missed on transistors at
ss_cold by both designs, while the model's iip3_oob (13.6 dBm at ss_cold,
LNA's cubic term only) meets it; the model's figure is not the transistors'.
The cause is the LNA's current density: at 1.2 mA its gm3 / gm is three times
that of the 180/0.35 um LNA at 1.8 mA, and restoring it costs the power budget
(doc/failures.rst, section 1). The loss is an open item in signoff/pending.
Each run took 20 to 25 CPU minutes. At ss_cold the product compresses above
-16 dBm: the earlier design, run again at -28 and -22 dBm, gives +8.8 dBm with
slopes of 2.90 to 3.00. The present design, run at -28 and -22 dBm at ss_cold
(`make two-tone TWO_TONE_CORNERS=ss_cold TWO_TONE_LEVELS=-28,-22`, commit
8daedde, 53 CPU minutes for the pilot and both levels), gives 4.06 and 3.88 dBm
per level with a slope of 3.06 dB/dB, so its judged IIP3 at ss_cold is
+4.0 dBm, 4.8 dB under the earlier design's and 6 dB under the stretch limit.
`make two-tone` now runs all five levels at both corners. With the split
baseband capacitors (commit 5337ab2, before their bottom-plate loads) the present design was run again at
-16 and -10 dBm at tt and at -28 and -22 dBm at ss_cold (71 and 59 CPU
minutes with the pilots): +12.5 and +3.8 dBm, within 0.2 dB of the earlier
load, since the tones at 20 and 39 MHz drive the odd patterns, whose
capacitance is unchanged. The rows "code 11" and "code 12" are the present
receiver, with the trim centred on the receiver's own gm·Rs and the longer
delay stages (`make two-tone` on the circuit of commit 7e29d00, 74 CPU minutes
at tt and 60 at ss_cold with the pilots): +12.54 and +3.76 dBm. At ss_cold the
trimmed code alone gave +3.87 dBm and the longer delay stages took 0.11 dB of
it (doc/failures.rst, section 1).

A channel-referred drive of the passive gates (a coupling capacitor from the
buffer's last stage and a refresh device to bbcm, which raises the overdrive at
ss_cold by about 0.4 V) was built and drawn to win this back, but is not in the
receiver. Its first three sizings did not settle within the 300-cycle runs at
every corner, a slow mode that the split baseband capacitors now remove. The
fourth, with a NAND-started passive window, settled and on the buffer's
schematic gave S11 -11.04 dB at the ss_hot crossing, but once the buffer was
drawn it took 13.19 mW at tt and lost 0.4 to 0.5 dB of conversion gain at tt
and ff_hot. A sixth opened each passive window on the previous phase's end,
with the LNA kept at 1.2 mA and 128 um switches. Drawn (with its NAND at 14 or
16 um, as doc/failures.rst section 7 gives for each figure), it improved S11 at
every corner run (-12.80 dB at ss_cold, -9.57 dB at the ss_hot crossing) and
lowered R_sw over the window at ss_cold from 17.35 to 12.3 ohm, but its float
at ss_cold grew from 73 to 89 ps, model_agreement at ss_cold read 1.22 dB
against its 1 dB limit, the whole IP took 12.78 mW at tt, and the two-tone at
ss_cold gave +4.3 dBm, only 0.5 dB over the present design. A seventh spent
the drive on the LNA's current instead (180/0.35 um at 1.69 mA): the two-tone
at ss_cold judged +15.1 dBm from -22 and -16 dBm, at tt no pair of levels was
cubic (+19.3 and +17.6 dBm per level at -16 and -10 dBm), and S11 at the ss_hot
crossing read -10.72 dB. But the whole IP took 13.65 mW at tt, model_agreement
at ss_cold read 1.19 dB (0.74 and 0.57 dB at tt and ff_hot, where its floating
time is shorter), and the passive gap at ff_hot closed to 0.07 ps. An eighth,
trimmed to 12.17 mW with 96 um switches, lost the match at ss_cold, where S11
read -9.40 dB (doc/failures.rst, section 7). The drive stays in the repository's
history (commits 7b4a6ba, d3381be, 146c9bb, 697fc5f and 4b9aefc) and in
signoff/pending.

### Area

The table gives the area of each block. rf_core and lo_buffer are drawn; the
other blocks are schematic, so their area is that of their capacitor plates or
an estimate from their devices (twice the gate area for diffusion and contacts),
with no wiring.

| Block | Area (mm²) | Source |
|---|---|---|
| rf_core | 0.0076 | drawn, 158.1 x 48.05 um (signoff's rf_core.area_um2) |
| 8 lo_buffer | 0.0041 | drawn, 41.5 x 12.4 um each (signoff's lo_buffer.area_um2) |
| bb_load C_B and C_D | 0.980 | 8 plates of 264.6 x 264.6 um and 4 of 264.6 x 396.9 um of single MIM |
| bb_load bypass and R_L | 0.025 | one 158 x 158 um plate; R_L bodies 192 um² |
| dc_block | 0.025 | two stacked pairs of 111.6 x 111.6 um |
| bias_dac | about 0.006 | device estimate |
| total | about 1.05 | |

The baseband capacitors take 93 % of the area. Each path has 140 pF to vss and
shares 210 pF with its opposite path, which the signal's pattern drives in
antiphase, so a path presents 560 pF to the signal and 140 pF to the common
mode (doc/failures.rst, section 7). This took the area from 2.31 mm² with
560 pF to vss. Stacking a second MIM layer, as the input capacitor does, would
halve it again; the baseband capacitors stay schematic.

### CI time

The figures of this README come from a clean-clone run at 7e29d00 with an
empty HOME. It took 23 minutes 21 s and 165.7 CPU minutes (user and system of
every process it waited for) on this machine's 8 cores, with no other run
active, and ended with SIGNOFF OPEN on signoff/anser.toml (noise_figure and
lo8_leakage) and SIGNOFF PASS on signoff/lo_buffer.toml and
signoff/rf_core.toml. The spec check took 1063 s and the fault check 296 s.
A second clean-clone run at e414d77, after the documents and a shared helper
for timed runs, gave the same figures to the printed digit and the same
verdicts in 24 minutes 20 s and 174.1 CPU minutes.
The run at e6791de took 14 minutes 38 s and 82.5 CPU minutes. Most of the
difference is the trim: its check bench runs nine 300-cycle pairs (about 28 CPU
minutes for the three corners), and every trim now runs a 150-cycle pair, in
the ten rx runs, the three model runs and the faults' reruns. On a host two to
three times slower the whole run would take about 50 to 70 minutes on 8 cores
and 330 to 500 CPU minutes, over the aim of 30 minutes and the 200 CPU minutes
that a 2-core machine could give within CI's 120 minutes.

## 4. Use

The project needs `signoff`, the sign-off command installed on this machine
(`signoff help`), ngspice 45, OpenVAF, Magic, netgen and KLayout, the sky130A PDK under
`$PDK_ROOT` (default /opt/pdk), Python 3 with its venv module, make and patch.
The Makefile makes its own Python environment with NumPy and pytest under
build/venv, because a system Python may refuse pip. `signoff run` judges every
row of the specification at the corners tt, ss_cold and ff_hot and with five
mismatch seeds, and the drawn blocks' DRC, LVS and extraction. Only a run whose
last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed is on the list of open items in `signoff/pending`.

On a fresh machine, this draws the core and the buffer and runs the whole receiver at the
typical corner, printing its figures:

    make typical

The target ends in make's `Error 1` while a row is missed at tt, because
`signoff sim` then exits 1 (noise_figure and lo8_leakage miss now). Its last
lines name the rows that were not met and print the open items of
`signoff/pending`, so a missed row found there is a known open item and not a
fault of the installation. `TYPICAL_JOBS` limits the cores it uses.

This passes the tests (pytest, then `signoff run` on every configuration in
`signoff/`, then the open items), as CI does:

    make test

`.ci/run` installs what the tests use and then runs `make test`. The targets
below are run by hand and their results are recorded in doc/.

| Target | What it does | Record |
|---|---|---|
| layout | draws rf_core and lo_buffer (build/layout/*.gds) and folds their extractions | |
| model | compiles the baseband model (build/model/anser_bb.osdi) with OpenVAF | |
| plots | the datasheet's plots from a sign-off run's records (PLOTS_RUN, default build/signoff/anser) | doc/*.png |
| plot | the pictures of the layouts | doc/rf_core_layout.png, doc/lo_buffer_layout.png |
| noise-budget | NF estimate from .noise at the three corners, extracted core and buffer | doc/noise_budget.rst |
| crossings | block benches, the LO buffer and LO windows on their extractions, and rx at the five crossing corners | doc/crossings.rst |
| mismatch | rx at tt over 30 mismatch seeds | doc/crossings.rst |
| two-tone | the whole receiver on transistors with two tones at 20 and 39 MHz above the LO, five levels, at tt and ss_cold | doc/datasheet.rst |

The block testbenches (bench/lo_buffer.sp, bench/bias_dac_codes.sp and
bench/bb_load_rc.sp) run at tt by hand from the project's root, for example
`ngspice -b bench/lo_buffer.sp`. Their .lib line names the kit as
`$PDK_ROOT/sky130A`, which ngspice 45 expands from the environment, so
`PDK_ROOT` must be set; without it ngspice stops with "Cannot read
environmental variable PDK_ROOT".

## 5. Files

| Folder | Contents |
|---|---|
| ip/ | the blocks |
| model/ | the baseband model in Verilog-A |
| layout/ | the Magic scripts that draw rf_core and lo_buffer, the finger folding of their extractions, the layout pictures' generator |
| bench/ | testbenches (ngspice decks) and their post scripts; bench/rx.py is the trim and in-circuit bench, bench/model.py the model against the transistors, bench/noise_budget.py the noise estimate, bench/lo_timing.sp the LO windows of the whole receiver, bench/two_tone.py the transistor two-tone |
| anser/ | measurement code: first harmonics, S11, gm·Rs, LO leakage, the decay fit, the trim search and its block runs, the model's parameters and figures, the noise equations |
| sweeps/ | the crossings, mismatch and two-tone runs outside CI |
| signoff/ | the sign-off configurations (receiver, drawn core and drawn buffer), the locked limits and the open items |
| tests/ | pytest tests, test inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | the datasheet and its plots (doc/plots.py), the design review, the failures met on the way, the noise budget, the crossings and mismatch, the layout pictures |

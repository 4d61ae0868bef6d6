=====================================================
Anser receiver front-end: crossings and mismatch
=====================================================

1. Corners
==========

The sign-off corners move process, supply, temperature and the passives together:
tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, res and cap high) and ff_hot (ff,
1.98 V, 85 C, res and cap low). The ranges of the specification also allow the
crossings below, each of which is an extreme corner with one setting moved. They
are run once, outside CI. The block testbenches simulate the schematic blocks;
the receiver runs simulate rf_core from its extraction (folded fingers) and the
other blocks from their schematics. The LO is at 403.5 MHz.

The crossing corners are listed below.

==============  =======  =======  ========  ============  ============================
Corner          Process  vdd (V)  Temp (C)  Res and cap   Moved from
==============  =======  =======  ========  ============  ============================
ss_hot          ss       1.62     85        high          ss_cold, temperature
ff_cold         ff       1.98     -20       low           ff_hot, temperature
ff_hot_low      ff       1.62     85        low           ff_hot, supply
ff_hot_rc_high  ff       1.98     85        high          ff_hot, res and cap reversed
ss_cold_rc_low  ss       1.62     -20       low           ss_cold, res and cap reversed
==============  =======  =======  ========  ============  ============================

The corners are defined in sweeps/crossings.toml, which includes the sign-off
configuration and adds them, and ``make crossings`` runs them (sweeps/crossings.py).
At each corner it runs the block testbenches bench/lo_buffer_power.sp,
bench/bias_dac_codes.sp and bench/bb_load_rc.sp on the schematics, from copies in
which the corner's model sections, supply and temperature replace the deck's
own. It then runs, through signoff on the extractions, the LO buffer bench, the
LO windows of the whole receiver and the trimmed receiver, for example
``signoff sim sweeps/crossings.toml rx --corner CORNER --samples 0 --at flo_mhz=403.5``.
Each table also holds the three sign-off corners, from the same script
(``python3 sweeps/crossings.py tt ss_cold ff_hot``) or from the CI run, for
comparison. The LO buffer and the DAC contain no kit resistor or capacitor, so
the two crossings of the passives repeat ff_hot and ss_cold for them; the LO
lines do contain the kit's metal resistance.

2. LO buffer
============

The LO buffer is drawn, and its figures below come from its extraction. The
buffer bench (bench/lo_buffer.sp) drives two adjacent phases through 100 um LO
lines into a passive switch of 208/0.15 um, an active switch of 64/0.15 um and
the largest gate straps of rf_core's extraction. It was run through signoff on
sweeps/crossings.toml, by ``python3 sweeps/crossings.py CORNER`` at the
crossings and ``signoff sim signoff/anser.toml lo_buffer`` at the sign-off
corners, on the circuit of commit 7e29d00. The table gives the passive gap at 0.85 V, the floating
time at 1.4 V (from the fall of one lo_p to the rise of the next), the passive
width at vdd/2 and its flat top above 0.96 vdd, the active width at vdd/2, the
lag of the active window's centre behind the passive one's, the overlap of
adjacent active windows above 1.0 V, the rise of lo_p from 20 to 80 %, and the
power of one phase with its loads.

==============  ====  =====  =======  ====  ======  ===  =======  ====  ==========
Corner          Gap   Float  Passive  Flat  Active  Lag  Overlap  Rise  Power (mW)
==============  ====  =====  =======  ====  ======  ===  =======  ====  ==========
tt              10.8  51.7   296      197   363     161  40.5     45.7  1.25
ss_cold         8.5   69.6   305      193   377     227  34.3     53.2  0.95
ff_hot          10.0  44.2   292      196   358     133  46.7     44.9  1.65
ss_hot          33.6  101.5  280      157   360     221  16.7     57.6  0.99
ff_cold         5.9   32.7   298      219   344     122  33.1     36.3  1.55
ff_hot_low      21.6  82.4   291      184   367     186  26.8     52.1  1.03
ff_hot_rc_high  9.8   44.6   292      193   358     132  46.8     45.9  1.65
ss_cold_rc_low  8.4   68.8   305      195   377     228  34.4     52.8  0.95
==============  ====  =====  =======  ====  ======  ===  =======  ====  ==========

Times are in ps. The power of one phase is split by stage below on the buffer's
schematic (bench/lo_buffer_power.sp, by ``make crossings`` on the circuit of
commit 7e29d00, and at the sign-off corners at commit c94619a, with tt repeated
on 7e29d00's circuit to the printed digit), because the extraction renumbers the devices whose
currents the split reads. Each stage's share is its PMOS channel charge, scaled
to the measured supply.

==============  =========  =============  ========  ========  =============
Corner          Total      Stages 1 and 2  Stage 3P  Stage 4P  Active branch
==============  =========  =============  ========  ========  =============
tt              1.09       0.13           0.22      0.46      0.28
ss_cold         0.83       0.10           0.17      0.34      0.21
ff_hot          1.44       0.17           0.29      0.63      0.36
ss_hot          0.87       0.11           0.18      0.36      0.22
ff_cold         1.35       0.16           0.27      0.57      0.34
ff_hot_low      0.91       0.11           0.19      0.38      0.23
ff_hot_rc_high  1.45       0.17           0.29      0.63      0.36
ss_cold_rc_low  0.83       0.10           0.17      0.34      0.22
==============  =========  =============  ========  ========  =============

The figures are in mW. The extraction adds 0.16 mW a phase at tt, mostly the
wiring of lo_p and of stage 4P's gate.

2.1 LO windows at the switch gates
----------------------------------

The margins that matter are those between the eight phases of the whole
receiver, at the gates of rf_core's switches, with the LO lines in place. The
lo_timing bench (bench/lo_timing.sp) runs the whole receiver, extracted core and
extracted buffers, for eight LO cycles and measures every adjacent pair,
phase 7 to phase 0 included. The table gives the worst pair's passive gap at
0.85 V, the worst active overlap above 1.0 V, the longest floating time at
1.4 V and the range of the lag over the eight phases. The crossings come from
``python3 sweeps/crossings.py CORNER`` on the circuit of commit 7e29d00 and the
sign-off corners from the clean-clone CI run at 7e29d00, which also runs ten
mismatch seeds at tt.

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

At the corners of the table the passive windows never overlap, the smallest gap
is 5.38 ps at ff_cold, and the active windows overlap by at least 12.1 ps
(ss_hot). With one buffer's mismatch against its neighbours, over ten fixed
seeds at ff_cold (``signoff sim sweeps/crossings.toml lo_timing --corner ff_cold
--samples 10``, commit c94619a, with delay stages of 0.25 um and the passive
branch of today), the gap lay between 3.41 and 5.04 ps (sigma 0.52 ps) and the
overlap between 24.5 and 31.4 ps. The mean gap under mismatch sits about 1 ps below the nominal
figure. The ten seeds at tt are in CI's report (rows lo_passive_gap_mismatch and
lo_active_overlap_mismatch). The lag stays within 115 to 228 ps, against 110 to
182 ps at the sign-off corners before the LO lines and the power sizing.

3. Bias DAC
===========

The table gives the DAC current into 0.6 V at codes 0, 8 and 15, the smallest
and largest step, and the output resistance at code 8 between 0.4 and 0.8 V. The
figures come from bench/bias_dac_codes.sp in ``make crossings`` at commit
c94619a, with the DAC's range moved to 1.0 to 1.4 mA for the 1.2 mA LNA.

==============  ===========  ===========  ============  ==============  =========  ============
Corner          Code 0 (mA)  Code 8 (mA)  Code 15 (mA)  Step (uA)       Monotonic  R_out (kohm)
==============  ===========  ===========  ============  ==============  =========  ============
tt              1.008        1.199        1.366         23.87 to 23.87  yes        96
ss_cold         1.006        1.196        1.362         23.72 to 23.76  yes        80
ff_hot          1.010        1.202        1.369         23.91 to 23.94  yes        101
ss_hot          1.007        1.198        1.365         23.83 to 23.86  yes        79
ff_cold         1.008        1.199        1.367         23.88 to 23.92  yes        109
ff_hot_low      1.006        1.197        1.364         23.83 to 23.86  yes        74
ff_hot_rc_high  1.010        1.202        1.369         23.91 to 23.94  yes        101
ss_cold_rc_low  1.006        1.196        1.362         23.72 to 23.76  yes        80
==============  ===========  ===========  ============  ==============  =========  ============

The range stays within 1.006 to 1.369 mA and every code is monotonic.

4. Baseband load
================

The table gives R_L of one path, the capacitance it presents to the signal's
pattern (opposite paths in antiphase) and to the common mode, the product of
R_L and the signal's capacitance, and the pole. The figures come from
bench/bb_load_rc.sp through sweeps/crossings.py's block runs, on the split
baseband capacitors at commit e6791de.

==============  =========  ===========  ===========  ============  ==========
Corner          R_L (ohm)  Signal (pF)  Common (pF)  R_L·C (ns)    Pole (MHz)
==============  =========  ===========  ===========  ============  ==========
tt              179.2      562          141          100.6         1.58
ss_cold         182.2      627          157          114.2         1.39
ff_hot          177.0      499          125          88.4          1.80
ss_hot          211.5      627          157          132.5         1.20
ff_cold         152.5      499          125          76.1          2.09
ff_hot_low      177.0      499          125          88.4          1.80
ff_hot_rc_high  216.3      626          157          135.5         1.17
ss_cold_rc_low  149.1      499          125          74.5          2.14
==============  =========  ===========  ===========  ============  ==========

R_L is n-diffusion with a positive temperature coefficient, so it spans 149 ohm
(res low, -20 C) to 216 ohm (res high, 85 C) at the crossings, against 177 to
182 ohm at the sign-off corners. The pole stays between 1.17 and 2.14 MHz.

5. Receiver
===========

The table gives the trimmed receiver as rx reports it: the code chosen at the
corner's process, 1.8 V and 27 C, conversion gain, S11 and Z_in at the pin, gm·Rs
after trim and at code 8, power, and the S11 drift between the last two 50-cycle
windows. The crossing rows come from rx through ``python3 sweeps/crossings.py
CORNER`` on the circuit of commit 7e29d00, and the sign-off rows from the
clean-clone CI run at 7e29d00, all on the extracted core and buffers.

==============  ====  =====  ======  ============  =====  ==============  ========  ==============
Corner          Code  cg_db  s11_db  Z_in (ohm)    gmrs   gmrs_untrimmed  power_mw  S11 drift (dB)
==============  ====  =====  ======  ============  =====  ==============  ========  ==============
tt              11    -2.04  -17.21  49.1 - j13.8  0.998  0.956           12.5      0.02
ss_cold         12    -3.12  -11.48  75.3 - j22.7  1.095  1.031           9.9       0.08
ff_hot          10    -1.87  -15.32  41.1 - j13.0  0.894  0.867           16.1      0.00
ss_hot          12    -3.36  -9.36   81.0 - j34.1  0.891  0.841           10.2      0.09
ff_cold         10    -1.55  -13.74  35.7 - j10.5  1.095  1.064           15.3      0.01
ff_hot_low      10    -2.89  -16.45  51.7 - j15.4  0.889  0.861           10.6      0.01
ff_hot_rc_high  10    -1.35  -15.77  51.5 - j16.7  0.894  0.867           16.1      0.14
ss_cold_rc_low  12    -4.08  -14.31  61.5 - j18.5  1.096  1.031           9.9       0.01
==============  ====  =====  ======  ============  =====  ==============  ========  ==============

Conversion gain stays at -4.08 dB or better, S11 at -9.36 dB or better and
gm·Rs within 0.889 to 1.096, so those rows hold at every crossing. Power is
highest at 1.98 V (15.3 mW at ff_cold, 16.1 mW at 85 C); the specification
bounds it at tt only.

6. Findings
===========

The first circuit, on the schematic and with the active and passive LO windows
centred on each other, missed S11 at ss_hot with -8.98 dB (Z_in = 52.5 -
j38.9 ohm). The LO buffer has since held every active window back against its
passive window, which turns the loop gain forward against the lag of the port
capacitance; before the power sizing the same crossing gave -10.87 dB on the
extracted core.

At ss_hot the trim takes code 12, and the trimmed receiver gives -9.36 dB,
0.36 dB inside the limit, with the slowest passive LO edges of every corner
(flat top 157 ps, floating time 106 ps) and the highest R_L at ss (211 ohm).
Of the three power sizing attempts (failures, section 1), two missed here, at
-8.21 and -8.69 dB. The conversion gain's self-check at ss_hot moved 0.037 dB
between the last two windows against its 0.05 dB gate, the closest of any corner.

The active overlap at ss_hot, 0.4 ps before, is now 12.1 ps at the switch gates
with the LO lines in place, and the smallest passive gap of the table, 5.38 ps
at ff_cold, stayed above 3 ps over ten mismatch seeds (commit c94619a). At ss,
1.98 V and -20 C, which the table leaves out, the passive gap fails its 3 ps
(datasheet, section 12).

The stability and start-up testbenches were not run at the crossings.

7. Mismatch at tt
=================

This section describes the design before the power sizing; the run was not
repeated afterwards. CI's five seeds of the present design are in the datasheet,
section 6. The trimmed receiver was run at tt over 30 fixed mismatch seeds,
outside CI, with
``make mismatch MISMATCH_JOBS=6`` (``signoff sim signoff/anser.toml rx --corner tt --samples 30``,
then ``sweeps/mismatch.py build/mismatch``) at commit ad8237d, on the extracted
core. CI runs the first five of the same seeds. Each sample runs its own trim
search, which chose codes 4 to 6 (mean 4.67). The spread over the 30 samples is
given below.

==============  ========  ========  ========  ==================
Figure          Min       Max       Mean      Standard deviation
==============  ========  ========  ========  ==================
cg_db           -1.671    -1.622    -1.649    0.014
s11_db          -16.51    -16.24    -16.40    0.076
gmrs            0.946     0.973     0.959     0.0072
power_mw        15.71     15.85     15.78     0.037
==============  ========  ========  ========  ==================

Every sample meets the rows conversion_gain, s11 and gmrs with wide margin. The
largest change of cg_db between the last two 50-cycle windows among the samples
was 0.010 dB, against the 0.05 dB at which a run fails itself as not settled
(0.047 dB with the pair's earlier default step control). The same run gave S11
of -16.46 and -16.40 dB with the LO at 402 and at 405 MHz, without mismatch.

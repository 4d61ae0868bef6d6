=====================================================
Anser receiver front-end: crossings and mismatch
=====================================================

1. Corners
==========

The sign-off corners move process, supply, temperature and the passives together:
tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, res and cap high) and ff_hot (ff,
1.98 V, 85 C, res and cap low). The ranges of the specification also allow the
crossings below, each of which is an extreme corner with one setting moved. They
are run once, outside CI. Every figure in this document comes from the schematic
(no block is drawn yet), with the LO at 403.5 MHz.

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
At each corner it runs the three block testbenches bench/lo_buffer.sp,
bench/bias_dac_codes.sp and bench/bb_load_rc.sp from copies in which the
corner's model sections, supply and temperature replace the deck's own, and then
the trimmed receiver with
``signoff sim sweeps/crossings.toml rx --corner CORNER --samples 0 --at flo_mhz=403.5``.
Each table also holds the three sign-off corners, from the same script
(``python3 sweeps/crossings.py tt ss_cold ff_hot``), for comparison. The LO buffer
and the DAC contain no kit resistor or capacitor, so the two crossings of the
passives repeat ff_hot and ss_cold for them.

2. LO buffer
============

The table gives the passive pulses of two adjacent phases (gap at 0.85 V, width
at vdd/2, flat top above 0.96 vdd), the active pulse width at vdd/2, the overlap
of adjacent active pulses above 1.0 V, the rise from 20 to 80 %, and the power of
one phase with its switch loads. The figures come from bench/lo_buffer.sp in
``make crossings``.

==============  ========  ============  =============  ===========  ============  =========  ==========
Corner          Gap (ps)  Passive (ps)  Flat top (ps)  Active (ps)  Overlap (ps)  Rise (ps)  Power (mW)
==============  ========  ============  =============  ===========  ============  =========  ==========
tt              7.6       300           237            331          14.7          30         1.41
ss_cold         7.1       305           235            338          12.7          34         1.07
ff_hot          6.5       298           235            326          15.8          29         1.93
ss_hot          22.5      290           211            329          2.1           37         1.12
ff_cold         5.1       301           250            322          12.0          24         1.75
ff_hot_low      14.6      297           226            328          4.1           35         1.18
ff_hot_rc_high  6.5       298           235            326          15.8          29         1.93
ss_cold_rc_low  7.1       305           235            338          12.7          34         1.07
==============  ========  ============  =============  ===========  ============  =========  ==========

The passive pulses never overlap; the smallest gap is 5.1 ps at ff_cold. The
active overlap, which keeps the LNA drain from floating between windows, falls to
2.1 ps at ss_hot and 4.1 ps at ff_hot_low, against 12.7 to 15.8 ps at the
sign-off corners. It stays positive, so the active mixer still makes before it
breaks, but with little margin at 1.62 V and 85 C.

3. Bias DAC
===========

The table gives the DAC current into 0.6 V at codes 0, 8 and 15, the smallest
and largest step, and the output resistance at code 8 between 0.4 and 0.8 V. The
figures come from bench/bias_dac_codes.sp in ``make crossings``.

==============  ===========  ===========  ============  ==============  =========  ============
Corner          Code 0 (mA)  Code 8 (mA)  Code 15 (mA)  Step (uA)       Monotonic  R_out (kohm)
==============  ===========  ===========  ============  ==============  =========  ============
tt              1.530        1.800        2.037         33.81 to 33.81  yes        63
ss_cold         1.527        1.796        2.031         33.57 to 33.62  yes        53
ff_hot          1.533        1.804        2.042         33.89 to 33.92  yes        68
ss_hot          1.529        1.799        2.035         33.74 to 33.77  yes        52
ff_cold         1.530        1.801        2.038         33.82 to 33.86  yes        72
ff_hot_low      1.527        1.797        2.034         33.75 to 33.79  yes        49
ff_hot_rc_high  1.533        1.804        2.042         33.89 to 33.92  yes        68
ss_cold_rc_low  1.527        1.796        2.031         33.57 to 33.62  yes        53
==============  ===========  ===========  ============  ==============  =========  ============

The range stays within 1.527 to 2.042 mA and every code is monotonic.

4. Baseband load
================

The table gives R_L and C_B of one path, their product and the pole. The figures
come from bench/bb_load_rc.sp in ``make crossings``.

==============  =========  ========  ============  ==========
Corner          R_L (ohm)  C_B (pF)  R_L·C_B (ns)  Pole (MHz)
==============  =========  ========  ============  ==========
tt              179.2      561       100.5         1.58
ss_cold         182.2      626       114.0         1.40
ff_hot          177.0      499       88.3          1.80
ss_hot          211.5      626       132.3         1.20
ff_cold         152.5      499       76.0          2.09
ff_hot_low      177.0      499       88.3          1.80
ff_hot_rc_high  216.3      626       135.3         1.18
ss_cold_rc_low  149.1      499       74.4          2.14
==============  =========  ========  ============  ==========

R_L is n-diffusion with a positive temperature coefficient, so it spans 149 ohm
(res low, -20 C) to 216 ohm (res high, 85 C) at the crossings, against 177 to
182 ohm at the sign-off corners. The pole stays between 1.18 and 2.14 MHz.

5. Receiver
===========

The table gives the trimmed receiver as rx reports it: the code chosen at the
corner's process, 1.8 V and 27 C, conversion gain, S11 and Z_in at the pin, gm·Rs
after trim and at code 8, power, and the S11 drift between the last two 50-cycle
windows. The figures come from the rx runs in ``make crossings``, whose command is
given in section 1.

==============  ====  =====  ======  ============  =====  ==============  ========  ==============
Corner          Code  cg_db  s11_db  Z_in (ohm)    gmrs   gmrs_untrimmed  power_mw  S11 drift (dB)
==============  ====  =====  ======  ============  =====  ==============  ========  ==============
tt              6     -1.65  -11.87  38.9 - j20.5  0.965  1.025           13.9      0.03
ss_cold         7     -2.61  -9.68   50.3 - j34.9  1.065  1.119           11.0      0.04
ff_hot          5     -1.50  -11.58  34.9 - j17.1  0.871  0.938           18.5      0.01
ss_hot          7     -2.80  -8.98   52.5 - j38.9  0.856  0.907           11.4      0.11
ff_cold         5     -1.08  -10.84  30.7 - j13.4  1.078  1.154           16.9      0.00
ff_hot_low      5     -2.39  -11.68  40.1 - j22.0  0.866  0.936           11.9      0.02
ff_hot_rc_high  5     -1.06  -11.89  42.6 - j23.1  0.870  0.938           18.5      0.13
ss_cold_rc_low  7     -3.53  -11.19  44.5 - j26.5  1.066  1.119           11.0      0.05
==============  ====  =====  ======  ============  =====  ==============  ========  ==============

Conversion gain stays at -3.53 dB or better and gm·Rs within 0.856 to 1.078, so
those rows hold at every crossing. Power is highest at 1.98 V (16.9 mW at ff_cold,
18.5 mW at 85 C); the specification bounds it at tt only.

6. Findings
===========

S11 misses its -9 dB limit at ss_hot, ss devices at 85 C and 1.62 V with res and
cap high, with -8.98 dB (Z_in = 52.5 - j38.9 ohm). bench/rf_core_rsw.sp and
bench/rf_core_port.sp at that corner give the same switch resistance and port capacitance as at ss_cold
(13.2 ohm with the gate at 1.62 V, 2.07 pF). The corner combines the slowest LO
buffer (flat top 211 ps, passive pulse 290 ps) with the highest R_L at ss
(211 ohm), and gm·Rs is 0.856 after the trim at 27 C.

S11 also moved 0.11 dB between the last two windows, so the tone pair was run
again for 700 cycles at the trimmed code
(``signoff sim sweeps/crossings.toml receive --corner ss_hot --samples 0 --at code=7 --at cycles=700``),
and the figures of anser/receiver.py were taken over later 50-cycle windows of
its records. S11 settles at -8.90 dB, further past the limit, so the miss is not
an artefact of the 300-cycle window.

=====================  =======  =======  ===============
Window ends at cycle   cg_db    s11_db   Z_in (ohm)
=====================  =======  =======  ===============
300                    -2.80    -8.98    52.5 - j38.9
400                    -2.78    -8.91    52.5 - j39.3
500                    -2.78    -8.90    52.5 - j39.3
700                    -2.78    -8.90    52.5 - j39.3
=====================  =======  =======  ===============

The circuits were not changed for these runs, so the case is open. The miss is
kept in the failures document.

Every other row that rx reports holds at every crossing. The stability and
start-up testbenches were not run at the crossings, and receive only at ss_hot as
above.

7. Mismatch at tt
=================

The trimmed receiver was run at tt over 30 fixed mismatch seeds, outside CI, with
``make mismatch`` (``signoff sim signoff/anser.toml rx --corner tt --samples 30``,
one run at a time, then ``sweeps/mismatch.py build/mismatch``). CI runs the first
five of the same seeds. Each sample runs its own trim search, which chose code 5
in 12 samples, code 6 in 17 and code 7 in one. The spread over the 30 samples is
given below, from the schematic.

==============  ========  ========  ========  ==================
Figure          Min       Max       Mean      Standard deviation
==============  ========  ========  ========  ==================
cg_db           -1.706    -1.633    -1.654    0.016
s11_db          -11.92    -11.64    -11.85    0.059
gmrs            0.945     0.976     0.961     0.0078
power_mw        13.84     14.00     13.92     0.041
==============  ========  ========  ========  ==================

Every sample meets the rows conversion_gain, s11 and gmrs with wide margin. The
same run gave S11 of -11.88 and -11.85 dB with the LO at 402 and 405 MHz, without
mismatch.

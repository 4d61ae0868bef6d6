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
tt              8.3       299           236            333          16.9          30         1.49
ss_cold         8.3       304           233            338          12.8          34         1.13
ff_hot          7.3       297           234            329          18.8          29         2.03
ss_hot          23.4      289           210            327          0.4           37         1.18
ff_cold         5.9       300           249            323          13.2          24         1.85
ff_hot_low      15.5      296           225            332          7.6           35         1.25
ff_hot_rc_high  7.3       297           234            329          18.8          29         2.03
ss_cold_rc_low  8.3       304           233            338          12.8          34         1.13
==============  ========  ============  =============  ===========  ============  =========  ==========

The passive pulses never overlap; the smallest gap is 5.9 ps at ff_cold. The
active overlap, which keeps the LNA drain from floating between windows, falls to
0.4 ps at ss_hot and 7.6 ps at ff_hot_low, against 12.8 to 18.8 ps at the
sign-off corners. It stays positive, so the active mixer still makes before it
breaks, but with almost no margin at ss devices, 1.62 V and 85 C.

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
windows. The crossing rows come from the rx runs in ``make crossings`` at commit
ad8237d (the pair at trtol 14), whose command is given in section 1, on the
extracted core; the sign-off rows are the clean-clone CI run at the same commit.

==============  ====  =====  ======  ============  =====  ==============  ========  ==============
Corner          Code  cg_db  s11_db  Z_in (ohm)    gmrs   gmrs_untrimmed  power_mw  S11 drift (dB)
==============  ====  =====  ======  ============  =====  ==============  ========  ==============
tt              5     -1.64  -16.43  43.8 - j12.9  0.963  1.036           15.8      0.02
ss_cold         7     -2.91  -12.16  69.0 - j23.0  1.064  1.111           12.5      0.11
ff_hot          3     -1.44  -14.26  37.6 - j11.8  0.863  0.956           20.6      0.03
ss_hot          7     -2.97  -10.87  71.2 - j28.7  0.862  0.908           13.0      0.14
ff_cold         3     -1.07  -12.60  32.6 - j8.7   1.057  1.167           19.2      0.02
ff_hot_low      3     -2.41  -16.41  45.6 - j13.9  0.858  0.948           13.4      0.01
ff_hot_rc_high  3     -1.00  -16.46  47.7 - j14.7  0.862  0.956           20.6      0.07
ss_cold_rc_low  7     -3.84  -14.83  56.8 - j18.4  1.066  1.111           12.5      0.02
==============  ====  =====  ======  ============  =====  ==============  ========  ==============

Conversion gain stays at -3.84 dB or better, S11 at -10.87 dB or better and
gm·Rs within 0.858 to 1.066, so those rows hold at every crossing. Power is
highest at 1.98 V (19.2 mW at ff_cold, 20.6 mW at 85 C); the specification bounds
it at tt only.

6. Findings
===========

The first circuit, on the schematic and with the active and passive LO windows
centred on each other, missed S11 at ss_hot with -8.98 dB (Z_in = 52.5 -
j38.9 ohm), and a 700-cycle tone pair
(``signoff sim sweeps/crossings.toml receive --corner ss_hot --samples 0 --at code=7 --at cycles=700``)
settled at -8.90 dB, so the miss was real. The corner combines the slowest LO
buffer (flat top 210 ps, passive pulse 289 ps) with the highest R_L at ss
(211 ohm). The LO buffer now holds every active window back against its passive
window, which turns the loop gain forward against the lag of the port
capacitance, and the same crossing gives S11 -10.87 dB on the extracted core.

The active overlap at ss_hot is 0.4 ps. The receiver works there (gm·Rs 0.862,
the LNA current within 0.72 % of the DAC's), but a slower LO buffer would open a
gap between the active windows at that crossing.

The stability and start-up testbenches were not run at the crossings.

7. Mismatch at tt
=================

The trimmed receiver was run at tt over 30 fixed mismatch seeds, outside CI, with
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

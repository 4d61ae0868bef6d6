=====================================
Anser receiver front-end: failures
=====================================

Each design failure met on the way is kept here with its cause and its fix. A
failure that is not fixed yet says so and stands in the open items
(signoff/pending) as well.

1. Circuit
==========

Port capacitance held S11 near -10.7 dB at tt
  Cause  passive switches of 320 um and a 100 pF single-layer MIM whose metal3
         plates (0.62 pF) sat on the pin gave an effective 4.6 pF at the port,
         Z_in = 38.9 - j24.9 ohm
  Fix    passive switches cut to 256 um, the series capacitor stacked on two MIM
         layers with the middle plate on the gate side (0.31 pF on the pin);
         S11 -12.0 dB with the first-cut LO buffer, -10.2 dB with the final one
  Run    receive at tt, 250 cycles, before and after

Input match lost at ss_cold
  Cause  the passive switch channel sits at 0.70 V at ss_cold and 1.62 V, so the
         switch conducts well only while lo_p is above about 1.55 V, which the
         first LO buffer held for about 145 ps of the 310 ps window; gm·Rs is
         also 1.065 at -20 C after a trim at 27 C, and the loop magnifies the
         input impedance by 1/(1 - G); Z_in = 55 - j54 ohm, S11 -6.8 dB
  Fix    LO buffer redrawn at a fan-out of four per stage (flat top above 0.96 vdd
         191 to 235 ps, rise 51 to 34 ps at ss_cold), and R_L cut from 209 to
         179 ohm with C_B raised from 500 to 560 pF to keep the pole near
         1.6 MHz; S11 -9.7 dB at ss_cold, -11.9 dB at tt. The load noise term of
         the NF estimate grows by 17 % (about 0.35 dB)
  Tried  LNA of 400 um (-5.6 dB), passive switches of 320 um (-6.7 dB), the old
         buffer with a doubled driver (-6.1 dB, it lost its gap), switch bodies
         tied to the input (-6.6 dB), the bench clock copied straight onto the
         switch gates (-8.6 dB): neither the buffer nor R_L alone was enough
  Run    receive at ss_cold, 250 cycles, one run per variant; rx at ss_cold

LO buffers over their power budget
  Cause  the fuller passive pulses need a 170 um pull-up in the last stage
  Fix    none at first; eight buffers took 11.3 mW at tt against 7 to 9 mW
         planned, and the whole IP stayed inside the 20 mW limit. The power
         sizing below later took the whole IP to 12.4 mW at tt
  Run    bench/lo_buffer.sp at tt; rx at tt

Whole IP over 12.5 mW at tt
  Cause  15.8 mW at tt, 11.9 mW of it in the eight LO buffers, whose passive
         driver was sized for full pulses when S11 at ss_cold had no margin.
         With the LO lines in place (150 um of metal 2 at first, section 5) one
         phase takes 1.59 mW on the buffer bench at tt (input stages 0.18,
         stage 3P 0.43, stage 4P 0.65, active branch 0.33 mW) and rx gives S11
         -11.22 dB and 12.69 mW at ss_cold. Each attempt below was judged by rx
         at ss_cold and at the ss_hot crossing, extracted core, 403.5 MHz. The
         power split is bench/lo_buffer_power.sp at tt, schematic buffer with
         150 um lines
  Tried  attempt 1, the buffer alone: stages 3P and 4P at half width (4P 85/35
         um, 3P 22.5/6.25 um), XMP3A 7.5 um for the active overlap. 1.27 mW a
         phase (0.14, 0.24, 0.55, 0.34 mW). S11 -8.93 dB at ss_cold (Z_in =
         80.8 - j37.8 ohm) and -8.21 dB at ss_hot: the slower passive edges and
         the shorter flat top lift the real part of Z_in. Dropped.
         Attempt 2, the overdrive first: LNA 300/0.3 um at 1.2 mA (V_GS 60 mV
         lower than 180/0.35 um at the same gm), the DAC's range moved to 1.01
         to 1.37 mA, passive switches 208 um (static R_sw at ss_cold 12.1 ohm
         against 14.8, port capacitance 2.05 pF against 2.10), stages 4P 70/28
         um and 3P 18/4.75 um. 1.09 mW a phase (0.13, 0.19, 0.44, 0.33 mW), rx
         power 8.79 mW at ss_cold. S11 -10.08 dB at ss_cold and -8.69 dB at
         ss_hot: the slower passive branch moved the centre of lo_p later, and
         the lag of the active window fell from 191 to 163 ps at ss_cold.
         Dropped. Attempt 3, attempt 2 with the delay stages at 0.36 um (lag
         213 ps at ss_cold, 211 ps at ss_hot): 1.10 mW a phase (0.13, 0.19,
         0.44, 0.34 mW), S11 -11.01 dB at ss_cold and -9.28 dB at ss_hot, rx
         power 8.84 mW at ss_cold. Kept
  Fix    attempt 3, carried onto the drawn buffer (section 5): S11 -16.14 dB
         at tt, -11.46 dB at ss_cold and -9.47 dB at ss_hot, 12.39 mW at tt,
         of which 10.19 mW is the LO supply. The final buffer takes 1.09 mW a
         phase on its schematic (0.13, 0.22, 0.46, 0.28 mW) and 1.24 mW on its
         extraction. The aim of 11 mW is not met: the switch gates, the LO
         lines and the core's straps alone take about 4 mW, and every cut of
         the passive driver's strength that was tried cost S11 at ss_hot
  Run    rx at ss_cold and ss_hot for each attempt, rx at tt for the final
         sizing; bench/lo_buffer.sp and bench/lo_buffer_power.sp at the corners
         and crossings; rf_core_rsw and rf_core_port at ss_cold

Transistor IIP3 at ss_cold lower after the power sizing (open)
  Cause  the 300/0.3 um LNA at 1.2 mA sits nearer weak inversion, where its
         cubic term is larger against its gm: gm3 / gm at ss_cold is 8.7 V^-2
         against 2.8 V^-2 for the 180/0.35 um LNA at 1.76 mA, which alone takes
         about 5 dB off the input IP3 (the model's iip3_oob fell from 18.3 to
         13.3 dBm). The transistor two-tone at ss_cold (make two-tone, tones at
         20 and 39 MHz above the LO) gives an IM3 product 9.2, 7.4 and 4.2 dB
         higher than the present design's at -16, -10 and -4 dBm per tone, and
         its slope is 2.46 dB/dB between -16 and -10 dBm (2.76 before), so no
         pair of levels is judged there
  Fix    none yet. The LNA's current density sets both the power and the
         out-of-band linearity at ss_cold: keeping the IIP3 needs the
         180/0.35 um LNA's V_GS, whose current alone takes the whole IP back
         over 12.5 mW at tt. The sizing kept meets the power budget and loses
         IIP3 at ss_cold; the choice between them is left open in the open
         items (signoff/pending)
  Run    make two-tone at commit b87aa4c (present design) and at c94619a
         (chosen sizing), tt and ss_cold; model at ss_cold in both CI runs

Active windows apart at ss_hot behind the LO lines
  Cause  a 150 um line of 19 ohm and 14 fF before each switch gate slowed the
         edges, and the adjacent active windows of the buffer bench no longer
         overlapped above 1.0 V at ss_hot (-4.5 ps), 4.1 ps at ff_hot_low
  Fix    XMP3A from 9.5 to 7.5 um (later 6 um with a lighter output stage),
         which widens lo_a by about 8 ps per um; the active overlap in the
         receiver is at least 12.6 ps at every corner and crossing
  Run    bench/lo_buffer.sp at the corners and crossings; lo_timing

Input match missed at ss, 1.62 V and 85 C
  Cause  a crossing of the corners, ss devices at 85 C and 1.62 V with res and
         cap high; S11 after trim is -8.98 dB against the -9 dB limit, Z_in =
         52.5 - j38.9 ohm (50.3 - j34.9 ohm at ss_cold). The switch resistance
         (13.2 ohm at DC) and the port capacitance (2.07 pF) equal their ss_cold
         values there. What differs is the LO buffer, at its slowest (flat top
         211 ps against 235 ps, passive pulse 290 ps against 305 ps), and R_L, at
         its highest (211 ohm against 182 ohm); gm·Rs is 0.856 after the trim at
         27 C. A 700-cycle tone pair settles at -8.90 dB, so the miss is not
         one of the 300-cycle window
  Fix    the active LO windows held back against the passive ones (see the
         layout section) turn the loop gain forward; on the extracted core S11
         at this crossing is -10.77 dB after trim (code 7), Z_in = 71.4 -
         j29.1 ohm
  Run    make crossings (rx at ss_hot); receive at ss_hot, code 7, 700 cycles;
         rf_core_rsw and rf_core_port at ss_hot; make crossings again on the
         extracted core with the delayed active windows

Input match missed again at ss, 1.62 V and 85 C once the trim centred gm·Rs
  Cause  with the trim mended (section 2) the ss process takes code 12 in
         place of 9, and the larger LNA current raises the loop gain that
         magnifies Z_in; at the ss_hot crossing S11 read -8.95 dB, Z_in = 79.4
         - j38.1 ohm
  Fix    delay stages 5A and 6A of the LO buffer from 0.25 to 0.28 um, which
         hold the active window back by about 27 ps more at ss_hot (lag 209
         to 223 ps at the switch gates) and take the reactance down; S11 at
         the crossing -9.36 dB, Z_in = 81.0 - j34.1 ohm
  Tried  drawn, delay stages at 0.27 um: S11 -9.21 dB at the crossing and the
         same loss of transistor IIP3 as 0.28 um. On the extracted netlists
         with the one size edited, rx's tone pair at code 12: 0.30 um (-9.67 dB, but conversion gain
         0.07 dB lower and model_agreement at ss_cold nearer its limit), at
         0.35 um (-10.52 dB, conversion gain 0.14 dB lower), R_L 8 % lower
         (-9.89 dB, conversion gain 0.40 dB lower and more load noise) and
         stage 4P's PMOS at 100 um (-9.35 dB, 0.19 mW more at ss_hot and a
         faster lo_p rise against the passive gap)
  Cost   against the mended trim with the old stages, at the sign-off
         corners: model_agreement at ss_cold 0.84 to 0.89 dB, loop_gain at
         ff_hot 0.40 to 0.59 (tt 0.47, ss_cold 0.44), lo_leakage at ss_cold
         -73.0 to -65.9 dBm, lo8_leakage at ss_cold -34.0 to -32.8 dBm while
         its worst corner, ff_hot, stays at -30.3 dBm, and the transistor
         two-tone at ss_cold (-28 and -22 dBm, code 12) +3.87 to +3.76 dBm,
         0.11 dB or 2.5 % of the intercept power
  Run    rx at the ss_hot crossing before and after (sweeps/crossings.py);
         the screening pairs at ss_hot, tt and ss_cold; signoff run on
         signoff/anser.toml with the longer stages; make two-tone
         TWO_TONE_CORNERS=ss_cold TWO_TONE_LEVELS=-28,-22 with 0.25, 0.27
         and 0.28 um

Passive switch resistance over its budget at ss_cold
  Cause  the self-biased channel sits at the LNA's V_GS, 0.71 V at ss_cold, not
         at the 0.6 V assumed in sizing, so one switch with its gate at 1.62 V
         measures 13.2 ohm against the architecture's budget of 8 ohm (5.5 ohm at
         tt, 4.4 ohm at ff_hot)
  Fix    none; the match still holds at ss_cold, and the budget is not a row
         of the specification. On the extracted core with the 180/0.35 um LNA
         the channel sits at 0.72 V and the switch measures 14.8 ohm at
         ss_cold (5.7 ohm at tt, 4.4 ohm at ff_hot), where rx gives S11
         -12.0 dB with the delayed active windows
  Run    bench/rf_core_rsw.sp at tt, ss_cold and ff_hot, on the schematic and
         in signoff/rf_core.toml on the extracted core

2. Benches and measurement
==========================

Trim search chose code 0
  Cause  the DAC and LNA block runs read their currents with the wrong sign, so
         every gm·Rs was negative
  Fix    currents taken as i(vout) and i(vs), which are positive for current into
         the bench's sources
  Run    rx at tt

gm·Rs in the circuit read 9 % below the block runs
  Cause  the figure was taken against the pin voltage, and the series capacitor
         now sits between the pin and the gate (V_gate = 0.966 + j0.070 V_pin)
  Fix    gm·Rs is taken against the LNA gate, the quantity the trim sets
  Run    receive at tt

The trim chose a code three steps below the one nearest 1 in the circuit
  Cause  the trim's LNA sweep tied every baseband node to the gate, so the drain,
         one active switch below them, rose with the gate and the slope read
         gm plus the drain conductance. In the loop the baseband swings
         against the gate at the LO, and the drain with it, by 1.15 times the
         gate at tt. At 1.8 V and 27 C the block figure read 4.6 to 5.1 %
         above the receiver's gm·Rs, so the trim chose codes 8, 9 and 7 at
         0.957, 0.959 and 0.951 in the circuit, where 11, 12 and 10 are
         nearest 1. The rows passed because rx reports the in-circuit figure
         only at the chosen code
  Tried  the sweep with the baseband held at its level reads 0.985 at tt and
         code 8, and with it driven against the gate by the loop's 0.78 of
         the gate swing 0.972, against 0.957 in the circuit: the rest comes
         from the drain's switching within the LO period, which no DC sweep
         holds
  Fix    the trim runs the whole receiver for 150 LO cycles at the sweep's
         choice and scales the sweep's table by the ratio of the two figures
         (0.955 at tt); gm·Rs settles within 0.05 % of its 300-cycle value by
         then, since the baseband pattern moves the drain only through the
         drain conductance. The scaled figure agrees with the receiver's to
         0.08 % at every process corner. The rows trim_nearest and
         trim_agreement hold the choice and the figure in the circuit
  Run    signoff sim trim at tt, ss_cold and ff_hot before and after; rx at
         tt; the sweep variants at tt, code 8

Post scripts refused the last window
  Cause  ngspice prints times to ten digits, so the end of a 300-cycle window
         lay a rounding past the last sample
  Fix    windows may overrun the record by one part in a million and are clipped
  Run    receive at tt

S11 still moving after 300 cycles
  Cause  the tone response at the LO settles with about 47 LO cycles (117 ns at
         tt), so S11 moved 0.05 to 0.11 dB between the last two 50-cycle windows
         while cg_db moved less than 0.03 dB; a 700-cycle run put the 300-cycle
         S11 within 0.03 dB of its final value
  Fix    the drift gate is on cg_db, the figure that the specification defines
         over 300 cycles; s11_drift_db is printed with every run
  Run    receive at tt, 300 and 700 cycles

Start-up read the whole record as unsettled
  Cause  the gate carries LO ripple of more than 2 % of its value, so the raw
         waveform never stayed inside the band
  Fix    the gate is averaged over each LO cycle before the band is applied
  Run    startup at tt

Receive pair read optimistic at tt under the default step control
  Cause  with trtol at its default of 7 and a 20 ps maximum step, the 300-cycle
         pair read high at tt: rx (code 5) gave cg_db -1.50 and S11 -17.58 dB
         against -1.70 and -16.35 dB with trtol 3.5, and receive (code 8)
         -1.46 and -18.50 dB against -1.64 and -16.57 dB; a 10 ps step and
         trtol 3.5 agreed with each other within 0.01 dB on receive. At
         ss_cold the default was within 0.03 dB of the tighter runs
  Fix    the pair runs with the netlist option trtol = 14, which reads cg_db
         within 0.06 dB and S11 within 0.15 dB of trtol 3.5 at tt (rx and
         receive), ss_cold and ff_hot, with a fifth less CPU time; every figure of
         receive, rx and model comes from it. A 40 ps maximum step moved cg_db
         by 0.21 dB at tt and was not taken
  Tried  the same option set by the control section's option command before
         the first run, in one clean-clone run: rx at tt read -1.59 dB against
         -1.64 dB with the netlist option and receive at tt -1.51 dB against
         -1.61 dB, as if the pair's second run, after reset, had not taken it;
         the option moved into the netlist
  Run    receive at tt, ss_cold and ff_hot and rx at tt, with trtol 3.5, 7 and
         14 and with 10, 20 and 40 ps maximum steps

Settled start-up run failed itself at ss_cold after the power sizing
  Cause  at code 0 the DAC now gives 1.0 mA, and after 250 cycles of the
         settled run the LNA current was 1.02 % from the DAC's at ss_cold,
         just over the bench's 1 % gate
  Fix    the settled run is back at 300 cycles, where the current is 0.65 %
         from the DAC's (gate 0.655 V); about a sixth more CPU time for the
         startup bench
  Run    startup at ss_cold, 250 and 300 cycles, one record read both ways

Noise budget stopped at the LO window run
  Cause  the block runs that the noise budget shares with the model bench
         gained a run of one LO buffer driving the passive switch (R_sw over
         the window), but the noise budget's own netlist listed no LO buffer,
         so ngspice stopped on an unknown subcircuit. CI does not run the
         noise budget, and ``make noise-budget`` had not been run since
  Fix    the budget includes the LO buffer and the LO line, and
         ``make noise-budget`` passes the drawn buffer's extraction
  Run    make noise-budget

Loop gain depends on the length of its watch (open)
  Cause  the stability bench subtracts the pattern of the 50 cycles before the
         kick, taken after 100 settling cycles, but the loop settles to a
         slightly different pattern, so the kicked envelope falls to a floor of
         about 0.29 mV at tt and then rises slowly. The exponential fit over
         320 cycles is mostly that floor: the same records give 0.65, 0.57,
         0.40 and 0.37 at tt for watches of 320, 280, 200 and 160 cycles
  Fix    none yet. The decay is not a single exponential: at ss_cold the
         first 50 cycles of the watch decay more slowly than the whole fit, so
         a shorter watch reads higher there, and the figure bounds the loop
         gain in neither direction; a fit of the pattern to a settled value
         plus a decay would remove the floor
  Run    stability at tt, ss_cold and ff_hot, cut at four watch lengths

3. Continuous integration
=========================

CI ended SIGNOFF FAIL on a host slower than the build machine
  Cause  CI printed only the tail of its log, with spec failed and the fault
         check passed in 370 s, against 182 s for the same check here on two
         cores. The failed item itself was not in the printed tail. Every bench
         then had a 15-minute time-out, and the startup run takes 6.6 to 7.7
         minutes on one thread here, so at twice the time the slowest corner
         crosses 15 minutes; this is the cause inferred, not one read off the CI
         log. A run here on two cores (taskset) ended SIGNOFF OPEN in 24 minutes
         of spec runs. Looser step control for the ramp run (trtol = 20, a
         100 ps step) saved only 30 % and moved settle_us by 36 ns, and was not
         taken.
  Fix    startup has a 60-minute time-out and the other benches signoff's
         default of 30 minutes; the Makefile prints each configuration's failed
         items again after the last verdict, so that the tail of a CI log names
         them
  Run    signoff run on two cores; startup at tt with three step settings

CI over its CPU budget once the core is extracted
  Cause  the extracted core made a 300-cycle receive run about 20 % slower
         (138 s against 165 s at ss_cold), and the two delay stages of each
         LO buffer add devices to every transient run. The last clean-clone
         CI run here took 21 minutes on 8 cores and 111 CPU minutes, against
         12 to 13 minutes and 55 CPU minutes for the first circuit. Every transient bench is paced by the 32 corners a
         cycle of the bench's pulse clocks, each a breakpoint.
  Fix    the ramp run of the startup bench takes trtol = 20 and reltol = 3e-3,
         because its figure is a settling time against a 2 % band. The other
         benches keep
         reltol 1e-3 and the pulse clocks. The CPU time of CI stays over the
         aim of about 200 CPU minutes on a host three times slower; see the
         README for the figures of the last run
  Tried  tanh-edged bench clocks with the same 40 ps from 10 to 90 % and no
         corners: 28 % fewer steps and 19 % less CPU time on a 60-cycle run,
         and S11 at ss_cold within 0.04 dB of the pulse clocks on the first
         extracted core. They were dropped: without breakpoints the step grid
         no longer repeats from cycle to cycle, so cg_db moved 0.02 to 0.045 dB
         between the last two 50-cycle windows at tt (0.007 dB with pulses)
         against the bench's own 0.05 dB settling gate, the planted in-phase
         fault stopped settling at tt and ff_hot (with pulses it settles and
         fails S11 at tt and ff_hot), and with the delayed active
         windows cg_db at tt read 0.19 dB lower than with pulses. A settled
         startup run of 150 cycles in place of 300 left the LNA current 1.4 %
         from the DAC's, so the bench failed itself. ngspice's bypass option
         saved nothing; reltol 3e-3 on every bench saved 31 % on a 60-cycle
         run and moved S11 at ss_cold by 0.12 dB, and was not taken for the
         gated figures
  Run    receive at ss_cold and tt on the extracted core with both clocks and
         reltol 1e-3 and 1e-4; rx at tt and ss_cold with reltol 2e-3 and 3e-3;
         startup at tt with the 150-cycle settled run and at ss_cold with
         trtol = 20; the clean-clone CI run

CPU time with the model bench
  Cause  the model bench adds its own transistor pair at every corner and in
         its planted fault, six 300-cycle pairs in all
  Fix    the receiver benches solve with KLU (11 to 15 % less CPU time per
         receive run, figures within 0.001 dB), the startup bench's reference
         run is 250 cycles (gate within 0.22 mV and settle_us within 4 ns of
         300 cycles) and its ramp run takes a 40 ps maximum step (a fifth less
         CPU time, settle_us within 7 ns), and the pair runs at trtol 14
         (section 2). The CPU time of the clean-clone run is in the README
  Tried  a shorter stability watch: the figure moves with the watch (section 2)
  Run    receive, stability and startup at tt, ss_cold and ff_hot, each before
         and after

4. Noise sizing
===============

The NF estimate of the first circuit was 8.01 dB at ff_hot against the
specification's 6 dB. Three sizing attempts aimed at ff_hot followed, and a fourth once
the drawn core's input match had been restored. Each had to
keep every met row, with S11 at ss_cold no worse than the first circuit's
-9.68 dB, because the extracted core will add port capacitance. The table below
gives every sizing that was simulated. NF is the estimate of `make noise-budget`
at tt, ss_cold and ff_hot, and S11 and conversion gain come from
`signoff sim signoff/anser.toml rx --samples 0` at ss_cold and tt; all are from
the schematic. Sizes not named are the first circuit's (LNA 250/0.5 um, R_L
179 ohm, passive switches 256 um). The first circuit's tt figures are those of
its own sign-off run; its ss_cold figures were run again here.

.. list-table::
   :header-rows: 1
   :widths: 34 18 12 12 12 12

   * - Sizing
     - NF tt, ss_cold, ff_hot (dB)
     - S11 ss_cold (dB)
     - CG ss_cold (dB)
     - S11 tt (dB)
     - CG tt (dB)
   * - first circuit
     - 7.37, 6.70, 8.01
     - -9.68
     - -2.61
     - -11.87
     - -1.65
   * - 1a. LNA 180/0.35 um (kept)
     - 7.33, 6.64, 7.97
     - -9.84
     - -2.78
     - -12.91
     - -1.65
   * - 1b. LNA 180/0.35 um, R_L 197 ohm
     - 7.15, 6.48, 7.78
     - -8.72
     - -2.40
     - -12.52
     - -1.42
   * - 1c. LNA 180/0.35 um, R_L 215 ohm
     - 6.99, 6.33, 7.61
     - -7.69
     - -2.07
     - not run
     - not run
   * - 1d. LNA 160/0.25 um
     - 7.26, 6.55, 7.90
     - -9.74
     - -2.91
     - not run
     - not run
   * - 1e. LNA 130/0.25 um
     - 7.23, 6.53, 7.86
     - -9.33
     - -3.22
     - not run
     - not run
   * - 2. LNA 400/0.5 um
     - 7.44, 6.72, 8.10
     - -8.90
     - -2.12
     - -10.59
     - -1.48
   * - 3. LNA 180/0.35 um, passive switches 224 um
     - 7.33, 6.63, 7.98
     - -9.62
     - -2.96
     - -13.37
     - -1.75

NF estimate over the limit at ff_hot
  Cause  the load's noise reaches the baseband node uncancelled (2.99 of
         F = 6.32 at ff_hot) and the LNA's gamma is 1.92 there (2.27 of F);
         with the port capacitance as measured, the equivalent allows no
         better than 6.72 dB at ff_hot with S11 at -9 dB
  Fix    none within the topology; sizing 1a is kept (7.97 dB at ff_hot) and
         the row stays open with that figure. With 1a every met row still holds
         at every corner: at ff_hot S11 -12.42 dB, conversion gain -1.47 dB and
         gm·Rs 0.864, loop gain at most 0.528 (ff_hot), start-up at most
         3.28 us and the grounded-port gate at most 0.710 V (ss_cold); over
         five mismatch seeds at tt conversion gain -1.71 to -1.63 dB, S11 -12.92
         to -12.44 dB and gm·Rs 0.941 to 0.965
  Run    make noise-budget; rx at ss_cold and tt for each sizing; signoff run
         of sizing 1a (SIGNOFF OPEN, only noise_figure and model_agreement
         open, as before)

R_L raised over a shorter LNA lost S11 at ss_cold (attempt 1)
  Cause  the LNA cut to 180/0.35 um took 0.36 pF off the port and its gamma at
         ff_hot from 1.92 to 1.88, and S11 at ss_cold improved by 0.16 dB. Raising
         R_L on top of it lowered the core's conductance under the same shunt
         susceptance (Z_in 59.0 - j41.8 ohm at 197 ohm, 61.6 - j48.9 ohm at
         215 ohm). Holding S11 at 197 ohm would need about 1 pF less at the port,
         more than the LNA and both switch arrays can give. A still shorter LNA
         lowered gamma to 1.75 at ff_hot but raised its gate by 17 and 43 mV, so
         the passive switches lost overdrive at ss_cold (R_sw 15.1 and 19.6 ohm
         static, against 13.2)
  Fix    1a kept, R_L left at 179 ohm. 1d gains 0.07 dB more at ff_hot but
         puts the trim at code 0 at every corner (gm·Rs 1.02 at ss_cold with
         nowhere lower to go), so it was not taken
  Run    rx at ss_cold for 1a to 1e, at tt for 1a and 1b

A wider LNA lost the trim and S11 (attempt 2)
  Cause  400/0.5 um moves the LNA toward weak inversion, but at ff_hot its gamma
         only fell from 1.92 to 1.90, and its gm at the DAC's lowest current
         (1.53 mA) is already 1.10 / Rs at 27 C, so the trim sits at code 0 with
         gm·Rs 1.16 at ss_cold; 0.44 pF more at the port gave S11 -8.90 dB there
  Fix    none; the LNA stays at the width that centres the DAC's range
  Run    rx at ss_cold and tt

Narrower passive switches lost S11 at ss_cold (attempt 3)
  Cause  224 um in place of 256 um took 0.13 pF off the port but raised R_sw at
         ss_cold from 14.6 to 16.7 ohm (static), which lifted the real part of
         Z_in to 59.3 ohm; S11 -9.62 dB. R_sw barely enters the NF estimate near
         gm·Rs = 1, so narrower switches buy NF only through a higher R_L, which
         the match then refuses
  Fix    none; the passive switches stay at 256 um
  Run    rx at ss_cold and tt

R_L raised once the loop's lag was turned back (attempt 4)
  Cause  with the active LO windows held back against the passive ones (see
         the layout section), the extracted core had S11 to spare at ss_cold
         (-12.05 dB at R_L 179 ohm), so R_L was raised again to 197 ohm, the
         sizing 1b whose NF estimate is 7.78 dB at ff_hot (0.19 dB better).
         On the extracted core S11 was -10.53, -16.41 and -15.40 dB at
         ss_cold, tt and ff_hot, conversion gain -2.53, -1.46 and -1.23 dB,
         and the loop gain at code 15 0.47 (ss_cold) and 0.58 (ff_hot). At the
         crossing of ss devices at 85 C and 1.62 V, where R_L reaches about
         233 ohm, rx failed itself: cg_db still moved 0.051 dB between its
         last two 50-cycle windows. At R_L 179 ohm the same crossing settles
         with S11 -10.68 dB
  Fix    none; R_L stays at 179 ohm, because 0.19 dB of an estimate that is
         1.8 dB over its limit is not worth a loop that settles too slowly at
         a corner inside the specification's ranges
  Run    rx at tt, ss_cold and ff_hot (403.5 MHz only) and stability at
         ss_cold and ff_hot, on the extracted core with both R_L values;
         rx at the ss_hot crossing (sweeps/crossings.toml) with both; all
         with the tanh-edged bench clocks that were in use then (section 3)

5. Layout
=========

Extracted core ran three times slower than the schematic
  Cause  Magic extracts every finger as a device, so rf_core held 374 devices
         (four of them LNA dummies) in place of 17
  Fix    fingers on the same nets folded into one device of the schematic's
         form by layout/merge_fingers.py, whose netlist sign-off takes as the
         core's extraction; it keeps Magic's 296 capacitors
  Run    receive with 20 cycles at tt, wall time of one run: 11.3 s on the
         schematic, 37.0 s on Magic's extraction, 17.3 s on the folded one

Input match at ss_cold lost on the extracted core
  Cause  the drawn core puts 0.44 pF of wiring capacitance on rf against the
         60 fF estimated, 0.36 pF of it to the eight baseband nodes, which are
         held at RF by C_B; most of it lies between the interleaved metal1
         columns of the passive switches. At code 8, Z_in is 46.1 - j37.6 ohm
         and S11 -8.72 dB, against 50.7 - j35.3 ohm and -9.61 dB on the
         schematic without wire loads
  Fix    every active window held back against its passive window by two
         matched inverters of 0.3 um channel ahead of stage 3A of the LO
         buffer, which turns the loop gain forward against the lag of the port
         capacitance. The centre of lo_a lags that of lo_p by 132 ps at tt,
         182 ps at ss_cold and 110 ps at ff_hot (-8 to -11 ps before), with
         the passive gap at 7.3 to 8.4 ps, lo_a 32 to 34 ps wider than lo_p
         and active overlap 11.6 to 19.9 ps. After trim at ss_cold (code 8)
         S11 is -12.09 dB with Z_in = 63.0 - j25.7 ohm and cg_db -2.73 dB;
         at tt (code 6) S11 is -14.89 dB (-14.86 and -14.93 dB at 402 and
         405 MHz) and at ff_hot (code 5) -13.50 dB. At code 8 cg_db is
         -1.65, -2.73 and -1.43 dB at tt, ss_cold and ff_hot. The loop gain
         at code 15 is 0.45 at ss_cold and 0.61 at ff_hot, and power is
         15.9 mW at tt and 20.8 mW at ff_hot, where no limit applies; the
         delay stages take about 0.6 mW at tt
  Tried  metal1 on 40 % of each column, at the end where its strip runs:
         0.25 pF on rf, but up to 4.7 um of local interconnect then sits in
         series with every column, an estimated 13 ohm more per passive switch
         that the capacitance-only extraction does not show; not taken.
         Bench clocks delayed ideally on a second set of buffers that drove
         only the passive switches (receive, code 8, 300 cycles): S11 at
         ss_cold -8.71, -9.06, -9.56, -10.38 and -11.92 dB with the active
         windows 0, 40, 80, 120 and 180 ps late, at tt -10.70, -14.16 and
         -18.52 dB for 0, 120 and 180 ps, and at ff_hot -10.90 and -13.47 dB
         for 0 and 120 ps, so every corner gains from the delay. A first
         pair at 0.2 um (centre lag 76, 104 and 62 ps at tt, ss_cold and
         ff_hot) gave S11 -10.32 dB at ss_cold; the 0.3 um pair was taken
         for its larger margin. One 0.5 um stage ahead of a short one let the
         active excess range over 45 to 105 ps between the corners, and a
         small first stage unloaded n2 and cut the passive gap at ss_cold
         to 3.3 ps
  Run    receive at ss_cold, 300 cycles, code 8, on the schematic and on the
         folded extraction; the LO buffer bench (schematic) at tt, ss_cold
         and ff_hot; rx and receive at every corner and stability at ss_cold
         and ff_hot on the folded extraction

LO buffer slower and hungrier once drawn
  Cause  the drawn buffer's extraction carries 188 fF of wiring (50 fF on lo_p,
         37 fF on n3p, 8 to 9 fF on each node of the delay stages) against
         1 to 8 fF estimated per node. With attempt 3's sizes the lag of lo_a
         grew from 213 to 290 ps at ss_cold and the flat top at ss_hot fell to
         127 ps
  Fix    delay stages at 0.25 um, stages 4P 85/38 um and 3P 22/6.5 um, active
         output stage 14/5 um with XMP3A 6 um, and the LO lines at 100 um, the
         length that the drawn buffer's height allows (ip/anser_rx.spice).
         On the extraction, in the receiver, the lag is 131 to 142 ps at tt,
         185 to 199 ps at ss_cold and 108 to 118 ps at ff_hot
  Run    bench/lo_buffer.sp through signoff on the extraction at the corners
         and crossings; lo_timing; rx at tt, ss_cold and ss_hot

Passive gap under 3 ps at ff_cold over mismatch
  Cause  with stage 4P's NMOS at 34 um and XMN3P at 6.25 um the receiver's
         worst passive gap at ff_cold was 3.85 ps, and over ten mismatch seeds
         it fell to 1.99 ps (sigma 0.52 ps), the mean about 1 ps under the
         nominal
  Fix    XMN4P 38 um and XMN3P 6.5 um, which lift the gap at ff_cold by 1.4 ps
         and leave it at ss_hot almost unchanged; 5.29 ps nominal and 3.41 to
         5.04 ps over the ten seeds, for 0.1 mW more at tt
  Run    lo_timing at ff_cold with ten seeds, before and after

6. Baseband model
=================

Model gain 0.88 dB over the transistors at ss_cold
  Cause  the first model took R_sw from the static switch (gate at vdd, 14.6
         ohm at ss_cold), but the real window is cut short by the LO buffer's
         edges, and most at ss_cold; conversion gain from the model was -1.10,
         -2.03 and -1.01 dB against -1.50, -2.91 and -1.43 dB on transistors at
         tt, ss_cold and ff_hot (errors 0.40, 0.88 and 0.42 dB), and the
         model's Re(Z_in) was 58.5 ohm at ss_cold against 69.1 ohm
  Fix    R_sw from a block run of one LO buffer, fed like the benches' clock,
         driving the passive switch with a 10 mV DC step each way over six LO
         cycles: R_sw = 1 / (8 <g>) is 6.75, 17.33 and 5.13 ohm against 5.62,
         14.61 and 4.38 ohm static; errors 0.22, 0.63 and 0.28 dB
  Run    model at tt, ss_cold and ff_hot, extracted core, before and after

Planted fault that crashed its bench
  Cause  the first choice of the model's circuit fault, the passive driver's
         output PMOS at a tenth of its width (17 for 170 um), slowed the passive
         windows so much that the transistor pair failed its own settling check
         (LNA current 1.2 % from the DAC's) at tt; signoff does not count a
         crash as a catch
  Fix    the fault became R_L of paths 1 to 7 at half length, which the block
         runs (path 0) do not see: at tt the transistors give -3.16 dB, the
         model -1.28 dB, cg_error_db 1.88 dB, with every self-check passing
  Run    model at tt with each patch

7. Channel-referred passive drive
=================================

Each passive gate was driven through a coupling capacitor (two stacked MIM
layers, middle plate on the gate) from the buffer's last passive stage and
refreshed to bbcm while the opposite phase was high, with a long keeper device
that holds the gate at bbcm at the operating point. The gate then swings from
bbcm to bbcm + k vdd_lo, with k of 0.79 to 0.84 over the corners, up to 2.2 V.
The buffer was drawn again with its capacitor, refresh device and keeper (DRC
clean in KLayout and Magic, LVS match, 46.3 x 14.1 um), and the block benches,
the LO-window bench and a device-stress bench were rewritten for it. The work is
kept in commit 7b4a6ba, attempt 4 in commit d3381be and attempts 6 to 8 in
commits 146c9bb, 697fc5f and 4b9aefc, and none is in the present receiver: attempts 1 to 3 did not settle at
every corner within the 300-cycle runs, attempts 4 and 5 lost the match at the
ss_hot crossing once the buffer was drawn, and attempt 6 keeps the match but
fails model_agreement at ss_cold and the power budget. Attempt 7 spends the
drive on the LNA's current and meets the IIP3 budget at ss_cold, but not the
power budget or model_agreement, and attempt 8, trimmed to the power budget,
loses the match at ss_cold. The table gives the attempts.
Receiver figures of attempts 0 to 3 come from `signoff sim ... rx --samples 0` with the buffer from
its schematic and rf_core drawn again at the attempt's sizes and extracted; the
ss_hot column is the crossing of sweeps/crossings.toml. Power is the whole IP
with the buffer's schematic, which carries about 1.2 mW less than its extraction.
The rows of attempts 4 to 8 are on their drawn buffers, from rx, receive,
lo_timing and model. The lo_timing runs of attempts 6 to 8 use Gear
integration over 30 cycles, since the trapezoidal rule stopped on a step too small at ff_cold and
the gate's low level still moved 6 mV a cycle at ss_hot after 21.

.. list-table::
   :header-rows: 1
   :widths: 30 17 17 17 19

   * - Attempt
     - tt
     - ss_cold
     - ff_hot
     - ss_hot crossing
   * - 0. Drive alone: LNA 300/0.3 um at 1.2 mA, switches 208 um, XMN3P 6.5 um
       (3.8 um in the rx run)
     - gap -30.3 ps at 0.85 V
     - not settled (5.21 %, 1.26 % with the gate bias resistor)
     - gap -20.1 ps
     - not run
   * - 1. LNA 180/0.35 um, DAC from 1.53 mA, switches 160 um, stage 4P 29/66 um,
       C_c 2 x 0.63 pF, XMN3P 3.8 um
     - code 5, CG -1.90 dB, S11 -16.30 dB, 10.77 mW
     - code 7, CG -1.95 dB, S11 -15.75 dB
     - code 3, CG -1.91 dB, S11 -15.75 dB
     - not settled (1.20 %)
   * - 2. As 1 with switches 128 um, stage 4P 23/53 um, C_c 2 x 0.51 pF,
       XMN3P 2.8 um, DAC from 1.422 mA
     - code 8, CG -2.44 dB, S11 -15.49 dB, 9.92 mW
     - code 10, CG -2.61 dB, S11 -12.72 dB
     - code 6, CG -2.61 dB, S11 -16.04 dB
     - not settled (1.30 %); 0.96 % with XMN3P 3.8 um and the DAC from 1.53 mA
   * - 3. As 1 with XMN3P 3.0 um, DAC from 1.422 mA
     - not settled (cg drift 0.116 dB); gap 13.6 ps, float 69 ps
     - CG -2.45 dB, S11 -12.77 dB; gap 8.9 ps, float 77 ps
     - CG -2.30 dB, S11 -15.33 dB; gap 16.7 ps, float 65 ps
     - not settled (1.56 %)
   * - 4. As 3 with switches 128 um and the baseband capacitors split; the
       passive window started by a NAND of n2 and a copy of the input delayed
       by a weak NMOS (1/0.3 um) with a gate load and squared by one inverter;
       stage 3P 18 um PMOS over two 10 um NMOS in series, stage 4P 24/70 um;
       drawn, 52.5 x 16.8 um (commit d3381be)
     - code 8, CG -2.49 dB, S11 -17.00 dB, 13.19 mW (10.11 mW LO); gap
       8.5 ps, float 63 ps; 8 f_LO -28.0 dBm
     - code 10, CG -2.90 dB, S11 -12.75 dB; gap 9.5 ps, float 80 ps;
       8 f_LO -27.6 dBm
     - code 6, CG -2.42 dB, S11 -17.57 dB; gap 5.4 ps, float 54 ps;
       8 f_LO -28.8 dBm
     - not settled (cg drift 0.054 dB); gap 2.0 ps at ff_cold
   * - 5. Attempt 4's drawn buffer with the LNA back at 300/0.3 um and 1.2 mA
       and the DAC of the present receiver
     - code 8, CG -2.51 dB, S11 -16.14 dB, 12.32 mW; gap 17.5 ps, float
       70 ps
     - code 10, CG -2.97 dB, S11 -12.66 dB
     - code 7, CG -2.47 dB, S11 -16.35 dB
     - not settled (cg drift 0.057 dB); at 250 cycles CG -4.19 dB and S11
       -6.97 dB; gap 75 ps, float 150 ps
   * - 6. As 5, with each passive window opened by the previous phase's off
       node: stage 3P a NAND of n2 and prev, two 16 um NMOS in two fingers
       under a 36 um PMOS, the delay stages 2B and 2C removed, the off nodes
       linked over 120 um lines; drawn, 46.6 x 16.8 um (commit 146c9bb)
     - code 8, CG -2.40 dB, S11 -17.26 dB, 12.78 mW (2.19 mW core, 10.59 mW
       LO); gap 13.0 ps, float 62 ps
     - CG -2.99 dB, S11 -12.80 dB; gap 25.4 ps, float 89 ps; R_sw over the
       window 12.3 ohm, model_agreement 1.22 dB; two-tone IIP3 +4.3 dBm
       (-28 / -22 dBm, slope 3.07) with the NAND at 14 um
     - gap 8.1 ps, float 52 ps
     - with the NAND at 14 um: code 9, CG -3.48 dB, S11 -9.57 dB; gap
       37.9 ps, float 111 ps (25.0 and 95 ps at 16 um); gap 5.4 ps at ff_cold
   * - 7. As 6 with the LNA at 180/0.35 um and the DAC from 1.422 mA, 1.69 mA
       at code 8 (commit 697fc5f)
     - code 8, CG -2.37 dB, S11 -18.35 dB, 13.65 mW (3.08 mW core, 10.57 mW
       LO); gap 4.6 ps, float 56 ps; model_agreement 0.74 dB; two-tone with
       no cubic pair, +19.3 and +17.6 dBm per level at -16 and -10 dBm
       (slope 3.57)
     - code 10, CG -2.92 dB, S11 -12.92 dB; gap 14.5 ps, float 81 ps; R_sw
       over the window 12.2 ohm, model_agreement 1.19 dB; two-tone IIP3
       +15.1 dBm (-22 / -16 dBm, slope 2.78)
     - gap 0.07 ps, under the 3 ps row; float 46 ps; model_agreement 0.57 dB
     - code 10, CG -3.15 dB, S11 -10.72 dB
   * - 8. As 7 with 96 um switches, stage 4P 18/52 um, C_c 2 x 0.65 pF and
       the NAND at 11 um (commit 4b9aefc)
     - code 8, CG -3.02 dB, S11 -14.76 dB, 12.17 mW (3.08 mW core, 9.09 mW
       LO); gap 12.1 ps, float 67 ps
     - code 10, CG -3.56 dB, S11 -9.40 dB; gap 26.1 ps, float 98 ps
     - gap 6.6 ps, float 56 ps
     - not run; gap 5.7 ps at ff_cold

Port left under the baseband by the boosted gates
  Cause  with the gate at up to 2.2 V a 160 um passive switch carries about
         1.7 times the channel charge of the 208 um switch at ss_cold, and the
         charge left on rf at every window change holds the port's mean 5.0 mV (ss_cold) to 6.4 mV (ss_hot) under
         the mean of bb in attempt 1 and 12.4 mV at ss_hot in attempt 3. The
         present design holds it 4.2 mV (ss_cold) and 9.0 mV (ss_hot) under,
         and settles at ss_hot to 0.89 %, itself close to the check. The
         operating point cannot hold that offset, since rf and bb are equal at DC, so each run starts with
         the LNA current 7 to 9 % from the DAC's, and the self-bias loop, whose
         slow mode is the baseband capacitors charged by gm (100 to 160 LO
         cycles), leaves more than 1 % of it after 300 cycles at ss_hot. The
         operating point itself needed a DC path from rf to the baseband, since
         the refreshed gates sit at bbcm there and no passive switch conducts:
         without one the port settled 78 mV from bb at ss_cold (5.21 %)
  Fix    none kept. A 100 kohm poly resistor from rf to bb0 in dc_block fixed
         the operating point (attempts 1 to 3). The gate's low level taken
         0.1 V under bbcm, tried once with an ideal source on attempt 3,
         changed the ss_hot figure only from 1.56 to 1.51 %, since the windows
         stayed as narrow. A gate reference 0.79 of bbcm from a poly divider
         (15 and 56 kohm, about 10 uA) with 1.8 pF on it, which would let the
         windows widen at the same gap, sagged under the refresh charge after
         the operating point (gate low levels near -0.38 V after 21 cycles at
         tt), and a stiff reference costs tens of microamperes of the DAC's
         current or tens of picofarads. The narrower passive windows that the 0.85 V gap needs (the gate's low level now
         sits only 0.1 to 0.2 V under 0.85 V) lengthened the port's floating
         time to 65 to 77 ps and cost 0.4 to 0.7 dB of conversion gain at tt
         and ff_hot. The receiver stays at the power sizing, and the drive is
         an open item in signoff/pending. Run for 600 cycles, so that it
         settles, attempt 3 gives at the ss_hot crossing S11 -8.98 dB,
         conversion gain -3.20 dB and -23.8 dBm at 8 f_LO in the source, and
         at tt -15.08 dB, -2.37 dB and -26.1 dBm, against -9.47 dB, -3.40 dB
         and, at tt, -16.14 dB, -2.03 dB and -31.7 dBm for the present design:
         with windows that narrow the drive loses the match at ss_hot and
         5.6 dB of emission at tt even when settled. Attempts 1 to 3 were
         timed on the buffer's schematic; the drawn buffer delays the passive
         edges more, and with it the gap at 0.85 V is 15 to 16 ps at XMN3P
         3.8 um. A last diagnostic on the drawn buffer with XMN3P 3.8 um and
         the gate's low level 0.15 V under bbcm from an ideal source (not a
         design) gave a float of 65 to 86 ps, 1.07 % at the ss_hot crossing,
         and at tt conversion gain -2.62 dB, S11 -16.63 dB and 12.64 mW, so a
         lower reference alone does not restore the gain or the power
  Run    rx at tt, ss_cold, ff_hot and the ss_hot crossing and lo_timing at
         tt, ss_cold and ff_hot for each attempt; the rf and bb means per LO
         cycle from the rx records, also of the present design at ss_hot; the
         rx deck of attempt 3 at 600 cycles at tt and ss_hot, judged by
         anser.receiver at 300, 450 and 600 cycles

Model out of agreement with the boosted gates
  Cause  the model bench on attempt 3 at ss_cold (extracted core and buffer,
         2.6 CPU minutes) gave R_sw over the window 12.7 ohm, against 17.35 ohm
         for the present 208 um switch and the 9 ohm budget, and
         model_agreement 1.49 dB, over its 1 dB limit. Attempt 6 gave
         12.3 ohm and 1.22 dB. The model takes R_sw over the window but not
         the port's floating time, which the boosted windows lengthen at
         ss_cold
  Fix    none yet; the drive is not in the receiver
  Run    model at ss_cold on commits 7b4a6ba and 146c9bb

Stage 4P's output above its rail
  Cause  the device-stress bench (whole receiver, schematic buffer with
         stage 4P at 29/66 um, last two of 24 LO cycles) found every
         device on a boosted node inside vdd_lo with 100 mV or more to spare at
         every corner, but the capacitor's driver over it by 77, 87 and 62 mV
         at tt, ss_cold and ff_hot: the rise of n3p kicks drv up through the
         gate-drain capacitance of stage 4P before its NMOS conducts
  Fix    none yet; the row is not built in the present receiver
  Run    stress at tt, ss_cold and ff_hot on commit 7b4a6ba's bench

Self-bias loop too slow for the 300-cycle runs
  Cause  the self-bias loop charges the common mode of the eight paths from
         the DAC, and that mode saw all 4.48 nF of C_B, so its time constant
         C / gm was 100 to 160 LO cycles. The present design settled at the
         ss_hot crossing to 0.89 % of the DAC's current, and at tt run for
         600 cycles it still read 0.34 %. Every change to the passive drive
         that moved the port's mean under the baseband (above) failed the 1 %
         gate there
  Fix    each path keeps 140 pF to vss and each opposite pair k, k+4 shares
         210 pF. The first harmonic and every odd pattern has bb(k+4) = -bb(k),
         so a path still presents 562 pF to the signal at tt (bb_load_rc),
         and the pole stays at 1.58 MHz, while the common mode sees 141 pF a
         path. Each capacitor across is two halves turned opposite ways, so
         every path carries one metal3 plate's substrate load (0.65 pF,
         estimated as in dc_block, since the kit's MIM model has none); with
         the whole plate on bb4 to bb7 the loop gain at ff_hot read 0.50
         against 0.45 with the plates left out. The LNA current then settles within 0.03 % of the DAC's at
         tt, ss_cold, ff_hot and the ss_hot crossing, the start-up bench
         settles in 1.15, 1.32 and 0.98 us against 3.40, 3.96 and 2.89 us
         at tt, ss_cold and ff_hot, and the MIM area falls from
         32 to 14 plates of 140 pF. Even patterns (bb(k+4) = bb(k), folded from
         near 2 f_LO) now see 140 pF, a pole near 6.3 MHz
  Trade  the settled figures sit a little under the figures that the slow
         mode left: S11 at the ss_hot crossing -9.30 dB against -9.47 dB
         (0.30 dB inside the limit), at ss_cold -11.26 against -11.46 dB,
         conversion gain at tt -2.07 against -2.03 dB, model_agreement at
         ss_cold 0.86 against 0.83 dB; the loop gain at ff_hot reads 0.40
         against 0.43.
         The old load run for 600 cycles at tt
         gave -2.03 dB and -16.14 dB with 0.34 % still to settle, so part of
         the change is the even patterns' smaller capacitance and not the
         settling alone; it was not separated further
  Run    rx at tt, ss_cold, ff_hot and the ss_hot crossing, model at the same
         three corners, startup and stability at tt, bb_load_rc at tt,
         ss_cold and ff_hot; the old load's rx at tt for 600 cycles; the
         clean-clone CI runs at 5337ab2 and e6791de and rx at the five
         crossings (at 5337ab2)

Passive window narrowed with a tail at the low level
  Cause  with the gate low level at bbcm, 0.85 V lies 8 to 20 % of the way up
         the gate's swing, where the rising edge is slow to start and the
         falling edge ends in the driver's triode tail. An inverter that
         delays the window's start by a weak pull-down (XMN3P) also slows
         that start, so the time from the 0.85 V gap to the 1.4 V conduction
         level grew from 37 ps (present buffer, block bench at tt) to 50 ps
  Fix    tried in attempt 4: stage 3P became a NAND of n2 and a delayed copy,
         so the window starts on a sharp edge. On the block bench this took
         the time back to 41 ps at tt and under the present buffer's at
         ss_cold. A delay from n2 through two stages gave a gap 24 ps larger
         at ss_cold than at tt, and one weak inverter from n1 let n2b stall
         at ss_cold once drawn (1.07 V peak); the delay taken from the input
         through two stages, as many as the main path, held the gap within
         5.4 to 9.5 ps over tt, ss_cold and ff_hot. Drawn, the buffer's
         wiring (297 fF) added 2.5 mW of LO power at tt and the float rose to
         54 to 80 ps, 7 to 8 ps longer than the present buffer's at the same
         gap, which cost the conversion gain at tt and ff_hot in the table.
         On the block bench at tt the drawn buffer takes 1.28 mW a phase
         against 0.95 mW on its schematic (the present buffer 1.24 against
         1.09 mW), and its passive gap is 48 ps wider than the schematic's at
         the same sizes, most of it the wiring on the delay's slow node.
         Attempt 4 is not kept
  Run    lo_buffer block bench over XMN3P, stage 4P and the NAND's delay at
         tt, ss_cold, ff_cold and ff_hot; lo_timing on the drawn buffer over
         the delay's sizes; rx and receive at tt, ss_cold and ff_hot with the
         buffer's schematic and drawn

Emission and switch resistance tied by the channel charge
  Cause  a switch's on resistance and its channel charge obey
         R_sw · Q_ch = L² / mu at any overdrive, so halving R_sw at ss_cold
         doubles the charge left on rf at each window change. With the
         buffer's schematic, attempt 4 gave R_sw over the window 9.79 ohm at
         ss_cold (model bench, against 17.35 ohm now and the 9 ohm budget)
         and -29.5 dBm at 8 f_LO there, against -34.0 dBm now. The budgets
         of R_sw at most 9 ohm and an emission no worse than now cannot both
         hold at ss_cold unless the floating time halves
  Fix    none; recorded with the passive drive's open item
  Run    model and receive at ss_cold on attempt 4's schematic buffer

Delayed copy slowed by its drawn wiring
  Cause  in attempt 4's drawn buffer the delay's slow node n2x carries 10 fF
         of wiring and 2.5 fF of coupling to drv, and its slow ramp into
         stage 2C moves with the mobility. On the block bench of the
         extraction the gap grew from 3.1 ps at tt and -4.2 ps at ff_cold to
         57 ps at ss_hot, and in the receiver to 75 ps at the ss_hot
         crossing with a float of 150 ps. With the LNA back at 1.2 mA
         (attempt 5) the crossing still did not settle, and after 250 cycles
         S11 read -6.97 dB
  Fix    none kept. A 0.15 um weak device with its load retuned still left
         55 ps between ff_cold and ss_hot on the block bench, so attempt 6
         opens each window on the previous one's end instead
  Run    rx at tt, ss_cold, ff_hot and the ss_hot crossing, lo_timing at
         ff_cold and ss_hot, lo_buffer block bench on the extraction at five
         corners

Window opened by the previous phase's end
  Cause  in attempt 6 window k+1 waits for phase k's off node, so no two
         windows overlap at the NAND's threshold at any corner. The gap at
         0.85 V is still a chain, the NAND and the first 15 % of stage 4P's
         rise, against the falling gate's tail, and it scales with the
         corner: 5.4 ps at ff_cold, 8.1 ps at ff_hot, 13.0 ps at tt, 25.0 ps
         at ss_hot and 25.4 ps at ss_cold, where the present buffer keeps
         5.3 to 9.9 ps over ff_cold, tt, ss_cold and ff_hot. The float is
         38, 52, 62, 95 and 89 ps at those corners against 35, 48, 55, 105
         and 73 ps now. The off node's rise opens the next window, and at
         18 um its PMOS took 230 ps at ss_cold on the extraction and left
         runt windows, so it is 36 um. The match improves at every corner
         run (S11 -17.26, -12.80 and, with the NAND at 14 um, -9.57 dB at tt,
         ss_cold and the ss_hot crossing against -16.08, -11.26 and -9.30 dB)
         and R_sw over the window at ss_cold falls to 12.3 ohm from 17.35 ohm.
         But model_agreement at ss_cold reads 1.22 dB (1.38 dB with the NAND
         at 14 um), over its 1 dB limit, and the model has no floating time
         (attempt 7 below); conversion gain at tt falls to -2.40 from -2.07 dB; the whole
         IP takes 12.78 mW at tt against the 12.5 mW budget; and with the
         NAND at 14 um the emission at 8 f_LO is -27.7 dBm at tt against
         -31.6 dBm, and the two-tone at ss_cold gives +4.3 dBm (slope 3.07)
         against +3.8 dBm now. The lower R_sw alone buys 0.5 dB of IIP3 at
         ss_cold, so the IIP3 budgets need the LNA's current density, which
         the power budget does not leave room for at this LO power
  Fix    none kept, because a met row (model_agreement) would fail and the
         drive does not buy the linearity it was for
  Run    lo_timing at tt, ss_cold, ff_hot, ff_cold and ss_hot; rx at tt and
         ss_cold (NAND at 14 and 16 um) and at the ss_hot crossing (14 um);
         model at ss_cold (both); receive at tt and make two-tone at ss_cold
         at -28 and -22 dBm (14 um); stress at tt and ss_cold (16 um); the
         lo_buffer sign-off of the drawn buffer at 16 um, SIGNOFF PASS

LNA current spent with the drive
  Cause  with the drive the LNA's V_GS no longer takes the passive switch's
         overdrive, so attempt 7 ran the LNA at 180/0.35 um and 1.69 mA at
         code 8, as before the power sizing, with attempt 6's buffer and
         128 um switches. It gave the best match of any design so far (S11
         -18.35 dB at tt, -12.92 dB at ss_cold and -10.72 dB at the ss_hot
         crossing, 1.72 dB inside the limit), conversion gain -2.37 dB at tt
         and -2.92 dB at ss_cold, and the two-tone at ss_cold judged
         +15.1 dBm from -22 and -16 dBm (slope 2.78), over the +10 dBm
         budget and 11 dB over the present design. At tt no pair of levels
         is cubic: -16 and -10 dBm give +19.3 and +17.6 dBm per level with
         a slope of 3.57, the -28 dBm product lies 19 dB over its image
         (20 dB needed) and the -22 dBm run stopped on a step too small, so
         the +20 dBm budget at tt is not judged.
         But the whole IP took 13.65 mW at tt against the 12.5 mW budget,
         model_agreement at ss_cold read 1.19 dB, and the higher channel
         level of the 1.7 mA LNA (the gate's low level 0.70 V at tt against
         0.63 V) closed the passive gap at ff_hot to 0.07 ps, under the 3 ps
         row, so the NAND would have to be narrower and the floats longer.
         The model agrees within 0.74 and 0.57 dB at tt and ff_hot, where the
         float is 56 and 46 ps, and not at ss_cold, where it is 81 ps, which
         points at the floating time that the model leaves out. Attempt 8
         took 1.48 mW of LO power back with 96 um switches and a smaller
         stage 4P and C_c: 12.17 mW at tt, but conversion gain fell to
         -3.02 dB at tt and S11 at ss_cold to -9.40 dB, 0.40 dB inside the
         limit against 2.26 dB now
  Fix    none kept. The linearity that the LNA's current buys costs about
         1.2 mW over the budget with switches wide enough for the match, and
         the model disagrees at ss_cold. The model's floating time comes
         first, then the power and the gap
  Run    rx at tt, ss_cold and the ss_hot crossing, model and lo_timing at
         tt, ss_cold and ff_hot (attempt 7); make two-tone at tt and at
         ss_cold, two levels a run (-28 and -22, -16 and -10 dBm) with the
         same trimmed code and pilot gain in each, so the -22 / -16 dBm pair
         at ss_cold joins two runs,
         and the -28 dBm product at ss_cold moved 0.55 dB between its
         windows and is not used; rx at tt and ss_cold and lo_timing at tt,
         ss_cold, ff_hot and ff_cold (attempt 8)

Miller kicks at the capacitor's driver
  Cause  on attempt 4 the stress bench (whole receiver, drawn buffer) gave
         margin_v of +73 mV at tt and +76 mV at ss_cold, all at stage 4P: n3p
         is kicked above vdd_lo by its own input's edge through the
         gate-drain capacitance of stage 3P, and drv by n3p's edge through
         stage 4P's, before the opposite device conducts. The boosted
         devices kept 0.19 V (switches) and 0.23 V (refresh and keeper) inside
         vdd_lo. Every CMOS stage with edges this fast shows the kick; the
         present buffer's lo_p overshoots its high level by 58 mV on the
         block bench
         In attempt 6 the stress bench gave +120 mV at tt and +108 mV at
         ss_cold, from the off node's overshoot on stage 4P's gate (V_GS
         1.92 V at tt), with the switches 0.20 V and the refresh devices and
         keepers 0.22 V inside vdd_lo. A device whose drain rests at its
         rail is pushed past it while its gate moves, by about the edge's
         slew times its gate-drain capacitance times the on-resistance of
         the device that holds the node, which vanishes only with the slew,
         so no CMOS stage driven from a finite edge holds its rail-side
         pairs exactly within vdd_lo. The present buffer's own last stage,
         which drives the gates directly, overshoots vdd_lo by 61, 73 and
         51 mV at tt, ss_cold and ff_hot on the block bench (schematic,
         commit 65bf64a), and its input n3p by 64, 71 and 51 mV
  Fix    none kept. On the block bench, stage 3P at a third of its width
         (6 um PMOS, 5 um NMOS) cut the kicks to 30 to 50 mV, but the
         time from the 0.85 V gap to the 1.4 V level grew by 20 ps at tt.
         A cascoded stage 4P (gates at vdd_lo and vss) still passed 51 to
         63 mV to drv through the conducting cascode and took 1.41 mW a
         phase against 0.95 mW on the block bench
  Run    stress at tt and ss_cold on attempts 4 and 6; lo_buffer block bench
         with the peaks of n3p and drv at tt, ss_cold and ff_cold, of the
         present buffer at tt, ss_cold and ff_hot, and of a cascoded stage 4P
         at tt and ss_cold

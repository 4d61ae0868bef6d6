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
  Fix    none; eight buffers take 11.3 mW at tt against 7 to 9 mW planned, and the
         whole IP stays inside the 20 mW limit
  Run    bench/lo_buffer.sp at tt; rx at tt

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
  Fix    none yet; the circuits were not changed for the crossings, and the case
         stands in the crossings and mismatch document, section 6
  Run    make crossings (rx at ss_hot); receive at ss_hot, code 7, 700 cycles;
         rf_core_rsw and rf_core_port at ss_hot

Passive switch resistance over its budget at ss_cold
  Cause  the self-biased channel sits at the LNA's V_GS, 0.71 V at ss_cold, not
         at the 0.6 V assumed in sizing, so one switch with its gate at 1.62 V
         measures 13.2 ohm against the architecture's budget of 8 ohm (5.5 ohm at
         tt, 4.4 ohm at ff_hot)
  Fix    none; the match still holds at ss_cold (S11 -9.68 dB), and the budget
         is not a row of the specification
  Run    bench/rf_core_rsw.sp at tt, ss_cold and ff_hot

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

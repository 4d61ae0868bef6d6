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

4. Layout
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

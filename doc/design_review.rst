==========================================
Anser receiver front-end: design review
==========================================

1. Method
=========

The plan was reviewed before any circuit existed, from the specification and the
plan alone, by hand calculation. A second reading of the plan later added two
cases. The first whole circuit was then read as netlists and waveforms at tt, and
the plan for the drawn core and the model was read with short runs; those two
readings added nine cases. The plan for the LO path's power, timing margins and
emission was read with short block runs, which added five, and the plan for the
channel-referred passive drive added four. The last two came from runs of the
whole receiver, the trim's choice in the circuit and the passive gap at 1.98 V
and -20 C. Each case below names the run or test that
shows it on the circuit. A case is marked *covered* once that run exists in CI or
as a recorded make target, and *open* where the run is not built yet.

2. Findings
===========

The table lists every case, its severity, what was done and where it is shown.

.. list-table::
   :header-rows: 1
   :widths: 28 9 33 22 8

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Run or test
     - Status
   * - No single R_L holds S11 at ss_cold and NF at ff_hot. A poly R_L moves 14 %
       with the res corner and gm moves with temperature at fixed current.
     - blocks s11, noise_figure
     - R_L is n-diffusion (positive TC); it moves 3 % between ss_cold and ff_hot
       against 18 % for p-diffusion. It is 179 ohm, the most that holds S11 at
       ss_cold. LNA is lvt at L = 0.5 um. The NF estimate needs the model.
     - rx at ss_cold (s11); model at ff_hot (noise_figure)
     - s11 covered, NF open
   * - Passive switches lose their overdrive at ss_cold, R_sw reaches 14 to 20 ohm.
     - blocks s11
     - lvt switches of 256 um, 7.7 ohm at ss_cold and 1.62 V with the channel at
       0.6 V (DC), 5 ohm at tt. Wider switches were tried and cost more in port
       capacitance than they gave in R_sw.
     - rx at ss_cold; a one-path R_sw bench is not built yet
     - partly covered
   * - The active mixer breaks before it makes at ss_cold, so y collapses.
     - risks conversion_gain, gmrs, s11
     - Active pulses are 28 to 33 ps wider than the passive ones and overlap by
       13 to 16 ps at 1.0 V; passive pulses leave a gap of 6.5 to 7.6 ps at
       0.85 V, and at least 3 ps with 5 % skews of the timing devices.
     - bench/lo_buffer.sp at the three corners; receive at ss_cold
     - covered (no CI row for the pulse widths yet)
   * - The 300-cycle runs start far from the periodic state.
     - risks gmrs, s11, conversion_gain, the trim
     - The operating point is taken with every clock phase held high, and each
       figure is half the difference of runs with the tone at 0 and 180 degrees.
       Each run fails itself unless the LNA current is within 1 % of the DAC
       current and cg_db moved less than 0.05 dB over the last two 50-cycle
       windows. S11 settles with the tone response (about 47 cycles), so its
       drift is printed (s11_drift_db) and not gated.
     - receive, rx; tests/test_receiver.py
     - covered
   * - A level-based loop-gain bench reads a true 0.9 as 0.79, and a wide DAC
       span takes code 15 to G = 0.8.
     - blocks loop_gain
     - G comes from the decay rate of a seeded 5 mV first-harmonic pattern with the
       port open, against an RC run of the same load. DAC span 1.53 to 2.04 mA.
     - stability; tests/test_decay.py (records with G = 0.7, 0.9, 1.1)
     - covered
   * - A phase-map fault of k+3 passes every row.
     - blocks the faults check
     - The planted fault is the in-phase slip (lo_p<k> for bb<k>).
     - fault passive_in_phase, fails spec:s11
     - covered
   * - CI needs two to four times the planned CPU time.
     - risks the 30 minute aim
     - Trim from block runs, two in-circuit runs per corner, a fault aimed at the
       rx rows. A 300-cycle pair takes about 2 minutes on one thread, and the
       whole of CI 12 to 13 minutes on 8 cores.
     - CI report, build/signoff/anser/report.json
     - covered
   * - The input needs an external DC block, which only the benches supplied. A
       grounded source pulls the self-biased gate to about 0.1 V.
     - blocks every row in use
     - The series capacitor is inside the IP (dc_block, 100 pF of stacked MIM,
       4 ohm at 403.5 MHz), with its metal3 plates on the pin side. The benches
       drive rf_in through 50 ohm with no capacitor.
     - startup, whose antenna is a grounded 50 ohm, and its row gate_grounded_port
     - covered
   * - The start-up run is too short for its row to fail, because the final value
       is read at the end of the same run.
     - blocks startup
     - The final gate comes from a settled, self-biased switching run at code 0 in
       the same bench. The ramp run lasts 5.15 us after the supply reaches 90 %,
       and a gate still outside 2 % in its last LO cycle reads as the whole record,
       which is over the limit.
     - startup; tests/test_startup.py
     - covered
   * - The noise figure misses by 1.3 to 2 dB. .noise gives the LNA a gamma of
       1.75 to 1.93, not 0.6, and the load's noise is not cancelled at the
       baseband node that the passive mixer ties to the input.
     - blocks noise_figure
     - A noise budget from .noise of every block at each corner on the
       extracted core (make noise-budget, doc/noise_budget.rst), and four
       recorded sizing attempts aimed at ff_hot with S11 at ss_cold held
       (doc/failures.rst, section 4). The LNA is now 180/0.35 um; the estimate
       is 7.97 dB at ff_hot, and the first-harmonic equations allow no better
       than 6.75 dB there with S11 at its limit. The row stays open with its
       best estimate until the model gives its figure.
     - make noise-budget at the three corners; later the model's nf_db
     - open
   * - The LO leaks to the antenna: the switching of both arrays kicks charge
       into the port, and the LO is in band.
     - risk: emission in the MedRadio band
     - The receive bench prints the LO power delivered into the 50 ohm source at
       f_LO and 8 f_LO (lo_leak_dbm, lo8_leak_dbm), from the average of its 0 and
       180 degree runs. The arrays are drawn in a common-centroid order with the
       rf net symmetric to the eight passive switches.
     - receive at every corner (printed, no row)
     - covered
   * - C_B takes 2.2 mm2 of single MIM.
     - cost
     - The area is stated in the README; the baseband capacitors stay
       schematic.
     - README, area table
     - covered
   * - S11 at ss_cold has 0.7 dB of margin, which extraction and the crossings
       can take.
     - risks s11
     - Every sizing attempt is judged on S11 at ss_cold. The drawn core put
       0.44 pF on rf and took S11 at ss_cold to -8.72 dB. Every active LO window
       now lags its passive window by 110 to 180 ps (two matched stages in the
       active branch of lo_buffer), which turns the loop gain forward against
       the port's lag: S11 at ss_cold is -12.1 dB on the extracted core, and
       -10.8 dB at the worst crossing (ss devices at 85 C and 1.62 V).
     - rx at ss_cold on the extracted core; make crossings
     - covered
   * - The planted faults stop failing once the core is drawn: the in-phase patch
       touched a block that is no longer simulated, and a patch to the layout
       script leaves the copied GDS as it was.
     - blocks faults
     - The in-phase slip is planted in the top level's wiring of the core's LO
       lines, which stays schematic. The layout fault (two swapped LO straps of
       the passive array) rebuilds the layout in its copy with make layout.
     - faults of signoff/anser.toml (spec:s11) and signoff/rf_core.toml (lvs)
     - covered
   * - The trim's block runs lose their LNA once rf_core comes from its layout,
       because the extraction holds no lna subcircuit.
     - blocks every rx row
     - rx measures the LNA through rf_core's own ports: active switch 0 on,
       every passive switch off, the baseband nodes tied to the gate and the
       current read at vss_lna.
     - rx at every corner on the extracted core
     - covered
   * - The extracted core runs four times slower, since Magic extracts every
       finger as a device.
     - risks every time-out
     - make layout folds the fingers on the same nets into the schematic's
       devices (layout/merge_fingers.py), and signoff takes that netlist through
       the cell's extracted key, matched against the schematic with Magic's
       capacitance kept. A 20-cycle receive run took 11.3 s on the schematic,
       37.0 s on Magic's netlist and 17.3 s on the folded one.
     - CI's report and the times in the README
     - covered
   * - An R_sw row of 8 ohm at ss_cold fails when measured honestly, because the
       switch channel sits near 0.7 V.
     - risks a false row
     - The one-path bench (bench/rf_core_rsw.sp) biases the switch channel at the
       level that the drawn LNA sets when it carries its current, and prints
       r_sw_ohm. rf_core's own row bounds the port capacitance, derived from the
       specification's S11 at ss_cold.
     - rf_core_rsw and rf_core_port in signoff/rf_core.toml
     - covered
   * - A weak-inversion LNA breaks S11 at ss_cold through its gate capacitance.
     - risks s11
     - The noise budget carries the port capacitance, and every attempt is
       judged on S11 at ss_cold. A 400/0.5 um LNA took S11 at ss_cold to
       -8.90 dB and was not kept.
     - attempts in doc/failures.rst, each with rx at ss_cold
     - covered
   * - A lower vdd_lo turns the passive mixer off. The switch channel sits at
       the LNA's V_GS, so at 1.4 V on its gate one switch measured 58 ohm at tt
       and 698 ohm at ss_cold.
     - kills a planned mode
     - No vdd_lo economy mode is built. The power was taken from the LO
       buffer's sizing and the LNA's current density instead. Any future
       low-power state must check R_sw at its own gate level first.
     - none; the mode is not built
     - covered
   * - Twice the switch gates' power is out of reach with the present switches:
       scaling the passive driver alone costs the flat top that S11 needs at
       ss_cold and ss_hot.
     - blocks the power budget
     - The passive switch's overdrive came first: an LNA of 300/0.3 um at
       1.2 mA (V_GS 60 mV lower), passive switches of 208 um, then the buffer
       re-sized on its extraction. The whole IP takes 12.39 mW at tt; the
       11 mW aim is not met. Three attempts are recorded in the failures.
       The lower current density cost transistor IIP3 at ss_cold (make
       two-tone), which stands in the open items.
     - rx at ss_cold and ss_hot for each attempt, rx at tt, make crossings,
       make two-tone at tt and ss_cold before and after
     - covered; aim and IIP3 open
   * - The 8 f_LO emission is charge that the off-going passive switch leaves
       on a floating port, not edge mismatch, so matched edges do not cancel it.
     - risks emission in the MedRadio band
     - Two rows of the project's own hold the LO power in the source at f_LO
       and at 8 f_LO. The buffer bench and lo_timing print the floating time at
       1.4 V on lo_p. The 8 f_LO row misses and stands in the open items.
     - receive at every corner; lo_timing float_ps
     - f_LO covered, 8 f_LO open
   * - Timing margins of a few ps were signed on LO lines with no resistance,
       and phases 7 and 0 are neighbours in time but can be the farthest apart.
     - risks s11, conversion_gain
     - anser_rx carries every LO line as one pi section of metal 2 (the kit's
       sheet resistance), all of 100 um. lo_timing measures every adjacent
       pair of the whole receiver at the switch gates; at tt the worst pair is
       7 and 0, whose core straps differ most. Rows of the project's own bound the
       passive gap and the active overlap at every corner and over ten
       mismatch seeds.
     - lo_timing at every corner in CI and at the crossings; ten seeds at
       ff_cold
     - covered
   * - Wake-up from a short standby reads only the mirror's recovery, while
       C_B leaks through the active switches in about 20 ms at ff_hot.
     - risks a start-up claim
     - None yet; the standby state is not built.
     - none
     - open
   * - A channel-referred gate does not shorten the port's floating time: the
       float is the gap at 0.85 V plus each edge's travel up to the conduction
       level, both set by the channel, and at equal width more channel charge
       is left on the port.
     - sets the emission aside
     - The float and the 8 f_LO emission stay printed rows of their own; the
       drive's gain was to be counted in R_sw over the window and the LNA's
       freed bias. On the drive as built the narrower passive windows that
       the 0.85 V gap needs lengthened the float to 65 to 77 ps, and the charge
       left on the port moved the self-bias point that the runs must settle
       to. A fourth sizing started the passive window with a NAND on a sharp
       edge, which held the float at the present buffer's on the block bench,
       but drawn it ran 7 to 8 ps longer than the present buffer's at the same
       gap and gave 3.7 dB more emission at tt. A sixth opened each window on
       the previous phase's end, which never overlaps at the NAND's
       threshold, but its gap at 0.85 V still grows from 5 ps at ff_cold to
       25 ps at ss_cold, and the float with it (89 ps against 73 ps now).
       Since R_sw times the channel charge is fixed, R_sw at ss_cold cannot
       halve without more charge on the port (failures, section 7).
     - lo_timing float and gate levels at tt, ss_cold and ff_hot (and at
       ff_cold and ss_hot for the sixth sizing); rx at the ss_hot crossing
     - open; drive not in the receiver
   * - The stress bound as first written forbids the boost, since the bodies
       are at vss and the gate reaches about 2 V.
     - blocks the drive
     - The bound of bootstrapped switches: V_GS, V_GD and V_DS within the
       corner's vdd_lo, gate to body only while the device has no channel,
       junctions reverse-biased. A stress bench of the whole receiver applies
       it; the boosted devices pass with 0.19 V or more to spare, while
       stage 4P and its input are kicked past the rails by 62 to 120 mV, the
       Miller kick of every CMOS stage whose output rests at a rail. The
       present buffer's own last stage overshoots by 51 to 73 mV, so the
       bound cannot hold exactly at any CMOS driver (failures, section 7).
     - stress at tt, ss_cold and ff_hot (commit 7b4a6ba), at tt and ss_cold
       (commits d3381be and 146c9bb); the present buffer's block bench at
       tt, ss_cold and ff_hot
     - open; drive not in the receiver
   * - The operating point cannot set a gate behind a coupling capacitor, so
       the runs start with every passive switch off.
     - blocks every receiver run
     - A keeper holds each gate at bbcm at the operating point and a 100 kohm
       resistor ties rf to bb0, so rf and bb are equal there. Every block run
       that drives a passive gate includes the opposite phase that refreshes
       it and fails itself if the gate's low level still moves. The
       operating point still cannot hold the 5 to 12 mV that the gates' charge
       puts between rf and bb. With 4.48 nF of C_B on the common mode the
       300-cycle runs failed their own 1 % current check at the ss_hot
       crossing; the baseband capacitors, now split between vss and the
       opposite path, leave the common mode 140 pF a path, and every run
       settles within 0.03 %.
     - rx at every corner and the ss_hot crossing; lo_buffer, lo_timing and the
       model's window run with their settling checks (commits 7b4a6ba and
       d3381be)
     - settling covered; drive not in the receiver
   * - 1.6 pF of single MIM does not fit the buffer's cell.
     - cost
     - Both MIM layers are stacked over the buffer's devices with the middle
       plate on the gate, 2 x 0.63 pF for 160 um switches; the cell grows from
       41.5 x 12.4 to 46.3 x 14.1 um and the column of eight from 99 to 113 um.
     - DRC (KLayout and Magic), LVS and extraction of the redrawn buffer
       (commit 7b4a6ba)
     - covered on the drawn buffer; drive not in the receiver
   * - At ss, 1.98 V and -20 C, outside the five crossings, the passive gap
       falls under 3 ps and adjacent windows overlap at 0.85 V under mismatch.
     - margin
     - None yet; listed in the open items.
     - lo_timing at that corner
     - open
   * - The trim's block figure reads gm·Rs 5 % high, so its code is three steps
       low.
     - margin
     - Table scaled by a short receiver run; delay stages lengthened for S11 at
       ss_hot.
     - trim bench at every corner; rx at ss_hot
     - covered

3. Found sound
==============

Power, conversion gain, the k+4 phase map, the cancellation of switch noise at
gm·Rs = 1, the common-mode nature of the bias noise and the start-up time at
ss_cold were found sound in the review. The first four are shown by the rx and
receive runs; the noise claims wait for the model.

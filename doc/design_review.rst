==========================================
Anser receiver front-end: design review
==========================================

1. Method
=========

The plan was reviewed before any circuit existed, from the specification and the
plan alone, by hand calculation. A second reading of the plan later added two
cases. Each case below names the run or test that shows it on the circuit. A case
is marked *covered* once that run exists in CI, and *open* where the run is not
built yet.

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

3. Found sound
==============

Power, conversion gain, the k+4 phase map, the cancellation of switch noise at
gm·Rs = 1, the common-mode nature of the bias noise and the start-up time at
ss_cold were found sound in the review. The first four are shown by the rx and
receive runs; the noise claims wait for the model.

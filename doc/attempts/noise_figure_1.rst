==============================================================
Noise figure, attempt 1: shorter LNA and higher R_L
==============================================================

1. Sizing
=========

The first circuit had an LNA of 250/0.5 um, R_L of 179 ohm and passive switches
of 256 um. This attempt shortened the LNA and raised R_L on top of it, so that
less of the load's noise reached the baseband node. Five sizings were simulated.

.. list-table::
   :header-rows: 1

   * - Sizing
     - LNA (um)
     - R_L (ohm)
   * - 1a
     - 180/0.35
     - 179
   * - 1b
     - 180/0.35
     - 197
   * - 1c
     - 180/0.35
     - 215
   * - 1d
     - 160/0.25
     - 179
   * - 1e
     - 130/0.25
     - 179

2. Figures
==========

The NF estimate comes from `make noise-budget` at tt, ss_cold and ff_hot, and S11
and conversion gain from `signoff sim signoff/anser.toml rx --samples 0` at
ss_cold, all on the schematic of that time.

.. list-table::
   :header-rows: 1

   * - Sizing
     - NF tt, ss_cold, ff_hot (dB)
     - S11 ss_cold (dB)
     - CG ss_cold (dB)
   * - first circuit
     - 7.37, 6.70, 8.01
     - -9.68
     - -2.61
   * - 1a
     - 7.33, 6.64, 7.97
     - -9.84
     - -2.78
   * - 1b
     - 7.15, 6.48, 7.78
     - -8.72
     - -2.40
   * - 1c
     - 6.99, 6.33, 7.61
     - -7.69
     - -2.07
   * - 1d
     - 7.26, 6.55, 7.90
     - -9.74
     - -2.91
   * - 1e
     - 7.23, 6.53, 7.86
     - -9.33
     - -3.22

3. Outcome
==========

Sizing 1a was kept and the rest dropped. A higher R_L lowered the core's
conductance under the same shunt susceptance and broke S11 at ss_cold (-8.72 and
-7.69 dB). The shorter LNAs of 1d and 1e raised the gate by 17 and 43 mV, which
took overdrive from the passive switches at ss_cold, and 1d put the trim at code
0 at every corner. The best figure, 7.61 dB at ff_hot, belongs to a sizing that
misses the S11 limit.

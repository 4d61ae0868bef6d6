==============================================================
Noise figure, attempt 3: narrower passive switches
==============================================================

1. Sizing
=========

Sizing 1a (LNA 180/0.35 um, R_L 179 ohm, noise_figure_1.rst) with the passive
switches narrowed from 256 to 224 um, to take capacitance off the port and make
room for a higher R_L.

2. Figures
==========

The NF estimate comes from `make noise-budget` and the rest from
`signoff sim signoff/anser.toml rx --samples 0` at ss_cold and tt, on the
schematic of that time.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - NF estimate (dB)
     - 7.33
     - 6.63
     - 7.98
   * - S11 (dB)
     - -13.37
     - -9.62
     - not run
   * - conversion gain (dB)
     - -1.75
     - -2.96
     - not run
   * - R_sw, static (ohm)
     - not run
     - 16.7
     - not run

3. Outcome
==========

Dropped. The narrower switches took 0.13 pF off the port but raised R_sw at
ss_cold from 14.6 to 16.7 ohm, which lifted the real part of the input impedance
to 59.3 ohm. Near gm·Rs = 1 the switch resistance barely enters the NF estimate,
so narrower switches buy noise only through a higher R_L, which the match then
refuses.

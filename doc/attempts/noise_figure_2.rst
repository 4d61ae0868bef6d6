==============================================================
Noise figure, attempt 2: a wider LNA toward weak inversion
==============================================================

1. Sizing
=========

The LNA of sizing 1a (180/0.35 um, noise_figure_1.rst) was replaced by a device of
400/0.5 um, so that it ran nearer weak inversion, where its excess noise factor
gamma should fall. R_L stayed at 179 ohm and the passive switches at 256 um.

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
     - 7.44
     - 6.72
     - 8.10
   * - S11 (dB)
     - -10.59
     - -8.90
     - not run
   * - conversion gain (dB)
     - -1.48
     - -2.12
     - not run

3. Outcome
==========

Dropped. At ff_hot gamma only fell from 1.92 to 1.90, and the LNA's gm at the
DAC's lowest current (1.53 mA) was already 1.10 / Rs at 27 C, so the trim sat at
code 0 with gm·Rs 1.16 at ss_cold. The wider device put 0.44 pF more on the port,
and S11 at ss_cold missed its -9 dB limit.

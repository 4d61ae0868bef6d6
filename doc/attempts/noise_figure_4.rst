==============================================================
Noise figure, attempt 4: higher R_L with the active windows held back
==============================================================

1. Sizing
=========

Once the core was drawn, every active LO window was held back against its
passive window, which turned the loop gain forward and gave S11 margin at ss_cold
(-12.05 dB at R_L 179 ohm on the extracted core). R_L was then raised again to
197 ohm, sizing 1b of noise_figure_1.rst, on the extracted core with the LNA at
180/0.35 um and the passive switches at 256 um.

2. Figures
==========

S11 and conversion gain come from `signoff sim signoff/anser.toml rx --samples 0`
at 403.5 MHz, the loop gain from the stability bench at code 15, the NF estimate
from `make noise-budget`, all on the extracted core. The crossing is ss devices,
85 C and 1.62 V (sweeps/crossings.toml, ss_hot).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ss_hot crossing
   * - NF estimate (dB)
     - not run
     - not run
     - 7.78
     - not run
   * - S11 (dB)
     - -16.41
     - -10.53
     - -15.40
     - no figure
   * - conversion gain (dB)
     - -1.46
     - -2.53
     - -1.23
     - no figure
   * - loop gain at code 15
     - not run
     - 0.47
     - 0.58
     - not run

3. Outcome
==========

Dropped. At the ss_hot crossing, where R_L reaches about 233 ohm, rx failed its
own settling check: cg_db still moved 0.051 dB between its last two 50-cycle
windows. At R_L 179 ohm the same crossing settles with S11 -10.68 dB. 0.19 dB of
an estimate that is 1.8 dB over its limit was not worth a loop that settles too
slowly at a corner inside the specification's ranges. The sign-off runs at
ad8237d and b87979a carry the kept sizing, whose best figure was 8.03 dB at
ff_hot (model on the extracted core; 7.38 dB at tt, 6.67 dB at ss_cold).

=========================================
Anser receiver front-end: noise budget
=========================================

1. Design
=========

ngspice has no periodic noise analysis and its devices are silent in transient,
so the noise figure of the receiver is an estimate. Each noise source is taken
from .noise of its block at the operating point that the block has in the
circuit at the corner, and the sources are combined in the first-harmonic
equivalent of the architecture (section 3). The figures of sections 3 to 5 come
from the schematic, in one run of bench/noise_budget.py without --core on the
sizing with the LNA at 180/0.35 um, made before the core was drawn; section 7
gives the same run on the extracted core, which `make noise-budget` now makes.
Every figure is an estimate, not a measurement of the clocked circuit. The
source is at 290 K and the IF at 100 kHz.

2. Equivalent circuit
=====================

The source Rs drives the port, which carries the port capacitance C_p to ground.
The passive switch R_sw ties the port to the baseband node. From that node the
load x = a² Z_BB / N goes to ground, with Z_BB one path's R_L in parallel with
its C_B at the IF, and the LNA injects gm times the port voltage into it. Here
a = sinc(π/8) = 0.9745 and N = 8. The output is the voltage of the baseband node,
the quantity on the bb pins. With a resistive load, C_p = 0 and
k = ((Rs + R_sw) / (1 + gm R_sw))², the noise factor is

::

    F = 1/a² + (T / 290 K) [ k / (x Rs) + γ gm k / (a² Rs)
                             + (R_sw / Rs) (gm Rs - 1)² / (1 + gm R_sw)² ]

The first term is the source with its noise at the LO harmonics folded in by the
eight paths. The LNA carries 1/a² for the same reason, since its drain noise is
white and is commutated like the source's. anser/noise.py solves the same
two-node circuit with complex admittances, so that C_p and C_B enter, and scales
the switch and load parts to the densities that .noise gives for them.

The parts are taken from the runs listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - Part
     - Density
     - Run at each corner
   * - source
     - 4kT₀/Rs, times 1/a² for folding
     - none
   * - load
     - 4kT/R_L per path, x = a² Z_BB / N
     - bb_load with bb4 in antiphase to bb0 and bbcm and the other paths held, R_L,
       the signal's path capacitance and noise from bb0
   * - LNA
     - γ 4kT gm, times 1/a²
     - rf_core by its ports, lo_a0 high and every other LO line low, the
       baseband held at the gate's DC level, current read at vss_lna
       through a noiseless CCVS, at 403.5 MHz
   * - switch
     - 4kT/R_sw
     - rf_core with lo_p4 high, rf and bb0 held at the baseband DC level
   * - DAC
     - common-mode current, leaking σ²/(a² N) through R_L mismatch σ
     - bias_dac at the trimmed code into a held bbcm, at 100 kHz

The LNA is measured through rf_core's ports so that the same bench runs on the
extracted core (`bench/noise_budget.py --core FILE`). Its current is the DAC's at
the code that the bench's own trim search picks (nearest gm·Rs = 1 at the
corner's process, 1.8 V and 27 C, as in the rx testbench), and the gate and
baseband sit at the DC level where the LNA takes that current.

3. Block figures
================

The table below lists the block figures at each corner.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - DAC code (bench's own trim search)
     - 5
     - 7
     - 3
   * - DAC current at the corner (mA)
     - 1.697
     - 1.759
     - 1.634
   * - gate and baseband DC level (V)
     - 0.675
     - 0.722
     - 0.626
   * - LNA gm, real part at 403.5 MHz (mS)
     - 19.73
     - 21.75
     - 17.74
   * - LNA γ = S_id / (4kT gm)
     - 1.772
     - 1.670
     - 1.880
   * - passive switch R_on, static (ohm)
     - 5.62
     - 14.61
     - 4.38
   * - passive switch noise over 4kT / R_on
     - 0.859
     - 0.855
     - 0.843
   * - active switch R_on, static (ohm)
     - 22.47
     - 58.53
     - 17.53
   * - R_L (ohm)
     - 179.2
     - 182.2
     - 177.0
   * - C_B with wiring (pF)
     - 561
     - 626
     - 499
   * - capacitance of rf_core's rf port (pF)
     - 1.515
     - 1.573
     - 1.452
   * - port capacitance at the pin, C_p (pF)
     - 1.831
     - 1.889
     - 1.769
   * - DAC common-mode noise at 100 kHz (A²/Hz)
     - 3.05e-20
     - 3.21e-20
     - 2.93e-20

R_L makes exactly its thermal noise in .noise. The switches, in triode with no
drain current, make about 0.85 of 4kT / R_on. The port capacitance is nearly
twice the 1 pF that the architecture budgets; the passive switches hold about
1 pF of it, the series capacitor's bottom plate 0.31 pF and the LNA the rest.

4. Budget
=========

The table below gives the parts of the noise factor at the baseband node and the
NF estimate at each corner.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Part
     - tt
     - ss_cold
     - ff_hot
   * - source, with folding
     - 1.053
     - 1.053
     - 1.053
   * - load R_L
     - 2.440
     - 1.946
     - 2.995
   * - LNA
     - 1.912
     - 1.610
     - 2.209
   * - passive switches
     - 0.004
     - 0.008
     - 0.005
   * - DAC, 1 % R_L mismatch
     - 0.001
     - 0.001
     - 0.001
   * - noise factor F
     - 5.411
     - 4.618
     - 6.263
   * - **NF estimate (dB)**
     - **7.33**
     - **6.64**
     - **7.97**
   * - NF estimate in the load current (dB)
     - 4.76
     - 4.29
     - 5.18

The worst corner is ff_hot at 7.97 dB, against the specification's 6 dB, so the
noise_figure row is not met. The load's noise is the largest part: the loop
cancels it in the current of the load branch, not in the voltage of the node
that the passive mixer ties to the input, which is the baseband output. The last
row is the estimate if the next stage sensed the load current instead. The
same bench gave 7.37, 6.70 and 8.01 dB on the first circuit (LNA 250/0.5 um).
The sizing attempts are recorded in the failures, section 4.

5. Bound
========

The equations set a floor that no sizing of this topology passes. At ff_hot,
with R_L free, gm·Rs anywhere in the specification's range of 0.75 to 1.25, the
other parts as measured and S11 of the equivalent held at -9 dB, the lowest
estimate is the one below.

.. list-table::
   :header-rows: 1
   :widths: 56 14 30

   * - Case
     - NF (dB)
     - at
   * - γ and port capacitance as measured
     - 6.72
     - gm·Rs 0.75, R_L 314 ohm
   * - γ as measured, no port capacitance
     - 6.65
     - gm·Rs 0.75, R_L 328 ohm
   * - γ 1.5 (deep weak inversion), no port capacitance
     - 6.27
     - gm·Rs 0.75, R_L 328 ohm

Every case needs gm·Rs at the bottom of its range and R_L 1.8 times the present
one, which the match at ss_cold does not allow. The bound is optimistic: the
equivalent gives S11 of -12.6 dB at ss_cold where the rx testbench gives
-9.84 dB, because it leaves out the loop's phase lag and takes R_sw as static.
The noise_figure row therefore stays open with its best figure.

6. Limits of the estimate
=========================

- R_sw is the static on-resistance. In the circuit the passive switch conducts
  over a shorter window, so its part is low, but near gm·Rs = 1 it stays below
  0.01 of F.
- The LNA's noise is read at 403.5 MHz and folded as white noise. Its noise at
  the IF, flicker included, is common mode in the baseband and leaves the first
  harmonic. The active switch sits in the LNA's measured path, so its noise is
  in the LNA part.
- The DAC's noise reaches bbcm and splits equally over matched loads, where the
  first harmonic rejects it. A 1 % mismatch of R_L is assumed for the DAC part;
  the kit's n-diffusion resistor has no mismatch model.
- The bench's trim search is the rx testbench's own block run (anser/blocks.py),
  which reaches the LNA drain through an active switch, so both pick the same
  code. One code is 2 % of the current and about 0.02 dB of NF.

7. Extracted core
=================

`make noise-budget` runs the same bench on the extractions of rf_core and of
the LO buffer (``python3 bench/noise_budget.py --core build/layout/rf_core.spice
--buffer build/layout/lo_buffer.spice``). The table below gives its estimate at
each corner for the present sizing (LNA 300/0.3 um at 1.2 mA, passive switches
of 208 um), run at commit e25e836, and the figures of the first extracted core
(LNA 180/0.35 um at 1.7 mA, passive switches of 256 um) beside them.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - first extracted core
   * - capacitance of rf_core's rf port (pF)
     - 1.893
     - 1.957
     - 1.858
     - 1.927, 1.989, 1.884
   * - port capacitance at the pin (pF)
     - 2.192
     - 2.258
     - 2.078
     - 2.227, 2.293, 2.161
   * - LNA γ
     - 1.668
     - 1.567
     - 1.749
     -
   * - noise factor F
     - 5.301
     - 4.538
     - 6.117
     - 5.414, 4.627, 6.266
   * - NF estimate (dB)
     - 7.24
     - 6.57
     - 7.87
     - 7.34, 6.65, 7.97
   * - NF estimate in the load current (dB)
     - 4.60
     - 4.14
     - 4.98
     - 4.77, 4.31, 5.20

The bound at ff_hot, with γ and port capacitance as measured on the extracted
core, is 6.65 dB (gm·Rs 0.75, R_L 307 ohm), against 6.75 dB for the first
extracted core. The estimate leaves out the LO timing: the active windows of
the receiver lag their passive windows by 108 to 199 ps, which the
first-harmonic equivalent does not hold.

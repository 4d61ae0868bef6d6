# Anser

Anser is a current-reuse receiver front-end for the 402 to 405 MHz MedRadio band
on SKY130 (sky130A, 1.8 V devices only), the input of a wearable patient monitor.
A common-source LNA is stacked under an 8-path active mixer. Each path ends in an
RC load, and an 8-path passive mixer ties each baseband node back to the input
half an LO period after its own active window. That frequency-translational loop
sets a 50 ohm match from the LO, biases the LNA gate from the baseband common
mode and centres the cancellation of switch noise at gm·Rs = 1. A series
capacitor inside the IP keeps the self-biased gate off the pin, so the input
takes a grounded source or antenna with no external part.

The LNA and both switch arrays form the drawn core, rf_core, laid out in Magic
from the kit's device generators with the eight paths of each array in a
common-centroid order. The LO buffer is drawn too, one phase a cell. Every bench
simulates the extractions of both; the loads, the DAC and the series capacitor
stay schematic. The top level carries each LO line from a buffer to the core's
gate strap as one pi section of metal 2 (100 um, from the buffers' floorplan in
ip/anser_rx.spice). Each LO buffer holds its active window back against its
passive window (by 108 to 199 ps at the switch gates), which turns the loop gain
forward against the lag of the port capacitance and keeps the match at ss_cold
and ss_hot. The LNA runs at 1.2 mA from a 300/0.3 um device, which sets the
passive switches' channel 60 mV lower than a 180/0.35 um LNA at the same gm and
so lets narrower switches and a lighter LO driver hold the match.

## 1. Block diagram

```
            vdd                 vdd
             |                   |
   iref ->[bias_dac]<- trim<3:0> |
             | I_dac (common mode only)
           bbcm ---+---- ... ---+            bb_load: 8 x R_L from bbcm,
                  R_L          R_L                    8 x C_B to vss
                   |            |
   bb<0> ----------+  ...  bb<7>+----------> eight baseband outputs
     |  |                  |  |
     |  +--[active k]--y   |  +--[passive]--+
     |       (lo_a<k>) |   |   (lo_p<k+4>)  |
     |              [lna] gate = rf --------+--[dc_block]-- rf_in
     |                 |
     |              vss_lna
   lo_in<k> ->[lo_buffer x8]-> lo_a<k> (active switch k)
                               lo_p<k> (passive switch of bb<k+4>)
```

The blocks are one file each in `ip/`.

| Cell | File | Contents |
|---|---|---|
| anser_rx | ip/anser_rx.spice | top level, wiring and the 16 LO lines |
| rf_core | ip/rf_core.spice, layout/rf_core.tcl | lna, mixer_active, mixer_passive; drawn |
| lna | ip/lna.spice | nfet_01v8_lvt, 300/0.3 um in 60 fingers, source on its own pin |
| mixer_active | ip/mixer_active.spice | 8 lvt switches, 64/0.15 um |
| mixer_passive | ip/mixer_passive.spice | 8 lvt switches, 208/0.15 um, bb<k> gated by lo_p<k+4> |
| dc_block | ip/dc_block.spice | 100 pF of stacked MIM in series with the input |
| bb_load | ip/bb_load.spice | 8 n-diffusion R_L of 179 ohm, 8 MIM C_B of 560 pF, 50 pF on bbcm |
| bias_dac | ip/bias_dac.spice | PMOS mirror of iref, 1.01 to 1.37 mA in 16 codes |
| lo_buffer | ip/lo_buffer.spice, layout/lo_buffer.tcl | one phase, inverter chain with a passive output and a delayed active output; drawn |
| lo_line | ip/lo_line.spice | one LO line, a pi section of metal 2 |

## 2. Ports

The ports of anser_rx are listed below in netlist order.

| Port | Direction | Level | Purpose |
|---|---|---|---|
| rf_in | in | any DC, 50 ohm source | antenna input |
| bb0 to bb7 | out | DC equal to the LNA gate bias, about 0.6 to 0.7 V | baseband phases |
| lo_in0 to lo_in7 | in | 0 or vdd, 12.5 % duty | 8-phase clock, lo_in k high in window k |
| trim0 to trim3 | in | 0 or vdd, static | DAC code, trim0 is the LSB |
| iref | in | 20 uA sunk by the bench | reference of bias_dac |
| vdd, vdd_lo | supply | 1.62 to 1.98 V | core and LO buffers |
| vss, vss_lna | ground | 0 | vss_lna is the LNA source alone |

## 3. Results

The datasheet (doc/datasheet.rst) holds these figures with the model's
parameters, the trim, the mismatch spread, the crossings and the noise figure,
and `make plots` draws its plots from a sign-off run.

Every figure below comes from one clean-clone run of `.ci/run` (`make test`) at
commit ad8237d, bench and corner as named. Every transistor bench simulates
rf_core from its extraction (Magic, capacitance only, fingers folded by `make
layout`) and the other blocks from their schematics; signoff's own table calls
these rows "schematic" because of those blocks, and each run's cells.spice holds
"rf_core, extracted by the project". The rows of the model bench come from the
Verilog-A model, whose parameters come from block runs at the same corner on the
extracted core. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C,
res and cap high) and ff_hot (ff, 1.98 V, 85 C, res and cap low); the LO is at
403.5 MHz unless stated.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| function (cg_db at code 8) | at least -5 dB | -1.61 | -2.90 | -1.41 | receive |
| conversion_gain (after trim) | at least -5 dB | -1.64 | -2.91 | -1.44 | rx |
| s11 (after trim) | at most -9 dB | -16.43 | -12.16 | -14.26 | rx |
| s11_band_edges, 402 and 405 MHz | at most -9 dB | -16.45, -16.40 | | | rx |
| gmrs (after trim) | 0.75 to 1.25 | 0.963 | 1.064 | 0.863 | rx |
| gmrs_untrimmed (code 8, stretch) | reported | 1.036 | 1.111 | 0.956 | rx |
| power | at most 20 mW at tt | 15.8 | 12.5 | 20.6 | rx |
| loop_gain (code 15, port open) | at most 0.8 | 0.65 | 0.52 | 0.59 | stability |
| startup (settle_us, code 0) | at most 5 us | 2.88 | 3.28 | 2.52 | startup |
| gate_grounded_port (own row) | 0.5 to 0.8 V | 0.665 | 0.710 | 0.619 | startup |
| lo_leakage (own row, f_LO) | at most -57 dBm | -71.2 | -80.7 | -68.8 | receive |
| lo8_leakage (own row, 8 f_LO) | at most -47 dBm | -32.2 | -33.9 | -30.6 | receive, open |
| noise_figure (model, estimate) | at most 6 dB | 7.38 | 6.67 | 8.03 | model, open |
| model_agreement | at most 1 dB | 0.36 | 0.64 | 0.29 | model |
| iip3_oob (model, stretch) | at least +10 dBm | 28.6 | 18.3 | 32.4 | model |

The trim chose codes 5, 7 and 3 at tt, ss_cold and ff_hot. Over five mismatch
seeds at tt, conversion gain lies between -1.67 and -1.64 dB, S11 between -16.46
and -16.34 dB and gm·Rs between 0.949 and 0.962. The input impedance after trim
is 43.8 - j12.9 ohm at tt, 69.0 - j23.0 ohm at ss_cold and 37.6 - j11.8 ohm at
ff_hot. Power at ss_cold and ff_hot is printed by rx; the specification bounds
it at tt only.

The model reads the conversion gain at the LO as -1.28, -2.27 and -1.15 dB and
S11 as -14.92, -11.04 and -14.29 dB at tt, ss_cold and ff_hot. Its noise
figure at a 100 kHz IF is an estimate from .noise of the blocks (ngspice has no
periodic noise analysis). It misses the 6 dB limit at every corner; the
first-harmonic equations allow no better than 6.75 dB at ff_hot with S11 at its
limit, after four recorded sizing attempts (doc/failures.rst, section 4), so
noise_figure is an open item. When the next stage senses the load current
at a virtual ground, the model gives 4.85, 4.36 and 5.29 dB (nf_current_db, a
figure of its own and not the row). The out-of-band IIP3 counts the LNA's cubic
term only.

The drawn core has a configuration of its own (signoff/rf_core.toml), which the
same run signed off (SIGNOFF PASS): DRC (KLayout and Magic), LVS, extraction, the
layout fault and the rows below, on the extracted core.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| port_capacitance (own row) | at most 2.5 pF | 2.04 | 2.10 | 1.93 | rf_core_port |
| switch_resistance (stretch, ohm) | reported | 5.68 | 14.84 | 4.43 | rf_core_rsw |

The port capacitance limit follows from the specification's S11 of -9 dB at
ss_cold, first order, from the schematic core; signoff/rf_core.toml gives the
derivation. The switch resistance is one passive switch with its gate at vdd
and its channel at the level that the drawn LNA sets at 1.8 mA (0.68, 0.72 and
0.63 V), far over the architecture's 8 ohm budget at ss_cold, where the match
still holds. Over its real LO window the same switch acts as 6.75, 17.33 and
5.13 ohm (the model bench's block run), the figure the model takes.

The rows lo_leakage and lo8_leakage bound the LO power that reaches the 50 ohm
source, from the mean of the receive bench's two runs, by the receiver spurious
limits commonly applied to MedRadio devices (-57 dBm below 1 GHz and -47 dBm
above). The rows were added after the run at ad8237d, and their figures are
those that its receive bench printed. A receive run at tt on the current tree
gave -71.16 and -32.16 dBm. The figure at 8 f_LO misses at every corner and is the second
open item. At each window change the port floats for about 33 ps (the gap and
the edges of lo_p between 0.85 V and the conduction level near 1.4 V), and the
passive switch that turns off leaves about half of its channel charge (about
70 fC, 35 mV on the 2 pF port) on rf until the next switch ties rf to its
560 pF path.

The crossings of the specification's ranges and a 30-seed mismatch run are
recorded in doc/crossings.rst, and the design failures in doc/failures.rst.

Notes on the figures:

- gm·Rs is Re(I_lna / V_gate) at the LO times 50 ohm, with V_gate the LNA gate
  behind the series capacitor. gmrs_untrimmed is the block-run estimate (DAC and
  LNA through rf_core's ports) at code 8 at the corner, the spread before trim.
- Each 300-cycle figure is half the difference of two runs with the tone at 0
  and 180 degrees, from an operating point with every clock phase held high, at
  trtol 14 (doc/failures.rst, section 2: the default read S11 at tt 1.2 dB
  high). A run fails itself unless the LNA current is within 1 % of the DAC
  current and cg_db moved less than 0.05 dB between the last two 50-cycle
  windows. S11 settles more slowly than the gain; its drift is printed by every
  run as s11_drift_db (at most 0.11 dB in this run, with S11 at least 3 dB
  inside its limit).
- The loop gain is an upper bound: the decay fit includes a floor left by the
  pattern before the kick, and shorter watches of the same records give lower
  figures (doc/failures.rst, section 2).
- Power counts vdd and vdd_lo. The eight LO buffers take most of it; the drawn
  core's LO wiring and the delay stages took it from 13.9 mW (first circuit) to
  15.8 mW at tt.

### Area

The table gives the area of each block. rf_core is drawn; the other blocks are
schematic, so their area is that of their capacitor plates or an estimate from
their devices (twice the gate area for diffusion and contacts), with no wiring.

| Block | Area (mm²) | Source |
|---|---|---|
| rf_core | 0.0087 | drawn, 181.25 x 48.05 um (signoff's rf_core.area_um2) |
| bb_load C_B | 2.240 | 32 plates of 264.6 x 264.6 um of single MIM |
| bb_load bypass and R_L | 0.025 | one 158 x 158 um plate; R_L bodies 192 um² |
| dc_block | 0.025 | two stacked pairs of 111.6 x 111.6 um |
| bias_dac and 8 lo_buffer | about 0.01 | device estimate |
| total | about 2.31 | |

C_B takes 97 % of the area. Stacking a second MIM layer over it, as the input
capacitor does, would halve it; the baseband capacitors stay schematic.

### CI time

The clean-clone run at ad8237d took 27 minutes 2 s on this machine's 8 cores
and 141 CPU minutes (user and system), with SIGNOFF OPEN on
signoff/anser.toml and SIGNOFF PASS on signoff/rf_core.toml. The spec check took
1342 s, the fault check 246 s (three rx runs for the in-phase fault and three
model runs for the load fault) and the drawn core's configuration 25 s. The host
was slower in that run than in the clean-clone run just before it (at 723dabb,
with the pair's trtol set for the first run only): the startup and stability
benches, whose decks did not change between the two, took 1.55 times as long,
and that run took 17 minutes 54 s and 104 CPU minutes for the same checks. The
longest single runs are the startup bench's, 714 to 762 s of wall time with
the other runs sharing the cores, against a 60-minute time-out; a model or rx
run took 4.5 to 6.5 minutes, against 30.

The model bench adds six transistor pairs (its own at three corners and its
fault's), and the KLU solver, trtol 14 on the pair and a shorter settled run
and a coarser step in the startup bench took back most of that (doc/failures.rst,
section 3). On a host two to three times slower than this machine at its faster
speed, the whole run would take about 35 to 55 minutes on 8 cores and 210 to 315
CPU minutes, so it stays over the aims of 30 minutes and about 200 CPU minutes,
and a 2-core machine of that speed would need 105 to 160 minutes against CI's
120. Each 300-cycle pair is fixed by the specification (300 cycles, two tone
phases), and the 22 pairs of a run make up about two thirds of its CPU time.

## 4. Use

The project needs `signoff`, the sign-off command installed on this machine
(`signoff help`), ngspice 45, OpenVAF, Magic, netgen and KLayout, the sky130A PDK under
`$PDK_ROOT` (default /opt/pdk), Python 3 with its venv module, make and patch.
The Makefile makes its own Python environment with NumPy and pytest under
build/venv, because a system Python may refuse pip. `signoff run` judges every
row of the specification at the corners tt, ss_cold and ff_hot and with five
mismatch seeds, and the drawn core's DRC, LVS and extraction. Only a run whose
last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed is on the list of open items in `signoff/pending`.

On a fresh machine, this draws the core and runs the whole receiver at the
typical corner, printing its figures:

    make typical

The target ends in make's `Error 1` while a row is missed at tt, because
`signoff sim` then exits 1 (noise_figure and lo8_leakage miss now). Its last
lines name the rows that were not met and print the open items of
`signoff/pending`, so a missed row found there is a known open item and not a
fault of the installation. `TYPICAL_JOBS` limits the cores it uses.

This passes the tests (pytest, then `signoff run` on every configuration in
`signoff/`, then the open items), as CI does:

    make test

`.ci/run` installs what the tests use and then runs `make test`. The targets
below are run by hand and their results are recorded in doc/.

| Target | What it does | Record |
|---|---|---|
| layout | draws rf_core (build/layout/rf_core.gds) and folds its extraction | |
| model | compiles the baseband model (build/model/anser_bb.osdi) with OpenVAF | |
| plots | the datasheet's plots from a sign-off run's records (PLOTS_RUN, default build/signoff/anser) | doc/*.png |
| plot | the picture of the layout | doc/rf_core_layout.png |
| noise-budget | NF estimate from .noise at the three corners, extracted core | doc/noise_budget.rst |
| crossings | block benches and rx at the five crossing corners | doc/crossings.rst |
| mismatch | rx at tt over 30 mismatch seeds | doc/crossings.rst |

The block testbenches (bench/lo_buffer.sp, bench/bias_dac_codes.sp and
bench/bb_load_rc.sp) run at tt by hand from the project's root, for example
`ngspice -b bench/lo_buffer.sp`. Their .lib line names the kit as
`$PDK_ROOT/sky130A`, which ngspice 45 expands from the environment, so
`PDK_ROOT` must be set; without it ngspice stops with "Cannot read
environmental variable PDK_ROOT".

## 5. Files

| Folder | Contents |
|---|---|
| ip/ | the blocks |
| model/ | the baseband model in Verilog-A |
| layout/ | the Magic script that draws rf_core, the finger folding of its extraction, the layout picture's generator |
| bench/ | testbenches (ngspice decks) and their post scripts; bench/rx.py is the trim and in-circuit bench, bench/model.py the model against the transistors, bench/noise_budget.py the noise estimate |
| anser/ | measurement code: first harmonics, S11, gm·Rs, LO leakage, the decay fit, the trim search and its block runs, the model's parameters and figures, the noise equations |
| sweeps/ | the crossings and mismatch runs outside CI |
| signoff/ | the sign-off configurations (receiver and drawn core), the locked limits and the open items |
| tests/ | pytest tests, test inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | the datasheet and its plots (doc/plots.py), the design review, the failures met on the way, the noise budget, the crossings and mismatch, the layout picture |

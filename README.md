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
| anser_rx | ip/anser_rx.spice | top level, wiring only |
| rf_core | ip/rf_core.spice | lna, mixer_active, mixer_passive |
| lna | ip/lna.spice | nfet_01v8_lvt, 250/0.5 um, source on its own pin |
| mixer_active | ip/mixer_active.spice | 8 lvt switches, 64/0.15 um |
| mixer_passive | ip/mixer_passive.spice | 8 lvt switches, 256/0.15 um, bb<k> gated by lo_p<k+4> |
| dc_block | ip/dc_block.spice | 100 pF of stacked MIM in series with the input |
| bb_load | ip/bb_load.spice | 8 n-diffusion R_L of 179 ohm, 8 MIM C_B of 560 pF, 50 pF on bbcm |
| bias_dac | ip/bias_dac.spice | PMOS mirror of iref, 1.53 to 2.04 mA in 16 codes |
| lo_buffer | ip/lo_buffer.spice | one phase, inverter chain with a passive and an active output |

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

Every figure below comes from the schematic (no block is drawn yet) in one run of
`signoff run signoff/anser.toml`, bench and corner as named. The corners are tt
(1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, res and cap high) and ff_hot (ff,
1.98 V, 85 C, res and cap low); the LO is at 403.5 MHz unless stated.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| function (cg_db at code 8) | at least -5 dB | -1.63 | -2.59 | -1.49 | receive |
| conversion_gain (after trim) | at least -5 dB | -1.65 | -2.61 | -1.50 | rx |
| s11 (after trim) | at most -9 dB | -11.87 | -9.68 | -11.58 | rx |
| s11_band_edges, 402 and 405 MHz | at most -9 dB | -11.88, -11.85 | | | rx |
| gmrs (after trim) | 0.75 to 1.25 | 0.965 | 1.065 | 0.871 | rx |
| gmrs_untrimmed (code 8, stretch) | reported | 1.025 | 1.119 | 0.938 | rx |
| power | at most 20 mW at tt | 13.9 | 11.0 | 18.5 | rx |
| loop_gain (code 15, port open) | at most 0.8 | 0.47 | 0.33 | 0.52 | stability |
| startup (settle_us, code 0) | at most 5 us | 2.85 | 3.24 | 2.50 | startup |
| gate_grounded_port (own row) | 0.5 to 0.8 V | 0.652 | 0.695 | 0.608 | startup |

The trim chose codes 6, 7 and 5 at tt, ss_cold and ff_hot. Over five mismatch
seeds at tt, conversion gain lies between -1.71 and -1.64 dB, S11 between -11.87
and -11.64 dB and gm·Rs between 0.953 and 0.966. The input impedance after trim
is 38.9 - j20.5 ohm at tt and 50.3 - j34.9 ohm at ss_cold.

The rows noise_figure and model_agreement, and the stretch row iip3_oob, need the
Verilog-A model, which is not built yet; they stand in `signoff/pending`, as do
the drawn core and its layout fault. The rows conversion_gain, s11 and
s11_band_edges ask for the extracted core and are met here on the schematic only.

Notes on the figures:

- gm·Rs is Re(I_lna / V_gate) at the LO times 50 ohm, with V_gate the LNA gate
  behind the series capacitor. gmrs_untrimmed is the block-run estimate (DAC and
  LNA alone) at code 8 at the corner, the spread before trim.
- Each 300-cycle figure is half the difference of two runs with the tone at 0
  and 180 degrees, from an operating point with every clock phase held high. A
  run fails itself unless the LNA current is within 1 % of the DAC current and
  cg_db moved less than 0.05 dB between the last two 50-cycle windows. S11
  settles more slowly than the gain and moved up to 0.05 dB between those
  windows; its drift is printed by every run as s11_drift_db.
- Power counts vdd and vdd_lo; eight LO buffers take about 11.3 mW of the
  13.9 mW at tt.
- The longest single run is the startup bench, at most 7.7 minutes on one thread
  (its settled run and its 5.7 us ramp, wall time with the other runs sharing
  8 cores); an rx run takes about 2 minutes. The whole of CI took 12 to 13 minutes
  on 8 cores and 54 to 57 CPU minutes in two runs. The startup bench has a
  60-minute time-out and the others 30 minutes, since the CI host took twice as
  long for the fault check as this machine on two cores.

## 4. Use

The project needs `signoff`, the sign-off command installed on this machine
(`signoff help`), ngspice 45, the sky130A PDK under `$PDK_ROOT`, Python 3 with
NumPy and pytest, make and patch. `signoff run` judges every row of the
specification at the corners tt, ss_cold and ff_hot and with five mismatch
seeds. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN
means that everything that failed is on the list of open items in
`signoff/pending`.

On a fresh machine, this runs the whole receiver at the typical corner and
prints its figures (make installs NumPy and pytest where they are missing):

    make typical

and this passes the tests (pytest, then `signoff run` on every configuration in
`signoff/`, then the open items), as CI does:

    make test

`.ci/run` installs what the tests use and then runs `make test`.

## 5. Files

| Folder | Contents |
|---|---|
| ip/ | the blocks |
| bench/ | testbenches (ngspice decks) and their post scripts; bench/rx.py is the trim and in-circuit bench |
| anser/ | measurement code: first harmonics, S11, gm·Rs, the decay fit, the trim search |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| tests/ | pytest tests, test inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | the design review and the failures met on the way |

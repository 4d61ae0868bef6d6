# Test inputs

These files are written by the project for its tests. Some are generated, and
their generators are kept here.

| File | Made by |
|---|---|
| rc_tran.txt | ngspice 45 from rc_tran.cir |
| rc_ac.txt, rc_multiscale.txt | ngspice 45, other wrdata forms of the same RC that the reader must refuse |
| decay_rc.txt, decay_g070.txt, decay_g090.txt, decay_g110.txt | make_decay_records.py (fixed seed) |
| garbled_*.txt, empty.txt | written by hand from rc_tran.txt, each with one defect |
| fingers.spice | written by hand in the form of Magic's ext2spice output: fingers on the same nets, swapped, on another gate and of another length |
| fingers_garbled.spice | fingers.spice with one size that is not a number |
| fingers_inverter.spice | written by hand in the same form: an inverter whose output node has both N and P diffusion |

* ---------------------------------------------------------------------------
* lo_line.spice  LO line from a buffer to the core's gate strap
* ---------------------------------------------------------------------------

* Magic extracts capacitance only, so each line between a buffer and rf_core is
* carried here as one pi section. Metal 2, 1 um wide: the kit's sheet resistance
* (it follows the res corner) and Magic's nominal 17.5 aF/um2 of area and
* 37.76 aF/um of edge to substrate, 0.093 fF/um in all.
.subckt lo_line near far vss length=100
Rline  near far  sky130_fd_pr__res_generic_m2 w=1 l={length}    $ 13 ohm at 100 um
Cnear  near vss  {length*46.5e-18}
Cfar   far  vss  {length*46.5e-18}
.ends lo_line

* rf_core_rsw.sp  on-resistance of one passive switch at the self-biased level
* ---------------------------------------------------------------------------
* Include
* ---------------------------------------------------------------------------
.include ../ip/rf_core.spice

* ---------------------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------------------
.param vdd   = 1.8
.param ibias = 1.2m

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------
* The bias current enters bb0, whose active switch feeds the LNA drain and whose
* passive switch ties it to rf, so rf settles at the LNA's own V_GS for 1.2 mA.
* The switch under test (bb1, gated by lo_p5) then sits at that channel level,
* with bb1 held there by the switch alone.
Vdd    vdd     0    {vdd}
Ibias  vdd     bb0  {ibias}
Iprobe 0       bb1  dc 0 ac 1

* Gates held at vdd, the DC level of the LO buffer's high output
Von    lo_on   0    {vdd}
Voff   lo_off  0    0

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
Vlna   vss_lna 0    0

Xdut   rf bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7
+      lo_on lo_off lo_off lo_off lo_off lo_off lo_off lo_off
+      lo_off lo_off lo_off lo_off lo_on lo_on lo_off lo_off 0 vss_lna rf_core

* Unused paths at the same level, off
Rbb2   bb2     rf   1meg
Rbb3   bb3     rf   1meg
Rbb4   bb4     rf   1meg
Rbb5   bb5     rf   1meg
Rbb6   bb6     rf   1meg
Rbb7   bb7     rf   1meg

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------
* The probe current into bb1 can only leave through the switch under test, so the
* drop across it over the probe current is R_sw, at 1 MHz where the wire loads
* draw nothing.
.control
op
let channel_v = v(rf)
let lna_ma    = i(vlna)*1e3
echo "channel_v = $&channel_v"
echo "lna_ma = $&lna_ma"
ac lin 1 1meg 1meg
let r_sw_ohm  = real(v(bb1) - v(rf))
echo "r_sw_ohm = $&r_sw_ohm"
.endc
.end

* rf_core_port.sp  port capacitance of rf_core at the LO
* ---------------------------------------------------------------------------
* Include
* ---------------------------------------------------------------------------
.include ../ip/rf_core.spice

* ---------------------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------------------
.param vdd     = 1.8
.param flo_mhz = 403.5
.param ibias   = 1.2m

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------
* Path 0 is in its window: its active switch feeds the LNA drain and its passive
* switch ties bb0 to rf, as at any instant of the running LO. The bias current
* into the joined baseband nodes sets the LNA at its operating current, and the
* bypass makes them AC ground.
Vdd    vdd     0    {vdd}
Ibias  vdd     bb   {ibias}
Cbb    bb      0    1u
Iprobe 0       rf   dc 0 ac 1

* Gates held at vdd, the DC level of the LO buffer's high output
Von    lo_on   0    {vdd}
Voff   lo_off  0    0

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
Vlna   vss_lna 0    0

Xdut   rf bb bb bb bb bb bb bb bb
+      lo_on lo_off lo_off lo_off lo_off lo_off lo_off lo_off
+      lo_off lo_off lo_off lo_off lo_on lo_off lo_off lo_off 0 vss_lna rf_core

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------
* The on switch puts about 1/R_sw in the real part of the port admittance, and
* the imaginary part is the capacitance that shunts the port.
.ac lin 1 {flo_mhz*1e6} {flo_mhz*1e6}

.control
op
let gate_v = v(rf)
let lna_ma = i(vlna)*1e3
echo "gate_v = $&gate_v"
echo "lna_ma = $&lna_ma"
run
let y_port    = 1/v(rf)
let c_port_pf = imag(y_port)/(2*pi*real(frequency))*1e12
let g_port_ms = real(y_port)*1e3
echo "c_port_pf = $&c_port_pf"
echo "g_port_ms = $&g_port_ms"
.endc
.end

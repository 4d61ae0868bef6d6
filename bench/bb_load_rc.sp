bb_load_rc: load resistance and capacitance of bb_load
* ---------------------------------------------------------------------------
* bb_load_rc.sp  R_L, path capacitances and pole of one path
* ---------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/bb_load.spice

* ---------------------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------------------
.param vdd    = {1.8}
.param vcm    = {0.6}
.param vprobe = {1.79m}
.temp 27

* ---------------------------------------------------------------------------
* Bench
* ---------------------------------------------------------------------------
* Every path is held by a source, so that no path floats on the capacitors
* across opposite paths. bb1 and bb5 start in antiphase, the signal's pattern.
vcm    bbcm  0  {vcm}
vb0    bb0   0  {vcm - vprobe}
vb1    bb1   0  dc {vcm} ac 1
vb2    bb2   0  {vcm}
vb3    bb3   0  {vcm}
vb4    bb4   0  {vcm}
vb5    bb5   0  dc {vcm} ac 1 180
vb6    bb6   0  {vcm}
vb7    bb7   0  {vcm}

xload  bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 bbcm 0 bb_load

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------
.control
setplot const
let r_load_ohm  = 0
let c_path_pf   = 0
let c_common_pf = 0
let c_bypass_pf = 0
let fprobe      = 1e6

op
let r_load_ohm = (v(bbcm) - v(bb0))/i(vb0)

* bbcm is held at AC ground, so the imaginary part of the current into bb1 is capacitance
ac lin 1 $&fprobe $&fprobe
let c_path_pf = -imag(i(vb1))/(2*pi*$&fprobe)*1e12

* all eight paths together
foreach path 0 2 3 4 6 7
  alter vb$path acmag = 1
end
alter vb5 acphase = 0
ac lin 1 $&fprobe $&fprobe
let c_common_pf = -imag(i(vb1))/(2*pi*$&fprobe)*1e12

* bypass from bbcm, with every path held
foreach path 0 1 2 3 4 5 6 7
  alter vb$path acmag = 0
end
alter vcm acmag = 1
ac lin 1 100meg 100meg
let c_bypass_pf = -imag(i(vcm))/(2*pi*100e6)*1e12

setplot const
let rc_ns    = r_load_ohm*c_path_pf*1e-3
let pole_mhz = 1e3/(2*pi*rc_ns)

echo "r_load_ohm = $&r_load_ohm"
echo "c_path_pf = $&c_path_pf"
echo "c_common_pf = $&c_common_pf"
echo "rc_ns = $&rc_ns"
echo "pole_mhz = $&pole_mhz"
echo "c_bypass_pf = $&c_bypass_pf"
.endc
.end

bb_load_rc: load resistance and capacitance of bb_load
* ---------------------------------------------------------------------------
* bb_load_rc.sp  R_L, C_B and R_L*C_B of one path
* ---------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/bb_load.spice

* ---------------------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------------------
.param vdd    = {1.8}
.param vcm    = {0.6}
.param iprobe = {10u}
.temp 27

* ---------------------------------------------------------------------------
* Bench
* ---------------------------------------------------------------------------
vcm    bbcm   0  {vcm}
iprobe bb0    0  {iprobe}
vpath  bb1    0  dc {vcm} ac 1

xload  bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 bbcm 0 bb_load

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------
.control
setplot const
let r_load_ohm  = 0
let c_path_pf   = 0
let c_bypass_pf = 0
let fprobe      = 1e6

op
let r_load_ohm = (v(bbcm) - v(bb0))/@iprobe[dc]

* bbcm is held at AC ground, so the imaginary part of each source current is one capacitor
ac lin 1 $&fprobe $&fprobe
let c_path_pf   = -imag(i(vpath))/(2*pi*$&fprobe)*1e12

* bypass from bbcm, less the seven series RC paths still hanging on it
alter vpath acmag = 0
alter vcm acmag = 1
ac lin 1 100meg 100meg
let omega  = 2*pi*100e6
let zpath  = r_load_ohm + 1/(j(1)*omega*c_path_pf*1e-12)
let c_bypass_pf = (-imag(i(vcm)) - 7*imag(1/zpath))/omega*1e12

setplot const
let rc_ns    = r_load_ohm*c_path_pf*1e-3
let pole_mhz = 1e3/(2*pi*rc_ns)

echo "r_load_ohm = $&r_load_ohm"
echo "c_path_pf = $&c_path_pf"
echo "rc_ns = $&rc_ns"
echo "pole_mhz = $&pole_mhz"
echo "c_bypass_pf = $&c_bypass_pf"
.endc
.end

bias_dac_codes: trim code sweep of bias_dac
* ---------------------------------------------------------------------------
* bias_dac_codes.sp  DAC current, step and output resistance
* ---------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/bias_dac.spice

* ---------------------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------------------
.param vdd   = {1.8}
.param vout  = {0.6}
.param bit0  = {0}
.param bit1  = {0}
.param bit2  = {0}
.param bit3  = {0}
.temp 27

* ---------------------------------------------------------------------------
* Bench
* ---------------------------------------------------------------------------
vdd    vdd    0      {vdd}
iref   iref   0      20u
vout   out    0      {vout}

vtrim0 drive0 0      {bit0*vdd}
vtrim1 drive1 0      {bit1*vdd}
vtrim2 drive2 0      {bit2*vdd}
vtrim3 drive3 0      {bit3*vdd}
rtrim0 drive0 trim0  1k
rtrim1 drive1 trim1  1k
rtrim2 drive2 trim2  1k
rtrim3 drive3 trim3  1k

xdac   iref trim0 trim1 trim2 trim3 out vdd 0 bias_dac

* ---------------------------------------------------------------------------
* Code sweep
* ---------------------------------------------------------------------------
.control
setplot const
let idac = vector(16)
let idac8_low = 0
let idac8_high = 0
let code = 0
while code < 16
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8)
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  alterparam bit3 = $&b3
  reset
  op
  let const.idac[const.code] = i(vout)*1000
  setplot const
  let code = code + 1
end

let step = vector(15)
let k = 0
while k < 15
  let step[k] = (idac[k+1] - idac[k])*1000
  let k = k + 1
end
let step_max = vecmax(step)
let step_min = vecmin(step)
let step_mean = (idac[15] - idac[0])*1000/15
let dnl_lsb = vecmax(abs(step/step_mean - 1))
let monotonic = step_min gt 0

* output resistance at code 8
alterparam bit0 = 0
alterparam bit1 = 0
alterparam bit2 = 0
alterparam bit3 = 1
alterparam vout = 0.4
reset
op
let const.idac8_low = i(vout)*1000
setplot const
alterparam vout = 0.8
reset
op
let const.idac8_high = i(vout)*1000
setplot const
let rout_kohm = 0.4/(idac8_low - idac8_high)

let idac0 = idac[0]
let idac8 = idac[8]
let idac15 = idac[15]
echo "idac_code0_ma = $&idac0"
echo "idac_code8_ma = $&idac8"
echo "idac_code15_ma = $&idac15"
echo "step_max_ua = $&step_max"
echo "step_min_ua = $&step_min"
echo "dnl_lsb = $&dnl_lsb"
echo "monotonic = $&monotonic"
echo "idac_code8_out04_ma = $&idac8_low"
echo "idac_code8_out08_ma = $&idac8_high"
echo "rout_kohm = $&rout_kohm"
.endc
.end

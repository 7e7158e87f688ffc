Hoap model_dac: DAC code currents on the core's own bias
* -----------------------------------------------------------------------------
* model_dac.sp   hoap_idac at all 64 codes into the virtual ground
* -----------------------------------------------------------------------------

.include photodiode.spice
.include channel_loads.spice

* =============================================================================
* Core bias, DAC and the held input node
* =============================================================================

* The DAC runs on the bias of the drawn core, so that its step tracks R_b at
* the corner. Both inputs of the OTA sit at the virtual ground found by
* model_tia, so its output rails, which does not reach the bias.
.param v_ground=0.35

Vdd    vdd    0    {vdd}
xcore  vdd 0 pd vref out out ibdac_core 0 hoap_core
Vbias  ibdac_core ibdac 0
xdac   vdd 0 idac ibdac d5 d4 d3 d2 d1 d0 half hoap_idac
Vdac   idac pd 0
Vpd    pd 0 {v_ground}
Vref   vref 0 {v_ground}
xwire  out 0 cparasitic C=80f

* =============================================================================
* Code bits through kit buffers
* =============================================================================

vcode5 code5 0 0
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
vhalf  halfin 0 0

xbuffer5 d5   code5  vdd 0 sg13g2_buf_1
xbuffer4 d4   code4  vdd 0 sg13g2_buf_1
xbuffer3 d3   code3  vdd 0 sg13g2_buf_1
xbuffer2 d2   code2  vdd 0 sg13g2_buf_1
xbuffer1 d1   code1  vdd 0 sg13g2_buf_1
xbuffer0 d0   code0  vdd 0 sg13g2_buf_1
xbufferh half halfin vdd 0 sg13g2_buf_1

.option method=gear reltol=1e-4

* =============================================================================
* Code sweep
* =============================================================================

* Every vector is made before the first analysis, so that it lives in the
* const plot and keeps its value across the operating points.
.control
set numdgt=8
let code   = 0
let level  = 0
let supply = 0
let output = 0
let i_bias = 0
op
let const.supply = v(vdd)
let const.i_bias = -i(vbias)
echo "i_bias = $&const.i_bias"

while const.code < 64
  let const.level = const.supply * (floor(const.code / 32) - 2 * floor(const.code / 64))
  alter vcode5 dc = const.level
  let const.level = const.supply * (floor(const.code / 16) - 2 * floor(const.code / 32))
  alter vcode4 dc = const.level
  let const.level = const.supply * (floor(const.code / 8) - 2 * floor(const.code / 16))
  alter vcode3 dc = const.level
  let const.level = const.supply * (floor(const.code / 4) - 2 * floor(const.code / 8))
  alter vcode2 dc = const.level
  let const.level = const.supply * (floor(const.code / 2) - 2 * floor(const.code / 4))
  alter vcode1 dc = const.level
  let const.level = const.supply * (const.code - 2 * floor(const.code / 2))
  alter vcode0 dc = const.level
  op
  let const.output = i(vdac)
  echo "i_code_$&const.code = $&const.output"
  let const.code = const.code + 1
end

* half unit alone
alter vcode5 dc = 0
alter vcode4 dc = 0
alter vcode3 dc = 0
alter vcode2 dc = 0
alter vcode1 dc = 0
alter vcode0 dc = 0
alter vhalf dc = const.supply
op
let const.output = i(vdac)
echo "i_half_total = $&const.output"
.endc

.end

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
xdac   vdd 0 idac ibdac d5 d4 d3 d2 d1 d0 half vdd hoap_idac
Vdac   idac pd 0
Vpd    pd 0 {v_ground}
Vref   vref 0 {v_ground}
xwire  out 0 cparasitic C=80f

* =============================================================================
* Code bits through kit buffers
* =============================================================================

* The sources count up like a binary counter, one code a slot of 20 us: the
* first slot holds code 0 with the half-step unit on, the next 64 the codes
* 0 to 63 with it off.
.param slot=20u edge=1n

vcode5 code5 0 pulse(0 {vdd} {slot * 33} {edge} {edge} {slot * 32 - edge} {slot * 64})
vcode4 code4 0 pulse(0 {vdd} {slot * 17} {edge} {edge} {slot * 16 - edge} {slot * 32})
vcode3 code3 0 pulse(0 {vdd} {slot * 9}  {edge} {edge} {slot * 8 - edge}  {slot * 16})
vcode2 code2 0 pulse(0 {vdd} {slot * 5}  {edge} {edge} {slot * 4 - edge}  {slot * 8})
vcode1 code1 0 pulse(0 {vdd} {slot * 3}  {edge} {edge} {slot * 2 - edge}  {slot * 4})
vcode0 code0 0 pulse(0 {vdd} {slot * 2}  {edge} {edge} {slot - edge}      {slot * 2})
vhalf  halfin 0 pulse({vdd} 0 {slot} {edge} {edge} {slot * 100} {slot * 200})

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

* One transient steps through the codes, and each code's current is read at
* the end of its slot, because a chain of operating points can land on an
* equilibrium that the DAC does not hold.
.control
set numdgt=8
save i(vdac) i(vbias)
tran 100n 1.3m 0 1u
meas tran bias_current find i(vbias) at=19.8u
let i_bias = -bias_current
echo "i_bias = $&i_bias"
meas tran half_current find i(vdac) at=19.8u
echo "i_half_total = $&half_current"
let code = 0
let sample = 0
while code < 64
  let sample = (code + 2) * 20u - 200n
  meas tran current find i(vdac) at=$&sample
  echo "i_code_$&code = $&current"
  let code = code + 1
end
.endc

.end

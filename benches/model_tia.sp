Hoap model_tia: transimpedance stage parameters of the channel model
* -----------------------------------------------------------------------------
* model_tia.sp   virtual ground, R_f, C_f and output limits
* -----------------------------------------------------------------------------

.include ../spice/hoap_afe.spice
.include photodiode.spice
.include channel_loads.spice

* =============================================================================
* Channel at a fixed code, comparator idle
* =============================================================================

.param iamb=0 code=0 half=0

Vdd    vdd    0    {vdd}
xafe   vdd 0 pd vref out c5 c4 c3 c2 c1 c0 done clkc cmp hoap_afe
xpd    pd 0 photodiode iamb={iamb}
Iac    0 pd dc 0 ac 1
xlogic vdd 0 c5 c4 c3 c2 c1 c0 done clkc logic_levels code={code} half={half}
xload  vdd 0 out vref cmp channel_loads

* photodiode alone at the virtual ground, for its dark current
xdark  pdark 0 photodiode iamb=0
Vdark  pdark 0 0.35

.option method=gear reltol=1e-4

* =============================================================================
* Measurements
* =============================================================================

* R_f and C_f are the closed-loop figures that the model's first-order stage
* must reproduce: R_f from the transimpedance at 10 Hz, C_f from the -3 dB
* frequency. The limits come from two railed operating points, code 0 against
* 3.5 uA of ambient and code 63 in the dark.
.control
set numdgt=8
let v_ground = 0
let i_dark   = 0
let r_f      = 0
let c_f      = 0
let out_high = 0
let pd_low   = 0
let out_low  = 0
let pd_high  = 0

op
let const.v_ground = v(pd)
let const.i_dark   = -i(vdark)

ac dec 40 10 10meg
let zt = vm(out)
meas ac zt_low find zt at=10
let zt_corner = zt_low / sqrt(2)
meas ac f3db when zt=zt_corner fall=1
let const.r_f = zt_low
let const.c_f = 1 / (2 * pi * zt_low * f3db)

alterparam iamb=3.5u
reset
op
let const.out_high = v(out)
let const.pd_low   = v(pd)

alterparam iamb=0
alterparam code=63
reset
op
let const.out_low = v(out)
let const.pd_high = v(pd)

echo "v_ground = $&const.v_ground"
echo "i_dark = $&const.i_dark"
echo "r_f = $&const.r_f"
echo "c_f = $&const.c_f"
echo "out_high = $&const.out_high"
echo "pd_low = $&const.pd_low"
echo "out_low = $&const.out_low"
echo "pd_high = $&const.pd_high"
.endc

.end

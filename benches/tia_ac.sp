Hoap tia_ac: transimpedance and bandwidth at code 0
* -----------------------------------------------------------------------------
* tia_ac.sp   transimpedance and -3 dB bandwidth
* -----------------------------------------------------------------------------

.include ../spice/hoap_afe.spice
.include photodiode.spice
.include channel_loads.spice

* =============================================================================
* Channel at code 0, half step on, comparator idle
* =============================================================================

Vdd    vdd    0    {vdd}
xafe   vdd 0 pd vref out c5 c4 c3 c2 c1 c0 done clkc cmp hoap_afe
xpd    pd 0 photodiode iamb=0
Iac    0 pd dc 0 ac 1

.param code=0 half=1
xlogic vdd 0 c5 c4 c3 c2 c1 c0 done clkc logic_levels code={code} half={half}
xload  vdd 0 out vref cmp channel_loads

.option method=gear reltol=1e-4

* =============================================================================
* Measurements
* =============================================================================

.control
op
print v(out) v(pd)
ac dec 40 10 10meg
let zt_ohm = vm(out)
meas ac zt100 find zt_ohm at=100
let zt_corner = zt100 / sqrt(2)
meas ac f3db when zt_ohm=zt_corner fall=1
let zt_kohm = zt100 / 1000
let bw_khz = f3db / 1000
print zt_kohm bw_khz
.endc

.end

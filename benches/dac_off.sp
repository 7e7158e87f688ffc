* dac_off bench
* -----------------------------------------------------------------------------
* dac_off.sp   hoap_idac supply current in power-down
* -----------------------------------------------------------------------------

.param vdd=1.2

* =============================================================================
* Supplies and virtual ground
* =============================================================================

* The DAC has supply and ground meters of its own, apart from the buffers.
vsupply vdd      0 {vdd}
vdac    vdd_dac  0 {vdd}
vground vss_dac  0 0
vtia    idac     0 0.35

* =============================================================================
* Reference current and power-down
* =============================================================================

* The core's sink carries I_B until power-down and is off after it; its own
* leakage counts in the core's budget, so the bench sink stops at 10 us.
iref    ibdac 0 pwl(0 1u 10u 1u 10.1u 0)
ven     enin  0 pwl(0 {vdd} 10u {vdd} 10.1u 0)
xbuffere en enin vdd 0 sg13g2_buf_1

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

* =============================================================================
* Device under test
* =============================================================================

xdac vdd_dac vss_dac idac ibdac d5 d4 d3 d2 d1 d0 half en hoap_idac

.option method=gear reltol=1e-4

* =============================================================================
* Power-down at code 0 and at code 63
* =============================================================================

* Each current is the mean over the last 100 us of a 500 us power-down, taken
* from a transient, because a failed operating point turns silently into a
* transient one. At code 0 every unit is steered to vss, at code 63 every code
* unit to idac.
.control
save i(vdac) i(vground) i(vtia) v(ibdac) v(vdd)
tran 100n 500u 0 1u
meas tran supply0 avg i(vdac) from=400u to=500u
meas tran ground0 avg i(vground) from=400u to=500u
meas tran output0 avg i(vtia) from=400u to=500u
meas tran gate0 find v(ibdac) at=500u
let idd_off_code0_na  = -supply0 * 1e9
let ivss_off_code0_na = ground0 * 1e9
let idac_off_code0_na = output0 * 1e9
let ibdac_off_v       = gate0
print idd_off_code0_na ivss_off_code0_na idac_off_code0_na ibdac_off_v
let level = v(vdd)[0]

alter vcode5 dc = $&level
alter vcode4 dc = $&level
alter vcode3 dc = $&level
alter vcode2 dc = $&level
alter vcode1 dc = $&level
alter vcode0 dc = $&level
alter vhalf  dc = $&level
tran 100n 500u 0 1u
meas tran supply63 avg i(vdac) from=400u to=500u
meas tran ground63 avg i(vground) from=400u to=500u
meas tran output63 avg i(vtia) from=400u to=500u

let idd_off_code63_na  = -supply63 * 1e9
let ivss_off_code63_na = ground63 * 1e9
let idac_off_code63_na = output63 * 1e9
print idd_off_code63_na ivss_off_code63_na idac_off_code63_na
.endc

.end

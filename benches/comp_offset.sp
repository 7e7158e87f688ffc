Hoap comp_offset: comparator offset from slow input ramps
* -----------------------------------------------------------------------------
* comp_offset.sp   comparator input offset and idle current
* -----------------------------------------------------------------------------

* =============================================================================
* Supply, clock and inputs
* =============================================================================

Vdd    vdd         0    {vdd}

* 1 MHz clock, 0.5 us high phase, 820 decisions, then held low
Vclk   clk_source  0    pulse(0 {vdd} 1u 5n 5n 0.5u 1u 820)
Rclk   clk_source  clk  1k

Vinn   inn_source  0    0.35
Rinn   inn_source  inn  1k

* 0.31 V to 0.39 V and back, 400 decisions each way: 0.2 mV per decision
Vinp   ramp        0    pwl(0 0.31 10u 0.31 410u 0.39 420u 0.39 820u 0.31)
Rinp   ramp        inp  1k

* =============================================================================
* Comparator and its load
* =============================================================================

xcmp   vdd 0 inp inn clk out hoap_comparator
xbuf   outb out vdd 0 sg13g2_buf_1

.option method=gear reltol=1e-4

* =============================================================================
* Measurements
* =============================================================================

* The flip on each ramp lags by up to one step plus the decision delay, in
* opposite directions, so the mean of the two cancels the lag.
.control
save v(out) v(ramp) v(vdd) i(vdd)
tran 100n 860u

meas tran vhigh find v(vdd) at=1u
let vmid = vhigh / 2
meas tran vup find v(ramp) when v(out)=$&vmid rise=1 td=10u
meas tran vdown find v(ramp) when v(out)=$&vmid fall=1 td=420u
meas tran iidle avg i(vdd) from=850u to=860u

let vos_mv      = ((vup + vdown) / 2 - 0.35) * 1000
let iclk_off_na = -iidle * 1e9
print vos_mv iclk_off_na
.endc

.end

Hoap comp_offset: comparator offset from slow input ramps
* -----------------------------------------------------------------------------
* comp_offset.sp   comparator input offset and idle current
* -----------------------------------------------------------------------------

* =============================================================================
* Supply, clock and inputs
* =============================================================================

Vdd    vdd         0    {vdd}

* 1 MHz clock, 0.5 us high phase, 250 decisions, then held low
Vclk   clk_source  0    pulse(0 {vdd} 1u 5n 5n 0.5u 1u 250)
Rclk   clk_source  clk  1k

Vinn   inn_source  0    0.35
Rinn   inn_source  inn  1k

* 0.335 V to 0.365 V and back, 120 decisions each way: 0.25 mV per decision.
* The ramps span 15 mV either side, about seven times the offset sigma. Each
* clock edge carries a small risk of a NaN in the kit's transistor model at
* this corner, so the bench uses no more edges than the range needs.
Vinp   ramp        0    pwl(0 0.335 5u 0.335 125u 0.365 130u 0.365 250u 0.335)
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
tran 100n 270u

* An aborted transient would still leave the crossings found before it.
let tend = time[length(time) - 1]
if tend lt 269.9u
  echo "Error: transient stopped at $&tend s"
  quit 1
end

meas tran vhigh find v(vdd) at=1u
let vmid = vhigh / 2
meas tran vup find v(ramp) when v(out)=$&vmid rise=1 td=5u
meas tran vdown find v(ramp) when v(out)=$&vmid fall=1 td=130u
meas tran iidle avg i(vdd) from=260u to=270u

let vos_mv      = ((vup + vdown) / 2 - 0.35) * 1000
let iclk_off_na = -iidle * 1e9
print vos_mv iclk_off_na
.endc

.end

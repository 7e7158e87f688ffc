Hoap channel: power-up, calibration and a photocurrent pulse
* -----------------------------------------------------------------------------
* channel.sp   whole channel with the logic, one ambient level
* -----------------------------------------------------------------------------

.include ../spice/hoap_afe.spice
.include ../spice/hoap_sar_cosim.spice
.include photodiode.spice
.include channel_loads.spice

* =============================================================================
* Supply, reset and clock
* =============================================================================

* 10 us supply ramp, reset released at 12 us, 13.3 kHz clock (75 us period)
* with a 2 us high phase whose first falling edge after reset comes at 85 us
Vdd    vdd    0    pwl(0 0 10u {vdd})
Vrst   rst_source 0 pwl(0 0 12u 0 12.005u {vdd})
Rrst   rst_source rst_n 1k
Vclk   clk_source 0 pulse(0 {vdd} 8u 5n 5n 2u 75u)
Rclk   clk_source clk 1k

* =============================================================================
* Channel, logic and photodiode
* =============================================================================

.param iamb=0
xafe   vdd 0 pd vref out c5 c4 c3 c2 c1 c0 done clkc cmp hoap_afe
xsar   vdd 0 clk rst_n cmp 0 0 c5 c4 c3 c2 c1 c0 done clkc hoap_sar_cosim
xpd    pd 0 photodiode iamb={iamb} ipulse=0.5u tpulse=950u wpulse=150u
xload  vdd 0 out vref cmp channel_loads

.option method=gear reltol=1e-4

* =============================================================================
* Measurements
* =============================================================================

* trimmed level from 900 us to 945 us, pulse level from 1050 us to 1095 us
.control
save v(out) v(done) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) i(vdd)
tran 0.2u 1100u 0 0.5u

meas tran tdone when v(done)=0.6 rise=1
meas tran vtrim avg v(out) from=900u to=945u
meas tran vpulse avg v(out) from=1050u to=1095u
meas tran itrim avg i(vdd) from=900u to=945u
meas tran b5 find v(c5) at=940u
meas tran b4 find v(c4) at=940u
meas tran b3 find v(c3) at=940u
meas tran b2 find v(c2) at=940u
meas tran b1 find v(c1) at=940u
meas tran b0 find v(c0) at=940u

let level = vecmax(v(done))
let code = 32 * (b5 gt level / 2) + 16 * (b4 gt level / 2) + 8 * (b3 gt level / 2) + 4 * (b2 gt level / 2) + 2 * (b1 gt level / 2) + (b0 gt level / 2)
let t_done_us = tdone * 1e6
let vout_err_mv = abs(vtrim - 0.35) * 1000
let zt_pulse_kohm = (vpulse - vtrim) / 0.5e-6 / 1000
let idd_ua = -itrim * 1e6
print code t_done_us vout_err_mv zt_pulse_kohm idd_ua
.endc

.end

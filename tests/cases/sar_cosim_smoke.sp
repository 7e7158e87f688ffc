Co-simulation smoke test of hoap_sar_cosim
* -----------------------------------------------------------------------------
* sar_cosim_smoke.sp   Search for ambient code 37 through d_cosim
* -----------------------------------------------------------------------------

.param vdd=1.2
.include ../../spice/hoap_sar_cosim.spice

* =============================================================================
* Supply and stimulus
* =============================================================================

Vdd   vdd     0       {vdd}
Vclk  clk_src 0       PULSE(0 {vdd} 9.9u 5n 5n 1.995u 75u)
Vrst  rst_src 0       PWL(0 0 12u 0 12.005u {vdd})
Rclk  clk_src clk     1k
Rrst  rst_src rst_n   1k

* Ambient of code 37
* The comparator is a rule on the code read back from the bridges. It is high
* while the code is at most 37, as for a photocurrent between codes 37 and 38.
Bword word    0       V = (32*v(code5) + 16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0)) / {vdd}
Bcmp  cmp_src 0       V = {vdd} * u(37.5 - v(word))
Rcmp  cmp_src cmp     1k
Ccmp  cmp     0       100f

xsar vdd 0 clk rst_n cmp 0 0 code5 code4 code3 code2 code1 code0 done clkc hoap_sar_cosim

* =============================================================================
* Run and figures
* =============================================================================

.save v(word) v(done) v(clkc)
.tran 10n 700u

.meas tran t_done        when v(done)={vdd/2} rise=1
.meas tran done_us       param='t_done*1e6'
.meas tran code_final    find v(word) at=699u
.meas tran done_level    find v(done) at=699u
.meas tran t_first       when v(clkc)={vdd/2} rise=1
.meas tran t_last        when v(clkc)={vdd/2} rise=last
.meas tran first_clkc_us param='t_first*1e6'
.meas tran last_clkc_us  param='t_last*1e6'

.end

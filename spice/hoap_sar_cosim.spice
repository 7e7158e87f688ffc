* -----------------------------------------------------------------------------
* hoap_sar_cosim.spice   hoap_sar in Icarus under d_cosim
* -----------------------------------------------------------------------------

.subckt hoap_sar_cosim vdd vss clk rst_n cmp dual phase code5 code4 code3 code2 code1 code0 done clkc

* Input bridges
ain [%vd(clk vss) %vd(rst_n vss) %vd(cmp vss) %vd(dual vss) %vd(phase vss)]
+   [clk_d rst_n_d cmp_d dual_d phase_d] sar_in

* Logic
* Icarus takes every input port and then every output port of
* hoap_sar_cosim_top in declaration order, with the most significant bit of a
* vector first.
asar [clk_d rst_n_d cmp_d dual_d phase_d]
+    [code5_d code4_d code3_d code2_d code1_d code0_d done_d clkc_d] sar_logic

* Output bridges
aout [code5_d code4_d code3_d code2_d code1_d code0_d done_d clkc_d]
+    [%vd(code5 vss) %vd(code4 vss) %vd(code3 vss) %vd(code2 vss) %vd(code1 vss)
+     %vd(code0 vss) %vd(done vss) %vd(clkc vss)] sar_out

* Models
* Every delay and edge is set, because the XSPICE defaults are 1 ns. The 200 ps
* stand for a flop's clk-to-q, and the kit buffers in the channel restore the
* edges. An unknown output is driven to mid-supply so that it shows.
* The image path stays on the model line, where signoff replaces it with a
* link in its run folder, because ngspice lowers the case of sim_args. A hand
* run needs a copy with $ROOT filled in, since ngspice only warns when the
* image is missing and leaves every output low. The image's top is
* hoap_sar_cosim_top, which adds the power-up reset that d_cosim needs and has
* the ports of hoap_sar. libvvp runs once per ngspice process, so a deck holds
* one instance and runs one transient, with no reset or alter after it.
.model sar_in    adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model sar_logic d_cosim    simulation="ivlng" sim_args=["$ROOT/build/rtl/hoap_sar.vvp"] delay=200p
.model sar_out   dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p

.ends hoap_sar_cosim

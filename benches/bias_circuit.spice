* -----------------------------------------------------------------------------
* bias_circuit.spice   channel around the bias, with current probes
* -----------------------------------------------------------------------------

* Vcore reads the supply current of hoap_core, which the currents set by pbias
* dominate, Vibdac the reference current that the bias sinks from the DAC, and
* Vstartup the current of the start-up branch.
Vcore    vdd vdd_core dc 0
Vstartup vss_startup 0 dc 0
xcore    vdd_core 0 pd vref out out ibdac_core vss_startup hoap_core
Vibdac ibdac_dac ibdac_core dc 0
xdac   vdd 0 pd ibdac_dac d5 d4 d3 d2 d1 d0 half vdd hoap_idac
xlogic vdd 0 d5 d4 d3 d2 d1 d0 half clk logic_levels code=0 half=0
xcmp   vdd 0 out vref clk cmp hoap_comparator
xload  vdd 0 out vref cmp channel_loads
xwire  out 0 cparasitic C=80f
xpd    pd 0 photodiode iamb=0

* replica of R_b for the expected current U_T ln4 / R_b at this corner
Vrtest rtest 0 dc 0.1
Xrrep  rtest 0 0 rppd w=1u l=162u
Btemp  celsius 0 v=temper

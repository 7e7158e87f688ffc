Hoap bias_restart: bias start from the zero-current state at a steady supply
* -----------------------------------------------------------------------------
* bias_restart.sp   start-up from the zero-current state
* -----------------------------------------------------------------------------

.include photodiode.spice
.include channel_loads.spice

Vdd    vdd    0    {vdd}
.include bias_circuit.spice

* The operating point is the zero-current state: the NMOS gates and the
* booster lines at vss, the PMOS gate lines and the DAC's lines at vdd. It is
* the only such state, since a booster or the DAC reference cannot stay off
* while the core runs. Only the start-up branch can move the core once the
* transient begins.
.ic v(xcore.xbias.vn)=0 v(xcore.xbias.g2)=0 v(xcore.xbias.g5)=0
+ v(xcore.xbias.x2)=0 v(xcore.xbias.x5)=0
+ v(xcore.pbias)={vdd} v(xcore.xbias.pm)={vdd} v(xcore.xbias.pcas)={vdd}
+ v(ibdac_dac)={vdd} v(xdac.vcd)={vdd}

.option method=gear reltol=1e-4

.control
save i(vibdac) i(vcore) i(vstartup) i(vrtest) v(celsius) v(rtest)
tran 50n 100u
let tstart = 0
.include bias_judge.spice
let restart_us = settle_us
print restart_us istart_na ib_ua ib_expected_ua
.endc

.end

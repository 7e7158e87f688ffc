Hoap bias_restart: bias start from the zero-current state at a steady supply
* -----------------------------------------------------------------------------
* bias_restart.sp   start-up from the zero-current state
* -----------------------------------------------------------------------------

.include photodiode.spice
.include channel_loads.spice

Vdd    vdd    0    {vdd}
.include bias_circuit.spice

* The NMOS gates are held at vss for the operating point, the zero-current
* state, so only the start-up branch can move the core once the transient
* begins.
.ic v(xcore.xbias.vnc)=0 v(xcore.xbias.vn)=0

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

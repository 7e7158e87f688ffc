Hoap bias_startup: bias settling after a 10 us supply ramp
* -----------------------------------------------------------------------------
* bias_startup.sp   bias settling and start-up branch current
* -----------------------------------------------------------------------------

.include photodiode.spice
.include channel_loads.spice

Vdd    vdd    0    pwl(0 0 10u {vdd})
.include bias_circuit.spice

.option method=gear reltol=1e-4

.control
save i(vibdac) i(vcore) i(vstartup) i(vrtest) v(celsius) v(rtest)
tran 50n 100u
let tstart = 10u
.include bias_judge.spice
print settle_us istart_na ib_ua ib_expected_ua icore_ua
.endc

.end

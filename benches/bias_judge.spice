* -----------------------------------------------------------------------------
* bias_judge.spice   settling of the bias outputs against their final values
* -----------------------------------------------------------------------------

* Called with tstart set: the time from which settling counts. Final values
* are the means over the last 10 us of the run. A bias whose reference current
* ends below half of U_T ln4 / R_b is dead, and the whole run length is printed.
let ibdac = i(vibdac)
let icore = i(vcore)
let tend = time[length(time) - 1]
meas tran ib_final avg ibdac from=90u to=100u
meas tran icore_final avg icore from=90u to=100u
meas tran istartup avg i(vstartup) from=90u to=100u
meas tran temp_c avg v(celsius) from=90u to=100u
let rb_ohm = 0.1 / abs(i(vrtest)[length(time) - 1])

let ib_expected = 1.380649e-23 * (temp_c + 273.15) / 1.602177e-19 * ln(4) / rb_ohm
let outside = (abs(ibdac - ib_final) gt 0.1 * abs(ib_final)) + (abs(icore - icore_final) gt 0.1 * abs(icore_final))
let late = (outside gt 0) * (time gt tstart) * time
let settle = vecmax(late) - tstart
if settle lt 0
  let settle = 0
end
if ib_final lt 0.5 * ib_expected
  let settle = tend
end

let settle_us = settle * 1e6
let ib_ua = ib_final * 1e6
let ib_expected_ua = ib_expected * 1e6
let icore_ua = icore_final * 1e6
let istart_na = abs(istartup) * 1e9

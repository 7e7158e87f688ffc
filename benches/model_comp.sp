Hoap model_comp: comparator trip point in the channel's own wiring
* -----------------------------------------------------------------------------
* model_comp.sp   comparator trip point against out, kickback included
* -----------------------------------------------------------------------------

.include ../spice/hoap_afe.spice
.include photodiode.spice
.include channel_loads.spice

* =============================================================================
* Channel at a fixed code, one comparator clock pulse
* =============================================================================

* The comparator sits in hoap_afe as in the channel: inp on out with the OTA,
* the 2 pF load and the reading buffer, inn on vref, which the OTA's input
* shares behind the bench's 1 kohm. Itrial moves out through the photodiode
* node and is set by the search below.

Vdd    vdd    0    {vdd}
xafe   vdd 0 pd vref out c5 c4 c3 c2 c1 c0 done clkc cmp hoap_afe
xpd    pd 0 photodiode iamb=0
Itrial pd 0 dc 0
xlogic vdd 0 c5 c4 c3 c2 c1 c0 done clk_idle logic_levels code=0 half=0
xload  vdd 0 out vref cmp channel_loads

* clkc from the logic's output bridge: 200 ps edges, first rise at 50 ns
Vclk   clkc   0    pulse(0 {vdd} 50n 200p 200p 2u 4u 1)

.option method=gear reltol=1e-4

* =============================================================================
* Binary search
* =============================================================================

* Each step is a fresh transient from the operating point, with out settled
* and the comparator long in reset, as at the end of a calibration trial.
* The trip point is out - vref 10 ns before the edge, the quantity that the
* model's comparator compares. Twelve steps over +-32 mV leave 16 uV. Two
* operating points at code 0 set the trial current of each step, so the
* channel stays out of its rails.
.control
set numdgt=8
save v(out) v(vref) v(cmp) v(vdd)
let slope    = 0
let base     = 0
let low      = -0.032
let high     = 0.032
let low_at   = 0
let high_at  = 0
let low_set  = 0
let high_set = 0
let current  = 0
let supply   = 0
let before   = 0
let decided  = 0
let steps    = 0

op
let const.base   = v(out) - v(vref)
let const.supply = v(vdd)
if const.supply lt 0.9
  echo "Error: supply at $&const.supply V in the operating point"
  quit 1
end
alter itrial dc = 20n
op
let const.slope = (v(out) - v(vref) - const.base) / 20n
if const.slope lt 1e5
  echo "Error: out does not follow the trial current, slope $&const.slope V/A"
  quit 1
end

while const.steps lt 12
  let const.current = ((const.low + const.high) / 2 - const.base) / const.slope
  alter itrial dc = const.current
  tran 1n 300n

  let tend = time[length(time) - 1]
  if tend lt 299.9n
    echo "Error: transient stopped at $&tend s"
    quit 1
  end

  meas tran out_before find v(out) at=40n
  meas tran vref_before find v(vref) at=40n
  meas tran vdecided find v(cmp) at=250n
  let const.before  = out_before - vref_before
  let const.decided = vdecided
  if const.decided gt 0.25 * const.supply
    if const.decided lt 0.75 * const.supply
      echo "Error: no decision at $&const.before V"
      quit 1
    end
  end
  if const.decided gt const.supply / 2
    let const.high     = (const.low + const.high) / 2
    let const.high_at  = const.before
    let const.high_set = 1
  else
    let const.low      = (const.low + const.high) / 2
    let const.low_at   = const.before
    let const.low_set  = 1
  end
  let const.steps = const.steps + 1
end

* A bound that never moved leaves the trip point outside the window.
if const.low_set eq 0
  echo "Error: trip point below -32 mV, outside the search window"
  quit 1
end
if const.high_set eq 0
  echo "Error: trip point above +32 mV, outside the search window"
  quit 1
end

let const.before = (const.low_at + const.high_at) / 2
echo "v_trip = $&const.before"
.endc

.end

Hoap comp_offset: comparator offset by a binary search of the input
* -----------------------------------------------------------------------------
* comp_offset.sp   comparator input offset and idle current
* -----------------------------------------------------------------------------

* =============================================================================
* Supply, clock and inputs
* =============================================================================

Vdd    vdd         0    {vdd}

* One decision, high from 1 us to 1.5 us. The edges are smooth and driven
* straight onto clk, because most runs that stopped with "Timestep too small"
* stopped just after a corner of a piecewise-linear edge through 1 kohm.
Bclk   clk         0    v = {vdd} * 0.25 * (1 + tanh((time - 1.0025u) / 2n)) * (1 - tanh((time - 1.5075u) / 2n))

Vinn   inn_source  0    0.35
Rinn   inn_source  inn  1k

* set by the search below
Vinp   inp_source  0    0.35
Rinp   inp_source  inp  1k

* =============================================================================
* Comparator and its load
* =============================================================================

xcmp   vdd 0 inp inn clk out hoap_comparator
xbuf   outb out vdd 0 sg13g2_buf_1

.option method=gear reltol=1e-4

* =============================================================================
* Binary search
* =============================================================================

* Each step is a fresh run from the reset state with one decision, so the
* result is the static offset, free of the lag and memory of a ramp. Sixteen
* steps over +-32 mV leave 1 uV. An output still between the rails at the end
* of the high phase is an unresolved decision and stops the search.
*
* signoff voids a run whose log holds "Timestep too small" even when a rerun
* finishes, so every decision runs first with gear and a 1 ns maximum step. A
* decision that still stops is run once more with a 0.25 ns maximum step,
* counted as a rerun, and a second stop fails the bench.
.control
save v(out) v(vdd) i(vdd)
set low    = -0.032
set high   = 0.032
set reruns = 0

repeat 16
  let mid = ($low + $high) / 2
  let vin = 0.35 + mid
  set mid = "$&mid"
  alter vinp dc = $&vin
  tran 10n 3u 0 1n

  * stopped run, once more
  let tend = time[length(time) - 1]
  if tend lt 2.999u
    echo "Rerun: transient stopped at $&tend s, decision at $&vin V run again with a 0.25 ns maximum step"
    let count = $reruns + 1
    set reruns = "$&count"
    tran 10n 3u 0 0.25n
    let tend = time[length(time) - 1]
    if tend lt 2.999u
      echo "Error: transient stopped again at $&tend s with a 0.25 ns maximum step"
      quit 1
    end
  end

  meas tran vhigh find v(vdd) at=0.5u
  meas tran vdecided find v(out) at=1.4u
  if vdecided gt 0.25 * vhigh
    if vdecided lt 0.75 * vhigh
      echo "Error: no decision at $&vin V"
      quit 1
    end
  end
  if vdecided gt vhigh / 2
    set high = "$mid"
  else
    set low = "$mid"
  end
end

* A trip point outside the window sends every step to one side and leaves the
* result at the window's edge, so a bound that never moved stops the run.
let step = 0.064 / 65536
let rise = $low + 0.032
let fall = 0.032 - ($high)
if rise lt step / 2
  echo "Error: trip point below -32 mV, outside the search window"
  quit 1
end
if fall lt step / 2
  echo "Error: trip point above +32 mV, outside the search window"
  quit 1
end

* after the decision, clock low: tail off, latch nodes at vss, SR latch holding
meas tran iidle avg i(vdd) from=2.5u to=3u

let vos_mv      = ($low + $high) / 2 * 1000
let iclk_off_na = -iidle * 1e9
let reruns      = $reruns
print vos_mv iclk_off_na reruns
.endc

.end

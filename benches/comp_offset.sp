Hoap comp_offset: comparator offset by a binary search of the input
* -----------------------------------------------------------------------------
* comp_offset.sp   comparator input offset and idle current
* -----------------------------------------------------------------------------

* =============================================================================
* Supply, clock and inputs
* =============================================================================

Vdd    vdd         0    {vdd}

* one decision: high from 1 us to 1.5 us, then low again
Vclk   clk_source  0    pulse(0 {vdd} 1u 5n 5n 0.5u 20u 1)
Rclk   clk_source  clk  1k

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
* About one sample in 70 at ss stops with "Timestep too small" at a clock
* edge, and the same run stops again at the same point. Such a decision is
* run once more with a 1 ns step limit, which moves the trip point by well
* under 0.1 mV, and a second stop fails the bench. signoff still voids a
* sample that reran, because ngspice's error line stays in its log.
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
  tran 10n 3u

  * stopped run, once more
  let tend = time[length(time) - 1]
  if tend lt 2.999u
    echo "Rerun: transient stopped at $&tend s, decision at $&vin V run again with gear and a 1 ns maximum step"
    let count = $reruns + 1
    set reruns = "$&count"
    tran 10n 3u 0 1n
    let tend = time[length(time) - 1]
    if tend lt 2.999u
      echo "Error: transient stopped again at $&tend s with a 1 ns maximum step"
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

Hoap channel in the two-phase mode: calibration, phase edges and pulses
* -----------------------------------------------------------------------------
* channel_dual.sp   whole channel in the two-phase mode
* -----------------------------------------------------------------------------

.include ../spice/hoap_afe.spice
.include ../spice/hoap_sar_cosim.spice
.include photodiode.spice
.include channel_loads.spice

* =============================================================================
* Photocurrent pair and schedule
* =============================================================================

* pair 1: (0.4, 3.3) uA interleaved, pair 2: (3.3, 0.4) uA interleaved,
* pair 3: (1.7, 1.75) uA blocked, six A slots then six B slots. blocks is the
* number of slots of one phase in a row.
.param pair=1
.param ia={pair == 3 ? 1.7u : pair == 2 ? 3.3u : 0.4u}
.param ib={pair == 3 ? 1.75u : pair == 2 ? 0.4u : 3.3u}
.param blocks={pair == 3 ? 6 : 1}

* Slot k runs from the k-th falling edge of clk after the release,
* at 10 us + k * 75 us, to the next one. Slot 1 and the first block are A.
.param period=75u
.param tfall0=10u
.param tb={tfall0 + period * (blocks + 1)}

* =============================================================================
* Supply, reset and clock
* =============================================================================

* as in the one-phase channel bench: 10 us supply ramp, reset released at
* 12 us, 75 us clock period with a 2 us high phase
Vdd    vdd    0    pwl(0 0 10u {vdd})
Vrst   rst_source 0 pwl(0 0 12u 0 12.005u {vdd})
Rrst   rst_source rst_n 1k
Vclk   clk_source 0 pulse(0 {vdd} 8u 5n 5n 2u {period})
Rclk   clk_source clk 1k

* The timing engine changes phase 0.5 us after clk rises, ahead of the
* falling edge that begins the slot, and switches the LED at that edge.
Vphase phase_source 0 pulse(0 {vdd} {tb - 1.5u} 5n 5n {period * blocks} {2 * period * blocks})
Rphase phase_source phase 1k

* =============================================================================
* Channel, logic and photodiode
* =============================================================================

xafe   vdd 0 pd vref out c5 c4 c3 c2 c1 c0 done clkc cmp hoap_afe
xsar   vdd 0 clk rst_n cmp vdd phase c5 c4 c3 c2 c1 c0 done clkc hoap_sar_cosim
xload  vdd 0 out vref cmp channel_loads

* Phase A's DC photocurrent in the photodiode model, the step to phase B's in
* the B slots with a 1 us LED edge from the falling edge of clk, and a 0.5 uA
* pulse over one slot of each phase after calibration (slots 18 and 19
* interleaved, 32 and 38 blocked).
.param tpulse_b={pair == 3 ? tfall0 + 32 * period : tfall0 + 18 * period}
.param tpulse_a={pair == 3 ? tfall0 + 38 * period : tfall0 + 19 * period}
xpd    pd 0 photodiode iamb={ia}
Iled   pd 0 dc 0 pulse(0 {ib - ia} {tb} 1u 1u {period * blocks - 1u} {2 * period * blocks})
Ipulsea pd 0 dc 0 pulse(0 0.5u {tpulse_a} 1u 1u {period - 1u} 1)
Ipulseb pd 0 dc 0 pulse(0 0.5u {tpulse_b} 1u 1u {period - 1u} 1)

.option method=gear reltol=1e-4

* =============================================================================
* Measurements
* =============================================================================

.csparam vdd={vdd}
.csparam blocks={blocks}
.csparam period={period}
.csparam tfall0={tfall0}
.csparam tpulse_a={tpulse_a}
.csparam tpulse_b={tpulse_b}

* done rises at the falling edge that begins slot 13. The four phase edges
* after it begin slots 13 + j * blocks, j = 1 to 4, alternately B and A. Each
* slot's end-of-slot level is the mean of out over 70 us to 72.5 us after its
* edge, ahead of the next rising edge of clk, and its settling time is the last
* time out lies more than 2 mV from that level, counted from the edge. The
* trimmed levels are those of the slots of the third (B) and fourth (A) edge,
* and each pulse is read against them.
.control
save v(out) v(done) v(phase) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
let tstop = tpulse_a + period + 2e-6
tran 0.2u $&tstop 0 0.5u

let half = vdd / 2
meas tran tdone when v(done)=$&half rise=1

let settle = 0
let j = 1
while j le 4
  let tedge = tfall0 + (13 + j * blocks) * period
  let tlevel = tedge + 70e-6
  let tend = tedge + 72.5e-6
  meas tran vend avg v(out) from=$&tlevel to=$&tend
  let late = (abs(v(out) - vend) gt 2e-3) * (time - tedge)
  meas tran tlate max late from=$&tedge to=$&tend
  if tlate gt settle
    let settle = tlate
  end
  if j eq 3
    let vtrim_b = vend
    let tcode_b = tend
  end
  if j eq 4
    let vtrim_a = vend
    let tcode_a = tend
  end
  let j = j + 1
end

let tlevel = tpulse_a + 70e-6
let tend = tpulse_a + 72.5e-6
meas tran vpulse_a avg v(out) from=$&tlevel to=$&tend
let tlevel = tpulse_b + 70e-6
let tend = tpulse_b + 72.5e-6
meas tran vpulse_b avg v(out) from=$&tlevel to=$&tend

meas tran a5 find v(c5) at=$&tcode_a
meas tran a4 find v(c4) at=$&tcode_a
meas tran a3 find v(c3) at=$&tcode_a
meas tran a2 find v(c2) at=$&tcode_a
meas tran a1 find v(c1) at=$&tcode_a
meas tran a0 find v(c0) at=$&tcode_a
meas tran b5 find v(c5) at=$&tcode_b
meas tran b4 find v(c4) at=$&tcode_b
meas tran b3 find v(c3) at=$&tcode_b
meas tran b2 find v(c2) at=$&tcode_b
meas tran b1 find v(c1) at=$&tcode_b
meas tran b0 find v(c0) at=$&tcode_b

let code_a = 32 * (a5 gt half) + 16 * (a4 gt half) + 8 * (a3 gt half) + 4 * (a2 gt half) + 2 * (a1 gt half) + (a0 gt half)
let code_b = 32 * (b5 gt half) + 16 * (b4 gt half) + 8 * (b3 gt half) + 4 * (b2 gt half) + 2 * (b1 gt half) + (b0 gt half)
let t_done_us = tdone * 1e6
let err_a_mv = abs(vtrim_a - 0.35) * 1000
let err_b_mv = abs(vtrim_b - 0.35) * 1000
let residual_mv = err_a_mv
if err_b_mv gt err_a_mv
  let residual_mv = err_b_mv
end
let settle_us = settle * 1e6
let zt_a_kohm = (vpulse_a - vtrim_a) / 0.5e-6 / 1000
let zt_b_kohm = (vpulse_b - vtrim_b) / 0.5e-6 / 1000
let zt_kohm = zt_a_kohm
if abs(zt_b_kohm - 500) gt abs(zt_a_kohm - 500)
  let zt_kohm = zt_b_kohm
end
print code_a code_b t_done_us err_a_mv err_b_mv residual_mv settle_us zt_a_kohm zt_b_kohm zt_kohm
.endc

.end

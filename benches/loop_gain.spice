* -----------------------------------------------------------------------------
* loop_gain.spice   loop gain and phase margin by double injection
* -----------------------------------------------------------------------------

* Called inside .control with Vinj in series with the loop and Iinj into its
* node. Middlebrook: Tv from the voltage injection, Ti from the current
* injection, T = (Tv Ti - 1) / (Tv + Ti + 2).
alter @vinj[acmag] = 1
ac dec 40 1k 100meg
let tv = -v(out) / v(fb)

alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1k 100meg
let ti = (1 + i(vinj)) / (-i(vinj))

let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 * cph(loop) / pi
meas ac fc_hz when loop_db=0 fall=1
meas ac phase_fc find loop_deg when loop_db=0 fall=1
meas ac gain1k_db find loop_db at=1k
let pm_deg = 180 + phase_fc
let fc_khz = fc_hz / 1000

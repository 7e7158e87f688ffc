Hoap tia_loop: loop gain and phase margin by double injection
* -----------------------------------------------------------------------------
* tia_loop.sp   loop gain broken between out and fb
* -----------------------------------------------------------------------------

.include photodiode.spice
.include channel_loads.spice

* =============================================================================
* Core with its loads, loop broken at out
* =============================================================================

* The OTA output (out) keeps the comparator, the outside 2 pF and the wire
* load; the feedback network hangs on fb.
Vdd    vdd    0    {vdd}
xcore  vdd 0 pd vref out fb ibdac 0 hoap_core
Vinj   fb out dc 0 ac 0
Iinj   0 out dc 0 ac 0

xdac   vdd 0 pd ibdac d5 d4 d3 d2 d1 d0 half hoap_idac
xlogic vdd 0 d5 d4 d3 d2 d1 d0 half clk logic_levels code=0 half=1
xcmp   vdd 0 out vref clk cmp hoap_comparator
xload  vdd 0 out vref cmp channel_loads
xwire  out 0 cparasitic C=80f
xpd    pd 0 photodiode iamb=0

.option method=gear reltol=1e-4

* =============================================================================
* Measurements
* =============================================================================

* Middlebrook: Tv from the voltage injection, Ti from the current injection,
* T = (Tv Ti - 1) / (Tv + Ti + 2).
.control
op
print v(out) v(pd)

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
print pm_deg fc_khz
.endc

.end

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

xdac   vdd 0 pd ibdac d5 d4 d3 d2 d1 d0 half vdd hoap_idac
xlogic vdd 0 d5 d4 d3 d2 d1 d0 half clk logic_levels code=0 half=1
xcmp   vdd 0 out vref clk cmp hoap_comparator
xload  vdd 0 out vref cmp channel_loads
xwire  out 0 cparasitic C=80f
xpd    pd 0 photodiode iamb=0

.option method=gear reltol=1e-4

* =============================================================================
* Measurements
* =============================================================================

.control
op
print v(out) v(pd)

.include loop_gain.spice
print pm_deg fc_khz
.endc

.end

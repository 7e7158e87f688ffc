Hoap model_tia_open: input node capacitance with the loop open
* -----------------------------------------------------------------------------
* model_tia_open.sp   pd node admittance, feedback end held
* -----------------------------------------------------------------------------

.include photodiode.spice
.include channel_loads.spice

* =============================================================================
* Core with its far feedback end held at the reference
* =============================================================================

* With out railed, the OTA no longer holds pd, which then sees C_f to a fixed
* node, the photodiode, the DAC output and the OTA input. The far end of R_f
* (fb) is held at the reference so that pd sits near the virtual ground.
Vdd    vdd    0    {vdd}
xcore  vdd 0 pd vref out fb ibdac 0 hoap_core
Vfb    fb 0 0.35
Iac    0 pd dc 0 ac 1

xdac   vdd 0 pd ibdac d5 d4 d3 d2 d1 d0 half vdd hoap_idac
xlogic vdd 0 d5 d4 d3 d2 d1 d0 half clk logic_levels code=0 half=0
xcmp   vdd 0 out vref clk cmp hoap_comparator
xload  vdd 0 out vref cmp channel_loads
xwire  out 0 cparasitic C=80f
xpd    pd 0 photodiode iamb=0

.option method=gear reltol=1e-4

* =============================================================================
* Measurements
* =============================================================================

.control
set numdgt=8
let c_total = 0
op
print v(pd)
ac lin 1 100k 100k
let const.c_total = imag(1 / v(pd)) / (2 * pi * 100k)
echo "c_total = $&const.c_total"
.endc

.end

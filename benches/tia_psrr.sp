Hoap tia_psrr: supply rejection at the code that cancels 3.5 uA
* -----------------------------------------------------------------------------
* tia_psrr.sp   supply rejection after a dc trim search
* -----------------------------------------------------------------------------

.include ../spice/hoap_afe.spice
.include photodiode.spice
.include channel_loads.spice

* =============================================================================
* Channel with 3.5 uA of ambient
* =============================================================================

Vdd    vdd    0    {vdd} ac 1
xafe   vdd 0 pd vref out c5 c4 c3 c2 c1 c0 done clkc cmp hoap_afe
xpd    pd 0 photodiode iamb=3.5u

.param code=0 half=0
xlogic vdd 0 c5 c4 c3 c2 c1 c0 done clkc logic_levels code={code} half={half}
xload  vdd 0 out vref cmp channel_loads

.option method=gear reltol=1e-4

* =============================================================================
* Trim search, then ac on vdd
* =============================================================================

* The search keeps a bit while out stays above vref, as the logic does, so
* the code follows this corner's DAC step.
.control
set code = 0
foreach bit 32 16 8 4 2 1
  let trial = $code + $bit
  alterparam code = $&trial
  reset
  op
  if v(out) > 0.35
    set code = "$&trial"
  end
end

alterparam code = $code
alterparam half = 1
reset
op
let code_psrr = $code
let vout_dc = v(out)
print code_psrr vout_dc

ac dec 20 100 100k
meas ac gain1k find vm(out) at=1k
let psrr_db = -20 * log10(gain1k)
print psrr_db
.endc

.end

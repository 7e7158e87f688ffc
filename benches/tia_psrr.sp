Hoap tia_psrr: supply rejection at the code that cancels 3.5 uA, with its split
* -----------------------------------------------------------------------------
* tia_psrr.sp   supply rejection after a dc trim search
* -----------------------------------------------------------------------------

.include photodiode.spice
.include channel_loads.spice

* =============================================================================
* Channel with 3.5 uA of ambient
* =============================================================================

* The blocks, buffers and wire loads of hoap_afe, written out here so that two
* ammeters can sit between the blocks: Vsink carries the reference current
* that the core sinks from the DAC, Vdac the DAC's output current into pd.
Vdd      vdd       0          {vdd} ac 1
xcore    vdd 0 pd vref out out ibdac_core 0 hoap_core
Vsink    ibdac     ibdac_core dc 0
xdac     vdd 0 idac ibdac d5 d4 d3 d2 d1 d0 half vdd hoap_idac
Vdac     idac      pd         dc 0
xcmp     vdd 0 out vref clk_cmp cmp_latch hoap_comparator

xbuf5    d5      c5        vdd 0 sg13g2_buf_1
xbuf4    d4      c4        vdd 0 sg13g2_buf_1
xbuf3    d3      c3        vdd 0 sg13g2_buf_1
xbuf2    d2      c2        vdd 0 sg13g2_buf_1
xbuf1    d1      c1        vdd 0 sg13g2_buf_1
xbuf0    d0      c0        vdd 0 sg13g2_buf_1
xbufhalf half    done      vdd 0 sg13g2_buf_1
xbufclk  clk_cmp clkc      vdd 0 sg13g2_buf_1
xbufcmp  cmp     cmp_latch vdd 0 sg13g2_buf_1

xwire_out   out       0 cparasitic C=80f
xwire_ibdac ibdac     vdd cparasitic C=50f
xwire_pd    pd        0 cparasitic C=50f
xwire_d5    d5        0 cparasitic C=15f
xwire_d4    d4        0 cparasitic C=15f
xwire_d3    d3        0 cparasitic C=15f
xwire_d2    d2        0 cparasitic C=15f
xwire_d1    d1        0 cparasitic C=15f
xwire_d0    d0        0 cparasitic C=15f
xwire_half  half      0 cparasitic C=15f
xwire_clk   clk_cmp   0 cparasitic C=15f
xwire_cmp   cmp_latch 0 cparasitic C=10f

xpd    pd 0 photodiode iamb=3.5u

.param code=0 half=0
xlogic vdd 0 c5 c4 c3 c2 c1 c0 done clkc logic_levels code={code} half={half}
xload  vdd 0 out vref cmp channel_loads

.option method=gear reltol=1e-4

* near the bias's operating point: without them the dc step's tightened
* tolerance did not converge at tt on the extracted core
.nodeset v(xcore.xbias.vn)=0.1 v(xcore.xbias.pm)={vdd-0.46} v(xcore.pbias)={vdd-0.46}
+ v(xcore.xbias.pcas)={vdd-0.75} v(xcore.xbias.x2)=0.35 v(xcore.xbias.x5)=0.2
+ v(xcore.xbias.g2)=0.5 v(xcore.xbias.g5)=0.4

* =============================================================================
* Trim search, dc sensitivities, then ac on vdd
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

* 20 mV dc step of vdd about the corner's supply. The tolerance is tightened
* for these two points only, because a 0.01 %/V change is 2 ppm of a current.
option reltol=1e-6
let tmp = v(vdd)
set vnominal = "$&tmp"
let tmp = v(vdd) - 0.01
set vlow = "$&tmp"
let tmp = v(vdd) + 0.01
set vhigh = "$&tmp"
alter vdd dc = $vlow
op
let tmp = i(vsink)
set sink_low = "$&tmp"
let tmp = i(vdac)
set dac_low = "$&tmp"
alter vdd dc = $vhigh
op
let sib_pct_v = (i(vsink) - $sink_low) / $sink_low / 0.02 * 100
let sdac_pct_v = (i(vdac) - $dac_low) / $dac_low / 0.02 * 100
let scopy_pct_v = sdac_pct_v - sib_pct_v
print sib_pct_v sdac_pct_v scopy_pct_v
alter vdd dc = $vnominal
option reltol=1e-4
op
let tmp = i(vsink)
set sink_dc = "$&tmp"
let tmp = i(vdac)
set dac_dc = "$&tmp"

ac dec 20 100 100k
meas ac gain1k find vm(out) at=1k
let psrr_db = -20 * log10(gain1k)
let sink_mag = mag(i(vsink))
let dac_mag = mag(i(vdac))
meas ac sink1k find sink_mag at=1k
meas ac dac1k find dac_mag at=1k
let sib_1k_pct_v = sink1k / abs($sink_dc) * 100
let sdac_1k_pct_v = dac1k / abs($dac_dc) * 100
print psrr_db sib_1k_pct_v sdac_1k_pct_v

* The amplifier alone: no ambient, code 0 and the half-step unit off
alterparam code = 0
alterparam half = 0
reset
alter @i.xpd.iambient[dc] = 0
op
ac dec 20 100 100k
meas ac gain_amp find vm(out) at=1k
let psrr_amp_db = -20 * log10(gain_amp)
print psrr_amp_db
.endc

.end

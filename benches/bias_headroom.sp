Hoap bias_headroom: margin of every bias and DAC device above its V_DSAT
* -----------------------------------------------------------------------------
* bias_headroom.sp   drain-source headroom of the reference, sink and DAC
* -----------------------------------------------------------------------------

.include ../spice/hoap_afe.spice
.include photodiode.spice
.include channel_loads.spice

* =============================================================================
* Channel with 3.5 uA of ambient
* =============================================================================

Vdd    vdd    0    {vdd}
xafe   vdd 0 pd vref out c5 c4 c3 c2 c1 c0 done clkc cmp hoap_afe
xpd    pd 0 photodiode iamb=3.5u

.param code=0 half=0
xlogic vdd 0 c5 c4 c3 c2 c1 c0 done clkc logic_levels code={code} half={half}
xload  vdd 0 out vref cmp channel_loads

.option method=gear reltol=1e-4

* =============================================================================
* Trim search, then each device's V_DS against the model's V_DSAT
* =============================================================================

* Devices are named as in the schematics, so this bench runs on schematics
* only. The start-up devices are off in steady state and left out. u0 is the
* first unit of d0, u32 the first of d5 and u62 the last; all three are on at
* the code that cancels 3.5 uA at ss.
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
let code_headroom = $code
print code_headroom

* margin = |V_DS| - V_DSAT of the model, in mV, for each device below
set bias_p = ( xm3 xm3c xm4 xm4c xmq xml2 xml2c xml5 xml5c )
set bias_n = ( xm1 xm2a xm2b xm2c2 xm2d xm2c xmb2 xmpn xmpnc xm5 xm5c xmb5 )
set dac_p = ( xmsource_ref0 xmcascode_ref0 xmsource_u0 xmcascode_u0 xmoutput_u0 xmsource_u32 xmcascode_u32 xmoutput_u32 xmsource_u62 xmcascode_u62 xmoutput_u62 xmsource_half xmcascode_half xmoutput_half xmcascode_vcd xmbias_vcd )
set dac_n = ( xmdiode_vcd xmsink_vcd )
let worst_mv = 1000
foreach device $bias_p
  let m_bias_{$device} = (abs(@n.xafe.xcore.xbias.{$device}.nsg13_lv_pmos[vds]) - @n.xafe.xcore.xbias.{$device}.nsg13_lv_pmos[vdss]) * 1000
  print m_bias_{$device}
  let worst_mv = min(worst_mv, m_bias_{$device})
end
foreach device $bias_n
  let m_bias_{$device} = (abs(@n.xafe.xcore.xbias.{$device}.nsg13_lv_nmos[vds]) - @n.xafe.xcore.xbias.{$device}.nsg13_lv_nmos[vdss]) * 1000
  print m_bias_{$device}
  let worst_mv = min(worst_mv, m_bias_{$device})
end
foreach device $dac_p
  let m_dac_{$device} = (abs(@n.xafe.xdac.{$device}.nsg13_lv_pmos[vds]) - @n.xafe.xdac.{$device}.nsg13_lv_pmos[vdss]) * 1000
  print m_dac_{$device}
  let worst_mv = min(worst_mv, m_dac_{$device})
end
foreach device $dac_n
  let m_dac_{$device} = (abs(@n.xafe.xdac.{$device}.nsg13_lv_nmos[vds]) - @n.xafe.xdac.{$device}.nsg13_lv_nmos[vdss]) * 1000
  print m_dac_{$device}
  let worst_mv = min(worst_mv, m_dac_{$device})
end
* Msource_vcd is the lower device of a self-cascode and is judged with its
* pair: the pair's V_DS against the lower device's V_DSAT.
let m_dac_xmsource_vcd = (abs(@n.xafe.xdac.xmsource_vcd.nsg13_lv_pmos[vds]) - @n.xafe.xdac.xmsource_vcd.nsg13_lv_pmos[vdss]) * 1000
let m_pair_vcd = (abs(@n.xafe.xdac.xmsource_vcd.nsg13_lv_pmos[vds]) + abs(@n.xafe.xdac.xmcascode_vcd.nsg13_lv_pmos[vds]) - @n.xafe.xdac.xmsource_vcd.nsg13_lv_pmos[vdss]) * 1000
print m_dac_xmsource_vcd m_pair_vcd
let worst_mv = min(worst_mv, m_pair_vcd)
print worst_mv
.endc

.end

* -----------------------------------------------------------------------------
* hoap_afe.spice   Hoap analog channel, hand-written
* -----------------------------------------------------------------------------

.subckt hoap_afe vdd vss pd vref out code5 code4 code3 code2 code1 code0 done clkc cmp

* =============================================================================
* Signal path
* =============================================================================

* transimpedance core, OTA output and feedback joined here
xcore vdd vss pd vref out out ibdac vss hoap_core

* ambient cancelling DAC into the photodiode node, its enable en held at vdd
* while the channel has no power-down
xdac vdd vss pd ibdac d5 d4 d3 d2 d1 d0 half vdd hoap_idac

* comparator, out against vref
xcmp vdd vss out vref clk_cmp cmp_latch hoap_comparator

* =============================================================================
* Digital crossings
* =============================================================================

* code and half-step enable from the logic
xbuf5    d5      code5     vdd vss sg13g2_buf_1
xbuf4    d4      code4     vdd vss sg13g2_buf_1
xbuf3    d3      code3     vdd vss sg13g2_buf_1
xbuf2    d2      code2     vdd vss sg13g2_buf_1
xbuf1    d1      code1     vdd vss sg13g2_buf_1
xbuf0    d0      code0     vdd vss sg13g2_buf_1
xbufhalf half    done      vdd vss sg13g2_buf_1

* comparator clock in, decision out
xbufclk  clk_cmp clkc      vdd vss sg13g2_buf_1
xbufcmp  cmp     cmp_latch vdd vss sg13g2_buf_1

* =============================================================================
* Estimated wire loads
* =============================================================================

* The DAC's gate line ibdac follows vdd, so its load is taken to vdd and the
* drawn channel must route it between the blocks over a vdd shield: at 1 kHz
* every 10 fF from it to vss would move the DAC current by 0.007 %/V of supply.

xwire_out   out       vss cparasitic C=80f
xwire_ibdac ibdac     vdd cparasitic C=50f
xwire_pd    pd        vss cparasitic C=50f
xwire_d5    d5        vss cparasitic C=15f
xwire_d4    d4        vss cparasitic C=15f
xwire_d3    d3        vss cparasitic C=15f
xwire_d2    d2        vss cparasitic C=15f
xwire_d1    d1        vss cparasitic C=15f
xwire_d0    d0        vss cparasitic C=15f
xwire_half  half      vss cparasitic C=15f
xwire_clk   clk_cmp   vss cparasitic C=15f
xwire_cmp   cmp_latch vss cparasitic C=10f

.ends hoap_afe

* dac_dnl bench
* -----------------------------------------------------------------------------
* dac_dnl.sp   hoap_idac DC current at all 64 codes
* -----------------------------------------------------------------------------

.param vdd=1.2

* =============================================================================
* Supply and virtual ground
* =============================================================================

vsupply vdd 0 {vdd}
vtia    idac 0 0.35

* =============================================================================
* Reference current, bench stand-in for hoap_bias
* =============================================================================

* I_B = 1 uA at tt, 27 C, PTAT over a kit rppd like the bias block's R_b
* (0.83 uA at ss, 0 C and 1.26 uA at ff, 70 C). The sense resistor is the
* 1u x 10u rppd, whose typical value at 27 C is 2639.17 ohm.
vrsense rsense 0 0.1
xrsense rsense 0 0 rppd w=1u l=10u
bref    ibdac 0 i = 1u * (temper + 273.15) / 300.15 * 2639.17 * abs(i(vrsense)) / 0.1

* =============================================================================
* Code bits through kit buffers
* =============================================================================

vcode5 code5 0 0
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
vhalf  halfin 0 0

xbuffer5 d5   code5  vdd 0 sg13g2_buf_1
xbuffer4 d4   code4  vdd 0 sg13g2_buf_1
xbuffer3 d3   code3  vdd 0 sg13g2_buf_1
xbuffer2 d2   code2  vdd 0 sg13g2_buf_1
xbuffer1 d1   code1  vdd 0 sg13g2_buf_1
xbuffer0 d0   code0  vdd 0 sg13g2_buf_1
xbufferh half halfin vdd 0 sg13g2_buf_1

* =============================================================================
* Device under test
* =============================================================================

xdac vdd 0 idac ibdac d5 d4 d3 d2 d1 d0 half hoap_idac

* =============================================================================
* Code sweep
* =============================================================================

* Every vector is made before the first analysis, so that it lives in the
* const plot and keeps its value across the operating points.
.control
let code   = 0
let level  = 0
let supply = 0
let output = 0
op
let const.supply = v(vdd)

while const.code < 64
  let const.level = const.supply * (floor(const.code / 32) - 2 * floor(const.code / 64))
  alter vcode5 dc = const.level
  let const.level = const.supply * (floor(const.code / 16) - 2 * floor(const.code / 32))
  alter vcode4 dc = const.level
  let const.level = const.supply * (floor(const.code / 8) - 2 * floor(const.code / 16))
  alter vcode3 dc = const.level
  let const.level = const.supply * (floor(const.code / 4) - 2 * floor(const.code / 8))
  alter vcode2 dc = const.level
  let const.level = const.supply * (floor(const.code / 2) - 2 * floor(const.code / 4))
  alter vcode1 dc = const.level
  let const.level = const.supply * (const.code - 2 * floor(const.code / 2))
  alter vcode0 dc = const.level
  op
  let const.output = i(vtia)
  if const.code eq 0
    echo "$&const.code $&const.output" > idac_codes.txt
  else
    echo "$&const.code $&const.output" >> idac_codes.txt
  end
  let const.code = const.code + 1
end

* half unit
alter vcode5 dc = 0
alter vcode4 dc = 0
alter vcode3 dc = 0
alter vcode2 dc = 0
alter vcode1 dc = 0
alter vcode0 dc = 0
alter vhalf dc = const.supply
op
let const.output = i(vtia)
echo "half $&const.output" >> idac_codes.txt
.endc

.end

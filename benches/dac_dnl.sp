* dac_dnl bench
* -----------------------------------------------------------------------------
* dac_dnl.sp   hoap_idac current at all 64 codes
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

* The sources count up like a binary counter, one code a slot of 20 us: the
* first slot holds code 0 with the half-step unit on, the next 64 the codes
* 0 to 63 with it off.
.param slot=20u edge=1n

vcode5 code5 0 pulse(0 {vdd} {slot * 33} {edge} {edge} {slot * 32 - edge} {slot * 64})
vcode4 code4 0 pulse(0 {vdd} {slot * 17} {edge} {edge} {slot * 16 - edge} {slot * 32})
vcode3 code3 0 pulse(0 {vdd} {slot * 9}  {edge} {edge} {slot * 8 - edge}  {slot * 16})
vcode2 code2 0 pulse(0 {vdd} {slot * 5}  {edge} {edge} {slot * 4 - edge}  {slot * 8})
vcode1 code1 0 pulse(0 {vdd} {slot * 3}  {edge} {edge} {slot * 2 - edge}  {slot * 4})
vcode0 code0 0 pulse(0 {vdd} {slot * 2}  {edge} {edge} {slot - edge}      {slot * 2})
vhalf  halfin 0 pulse({vdd} 0 {slot} {edge} {edge} {slot * 100} {slot * 200})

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

xdac vdd 0 idac ibdac d5 d4 d3 d2 d1 d0 half vdd hoap_idac

* reltol 1e-3 and trtol 20 halve the run time, and gave the currents of four
* mismatch samples within 0.0001 LSB of reltol 1e-4 with the default trtol.
.option method=gear reltol=1e-3 trtol=20

* =============================================================================
* Code sweep
* =============================================================================

* One transient steps through the codes, and each code's current is read at
* the end of its slot. A chain of operating points, each started from the
* previous code's solution, once landed on an equilibrium that the DAC does
* not hold (code 33 at 3.25 uA against 2.72 uA, vcd 63 mV low), which a
* transient leaves at once.
.control
set numdgt=8
save i(vtia)
tran 100n 1.3m 0 1u
let code = 0
let sample = 0
while code < 65
  let sample = (code + 1) * 20u - 200n
  meas tran current find i(vtia) at=$&sample
  if code eq 0
    echo "half $&current" > idac_codes.txt
  else
    let value = code - 1
    echo "$&value $&current" >> idac_codes.txt
  end
  let code = code + 1
end
.endc

.end

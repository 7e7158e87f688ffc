* -----------------------------------------------------------------------------
* photodiode.spice   bench photodiode model
* -----------------------------------------------------------------------------
* The photocurrent sinks from pd, as in a photodiode with its anode on the
* substrate. The clamp diode conducts once pd falls below vss, near -0.55 V
* for the few microamperes that R_f can pull from a railed output.

.subckt photodiode pd vss iamb=0 ipulse=0 tpulse=950u wpulse=150u

* ambient, pulse and dark current
Iambient pd vss dc {iamb}
Ipulse   pd vss dc 0 pulse(0 {ipulse} {tpulse} 1u 1u {wpulse} 1)
Bdark    pd vss i = 1n * pow(2, (temper - 27) / 10)

* junction
Cjunction pd vss 10p
Dclamp    vss pd dclamp
.model dclamp d (is=1e-15 n=1 cjo=0)

.ends photodiode

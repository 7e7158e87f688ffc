Hoap tia_noise: input current noise at 1 kHz
* -----------------------------------------------------------------------------
* tia_noise.sp   input current noise, photodiode dark, code 0
* -----------------------------------------------------------------------------

.include ../spice/hoap_afe.spice
.include photodiode.spice
.include channel_loads.spice

* =============================================================================
* Channel at code 0, half step on, as in measurement
* =============================================================================

Vdd    vdd    0    {vdd}
xafe   vdd 0 pd vref out c5 c4 c3 c2 c1 c0 done clkc cmp hoap_afe
xpd    pd 0 photodiode iamb=0
Iac    0 pd dc 0 ac 1
xlogic vdd 0 c5 c4 c3 c2 c1 c0 done clkc logic_levels code=0 half=1
xload  vdd 0 out vref cmp channel_loads

* The dark current source of the photodiode model is noiseless. Its shot noise
* 2 q I_dark equals the thermal noise of 2 U_T / I_dark, which is placed on pd
* behind a blocking capacitor so that it draws no dc current. ngspice makes a
* resistor whose value depends on temper noiseless unless it is marked noisy.
.param idark27=1n
Rshot  pd shot r={2 * 1.380649e-23 * (temper + 273.15) / (1.602177e-19 * idark27 * pow(2, (temper - 27) / 10))} noisy=1
Cshot  shot 0 100n

* =============================================================================
* Replica of R_f, for its own noise
* =============================================================================

* Eleven rppd units of the R_f string. The short-circuit noise current through
* Vshort, read as a voltage by Hsense, must equal sqrt(4 k T / R_f) if the rppd
* model makes thermal noise.
.subckt rf_replica in out vss
XR1  in  r1  vss rppd w=1u l=175.6u
XR2  r1  r2  vss rppd w=1u l=175.6u
XR3  r2  r3  vss rppd w=1u l=175.6u
XR4  r3  r4  vss rppd w=1u l=175.6u
XR5  r4  r5  vss rppd w=1u l=175.6u
XR6  r5  r6  vss rppd w=1u l=175.6u
XR7  r6  r7  vss rppd w=1u l=175.6u
XR8  r7  r8  vss rppd w=1u l=175.6u
XR9  r8  r9  vss rppd w=1u l=175.6u
XR10 r9  r10 vss rppd w=1u l=175.6u
XR11 r10 out vss rppd w=1u l=175.6u
.ends rf_replica

xrf    rf_in 0 0 rf_replica
Vshort rf_in 0 dc 0 ac 1
Hsense rf_sense 0 Vshort 1
Vrtest rtest 0 dc 0.1
xrfdc  rtest 0 0 rf_replica
Btemp  celsius 0 v=temper

.option method=gear reltol=1e-4

* =============================================================================
* Measurements
* =============================================================================

.control
op
let rf_kohm = 0.1 / (-i(vrtest)) / 1000
let rf_thermal_pa_rthz = sqrt(4 * 1.380649e-23 * (v(celsius) + 273.15) / (rf_kohm * 1000)) * 1e12
print v(out) v(pd) rf_kohm rf_thermal_pa_rthz

noise v(out) Iac lin 1 1k 1k
let in_pa_rthz = inoise_spectrum * 1e12
print in_pa_rthz

noise v(rf_sense) Vshort lin 1 1k 1k
let rf_pa_rthz = onoise_spectrum * 1e12
print rf_pa_rthz
.endc

.end

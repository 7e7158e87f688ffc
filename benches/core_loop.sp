Hoap core_loop: loop gain of the drawn core alone, broken between out and fb
* -----------------------------------------------------------------------------
* core_loop.sp   loop gain of hoap_core with its channel loads
* -----------------------------------------------------------------------------

.include photodiode.spice
.include channel_loads.spice

* =============================================================================
* Core, loop broken between out and fb
* =============================================================================

Vdd    vdd    0    {vdd}
xcore  vdd 0 pd vref out fb ibdac 0 hoap_core
Vinj   fb out dc 0 ac 0
Iinj   0 out dc 0 ac 0

* =============================================================================
* Loads of the channel, in kit devices
* =============================================================================

* The DAC and the comparator are not part of this configuration. ibdac sinks
* into a PMOS diode as it does into the DAC reference, and out carries the
* gate of one comparator input device, held in inversion for the larger load,
* besides the outside 2 pF and the wire load that the channel gives it. With
* no comparator, the input of the logic's reading buffer is held low.
XMreference ibdac ibdac vdd vdd sg13_lv_pmos w=4u l=10u ng=1 m=1
XMcomparator vdd out vdd vdd sg13_lv_pmos w=4u l=1u ng=2 m=1
xload  vdd 0 out vref cmp channel_loads
Vcmp   cmp 0 dc 0
xwire  out 0 cparasitic C=80f
xwirepd pd 0 cparasitic C=50f
xpd    pd 0 photodiode iamb=0

.option method=gear reltol=1e-4

* =============================================================================
* Measurements
* =============================================================================

.control
op
print v(out) v(pd) v(ibdac)

.include loop_gain.spice
print pm_deg fc_khz
.endc

.end

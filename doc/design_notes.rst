.. ----------------------------------------------------------------------------
.. design_notes.rst   design failures met on the way, cause and fix
.. ----------------------------------------------------------------------------

============
Design notes
============

Each note below is a failure that a simulation showed while the channel was designed, with its cause and the fix that the design now carries. Figures are from the schematic with estimated wire loads, at the corner named.

1 Bias
======

1.1 Reference current too high without cascodes
-----------------------------------------------

The first beta multiplier had no cascodes, and I_B came out about 1.5 times U_T ln4 / R_b at tt. The pair's drains sat at 0.16 V and 0.75 V, and sg13_lv_nmos in weak inversion at L = 2 um carries 47 % more current at the higher drain voltage, which the loop reads as a larger K. Cascodes M1C and M2C now hold both drains near 0.16 V.

1.2 Start-up branch that never let go
-------------------------------------

With a single long pull-up transistor the start-up node kick settled at 0.38 V, because the pull-up was stronger than the sense transistor MS2 could hold down, and the injector MS3 kept drawing current from pbias in steady state. The pull-up is now three 0.15/60 PMOS in series (tens of nA), so MS2 holds kick at vss once the core runs.

1.3 Reference current 8 % low
-----------------------------

With R_b equal to one 45.5 kohm unit of the R_f string, I_B was 0.92 uA at tt, because the pair runs in moderate inversion and the current is about 1.16 times U_T ln4 / R_b there. R_b is now 162 um long (42 kohm), still of the width and orientation of the R_f units so that the ratio tracks, and I_B is 1.00 uA at tt.

1.4 Bias flicker noise through the half-step unit
-------------------------------------------------

The first channel noise run (tia_noise, tt) gave 0.555 pA/rtHz against 0.5, where the core alone had given 0.275. The half-step unit is on in measurement and carries I_B/20, so the relative flicker noise of I_B reaches pd. The 7/2 PMOS mirror of the bias contributed 150 nV/rtHz each at out, and the 20/2 NMOS diode 84 nV/rtHz. The PMOS mirror is now 14/8 (with the OTA's mirror copies at L = 8 um as well) and the NMOS pair and the DAC reference sink are 40/4, for 0.343 pA/rtHz at tt, 0.315 at ss and 0.410 at ff.

2 Amplifier
===========

2.1 Input pair flicker noise
----------------------------

With a 40/2 PMOS input pair the OTA's flicker noise took most of the noise margin at ff. The pair is now 80/4, four times the area at the same inversion coefficient, which halves its flicker voltage noise.

2.2 Supply rejection
--------------------

The stretch row asks for 50 dB at 1 kHz, and the schematic gives about 20 dB. The amplifier itself is not the cause: with 3.5 uA cancelled, the DAC current follows I_B, and I_B moves by about 4.6 %/V with the supply (tia_psrr with current probes added, tt). The PMOS mirror of the bias sees its drain-source voltage change with vdd on one side only, and the NMOS cascodes let the pair's drains move by about 17 mV/V, which weak-inversion drain-induced barrier lowering turns into current. Three attempts are recorded: L = 8 um in the PMOS mirror took the row from 16.4 dB to 20.2 dB, L = 4 um in the NMOS pair to 20.7 dB, and L = 8 um cascodes (not kept, for four times their area) to 22.9 dB. Reaching 50 dB needs a supply sensitivity of I_B near 0.2 %/V, which a self-biased reference of this kind does not give without regulated cascodes or a supply-independent DAC reference.

3 Comparator
============

3.1 Decisions that alternated at ff
-----------------------------------

The first SR latch was a pair of NOR gates driven straight from on and op. Each gate loads its input by the state of its own output, so the load on on and op depended on the last decision, and at ff this pulled each decision toward the opposite one by more than 0.5 mV. On the input ramp of the offset bench the output alternated over several steps instead of flipping once. on and op now drive two kit inverters, which switch alike whatever the last decision, and the inverters set a NAND latch.

3.2 Transient runs that stopped at a clock edge
-----------------------------------------------

The first offset bench swept the input slowly up and down through 250 clock cycles and took the mean of the two flipping points. At ss, 5 of the 30 mismatch samples stopped with "Timestep too small" a few nanoseconds into a clock edge, with the clock input or inn named as the node in trouble. The same sample ran to its end without mismatch, and with any small change to the netlist or the options, which only moved the failures to other samples and other edges. Four changes were run over all 30 samples and none cured it: trapezoidal integration (7 failures), reset switches of 1/0.3 (16), a clock inverter of L = 0.5 um in place of the kit cell (2), and a kit buffer ahead of the clock input (13). Tighter tolerances, a 20 ns edge, a 5 fF load on clk, itl4 = 100, gmin = 1e-15 and rshunt = 1e12 did not cure the five failing samples either. The cause inside the transistor model was not found. The bench now finds the trip point by a binary search, one fresh run and one decision for each of 16 steps, which needs 32 clock edges a sample instead of 500 and reaches 1 uV instead of 0.25 mV. All 30 samples finish at every corner, and the sigma is 1.95 mV at ss (2.53 mV at tt, 3.76 mV at ff), where the 25 samples that had finished on the ramp gave 2.08 mV.

4 Benches and tools
===================

4.1 Comparisons inside ngspice control blocks
---------------------------------------------

A ``>`` or ``<`` inside a ``let`` or ``if`` line of a ``.control`` block is read as an output redirect ("ambiguous output redirect"), and the run stops. The benches use ``gt`` and ``lt``.

4.2 Initial conditions with parameters
--------------------------------------

``.ic v(node)={vdd}`` expands the parameter with leading spaces, which ngspice rejects as a syntax error. bias_restart holds only the NMOS gates at vss, which is enough to put the core in its zero-current state.

4.3 Reset under d_cosim
-----------------------

d_cosim starts Icarus with every input at 0, so a reset held low from time zero has no falling edge and the flops stay unknown. The image used in the channel is built with HOAP_COSIM, which holds the internal reset high for the first nanosecond.

5 Run time
==========

The CPU time of one run of the channel bench at 3.5 uA of ambient current is given in the table below. Each figure is the user time of one single-threaded ngspice process, with Icarus inside it under d_cosim, rerun outside the sign-off run from the run folder that ``signoff sim signoff/hoap.toml channel`` wrote at that corner, with the three corners running at once on this 8-core machine. A sign-off run starts one such run for each of four ambient currents at each corner, in parallel on the cores.

=========  ===========  ============
Corner     CPU time, s  Wall time, s
=========  ===========  ============
tt         25.8         26.5
ss         27.2         27.9
ff         25.0         25.8
=========  ===========  ============

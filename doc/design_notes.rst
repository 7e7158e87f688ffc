.. ----------------------------------------------------------------------------
.. design_notes.rst   design failures met on the way, cause and fix
.. ----------------------------------------------------------------------------

============
Design notes
============

Each note below is a failure that a simulation or a layout check showed while the channel was designed, with its cause and the fix that the design now carries. Figures in sections 1 to 4 are from the schematic with estimated wire loads, at the corner named. From section 5 on, each figure says whether it comes from the schematic or from extracted layout, and which blocks were extracted. Section 6 records the runs made outside CI, failures included.

1 Bias
======

1.1 Reference current too high without cascodes
-----------------------------------------------

The first beta multiplier had no cascodes, and I_B came out about 1.5 times U_T ln4 / R_b at tt. The pair's drains sat at 0.16 V and 0.75 V, and sg13_lv_nmos in weak inversion at L = 2 um carries 47 % more current at the higher drain voltage, which the loop reads as a larger K. Cascodes M1C and M2C then held both drains near 0.16 V. Section 1.5 replaced them for supply rejection.

1.2 Start-up branch that never let go
-------------------------------------

With a single long pull-up transistor the start-up node kick settled at 0.38 V, because the pull-up was stronger than the sense transistor MS2 could hold down, and the injector MS3 kept drawing current from pbias in steady state. The pull-up is now three 0.15/60 PMOS in series (tens of nA), so MS2 holds kick at vss once the core runs.

1.3 Reference current 8 % low
-----------------------------

With R_b equal to one 45.5 kohm unit of the R_f string, I_B was 0.92 uA at tt, because the pair runs in moderate inversion and the current is about 1.16 times U_T ln4 / R_b there. R_b became 162 um long (42 kohm), still of the width and orientation of the R_f units so that the ratio tracks, and I_B was 1.00 uA at tt. With the regulated cascodes of section 1.5 the pair's drains sit higher and R_b is now 175 um (45.5 kohm) for the same 1.00 uA.

1.4 Bias flicker noise through the half-step unit
-------------------------------------------------

The first channel noise run (tia_noise, tt) gave 0.555 pA/rtHz against 0.5, where the core alone had given 0.275. The half-step unit is on in measurement and carries I_B/20, so the relative flicker noise of I_B reaches pd. The 7/2 PMOS mirror of the bias contributed 150 nV/rtHz each at out, and the 20/2 NMOS diode 84 nV/rtHz. The PMOS mirror is now 14/8 (with the OTA's mirror copies at L = 8 um as well) and the NMOS pair and the DAC reference sink are 40/4, for 0.343 pA/rtHz at tt, 0.315 at ss and 0.410 at ff.

1.5 Supply rejection of the reference
-------------------------------------

The first redesign for supply rejection put PMOS cascodes on M3 and M4 and kept the NMOS cascodes. A dc step of vdd on the bias alone (ideal gate voltage for the PMOS cascodes, tt) still moved the current through R_b by 1.1 %/V. The cause is the kit's NMOS: an sg13_lv_nmos in weak inversion at 1 uA and 0.25 V of drain-source voltage gains 36 % to 119 %/V of current with its drain voltage at any length from 1 um to 32 um (ss, 0 C), so a plain NMOS cascode gains only about 50 and the pair still follows pbias. The PMOS reaches 3 to 22 %/V. Every NMOS cascode that meets the supply change (M2C under pbias, M5C under the DAC's gate line) is now regulated by a one-transistor booster with a cascoded PMOS load, and the old cascode diode M1C is gone.

NMOS copies of the pair narrower than 40 um carry far less than their W/L predicts in weak inversion (10/4 carries 0.08 of 40/4 at the same gate voltage, ss), so every NMOS copy of vn keeps W = 40 um and L = 4 um.

A cascode gate from a strong-inversion PMOS diode gave M3 0.15 V of drain-source voltage at ss and 0.37 V at ff, so M3 failed its 50 mV margin at ss while M3C left saturation at ff. pcas now sits I_B R_x below a replica of M3, with R_x of rppd like R_b, and M3 keeps 0.18 V at ss. The drift to ff is still 0.13 V, because I_B R_b itself grows by half from ss to ff.

The start-up pull-downs of 0.5/1 leaked 4 nA out of the mirror gate at ff, 70 C, and that leakage grows with the drain voltage, so I_B moved by 0.3 %/V. They are now 0.3/16. The sense transistor MS2 of 10/2 then leaked more than the pull-up chain supplies at ff with vn at vss, kick stayed at 46 mV and the core restarted only after 20 us. MS2 is now 10/4: 12 us at ff. Section 1.6 replaced that sense.

On the extracted core the bias moved by 0.13 %/V at 1 kHz against 0.07 %/V at dc (tia_psrr, ss), and the row fell to 49.5 dB. The mirror gate lags the supply through its capacitance to nodes that do not follow vdd, so both PMOS branches gain a current in quadrature. Removing the extracted couplings from pcas and ibdac into nr made it worse (49.1 dB), which showed that a current injected into R_b's node cancels the error. A feed-forward cap_cmim of 100 fF from vdd into nr (CFF) now does so: hand reruns of the extracted core's tia_psrr folders with 100 fF added gave 56.5, 53.9 and 53.3 dB at tt, ss and ff. Both terms scale as 1/I_B, so the cancellation holds over the corners.

The first complete version drew 2.7 uA more supply current than the earlier channel (channel, tt, 3.5 uA, schematic), against a budget of 1.5 uA: the replica MQ with its sink, the boosters, the DAC's vcd line, an OTA that copied MQ's 7 % higher current, and a DAC step 7 % above 100 nA, which all 63 steered units carry. R_b went from 175 um to 188 um, so that the sink gives the DAC 0.99 uA and the OTA its earlier current, and R_x was lengthened with it (five segments of 166 um). Halving the load of MB2 as well left the operating point at tt without convergence in every bench that starts from one, so ML2 stays at I_B/4, and a vcd line at half current came up 30 us after the ramp at ss, so it stays at the unit current. The final channel draws 0.95 uA more than the earlier one on the schematic (19.29 to 20.24 uA) and 0.71 uA more on the extracted core in CI (18.98 to 19.69 uA).

The DAC's new cascode line vcd came from a unit copy whose cascode sat on vcd itself, so a supply ramp left the whole DAC reference off (8 nA of the 0.88 uA sink current, bias_startup at ss). The copy's cascode gate is now on ibdac.

1.6 Start-up sense over the supply and temperature range
---------------------------------------------------------

The sense transistor MS2 (10/4, gate on vn) failed inside the specification's range. Released from the zero-current state at ff, 1.08 V, 70 C, the core took 22.3 us on the schematic and 25.3 us on the extracted core against the 20 us of bias_restart. With vn at vss MS2 leaked 28 nA there, more than the 26 nA of the pull-up chain, so kick stayed at 38 mV and only the leakage of MS3 pulled pm down. No NMOS on vn can do better, because at ff, 70 C vn sits at only 58 mV with the core running and the pair's 40/4 diode leaks 582 nA at V_GS = 0.

The sense now comes from the PMOS side. Each attempt below was a hand change of the netlisted schematic, run with ``signoff sim signoff/hoap.toml bias_restart bias_startup --corner C --at vdd=1.08,1.32 --at temp=0,70 --schematic`` at the three corners and with ``signoff sim signoff/hoap.toml tia_psrr --corner ff_1v32_70c --schematic``. The table gives the worst of the twelve points of the range, where the old sense gave 22.3 us, 4.5 us and 26.4 nA at ff, 1.08 V, 70 C and 53.2 dB at ff_1v32_70c.

================================================================  =========  =========  ========  ========
Sense (copy into a short diode MS6, mirrored onto kick by MS2)    restart    settle     start-up  PSRR, ff
================================================================  =========  =========  ========  ========
A: 0.3/12 PMOS on pm alone, MS6 0.15/0.13, MS2 1.5/0.13           100 us     100 us     670 nA    \-
B: 0.3/12 on pm with a 0.6/2 cascode on pcas, MS2 1.5/0.13        5.61 us    8.67 us    73.6 nA   \-
C: 0.15/12 with a 0.3/2 cascode, MS2 2/0.13                       2.88 us    7.17 us    65.4 nA   44.5 dB
D: as C, MS2 5/0.13                                               4.78 us    10.8 us    64.3 nA   53.9 dB
D': as C, MS2 8/0.13                                              2.82 us    14.2 us    64.3 nA   54.9 dB
E: as C, pull-up gates on the sense line                          3.27 us    62.5 us    47.4 nA   50.2 dB
F: as C, a 0.3/0.13 footer MSF under MS3 and MS4                  3.59 us    7.83 us    64.2 nA   55.0 dB
G: as F, MS6 0.3/0.13 and MS2 4/0.13                              6.11 us    9.71 us    64.2 nA   56.2 dB
H: as G, a 4/4 NMOS as a capacitor on the sense line              3.10 us    5.23 us    64.2 nA   56.2 dB
================================================================  =========  =========  ========  ========

A copy on pm alone (A) never started the core at ss, 1.08 V, 0 C. The kick pulls pm low long before it pulls the cascode gate pcas down, so the copy reads a running core while the cascodes are still off, lets go of kick, and pcas floats back up. The copy therefore carries the same cascode as M3 (B), and passes current only when the mirror does.

With a mirror gain of about 13 (C) the pull-up current held kick at 16 mV to 31 mV at ff, 70 C, rising with the supply, and the leakage of the 0.3/16 pull-downs followed it: S_IB rose from 0.11 to 0.36 %/V and PSRR fell to 44.5 dB. A higher gain (D, D') pinned kick again, but the sense then fired during the supply ramp at ss, 1.08 V while pcas was still within 0.2 V of vdd, kick stayed below 0.4 V, and pcas came down from there at only about 25 mV/us. Gating the pull-up by the sense line (E) held kick down through the ramp, and the core at ss, 1.08 V, 0 C settled only 62.5 us after it. The fix is a short footer MSF (F). With kick low its drain kfoot floats up, so the pull-downs see a negative V_GS and their leakage no longer follows kick and pm with the supply. On the extracted core at ff, 1.32 V, 70 C kick rests at 7.5 mV and kfoot at 80 mV (a hand rerun of the bias_restart folder).

Thirty mismatch samples of F at ff, 1.08 V, 70 C (``signoff sim signoff/hoap.toml bias_restart --corner ff_1v32_70c --at vdd=1.08 --samples 30 --schematic``) all restarted within 4.3 us, but sample 30 left kick at 0.27 V with 93.3 nA in the start-up branch, because the 0.15 um wide diode MS6 sets the mirror gain with a large threshold mismatch. G widens MS6 and MS2 at the same gain, and the same samples gave 41.1 nA to 44.1 nA there and 62.6 nA to 66.2 nA at ff, 1.32 V, 0 C. G lets go of kick earlier at ss, so a 4/4 NMOS whose source and drain are on vss loads the sense line (H), which holds kick until the core carries its current. A 50 fF cap_cmim in its place gave 2.40 us and 5.16 us. H is the present circuit.

2 Amplifier
===========

2.1 Input pair flicker noise
----------------------------

With a 40/2 PMOS input pair the OTA's flicker noise took most of the noise margin at ff. The pair is now 80/4, four times the area at the same inversion coefficient, which halves its flicker voltage noise.

2.2 Supply rejection
--------------------

The stretch row asks for 50 dB at 1 kHz. The first channel gave about 20 dB, because the DAC current follows I_B and I_B moved by about 4.6 %/V with the supply. Three attempts on that design are kept as a record: L = 8 um in the PMOS mirror took the row from 16.4 dB to 20.2 dB, L = 4 um in the NMOS pair to 20.7 dB, and L = 8 um cascodes (not kept, for four times their area) to 22.9 dB.

The reference was then redesigned (section 1.5), and tia_psrr now prints the split of the architecture's budget: S_IB of the current that the core sinks from the DAC and S_DAC of the DAC's output, both from a 20 mV dc step of vdd about the corner's supply, the same two at 1 kHz from the ac run, and the amplifier alone at code 0 with the half-step unit off and no ambient. Attempts 4 to 7 below are tia_psrr runs on the schematics with their estimated wire loads (``signoff sim`` on a configuration that lists no layout for hoap_core); the last two lines are on the extracted core, attempt 8 from the whole CI run of section 7.1.

================================================================  =========  =========  =========
Attempt                                                           tt (dB)    ss (dB)    ff (dB)
================================================================  =========  =========  =========
4: PMOS cascodes, regulated NMOS cascodes, DAC cascodes 8u/2u     \-         39.2       \-
5: DAC cascodes on a line of their own, narrow NMOS cascodes      47.6       45.2       43.7
6: OTA on a replica of the mirror, 0.3/16 start-up pull-downs     53.2       50.6       53.0
7: currents trimmed for the supply budget, DAC cascodes 2u/2u     53.9       51.2       52.7
7 on the extracted core                                           52.4       49.5       52.3
8: feed-forward capacitor on R_b's node, extracted core           56.7       54.5       53.2
================================================================  =========  =========  =========

Between attempts 4 and 7 the dc sensitivities were already near their final values, and the 1 kHz figure was set by capacitance from nodes that follow vdd into nodes that do not. The OTA's second stage (112/8) hung its gate-drain capacitance on the mirror gate, whose 55 kohm diode impedance let it lag the supply, and the lag moved both PMOS currents by 0.12 %/V at 1 kHz. An ideal buffer in that line (a test only) gave 2.4 dB, and the OTA now copies the replica MQ instead. The DAC cascodes' gate overlap and drain junction fed pd through the output switches, 0.05 %/V at 8 um width. The leakage of the start-up pull-downs at ff is in section 1.5.

The split of attempt 8 in the CI run of section 7.1 (extracted core, DAC and comparator as schematics) is given below, in %/V. The budgets of the architecture's section 8 are 0.05 %/V for S_IB and 0.03 %/V for the copy (S_DAC minus S_IB).

==========  =====  =============  ============  =========  ============  =============  ==========
Corner      Code   S_IB dc        S_DAC dc      copy dc    S_IB 1 kHz    S_DAC 1 kHz    amp alone
==========  =====  =============  ============  =========  ============  =============  ==========
tt          36     0.065          0.085         0.021      0.064         0.084          80.8 dB
ss          44     0.068          0.084         0.016      0.066         0.098          79.6 dB
ff          24     0.109          0.125         0.016      0.105         0.138          77.7 dB
==========  =====  =============  ============  =========  ============  =============  ==========

S_IB misses its 0.05 %/V budget at every corner, by 30 % at tt and ss and by a factor of two at ff, and the copy keeps within 0.03 %/V. The whole reaches 53.2 dB at worst because the amplifier alone has about 16 dB more than its budget of 62 dB. What remains in S_IB is the regulated cascodes' limited loop gain (a one-transistor NMOS booster gains little more than an NMOS cascode) and the drift of the cascode gate (section 1.5), which leaves M3C with 0.1 V of drain-source voltage at ff. ``make headroom`` prints every bias and DAC device's margin above the model's V_DSAT at ss, 1.08 V, 0 C; the smallest is 58 mV (M1), with the self-cascode that feeds vcd judged as one pair.

3 Comparator
============

3.1 Decisions that alternated at ff
-----------------------------------

The first SR latch was a pair of NOR gates driven straight from on and op. Each gate loads its input by the state of its own output, so the load on on and op depended on the last decision, and at ff this pulled each decision toward the opposite one by more than 0.5 mV. On the input ramp of the offset bench the output alternated over several steps instead of flipping once. on and op now drive two kit inverters, which switch alike whatever the last decision, and the inverters set a NAND latch.

3.2 Transient runs that stopped at a clock edge
-----------------------------------------------

The first offset bench swept the input slowly up and down through 250 clock cycles and took the mean of the two flipping points. At ss, 5 of the 30 mismatch samples stopped with "Timestep too small" a few nanoseconds into a clock edge, with the clock input or inn named as the node in trouble. The same sample ran to its end without mismatch, and with any small change to the netlist or the options, which only moved the failures to other samples and other edges. Four changes were run over all 30 samples and none cured it: trapezoidal integration (7 failures), reset switches of 1/0.3 (16), a clock inverter of L = 0.5 um in place of the kit cell (2), and a kit buffer ahead of the clock input (13). Tighter tolerances, a 20 ns edge, a 5 fF load on clk, itl4 = 100, gmin = 1e-15 and rshunt = 1e12 did not cure the five failing samples either. The cause inside the transistor model was not found. The bench now finds the trip point by a binary search, one fresh run and one decision for each of 16 steps, which needs 32 clock edges a sample instead of 500 and reaches 1 uV instead of 0.25 mV. All 30 samples finish at every corner, and the sigma is 1.95 mV at ss (2.53 mV at tt, 3.76 mV at ff), where the 25 samples that had finished on the ramp gave 2.08 mV.

The binary search still meets the failure in about one sample in 70 at ss (section 6.2). It stops a single decision, and a plain repeat of that run stops again at the same time point. A decision whose run stops is therefore run once more with gear integration and a maximum step of 1 ns (``tran 10n 3u 0 1n``). The bench echoes a line that names this setting, prints the number of such reruns as the figure reruns beside vos_mv, and quits with an error when the second run stops as well. The setting was chosen on the four samples that stop at ss (78, 87, 128 and 192), rerun by hand from their run folders with the rerun in place. A plain repeat stopped again in all four, while trapezoidal integration, reltol = 1e-3 and the 1 ns step each finished all four, with offsets within 0.03 mV of each other. Over samples 1 to 20, run in full with each setting, the 1 ns step moved the offset by 0.011 mV on average and 0.066 mV at most against gear alone and never stopped. Trapezoidal integration moved it by 0.018 mV on average and 0.060 mV at most, and stopped in 2 of the 20 samples at the rising clock edge.

Note that signoff voids every run whose log holds an ngspice error, and the "Timestep too small" of the first run stays in the log after a rerun that finished. signoff therefore still counts a sample that reran as a failed run and leaves the row not measured, and the offset of such a sample can be read only from its run.log. The 30 samples of the CI row need no rerun and give a sigma of 1.947 mV at ss, on the schematic (``signoff sim signoff/hoap.toml comp_offset --corner ss_1v08_0c --samples 30``).

3.3 First runs that still stopped
---------------------------------

signoff voids a run whose log holds "Timestep too small" even when the decision's rerun finishes, so a rerun cannot save a CI sample, and the first run of each decision was moved to gear with a 1 ns maximum step, which had not stopped in 20 samples. Over 30 samples at ss on the schematic (``signoff sim signoff/hoap.toml comp_offset --corner ss_1v08_0c``) sample 26 still stopped with that setting, at 1.00583 us, just after the 1.005 us corner of the clock's piecewise-linear edge, with clk named as the node in trouble. The earlier stops had come a few nanoseconds after an edge corner as well. Each setting below was then run over the 300 samples of ``make mismatch`` on the extracted comparator at ss, together with the 30 samples of comp_offset in signoff/hoap.toml, whose netlist holds the kit buffer on the output as a schematic and therefore draws other mismatch for the same seed.

==============================================================  ==============  ===================  ============
First run of each decision                                      Stops in 300    Stops in CI          Sigma of 300
==============================================================  ==============  ===================  ============
gear, piecewise-linear edge through 1 kohm (earlier schematic)  4               0 of 30              2.127 mV
as above with a 1 ns step (schematic, 30 samples)               1 of 30         \-                   \-
gear, 1 ns step, smooth edge (tanh of 2 ns) through 1 kohm      1 (sample 82)   1 of 60 (sample 30)  2.170 mV
gear, 1 ns step, smooth edge driven straight onto clk           2 (71 and 183)  0 of 60              2.168 mV
==============================================================  ==============  ===================  ============

Every setting stopped in some sample. The stops move to other samples with every change of setting or netlist, and one came at 126 ns, far from any edge, with inn named as the node in trouble. The bench keeps the last setting, which finishes every sample of both CI rows, and its record gives the rate that remains, about 1 in 150. Backward Euler (gear with maxord 1) finished all four samples that had stopped, but moved the offsets of six other samples by up to 0.83 mV, and reltol 1e-3 for a whole search moved sample 82 from -0.37 mV to 5.13 mV, so neither serves. A decision that still stops now runs once more with a 0.25 ns maximum step and is counted in reruns; on the stopped samples it gave offsets within 0.001 mV of a rerun with reltol 1e-3.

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

d_cosim starts Icarus with every input at 0, so a reset held low from time zero has no falling edge and the flops stay unknown. The image used in the channel therefore has as its top hoap_sar_cosim_top, a wrapper kept with the benches. The wrapper holds the reset of hoap_sar high for the first nanosecond and keeps the ports of hoap_sar in their order, so the product RTL carries no simulation code and synthesis, the flow and the logic test see hoap_sar alone.

4.4 Figures split by simulator notes
------------------------------------

The first run of model_dac at ss stopped because i_code_26 was not printed. ngspice wrote "Note: Starting dynamic gmin stepping" to stderr in the middle of the echoed line, and both streams went to one log. scripts/model_cal.py now keeps stdout and stderr in separate files and reads the figures from stdout alone, while it still searches both for errors.

4.5 Package order in Icarus
---------------------------

Icarus compiles a package only ahead of the modules that import it. The parameter reader of the model (model/hoap_model_params.sv) is therefore named first on every compile line, in scripts/model_cal.py, benches/sar_bench.sh and tests/test_model.py.

4.6 Clock gate without a gating check
-------------------------------------

OpenSTA infers no clock gating check on the AND gate that makes clkc, because the gated clock reaches a port and no register. The enable of the gate would then go untimed against clk, although a late enable cuts a comparator pulse. flow/hoap_sar/hoap_sar.sdc sets two data checks at the gate instead: the enable must settle before clk rises and may change only after clk has fallen there. In the flow run of section 6.6 every hold check, these two included, has at least 0.13 ns of slack at the fast corner and 0.38 ns at the slow corner.

4.7 Pending row under a stretch row
-----------------------------------

The missed stretch row psrr was first listed in signoff/pending as hoap:spec:psrr, and ``signoff run signoff/hoap.toml --only spec`` then failed with "nothing fails under the pending row", because a stretch row gates nothing. The row now stands in the pending list under the project's own key stretch_psrr with its best figure, so that ``make test`` still prints it.

4.8 Supply vector dropped by a save list
----------------------------------------

The first search of model_comp saved out, vref and cmp alone. The operating point then held no v(vdd), the ``let`` that read the supply failed with a message and left it at 0, and every decision counted as high, so the search walked to the lower edge of its window and stopped there with "trip point below -32 mV". The bench now saves v(vdd) and stops when the supply read from the operating point is below 0.9 V.

4.9 False operating point in the DNL sweep
------------------------------------------

dac_dnl and model_dac stepped through the 64 codes with one operating point each, every one started from the previous code's solution. In a run of 100 samples at ss with seed 7, sample 91 read 3.25 uA at code 33 against 2.72 uA, 6.47 LSB of DNL, with vcd 63 mV low. The solver had found an equilibrium that the DAC does not hold. Both benches now step through the codes in one transient, a code each 20 us slot with the bits driven as a binary counter, and read each current at the end of its slot. A hand run of seed 70091 (seed 7, sample 91) at ss on the schematic as it stood then, with its estimated wire loads, gave 6.4721 LSB with the old bench and 0.0160 LSB with the new one, which reads 2.7191 uA at code 33. On sample 1 of the present schematic the two benches agree within 0.0001 LSB (0.0365 and 0.0366 LSB). With reltol 1e-4 the transient took 39 s of CPU time a sample on the extracted DAC, against 21 s for the operating points, and the first whole CI run took 32 min 8 s, because the planted fault dac_msb_31_units reruns the 30 samples of dac_dnl one after another (section 7.1). Nearly all of the time is device evaluation at about 5,000 time points around the 64 code edges, so a shorter slot saved little (34 s with 5 us slots, whose currents also lay up to 0.0004 LSB short of settled). The bench now runs with reltol 1e-3 and trtol 20, 18 s a sample, and gave the same currents within 0.0001 LSB as reltol 1e-4 on samples 1, 5, 17 and 23.

5 Drawn core
============

The core is drawn by layout/hoap_core.tcl with the kit's Magic device generators in five groups (bias, OTA, rppd array, C_f row and C_c), and signed off in signoff/core.toml. Every transistor is a single-finger instance, so that the matched devices can be interleaved as the layout table of the architecture (Hoap receive channel: architecture, section 6) asks.

5.1 Leaf changes before drawing
-------------------------------

The estimated wire loads left the three leaf schematics inside hoap_core, because the extraction now supplies them. C_c became a 57.7 um unit equal to the C_f units, so that the five capacitors could share one row (section 5.8 has the present floorplan), and its value went from 5.4 pF to 5.0 pF. On the schematic the phase margin at ff went from 68.0 deg to 66.7 deg (tia_loop, ff_1v32_70c). The extracted core gives 65.0 deg in the same bench.

5.2 Start-up current read at a pin
----------------------------------

An extracted netlist is flat and its devices are renumbered, so the device probes through which the start-up benches read the start-up branch current stop working. The sources of MS2 and MS3 now return to a pin of their own, vss_startup, which hoap_afe joins to vss, and bias_startup and bias_restart read the branch current at that pin. On the schematic the figure is unchanged (31.6 nA at tt, as through the probes).

5.3 String end shorted to ground
--------------------------------

In the first rppd array the fb pin at the end of the R_f string was drawn on Metal3 down into the Metal3 vss line under the array, and LVS reported fb and vss shorted. Both ends of the string now leave on Metal4, which crosses the vss line.

5.4 TopMetal1 of abutted capacitor units
----------------------------------------

Abutted cap_cmim units left 1.60 um between their TopMetal1 plates, below the 1.64 um of TM1.b. The C_f units now stand 0.1 um apart, and Metal5 fills the gaps so that their bottom plates stay one plate on fb.

5.5 Capacitor pins without Via3
-------------------------------

In the first top cell the Metal3 risers ended under the Metal4 pins of the capacitor row without a via, and LVS found z and out open between the OTA and C_c. Each capacitor pin now gets its own Via3.

5.6 End pads of the start-up pull-up
------------------------------------

The generator's vias on the end pads of the 0.15/60 pull-up devices put their metal too close to the gate bars for the kit's DRC. The end pads are drawn without those vias and extended in Metal1.

5.7 Own rule measurement as a command bench
-------------------------------------------

The own measurement of LU.b and of the wide-metal spacing rules (scripts/layout_rules.py) was first set up as a command bench of signoff/core.toml with four rows. signoff refuses the figures of a command bench that never reads $SIGNOFF_NETLIST, and this measurement reads the drawn GDS alone, so signoff/core.toml could never pass. The bench and its four rows were taken out of signoff/core.toml. make test runs the script with --check on the drawn core, before the sign-off runs, and fails on any violation and on a measurement that found no N+ area or no wide-line pair. On the core of that time it measured 38 N+ areas with a worst tie distance of 11.45 um, and 23 wide-line pairs with no violation.

5.8 Compacted floorplan
-----------------------

The first floorplan was 365 um by 277 um (101,250 um²) with its middle empty, because the five capacitors stood in one row above the 188 um rppd array. In the present one the array stands at the left edge over the full height. The OTA, C_c and the bias slot form the lower row, and the four C_f units lie in a row above the routing channel, which left 295.7 um by 192.9 um (57,041 um²) with the first bias group. With the bias group of section 5.9 and R_x in the array, the core was 306.7 um by 207.7 um (63,708 um²). For the final bias schematic (section 5.13) it is 308.7 um by 200.9 um (62,024 um², the area figure of ``signoff run signoff/core.toml -j 2``). C_c became a cell of its own with its pins above the unit, so that it stands beside the OTA's z and out pins.

The slot (bias_slot in layout/hoap_core.tcl) is 100 um by 95 um, and the build stops with an error when the bias group is larger. The first group was 73.4 um by 73.0 um, the one of section 5.9 was 95.1 um by 90.9 um, that of section 5.13 95.3 um by 90.9 um, and the present one of section 5.16 is 98.3 um by 90.9 um. Only the group's own risers cross the rest of the slot.

The pd wire now rises straight from the OTA input past the C_f row, whose pin sits on it, to one line over the top of the R_f string. Its run on Metal3 and Metal4 from the OTA to R_f went from about 244 um to 148 um, and it crosses five trunks as before. nr used to run beside the pd line for 120 um at 3.25 um, and now does so for 20 um at 4 um. The vss trunk lies between the channel and the C_f bus, and nr leaves R_b above the resistor heads, so no wire crosses the bodies of the array. The wiring load on pd is nearly unchanged. A capacitance-only extraction of both layouts in Magic gives 131 fF on pd now, against 130 fF before.

``signoff run signoff/core.toml -j 2`` on the compacted core, with the first bias group, passed DRC, LVS, extraction and the rf_via_missing fault. core_pm gave 68.8, 71.7 and 64.9 deg at tt, ss and ff, as before, and scripts/layout_rules.py --check measured 38 N+ areas with a worst tie distance of 11.45 um, and 23 wide-line pairs with no violation. At ff_1v32_70c on the extracted core, tia_loop gave 65.06 deg and tia_noise 0.4131 pA/rtHz (65.04 deg and 0.4131 pA/rtHz before).

5.9 Bias group for the cascoded mirror
--------------------------------------

The bias with the cascoded PMOS mirror (Hoap receive channel: architecture, section 8) adds the cascodes M3C and M4C, the cascode gate generator (MQ, R_x, MPN and MPNC), the boosters MB2 and MB5 with their loads, the injector MS4 and the supply capacitor CPB. The group was drawn again in layout/hoap_core_bias.tcl, with the size of every device a named value at the top of the script. The matching of the layout table in the architecture (section 6) is extended as given in the table below.

==================================  ===========================================================================
Devices                             Arrangement
==================================  ===========================================================================
M1, M2A..M2D, M5, MPN               two rows of 20/4 halves mirrored about the centre, M1 in the middle column
                                    with M5 and MPN beside it, dummies at both ends
M3, M4, MQ, ML2, ML5                one column in one orientation: dummy, M4, M3, MQ, ML2, ML5, MQ, M3, M4,
                                    dummy
M3C, M4C, ML2C, ML5C                two columns of 7/2 quarters beside their mirror devices, dummies at both ends
M2C, M5C, MPNC, MB2, MB5, MS2..MS4  one row above the pair, with a Metal3 band for each net
R_b, R_x                            the rppd array, two R_x units on either side of R_b
CPB                                 above the NMOS ring, bottom plate on vdd
==================================  ===========================================================================

The R_x units are 193 um long, longer than the bias slot is tall, so they stand in the rppd array beside R_b and share its surroundings. The R_x string and R_b leave the top of the array on Metal4 lines (q, nr and pcas) above the heads of every unit, so no wire crosses a resistor body. The array grew by 8 um in width and 18 um in height, and with two more trunks in the channel (q and pcas) and a wider lane the core went from 57,041 um² to 63,708 um². The height of the core now follows the R_x length at 306.7 um² per um, so R_x can grow by about 4 um before the core passes 65,000 um². The longer array lengthens the pd wire to R_f, and the extracted wiring on pd (signoff's capacitance-only netlist) is 138.4 fF against 133.7 fF on the compacted core.

``signoff run signoff/core.toml -j 2`` passed DRC, LVS, extraction, the lock check and the rf_via_missing fault. core_pm gave 68.8, 71.8 and 64.9 deg at tt, ss and ff on the extracted core, and scripts/layout_rules.py --check measured 40 N+ areas with a worst tie distance of 11.47 um and 29 wide-line pairs with no violation. On the extracted core, ``signoff sim signoff/hoap.toml bias_startup --corner ss_1v08_0c`` gave a settling time of 3.90 us, a bias current of 0.856 uA and 21.2 nA in the start-up branch, and ``signoff sim signoff/hoap.toml tia_loop --corner ff_1v32_70c`` gave 65.09 deg.

The start-up faults were made again for the new schematic and layout: MS2 with its gate on vss, and MS3 and MS4 with their drains on a net of their own, since either alone may restart the core. Each patched tree builds with ``make -B netlists layout`` and its drawn core matches its patched schematic in LVS. With MS2's gate on vss, bias_startup at ss gives 19,750 nA in the start-up branch against the limit of 100 nA. The row bias_restart is not measured on this core, because benches/bias_restart.sp still sets an initial condition on vnc, a net that the present schematic no longer has, and signoff voids the run on the ngspice error. In a copy of the bench without that condition, the extracted core restarted in 4.09 us at ss, and with MS3 and MS4 disconnected in 26.5 us, against the limit of 20 us.

5.10 Mirror halves on separate drain nets
-----------------------------------------

The first drawing joined each half of M3 or M4 to its two cascode quarters by a Metal3 track inside its own slot. The two slots of M3, and those of M4, then held separate y3 and y4 nets, and LVS found two cascoded branches where the schematic has one (20 PMOS in the layout against 16 after parallel devices were merged). The y3 and y4 tracks now run out to buses of their own in the channel beside the PMOS ring.

5.11 Via stack inside a pin
---------------------------

The top plate of CPB first came down through a via stack onto the pbias pin. Magic writes the pin layer only where the pin's Metal3 is not part of a contact, which left a 0.1 um sliver of Metal3 pin, and the kit's deck reported M3.a. The stacks of both plates now land beside the pins, the top plate's on the pbias bus below its pin and the bottom plate's on the PMOS ring.

5.12 Pull-up gate line off its gate bars
----------------------------------------

The vss line to the gates of the pull-up MS1A..MS1C first lay at a fixed height in the dummy slot, while the pull-up is placed from its upper end, which follows the heights of the slots above. A trial build with M2C at 22/2.2, M5C at 12/9, MB5 at 2.5/9, MPNC at 5/2.5, ML5 at 1.5/8, ML5C at 3/2.5 and R_x at 198 um, with the schematic changed to match and restored afterwards, moved the pull-up 1 um up. The line then missed the gate bars, and the kit's deck reported M2.d on the lone via pads. The line now runs in the gap above the dummy slot, and the build stops with an error when it misses the bars. After the fix the same trial passed DRC and LVS, with a core of 65,241 um².

5.13 Bias group for the final bias schematic
--------------------------------------------

The final bias schematic moved the gate line of M3 and M4 to an internal net pm and gave the pin pbias to the replica MQ, whose gate and drain also hold the top of R_x and the top plate of CPB. The OTA now copies MQ. In the group, the old pbias bus became pm and the old q bus became pbias, so MQ stays in the mirror column between M3 and M4 and CPB keeps its pad on the pbias bus. The q trunk of the channel is gone, and the pbias trunk runs from the lane past the OTA to the group. The other changes are listed in the table below.

==================================  ===========================================================================
Devices                             Change
==================================  ===========================================================================
M3C, M4C                            28/2 in two fingers in the schematic, still four 7/2 quarters in the
                                    column; LVS merges them
MS2                                 10/4, in row 2 as before
MS3, MS4                            0.3/16, 16.7 um long, side by side in a row of their own above the bands
                                    of row 2, from MB5 to past MS2, with four bands above them (pm, kick,
                                    vss_startup, pcas); M2C moved next to M5C to free the space
R_b                                 188 um, now the longest unit and the height of the array
R_x                                 five 166 um segments, RXE and RXD left of R_b and RXC, RXB and RXA right
                                    of it
==================================  ===========================================================================

Every unit of the array starts at the same height. With an odd number of R_x segments the two ends of the string lie at opposite ends of the units, so pcas leaves the upper head of RXE on Metal4 and pbias leaves the lower head of RXA. The joint across R_b runs on Metal3 above its head, and the pbias end drops on Metal2 past the R_f joint beneath it to a Metal3 line below the lower heads of RF6 to RF11. That line changes to Metal4 before the vss strap of the right dummy and reaches the lane at the foot of the core, where a Metal3 column of its own rises to the pbias trunk. No wire crosses a resistor body. The array is 6.8 um lower and 2 um wider than before, and the core went from 63,708 um² to 62,024 um². The height still follows the array at 308.7 um² per um, so R_b can grow by about 9 um before the core passes 65,000 um².

``signoff run signoff/core.toml -j 2`` passed DRC, LVS (58 devices and 8 ports), extraction, the lock check and the rf_via_missing fault. core_pm gave 68.6, 71.5 and 64.9 deg at tt, ss and ff on the extracted core. scripts/layout_rules.py --check measured 40 N+ areas with a worst tie distance of 11.47 um, and 36 wide-line pairs with no violation. The extracted wiring on pd is 137.1 fF (138.4 fF before). The runs below are on the extracted core.

======================================================  =============  ==================================================
Run                                                     Corner         Result
======================================================  =============  ==================================================
``signoff sim signoff/hoap.toml bias_startup``          ss_1v08_0c     settled in 4.68 us, I_B 0.793 uA, start-up branch
                                                                       21.2 nA, core supply 10.12 uA
``signoff sim signoff/hoap.toml bias_restart``          ss_1v08_0c     restart in 2.84 us
``signoff sim signoff/hoap.toml tia_loop``              ff_1v32_70c    65.12 deg
======================================================  =============  ==================================================

The start-up faults were made again for the new schematic and layout. Each patched tree builds with ``make -B netlists layout``, its drawn core is clean in DRC and matches its patched schematic in LVS. The table below gives the same benches at ss_1v08_0c with each fault.

=====================================  ====================================================  ==========================================
Fault                                  bias_startup                                          bias_restart
=====================================  ====================================================  ==========================================
MS2 with its gate on vss               start-up branch 2,206 nA, startup_off missed          restart in 11.15 us, met
                                       (at most 100 nA); settled in 14.83 us
MS3 and MS4 drains on a net of         never settles (100 us, bias_settle missed),           never restarts (100 us), bias_restart
their own                              start-up branch 1.04 nA                               missed (at most 20 us)
=====================================  ====================================================  ==========================================

With the long 0.3/16 pull-downs the stuck gate draws 2,206 nA against 19,750 nA with the 0.5/1 devices before. With the branch open the core no longer starts from the supply ramp at ss either.

5.14 Metal1 area of the narrow pull-downs
-----------------------------------------

The first drawing of MS3 and MS4 at 0.3/16 failed M1.d in the kit's deck at four places. The generator's source and drain metal1 of a 0.3 um wide cell is 0.3 um by 0.21 um, 0.063 um² against the 0.09 um² of the rule. The bias script now lengthens that metal1 by 0.2 um outward at both ends of every cell narrower than 0.5 um. The tab that joins the Metal2 strip of such a cell to its riser is placed at the middle of the strip, because at the height used for the wider cells it would lie 0.2 um beside the upper gate bar, below the 0.21 um of M2.b.

5.15 Feed-forward capacitor CFF
-------------------------------

CFF (cap_cmim, 8.2 um by 8.2 um) stands above the NMOS ring next to the nr bus at the left edge of the bias group. Its top plate comes down through one via stack onto the nr bus below the nr pin, and its bottom plate is strapped on Metal5 to the bottom plate of CPB, which is on vdd. The bottom plate covers the vss pin of the group. The group stays 95.3 um by 90.9 um and the core 62,024 um².

Because CFF sets a feed-forward term of the bias, the wiring on nr was kept short. In signoff's capacitance-only extraction nr carries 93.4 fF besides CFF, against 90.3 fF on the core without it. Of the 3.1 fF, 1.6 fF goes to vss, of which about 1.1 fF is the substrate capacitance of the device's own top plate, and 1.0 fF goes to vdd in parallel with CFF. A first placement right of the vss pin, with a 10 um TopMetal1 tab across the pin, gave 94.1 fF.

The first pad joined the plate through a 2 um TopMetal1 neck, which left 0.9 um notches between the 3 um pad and the plate, and the kit's deck reported TM1.b (1.64 um). The pad now runs into the plate at its full height.

``signoff run signoff/core.toml -j 2`` passed DRC, LVS, extraction, the lock check and the rf_via_missing fault. core_pm gave 68.6, 71.5 and 64.9 deg at tt, ss and ff, and scripts/layout_rules.py --check found no violation (worst tie distance 11.47 um over 40 N+ areas, 36 wide-line pairs). The start-up fault patches apply unchanged. The runs below are on the extracted core. The supply sensitivities are in %/V, at dc and at 1 kHz, of I_B (S_IB) and of the DAC current (S_DAC).

======================================================  =============  ========  ==============  ===============
Run                                                     Corner         PSRR      S_IB dc / 1k    S_DAC dc / 1k
======================================================  =============  ========  ==============  ===============
``signoff sim signoff/hoap.toml tia_psrr``              ss_1v08_0c     54.5 dB   0.068 / 0.066   0.086 / 0.098
``signoff sim signoff/hoap.toml tia_psrr``              tt_1v20_27c    52.4 dB   0.064 / 0.107   0.086 / 0.138
``signoff sim signoff/hoap.toml tia_psrr``              ff_1v32_70c    53.2 dB   0.109 / 0.105   0.114 / 0.138
======================================================  =============  ========  ==============  ===============

``signoff sim signoff/hoap.toml bias_startup --corner ss_1v08_0c`` settled in 4.72 us, with I_B 0.793 uA, 21.2 nA in the start-up branch and a core supply of 10.12 uA.

5.16 Start-up sense in the bias group
-------------------------------------

The start-up sense of section 1.6 was drawn into layout/hoap_core_bias.tcl. The short NMOS MS2 (4/0.13), MS6 (0.3/0.13) and MSF (0.3/0.13) and the capacitor MS7 (4/4) stand at the right end of row 2, in the place of the old 10/4 sense, with bands for sense and kfoot where vn used to run. MS3 and MS4 reach down to the kfoot band. MS5 and MS5C stand inside the PMOS ring above the pull-up column, turned like it, and take pm and pcas from the bands of the top M4 slot. A sense bus in the channel joins the two. The group grew from 95.3 um by 90.9 um to 98.3 um by 90.9 um of its 100 um by 95 um slot, and the core stays 62,024 um². The script grew from 839 to 895 lines.

The kit's generator draws a 0.13 um cell with gate, source and drain vias whose metal breaks M1.b, M2.b and V1.b. MS2 keeps only its upper gate contact, because its lower gate pad alone is below the Metal2 area of M2.d, and MS6 and MSF have no gate vias and reach their bands through a Metal1 spine and a via stack. In the patch of startup_gate_stuck the vss band of row 2 moves above the short devices, because the 0.13 um gate of MS2 cannot reach it at the foot of the row.

``.ci/run`` in a fresh clone (section 7.1) passed DRC, LVS, extraction and the rf_via_missing fault, and core_pm gave 68.6, 71.5 and 64.9 deg at tt, ss and ff, as before. scripts/layout_rules.py --check found no violation (worst tie distance 11.47 um over 43 N+ areas, 38 wide-line pairs). Each start-up fault patch builds with ``make -B netlists layout`` into a drawn core that is clean in DRC and matches its patched schematic in LVS, and fails its row in the same run. The supply rejection of the same run is given in the table below, in %/V as in section 5.15. The footer took S_IB at ff from 0.109 to 0.069 %/V.

======================================================  =============  ========  ==============  ===============
Run                                                     Corner         PSRR      S_IB dc / 1k    S_DAC dc / 1k
======================================================  =============  ========  ==============  ===============
tia_psrr in ``.ci/run``                                 ss_1v08_0c     54.4 dB   0.067 / 0.066   0.096 / 0.098
tia_psrr in ``.ci/run``                                 tt_1v20_27c    57.1 dB   0.061 / 0.059   0.092 / 0.080
tia_psrr in ``.ci/run``                                 ff_1v32_70c    55.6 dB   0.069 / 0.069   0.080 / 0.105
======================================================  =============  ========  ==============  ===============

6 Records outside CI
====================

The crossings of section 6.1 and the start-up records of section 6.7 were run on the present bias and the drawn core. Sections 6.2 to 6.5 record runs made before the bias and the DAC's cascodes were redesigned for supply rejection (section 1.5), and have not been run again since; the DAC's source devices, the comparator and the logic are unchanged.

6.1 Crossings
-------------

``make crossings`` ran the shortest bench of each block (bias_startup, bias_restart, tia_loop, tia_ac, tia_psrr, tia_noise, comp_offset with its 30 mismatch samples) and the channel at 0 and 3.5 uA of ambient at five crossings of the corners' ranges, on the extracted core, DAC and comparator (``make crossings JOBS=4``, 20 min 28 s while ``make mismatch`` ran on the other four cores). The two crossings of transistors against passives use the corners of benches/crossings.toml. The results are given in the table below, where the channel's columns are the worst of its two runs. bias_restart runs at the crossing's own supply and temperature, and at the four ends of the range for the crossings of passives, of which the worst is given.

============================  =====  =====  ====  ======  =======  =======  =====  =====  ========  ========  =====
Crossing                      zt     bw     pm    settle  startup  restart  psrr   noise  offset    residual  idd
                              kohm   kHz    deg   us      nA       us       dB     pA     sigma mV  mV        uA
============================  =====  =====  ====  ======  =======  =======  =====  =====  ========  ========  =====
ss, 1.08 V, 70 C              550.7  13.29  70.1  6.10    23.3     3.47     51.8   0.380  2.55      18.6      20.64
ff, 1.08 V, 70 C              450.7  19.86  65.1  3.11    41.2     1.33     53.9   0.406  3.40      22.6      29.43
ff, 1.32 V, 0 C               445.2  20.15  66.8  0.51    63.7     1.83     57.2   0.346  4.01      20.9      19.91
ss MOS, bcs passives, 1.08 V  445.3  20.15  66.6  5.81    27.5     3.33     53.9   0.359  2.31      21.3      19.96
ff MOS, wcs passives, 1.32 V  550.7  13.26  70.9  1.60    53.1     2.20     53.1   0.360  4.77      21.6      24.83
============================  =====  =====  ====  ======  =======  =======  =====  =====  ========  ========  =====

Every row is met at every crossing, and every comp_offset sample finished in its first run. Against the same crossings with the DAC and the comparator as schematics, PSRR fell by 0.3 dB to 1.4 dB (section 8.3), the offset sigma rose at the ff crossings from 2.81, 3.25 and 3.61 mV to 3.40, 4.01 and 4.77 mV, against 10 mV, and the other columns moved by less than 1 %. At ss transistors with bcs passives, where sample 8 had stopped before, all 30 samples now finish and give 2.31 mV.

6.2 Mismatch over 300 samples
-----------------------------

``make mismatch`` ran dac_dnl and comp_offset with 300 fixed-seed mismatch samples at ss_1v08_0c on the extracted DAC and comparator alone, through their own configurations (``signoff sim signoff/idac.toml dac_dnl --samples 300 --out build/mismatch/idac -j 8``, 11 min 41 s, and ``signoff sim signoff/comparator.toml comp_offset --samples 300 --out build/mismatch/comparator -j 4``, 21 min 48 s). The comparator's record is the one of the bench as committed, the last row of the table in section 3.3. The results are given in the table below.

================================  ==============================================================
Figure                            300 samples at ss, 1.08 V, 0 C
================================  ==============================================================
worst \|DNL\| of a sample         0.1022 LSB (sample 268), no sample above 0.5 LSB
mean of the worst \|DNL\|         0.0346 LSB, sigma 0.0168 LSB over the samples
DNL at the MSB step (31 to 32)    mean 0.0011 LSB, sigma 0.0340 LSB, from -0.1022 to 0.0926 LSB
half-step unit                    0.4846 to 0.4951 LSB
comparator offset, every sample   sigma 2.168 mV over 300 samples, mean 0.22 mV, from -5.33 mV to 6.97 mV
comparator offset, no rerun       sigma 2.174 mV over 298 samples
comparator reruns                 2 (samples 71 and 183, one decision each)
comparator decisions lost         0 (no rerun stopped)
================================  ==============================================================

The DNL at the MSB step has a sigma of 0.0340 LSB, against 0.0336 LSB on the schematic in the earlier record, so the drawn array adds no gradient that the point-symmetric groups leave. The 30 samples of idac_dnl and dac_dnl in CI are the first 30 of these seeds, with 0.0926 LSB at worst. The seed of sample 91 of the run with seed 7, whose chain of operating points had read a false solution on the schematic (section 4.9), gives 0.0580 LSB on the extracted DAC in a hand run of that seed (70091) from a folder of this record, with 2.7263 uA at code 33. Samples 71 and 183 of the comparator stopped one decision each with "Timestep too small", sample 71 at 126 ns and sample 183 at 1.007 us, and finished on the rerun with the 0.25 ns step, with offsets of -0.629 and -0.795 mV. signoff voids both runs and reports the row of the record as not measured, so the figures above are taken from the run.log files. The first 30 samples need no rerun, in signoff/comparator.toml and in signoff/hoap.toml alike.

6.3 Ambient at the MSB threshold
--------------------------------

With the 75 us clock each trial settles for 73 us, against 78 us before, and the MSB trial starts from an output railed by the ambient during the settling period. At ss the model's parameters from model_cal on the extracted blocks (I_code(32) = 2.5281 uA, V_OS = 4.055 mV, R_f = 544.03 kohm, I_dark = 0.15 nA) put the MSB threshold at 2.5354 uA of ambient. The channel bench ran on the extracted blocks at ss_1v08_0c with 2.515, 2.525, 2.535, 2.545 and 2.555 uA (``signoff sim signoff/hoap.toml channel --corner ss_1v08_0c --at iamb=2.515e-6,2.525e-6,2.535e-6,2.545e-6,2.555e-6``). The search ended at codes 31, 31, 32, 32 and 32, with trimmed errors of 14.9, 20.3, 17.2, 11.8 and 6.4 mV, every run done at 610 us. The MSB decision changes between 2.525 and 2.535 uA, at most 10.4 nA below the model's threshold, so the shorter trial still decides the MSB from the railed output. pd was not saved in these runs.

The earlier record, at the 80 us clock on the extracted core alone before the bias was redesigned, ran 2.58 to 2.62 uA around its threshold near 2.60 uA, with the same codes (31, 31, 32, 32, 32). A hand rerun of its 2.59 uA case showed out at 1.055 V and pd at -0.354 V when the MSB trial began, so the input was held by R_f and did not reach the photodiode's forward clamp.

6.4 Model and transistors at the code-29 threshold
--------------------------------------------------

In the CI run recorded in section 7.1 the transistor channel ended at code 28 at ss with 2.35 uA of ambient and the model at code 29, which the row model_code allowed. The model's threshold of code 29 lay at 2.3464 uA, and the channel bench had returned code 28 at 2.350 uA and code 29 from 2.355 uA up, so the channel decided 4 nA to 9 nA above the model, 2 mV to 5 mV at out. The model's code currents gave the channel's trimmed levels within 0.01 mV, which left the decision of the last trial.

Two causes were tried at ss_1v08_0c with 2.36 uA of ambient, each in a hand rerun of the run folder of ``signoff sim signoff/hoap.toml channel --corner ss_1v08_0c --at iamb=2.36e-6``, with out, vref and the comparator's internal nodes saved. The core is extracted, and the DAC and the comparator are schematics. The runs are given in the table below, with out - vref taken 20 ns before the last decision at 648 us and the mean of out - inn over the first 3 ns after the clock edge.

====================  ===========================================  ====  ============  ===============  ==========
Run                   Bench change                                 Code  out - vref    Step of vref     Mean over
                                                                         before, mV    at the edge, mV  3 ns, mV
====================  ===========================================  ====  ============  ===============  ==========
channel_2p36          none                                         29    7.417         5.16             5.21
channel_2p36_ownref   inn through its own 1 kohm from the 0.35 V   29    7.417         0.20             4.70
                      source
channel_2p36_long     clock period 160 us, every trial twice as    29    7.471         5.18             5.26
                      long
====================  ===========================================  ====  ============  ===============  ==========

The longer trials move out by 0.054 mV, which is 0.1 nA, so settling is not the cause. At the clock edge the comparator's tail rises from 0.51 V to 1.0 V, and the input pair couples the step into both inputs. out is held by 2 pF and the OTA and moves by about 1 mV, while vref, behind the bench's 1 kohm, rises by 5 mV and recovers over the 3 ns in which the latch resolves. With inn on a resistor of its own the step stays off the OTA's input, but inn itself swings from -4.7 mV to +17.7 mV and the decision sees nearly the same input. The same variant at 2.350 uA (channel_2p35_ownref) still returned code 28 with out 1.98 mV above vref before the last decision. The shared path into the OTA is therefore a small part, and the cause is the kickback into the unequal source impedances of the two inputs. The comp_offset bench feeds both inputs through 1 kohm, so the kick is common there, and it gives the static offset alone (-0.002 mV at ss).

A block bench, model_comp, finds the trip point by a binary search with the comparator wired in hoap_afe as in the channel, on the extracted core. Each step is a fresh transient from the operating point, and the trip point is out - vref 10 ns before the clock edge, which is the quantity that the model's comparator compares. Its results at ss with the same search in 16 steps are given in the table below.

==============================================  ================
Wiring at ss                                    Trip point, mV
==============================================  ================
as in the channel, code 0                       3.349
as in the channel, code 29                      3.351
inn through its own 1 kohm                      3.192
inn through its own 1 kohm with 2 pF to vss     1.483
==============================================  ================

The channel was left unchanged, because the offset is systematic, the trimmed-error row already contains it, and the architecture's bench feeds vref through 1 kohm. scripts/model_cal.py now takes V_OS from model_comp (12 steps) and prints comp_offset's static offset beside it. model_comp adds about 38 s to each model_cal and model_sweep run. In the model_cal runs at 2.35 uA (``signoff sim signoff/hoap.toml model_cal --corner ... --at iamb=2.35e-6``) V_OS is 6.148 mV at tt, 3.352 mV at ss and 8.351 mV at ff, against static offsets of 0.000, -0.002 and 0.305 mV. The error budget (Hoap receive channel: architecture, section 4) holds 15 mV of comparator offset at 3 sigma and not this systematic part. With 8.4 mV added the budget is 66 mV against the specification's 100 mV. model_comp reaches the comparator through the same netlist as the channel, so a drawn comparator's extracted netlist will enter V_OS as well.

The thresholds of the model, from its sweep in 0.1 nA steps with the parameters of those runs, and the codes of the channel bench on both sides of them are given in the table below. The channel runs are ``signoff sim signoff/hoap.toml channel --corner ... --at iamb=...`` on the extracted core.

=========  ===============  ===========  =========  ==============================
Corner     Code threshold   Model with   Model      Channel
                            static V_OS  now
=========  ===============  ===========  =========  ==============================
tt         23 to 24         2.3785 uA    2.3909 uA  23 at 2.389 uA, 24 at 2.393 uA
ss         28 to 29         2.3464 uA    2.3526 uA  28 at 2.352 uA, 29 at 2.353 uA
ff         16 to 17         2.3141 uA    2.3320 uA  16 at 2.330 uA, 17 at 2.334 uA
=========  ===============  ===========  =========  ==============================

The model now lies within the channel's bracket at every corner, 1 nA wide at ss. At ss with 2.35 uA the model_cal run returns code 28 from both, code_error 0, and 2.35 uA lies 2.6 nA below the model's threshold of code 29 and at least 2 nA below the channel's. The channel run at 2.35 uA (``signoff sim signoff/hoap.toml channel --corner ss_1v08_0c --at iamb=2.35e-6``) gives code 28 with a trimmed error of 24.4 mV. The trimmed levels of the channel and the model at 2.350, 2.352 and 2.353 uA agree within 0.02 mV.

The search was run again at ss on the channel with the core, the DAC and the comparator extracted, with the parameters of the ``make sweep`` run of section 6.5 (V_OS 4.055 mV from model_comp). The model, rerun by hand from that run's folder in 0.1 nA steps (``vvp -n model_sweep.vvp +model_params=model.params +from=2.298e-6 +to=2.299e-6 +step=1e-10``), returns code 28 up to 2.2985 uA and code 29 from 2.2986 uA. The channel (``signoff sim signoff/hoap.toml channel --corner ss_1v08_0c --at iamb=...``, runs build/threshold29 and build/threshold29b) returns code 28 at 2.2940, 2.2970, 2.2975, 2.2980 and 2.2983 uA and code 29 at 2.2985 and 2.3000 uA, so the two thresholds lie within 0.3 nA of each other. Both searches ran at the 80 us clock and have not been repeated at 75 us. The threshold lies 54 nA below the 2.3526 uA of the earlier record, which predates the redesigned bias and the drawn DAC and comparator. At 2.298 uA the channel's trimmed output and the model's agree within 0.001 mV (375.747 mV).

6.5 Full model sweep
--------------------

The model ran over 0 to 3.5 uA of ambient in 1 nA steps, 3501 calibrations at each corner, and in the two-phase mode over the pairs (A, 3.5 uA - A) with A on the same grid, interleaved and blocked, 3501 pairs in each schedule, with parameters from the block simulations at that corner on the extracted core, DAC and comparator and V_OS from model_comp (``make sweep``, which runs ``signoff sim benches/sweep.toml model_sweep_full --out build/sweep -j 3``, 6 min 50 s of wall time for the three corners at the 75 us clock). The results are given in the table below, where the two-phase residual is the worst of both phases and both schedules. No run failed.

=========  ==============  ==================  ====================  ===================  ==============================
Corner     Worst residual  Codes returned      Codes never returned  Two-phase residual   Codes never returned, two-phase
=========  ==============  ==================  ====================  ===================  ==============================
tt         31.95 mV        0 to 36             none                  32.66 mV             none
ss         27.96 mV        0 to 44             none                  28.38 mV             none
ff         42.87 mV        0 to 24             none                  42.96 mV             none
=========  ==============  ==================  ====================  ===================  ==============================

At the 80 us clock the one-phase sweep had given 31.95, 26.87 and 42.87 mV. The 1.1 mV more at ss comes from ambients a few nA above a threshold whose trial, 5 us shorter, starts from a railed output and now ends one code lower. The two-phase sweep at ss is worst where a trial follows the other phase's railed slot (section 9.3). On the schematic DAC and comparator, before the bias was redesigned, the one-phase sweep had given 31.24, 27.02 and 39.83 mV. The residual at ff grew with V_OS, which is 9.90 mV on the extracted comparator against 8.35 mV before. The same bench in 10 nA steps (rows model_residual and model_dual_residual in ``signoff run signoff/hoap.toml``) gives 31.12, 26.34 and 42.52 mV in one phase and 31.73, 28.38 and 42.51 mV in two. In the earlier record, with the static offset of comp_offset as V_OS the two sweeps had given 25.28, 24.39 and 31.88 mV and 24.89, 22.39 and 31.77 mV, and the residuals grow by about V_OS, because every trim now lands that much higher. With the ideal parameters of tests/cases/ideal.params, ambients within 3 nA of a code edge can give the neighbouring code, because a trial that starts from a railed output settles only to about 1.8 mV (3.5 nA) in its 73 us. The model's tests and sar_bench therefore keep their ambients at least 5 nA from the edges.

The model_sweep bench also ran at the two crossings of transistors against passives (``signoff sim benches/crossings.toml model_sweep --corner ...``), on the schematic DAC and comparator before the bias was redesigned, and was not run again. At ss MOS with bcs passives R_f is 445.27 kohm and the step 99.80 nA, and at ff MOS with wcs passives 550.67 kohm and 113.82 nA, so the output step is 44.4 mV and 62.7 mV against 44.0 mV and 61.9 mV at the corners of the same transistors. With V_OS from model_comp (3.32 mV and 8.68 mV) the worst residuals are 25.74 and 42.01 mV, with no code missing, where the static offset had given 21.82 and 31.96 mV.

6.6 Flow run of the logic
-------------------------

``scripts/sar_flow.sh`` took the two-phase hoap_sar through the stock flow with two cores. The routed design has no detailed-route violation, and with a 5 % derate the worst setup slack is 498.37 ns at the slow library corner and 499.22 ns at the fast one, the worst hold slack 0.37 ns and 0.13 ns. The die is 18,042 um² with 224 cells of 3,442 um², of which 36 flops and the mode latch, and the leakage is 198 nW at the slow corner and 116 nW at the fast one. The one-phase logic before it had a die of 10,208 um² with 108 cells of 1,533 um², and 83.3 nW and 48.6 nW of leakage.

6.7 Start-up over mismatch, a supply dip and a slow ramp
--------------------------------------------------------

The start-up rows run without mismatch in CI. Thirty fixed-seed mismatch samples of bias_restart and bias_startup ran at the three points of the range where the rows have least margin, on the extracted core (``signoff sim signoff/hoap.toml bias_restart bias_startup --corner C --at ... --samples 30``). Every sample met every row, with the spreads given in the table below.

===================  ================  ================  ==================
Point                Restart, us       Settling, us      Start-up branch, nA
===================  ================  ================  ==================
ff, 1.08 V, 70 C     1.29 to 1.66      2.65 to 3.57      40.3 to 42.3
ff, 1.32 V, 0 C      1.75 to 1.88      0.44 to 0.64      62.1 to 65.1
ss, 1.08 V, 0 C      3.42 to 3.81      5.95 to 6.44      25.3 to 26.9
===================  ================  ================  ==================

Hand reruns of the twelve bias_startup run folders of the extracted core with another supply waveform (a copy of run.sp with the supply source and the measurement changed, run with ngspice in the folder) gave the following. After a 1 ms supply ramp the bias was within 10 % of its final current before the ramp ended at every point, with the same final current and start-up branch current as after the 10 us ramp. With a dip of the supply to 0.5 V for 20 us, the reference current kept 128 nA to 502 nA through the dip, so the core did not reach its zero-current state, and it was back within 10 % of its final value at most 0.21 us after the supply returned. The restart from the zero-current state itself is the case of bias_restart.

The sense itself was read on the schematic, with a 0 V source in series with MS5C added to the netlist by hand, in the twelve bias_restart runs (``signoff sim signoff/hoap.toml bias_restart --corner C --at vdd=1.08,1.32 --at temp=0,70 --schematic``). In the zero-current state the copy carries 0.04 pA to 5 pA and kick rests 0.01 V to 0.21 V below vdd, at 0.94 V or more. Once the core runs the copy carries 5.0 nA (ss, 0 C) to 17.1 nA (ff, 70 C), and kick sits at 4.2 mV to 11.9 mV.

7 Run time
==========

The CPU time of one run of the channel bench at 3.5 uA of ambient current is given in the table below. Each figure is the user time of one single-threaded ngspice process, with Icarus inside it under d_cosim, rerun outside the sign-off run from the run folder that an earlier CI run wrote at that corner, before the supply-rejection redesign of the bias, with the three corners running at once on this 8-core machine. The first column is from the schematic with estimated wire loads, the second from the extracted core. A sign-off run starts one such run for each of four ambient currents at each corner, in parallel on the cores.

=========  ======================  ===========================
Corner     Schematic, CPU time, s  Extracted core, CPU time, s
=========  ======================  ===========================
tt         25.8                    36.4
ss         27.2                    36.0
ff         25.0                    33.8
=========  ======================  ===========================

7.1 Whole CI run
----------------

The datasheet's electrical characteristics, its two-phase results and the README's table come from ``signoff run signoff/hoap.toml -j 8`` on commit beeddf1, run in the working checkout on 8 cores with the netlists, layouts and logic image that ``make`` had built there. It ended with SIGNOFF PASS, its 34 rows taking 750 s and its six planted faults 660 s. The commits after it change documents, plots, the plot script and the README table's generator, and no netlist, bench, logic or configuration. The README's table was generated from this run.

Before the two-phase mode, ``.ci/run`` in a fresh clone with an empty HOME and a copy of the shared documents beside it took 24 min 51 s of wall time on 8 cores (7,155 s of user time, from ``/usr/bin/time -v``), of which the rows of signoff/hoap.toml took 634 s and its planted faults 622 s. A run of the same netlists and benches on commit aa1d17e had taken 21 min 44 s (6,032 s of user time). The first whole run with the drawn DAC and comparator took 32 min 8 s, because signoff ran the 30 samples of dac_dnl under the fault dac_msb_31_units one after another at 39 s each with reltol 1e-4 (section 4.9), and the run before the drawn blocks 16 min 53 s.

``.ci/run`` in a fresh clone of commit 116ca54, with an empty HOME and a copy of the shared documents beside it, took 29 min 3 s of wall time on 8 cores (9,103 s of user time, from ``/usr/bin/time -v``), and ended with SIGNOFF PASS for signoff/comparator.toml, signoff/core.toml, signoff/hoap.toml and signoff/idac.toml. Of this, the rows of signoff/hoap.toml took 805 s and its planted faults 650 s, the rows of signoff/idac.toml 103 s and those of signoff/comparator.toml 96 s. Its values.csv of signoff/hoap.toml equals, line for line, the one of the run on beeddf1 above, and the README's table generated from it equals the one committed. The run stays under 30 minutes by less than one minute.

The two-phase rows add nine runs of the two-phase channel bench, and model_cal now runs the two-phase channel once at each corner after the one-phase one. Alone, ``signoff sim signoff/hoap.toml channel_dual --corner tt_1v20_27c --at pair=1`` took 121 s of wall time and 120 s of user time. The blocked pair simulates about twice as long, but its slots after calibration are quiet, and in the CI run it took 121 s to 136 s against 107 s to 128 s for the interleaved pairs.

In that run the rows' 129 runs took 6,082 s in all, measured from each run folder's creation to its last file, so 8 cores need at least 760 s for them against the 805 s taken. signoff starts the runs in the order of the rows, the locked rows first, so the two-phase runs and the model sweep started last, 430 s to 670 s into the rows. The longest runs were those of model_cal, 353 s to 393 s. At ss its block simulations took 206 s, of which 94 s for the comparator's trip-point search model_comp, which model_sweep repeats, the one-phase channel 60 s and the two-phase channel 127 s. Of the planted faults, dac_msb_31_units took 650 s, because it runs the 30 samples of dac_dnl one after another, and dac_msb_31_units_model 618 s, because it runs model_sweep at the three corners one after another.

8 Drawn DAC and comparator
==========================

8.1 Power-down devices of the DAC
---------------------------------

The DAC is drawn once, so it carries its power-down devices already, with its input en held at vdd by hoap_afe. With en low, Mpullup (0.5/0.5 PMOS) pulls ibdac to vdd, so no unit copies anything, and Mfooter (1/0.13 NMOS) under the joined sources of the vcd mirror cuts both vcd branches. The footer is short because a long NMOS leaks far more when off. The pull-up is a PMOS of L = 0.5 um, which leaks 0.11 nA into ibdac at ff, 1.32 V, 70 C with en high, against 1.0 nA at L = 0.13 um (an operating point of the two devices alone). At 160 nA the footer drops 0.1 mV.

The bench dac_off (signoff/idac.toml, no row) powers the DAC down at 10 us, with the bench's reference sink stopped, and takes each current as the mean over the last 100 us of a 500 us transient, at code 0 and at code 63. On the extracted DAC (``signoff sim signoff/idac.toml dac_off --corner ...``, and ``--at vdd=1.08`` at ff, 70 C) the results are given in the table below.

===========  ===================  ====================  =====================  ==========
Corner       vdd, code 0 / 63     into vss, code 0/63   into idac, code 0/63   ibdac
===========  ===================  ====================  =====================  ==========
tt_1v20_27c  0.888 / 0.727 nA     0.740 / 0.816 nA      0.010 / 0.032 nA       at vdd
ss_1v08_0c   0.068 / 0.050 nA     0.053 / 0.055 nA      0.001 / 0.007 nA       at vdd
ff_1v32_70c  28.92 / 27.43 nA     28.09 / 27.85 nA      0.103 / 0.798 nA       at vdd
ff, 1.08 V   23.15 / 22.61 nA     22.74 / 22.31 nA      0.069 / 0.632 nA       at vdd
===========  ===================  ====================  =====================  ==========

An extracted netlist is flat and renumbered, so the split by device comes from a hand rerun of the schematic's ff folder (``signoff sim signoff/idac.toml dac_off --corner ff_1v32_70c --schematic``) with the drain currents of the devices saved, at code 0: the vcd branch through Mbias_vcd, Msink_vcd and Mfooter carries 0.84 nA, the vcd copy 2.6 pA, the 75 unit sources 0.17 nA together and Mpullup 0.10 nA. The remaining 24 nA of the 26.1 nA in that run are the 14 kit inverters that drive the switches, about 1.7 nA each at ff, 70 C.

8.2 Drawn comparator
--------------------

layout/hoap_comparator.tcl draws the comparator in 22.0 um by 35.3 um (776.6 um² by signoff's area figure), mirrored about one centre line with the A half on the left. The arrangement is given in the table below.

==========================  ================================================================================
Devices                     Arrangement
==========================  ================================================================================
input pair M1A, M1B         one row D A B B A D of 2/1 fingers in one orientation, in its own n-well and n-tap ring on vdd; inp and da run above the row's centre line, inn and db below it
PMOS latch and tail         M2A, MT, M2B in one n-well with its ring, M2B mirrored, MT on the centre line
NMOS latch and resets       MRA, MRN, M3A and M3B, MRP, MRB in one p-tap ring, mirrored, with the clkb track to the four reset switches symmetric about the clkb link at the centre
kit cells                   xreset, xon, xclk, xop, xset in a row of their own at the foot, xreset and xon mirrored, xclk on the centre line
==========================  ================================================================================

Metal2 carries the device strips and gate stubs, Metal3 one track a net in each row, and Metal4 the links between rows at mirrored positions. In ``signoff run signoff/comparator.toml`` the block is clean in DRC, matches in LVS, and extracts 54.96 fF of wiring. The extracted nodes are matched within 0.1 fF (da 7.42 and db 7.40 fF, on 9.87 and op 9.78 fF, inp and inn 2.83 fF each). scripts/layout_rules.py finds no violation (worst tie distance 3.10 um over 11 N+ areas, 37 wide-line pairs).

The failures met while it was drawn were these. The kit cells' pin centres lie 2.5 nm off the 5 nm grid, so a via on such a centre rounded below 0.2 um and Magic wrote no cut, and LVS found qb and out open at both NANDs; every via centre is now snapped to the grid and the kit cells are placed on it. A device with one gate contact has a bounding box off its channel, so centring the box moved the strips off their vias; each device is centred on its D and S labels. The reset switches' drain strips failed M2.d and were lengthened to 0.82 um, and their gates keep one contact without a via, because the kit's vias on a 0.13 um gate sit too close to the strips. Metal3 tracks of 0.4 um at a 0.62 um pitch passed the kit's deck, but the own measurement found nine Mn.e places, and the pitch is now 0.64 um. With both gate tracks above the input pair, inp coupled 0.54 fF onto da and inn 0.19 fF onto db, and the mean offset over 30 samples at ss was -6.05 mV; with inp and da above the row and inn and db below it, and the latch gate tracks swapped between the PMOS and NMOS rows, the mean is -0.10 mV.

Over the 30 samples of comparator_offset at ss the extracted comparator gives a sigma of 2.312 mV (mean -0.09 mV, -5.04 mV to 3.84 mV), with no rerun and no stop (``signoff run signoff/comparator.toml`` in the CI run of section 7.1).

8.3 Drawn DAC
-------------

layout/hoap_idac.tcl draws the DAC in 133.6 um by 158.0 um (21,114 um²). The unit cells, a 1/40 source with its 2/2 cascode to its right, stand in 39 rows at a 3.2 um pitch in two columns inside one n-well, and every unit is an instance of its own. The arrangement is given in the table below.

==========================  ================================================================================
Devices                     Arrangement
==========================  ================================================================================
d5, 32 units                four groups of eight in the lower and upper halves of each column, each group the point mirror of another about the array centre
d4, 16 units                four groups of three or four in the same outer rows, mirrored the same way, and one mirrored pair at the centre
d3 to d0                    mirrored pairs in rows 12 to 15 and 23 to 26 (d0 alone at row 18)
reference and vcd copy      the ten reference units as five mirrored pairs in rows 16 to 22, the vcd copy in row 20
half unit                   the centre row, across both columns
dummies                     a full dummy row at the top and the bottom, a dummy at both ends of every row, and two in mirrored corner slots, every terminal on vdd
steering pairs              a column to the right of the array, two pairs a row, never between sources
inverters                   the 14 kit inverters in one row under the bit lines
lines                       left to right ibdac, vcd, mirror_vcd, idac, the switches, vss, then the bit lines, so vss lies between idac and the digital lines
vcd mirror and power-down   Mdiode_vcd, Msink_vcd and Mfooter in a p-tap ring below the well, Mbias_vcd and Mpullup in a row at the foot of the well
==========================  ================================================================================

The gate lines ibdac and vcd run on Metal1 over the gates, under a Metal2 vdd band over every row, and ibdac leaves on Metal2 over a Metal1 vdd strip. In the extraction ibdac carries 1,172 fF to vdd and 2.92 fF to vss, about 0.002 %/V of the DAC current at 1 kHz, and idac carries 26.6 fF, of which 0.97 fF is to vss. In ``signoff run signoff/idac.toml`` the block is clean in DRC, matches in LVS (311 devices, the 94 dummies dropped as shorted), extracts 1,782 fF of wiring, and the planted fault dac_switch_open fails LVS. scripts/layout_rules.py finds no violation (worst tie distance 5.80 um over 17 N+ areas, 432 wide-line pairs). The row idac_dnl gives 0.0926 LSB at worst over its 30 samples at ss.

The failures met while it was drawn were these. A via stack of 0.3 um squares left islands of Metal2 and Metal3 below the minimum area (241 M2.d and 280 M3.d errors), so every metal between the two ends of a stack now gets a 0.5 um by 0.3 um pad. A 0.3 um Via1 is wider than a 0.26 um drain strip and left a Metal1 notch against the bar that ties the strip (M1.b, 43 places), so those vias keep 0.3 um from the bar. The half unit spans both columns, and one via of its tap strip fell between the two column bands, so that row has one band. The middle of a 40 um source lies more than 20 um from taps at its ends, so a tap ring alone failed LU.a, and an n-tap strip under every row now keeps every P+ area within about 1 um of a tap. With vcd next to idac the extraction gave 5.1 fF between them, and swapping the vcd and mirror_vcd lines cut it to 0.6 fF.

With the DAC extracted the supply rejection fell at every corner, most at ss, though psrr_held still holds. The runs of ``signoff run signoff/hoap.toml`` before and after are given in the table below, in %/V as in section 5.16.

===========  ================  ================  ================================
Corner       PSRR before       PSRR extracted    S_DAC dc / 1 kHz, extracted
===========  ================  ================  ================================
tt_1v20_27c  57.1 dB           55.7 dB           0.073 / 0.094
ss_1v08_0c   54.4 dB           52.9 dB           0.084 / 0.117
ff_1v32_70c  55.6 dB           55.4 dB           0.081 / 0.108
===========  ================  ================  ================================

S_IB did not move, and S_DAC at dc fell, so the loss is capacitive. Hand reruns of the ss folder of tia_psrr with parts of the DAC's extracted capacitance taken out located it: the schematic DAC in place of the extracted one gave 54.5 dB, the extracted DAC without any capacitor 54.5 dB, without the 1,172 fF from ibdac to vdd 53.0 dB, and without the 41 fF from ibdac to every other net 54.1 dB. Of those 41 fF, 23 fF go to unnamed nets inside the array, which the extraction does not place, and 11.5 fF to vcd. The gate line's coupling to nodes that do not follow vdd is what the estimated wire loads of the schematic had left out. A vdd shield between the gate line and the unit wiring is the likely mend, and it was not tried. The present layout keeps 2.9 dB of margin on the row at ss.

9 Two-phase mode
================

9.1 Next state in block-local variables
---------------------------------------

The first two-phase hoap_sar computed each edge's next codes and trials in packed arrays declared inside the clocked block. Icarus and Yosys' slang reader took it, but the stock flow reads the source with Yosys' own Verilog reader, which stopped with "Failed to detect width of signal access" on next_found. The next state is now computed in an always_comb block on signals of the module, and the flops only register it. Icarus, both Yosys readers and the flow accept it, and sar_bench and sar_reset give the same results as on the first version.

9.2 Mode latch outside the timing report
----------------------------------------

dual is held by a latch (sg13g2_dllrq_1 after synthesis) that is open while rst_n is low. rst_n is no clock, so OpenSTA found the latch unclocked, and its paths to about 30 flop inputs, up to 1.68 ns long at the slow corner, were unconstrained and missing from the reported slack. The constraints now bound every path from the latch as they bound the release of rst_n (at most 1000 ns, no hold check) and stop with an error unless exactly one such latch is found. dual itself reaches only the latch and is a false path.

9.3 A trial after the other phase's railed slot
-----------------------------------------------

In the model's two-phase sweep at ss, interleaved, with 0.96 uA in phase A and 2.54 uA in phase B, phase B ends at code 31, although its ambient lies 4.6 nA above the MSB threshold at which one phase ends at 32. During A's MSB trial the DAC's 2.53 uA exceeds A's photocurrent, so out rails low and pd moves away from the virtual ground, and B's MSB trial in the next slot starts from there. Within its 73 us out does not come back to within 2.5 mV (4.6 nA through R_f) of its settled level, so B's decision reads low. A hand rerun of the two-phase channel bench at ss with the same pair (the run folder of pair 1 with the two current parameters changed, run with ngspice in the folder) gave the same codes as the model, 12 and 31, with trimmed errors of 14.3 mV and 28.3 mV, done at 985 us and 42.8 us of settling after a phase edge. The band of ambients around a threshold in which the search may land on either code thus widens from about -5.4 nA to +4.6 nA at ss in the model. The lost code leaves the trimmed output within one step of 0.35 V, and the worst residual of the model's two-phase sweep stays at 28.4 mV at ss, so the design keeps the plain interleaved search. A phase that must not see this could be given a settling slot of its own after the other phase's railed slot, at the cost of the calibration time.

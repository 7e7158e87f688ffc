.. ----------------------------------------------------------------------------
.. design_review.rst   findings against the plan and their cover
.. ----------------------------------------------------------------------------

=============
Design review
=============

1 Findings
==========

The plan was worked through by hand, case by case, before any circuit was drawn. Each finding below names the failing case, how serious it is, the fix that the design carries and the run that covers it. A cover that needs a part not built yet names that part.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A half-step unit that is on during the search only moves the decision thresholds, so the trimmed output stays between 0 and one step above 0.35 V (up to 100 mV at ff, 70 C with DNL and offset).
     - risks cal_residual
     - The half-step unit is switched by done, after the last decision, in the circuit (half input of hoap_idac, buffered from done in hoap_afe) and in the model.
     - channel at four ambients and three corners (rows cal_residual and channel_corners), the model sweep in 10 nA steps at every corner (row model_residual), and ``make sweep`` in 1 nA steps, whose worst residual is 31.9 mV at ff (design notes, section 6.5).
   * - R2
     - A DAC unit sized for 3 sigma of DNL fails one set of 30 fixed samples with 8 % to 26 % probability at ss, 0 C.
     - risks dac_dnl
     - Units sized for sigma_u of at most 1.57 % at ss, 0 C, at least 1 um wide, each a separate instance.
     - dac_dnl with 30 samples at ss_1v08_0c, and 300 samples of the same bench outside CI (make mismatch), recorded in the design notes, section 6.2.
   * - R3
     - With the NMOS bulk at vss the weak-inversion current is U_T ln K / R_b, not n U_T ln K / R_b, so a 47 kohm R_b leaves the DAC full scale short at ss, 0 C.
     - minor
     - R_b is 42 kohm of rppd with the width and orientation of the R_f units, chosen from simulation because the pair runs in moderate inversion (I_B about 1.16 U_T ln4 / R_b at tt).
     - bias_startup prints I_B beside U_T ln4 / R_b, with R_b read from a replica at the corner.
   * - R4
     - A bias stuck at zero current is also within 10 % of its final value, so settle_us and istart_na both read 0.
     - risks bias_settle
     - bias_startup judges the final currents against U_T ln4 / R_b and prints the whole run length when the reference current ends below half of it.
     - bias_startup at three corners, and the planted fault startup_gate_stuck (MS2's gate on vss) against startup_off.
   * - R5
     - Code 35 cancels 3.5 uA only at tt; at ff it rails the output and PSRR is read from a saturated amplifier.
     - minor (stretch row)
     - tia_psrr runs its own dc search at each corner and prints the code and the dc level of out.
     - tia_psrr at three corners.
   * - R6
     - The noise budget left out the half-step unit, the capacitive term and the dark current's shot noise.
     - minor
     - tia_noise runs with the half-step unit on and adds the dark current's shot noise. It prints the feedback network's own noise beside sqrt(4 k T / R_f).
     - tia_noise at three corners.
   * - R7
     - Recovery of pd from the forward clamp takes about 18 us, not 10 us, of the 78 us trial.
     - minor
     - The photodiode model fixes its clamp near -0.55 V.
     - channel at ss around the MSB threshold, outside CI, run again with all three blocks extracted at the 75 us period, where the trial has 73 us (design notes, section 6.3).
   * - R8
     - The loop load left out C_in, the C_f bottom plates, the R_f substrate capacitance and the second-stage drain.
     - minor
     - A 15 kohm nulling resistor. The extracted core carries the bottom plates and the routing.
     - tia_loop at three corners on the extracted core, with the comparator, 2 pF and the DAC in place, and core_pm on the core alone (core_loop).
   * - S1
     - With the OTA output and the feedback network joined inside hoap_core, a double injection at the out pin cannot break the loop of the extracted core.
     - blocks pm
     - hoap_core brings out the OTA output (out) and the far end of the feedback network (fb) as separate ports, joined in hoap_afe.
     - tia_loop injects between out and fb of hoap_core.
   * - S2
     - A dead or weak start-up branch passes both start-up rows, because the supply ramp alone starts the core.
     - risks the start-up claim
     - A second start-up bench holds the core in its zero-current state at a steady supply and releases it.
     - bias_restart (row bias_restart of this project), since the start-up repair at the twelve points of supply, temperature and process, and the planted fault startup_branch_open against it. With the present start-up branch open the core restarts in 76 us or not at all within the 100 us run at tt and ss, and at ff, 70 C in 24.5 us to 26.5 us, all against 20 us (signoff sim of the patched copy, extracted core).
   * - S3
     - Settling judged against the formula passes a bias that is still 17 % below its real final value, and never looks at pbias.
     - risks bias_settle
     - Both the reference current and the supply current of hoap_core, which the pbias mirrors dominate, are judged against their means over the last 10 us of a 100 us run; the half-of-formula check stays for a dead bias.
     - bias_startup and bias_restart at three corners.

2 Review of the supply rejection, the drawn DAC and comparator, and the second LED phase
==========================================================================================

The later stages were reviewed in the same way before any work on them, against the built design's netlists, benches and notes. The table below gives the five findings with the run or test that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - With two phases interleaved, twelve trials of 80 us after the settle period end at 1130 us, beyond the specification's 1 ms.
     - blocks a row
     - clk runs at a 75 us period and, in two-phase mode, the first trial starts at the first falling edge after reset, so done rises by 987 us at the worst clock phase.
     - The two-phase channel bench channel_dual at every corner with its three photocurrent pairs (rows dual_cal_time, dual_residual, dual_settle and dual_zt), in which every run is done at 985 us, and the MSB threshold case at ss run again at the 75 us period (design notes, section 6.3).
   * - D2
     - Once hoap_idac is extracted, the planted 31-unit MSB group patched into the schematic alone no longer reaches dac_dnl or the model's DAC simulation, and sar_polarity's patch context changes with the two-phase logic.
     - blocks a row
     - A slip in a drawn block goes into its schematic and its layout script alike, built by a target that remakes both; the two-phase logic renames its state register and the polarity patch is remade.
     - The start-up faults patch xschem/hoap_bias.sch and layout/hoap_core_bias.tcl together, and dac_msb_31_units patches xschem/hoap_idac.sch and layout/hoap_idac.tcl together, each built with ``make -B netlists layout`` (signoff/hoap.toml), so that both entries of the DAC fault fail their rows (dac_dnl and model_missing_codes) with the extracted DAC in place. sar_polarity is remade for the two-phase logic, whose state register is named stage, and a new fault phase_swap, which makes code read the other phase's register with dual high, fails sar_bench too.
   * - D3
     - On an extracted comparator at least one of 30 fixed samples stops with "Timestep too small" with about 35 % probability, and a check that cannot run fails.
     - risks comp_offset
     - comp_offset runs a stopped decision once more with a second integration setting (a 0.25 ns maximum step), which it names and counts, and a decision that stops twice fails. Its first run uses the setting that stopped least in the records (row E2).
     - comparator_offset and comp_offset in CI on the extracted comparator, and the 300-sample record at ss on it (design notes, sections 3.3 and 6.2: two reruns, no decision stopped twice). signoff still voids a run whose log holds the first stop, so the record's figure comes from the run logs.
   * - D4
     - Drawing the DAC before the supply work would draw its unit stack twice, since the unit source sits at 0.24 V of V_DS at ss and the copy into the DAC adds 0.06 to 0.13 %/V.
     - risks idac_dnl and the stretch row
     - The supply work comes first and takes in the DAC's unit stack; the DAC is drawn afterwards.
     - tia_psrr prints S_IB, S_DAC and the copy from a 20 mV dc step and the amplifier alone, at three corners; ``make headroom`` prints every bias and DAC device's margin above V_DSAT at ss (design notes, section 2.3).
   * - D5
     - A change of dual after power-up leaves phase B at code 0, and a railed B slot leaves the next A slot unusable.
     - risks the two-phase rows
     - dual is taken while rst_n is low; a change needs a reset, which also recalibrates.
     - sar_bench turns dual over one slot after done, in both directions, and checks that code, done and clkc go on as before until the next reset, and that the reset then runs the new mode. sar_reset does the same with dual and phase unknown at power-up.

3 Review of the supply rejection as built and of the start-up repair
====================================================================

The supply-rejection work was reviewed after it was built, from a fresh clone, and the start-up over the whole range of supply and temperature was reviewed before it was redesigned. The table below gives the findings that the start-up repair and the drawn DAC and comparator answer, with the run or test that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - Released from its zero-current state at ff, 1.08 V, 70 C the core took 25.3 us against the 20 us of bias_restart, in each of 30 mismatch samples, and after the supply ramp 12.6 us at tt, 1.08 V, 70 C. The sense MS2 (10/4, gate on vn) leaked more than the pull-up chain supplies there, and CI ran the start-up benches at the three corners only.
     - blocks a row inside the range
     - The sense is a cascoded PMOS copy of M3 into a short NMOS mirror on kick, with a short footer under the pull-downs and a 4/4 NMOS capacitor on the sense line (design notes, section 1.6). bias_restart, bias_settle_range and startup_off_range run at the twelve points of supply, temperature and process in CI.
     - The three rows in signoff/hoap.toml with ``at = {vdd = [1.08, 1.32], temp = [0, 70]}``, ``make crossings`` (design notes, section 6.1), 30 mismatch samples at the three points with least margin and a supply dip and slow ramp at the twelve points (design notes, section 6.7), and both start-up faults remade for the new branch.
   * - E2
     - signoff voids a run whose log holds "Timestep too small" even when the offset bench's own rerun finishes, so a rerun cannot save a CI sample. In 60 samples at ss with seed 7, 4 stopped in their first run and were voided.
     - risks comparator_offset
     - The first run of each decision uses gear with a 1 ns maximum step and a smooth clock edge driven straight onto clk, with no breakpoint near the decision. A decision that still stops runs once more with a 0.25 ns step and is counted. A 1 ns step with the old piecewise-linear edge still stopped in 1 of 30 samples, and a smooth edge through 1 kohm in 1 of 300 (design notes, section 3.3).
     - comparator_offset (signoff/comparator.toml) and comp_offset (signoff/hoap.toml) measured on 30 of 30 samples of the extracted comparator, and the 300-sample record with its count of reruns and stops (design notes, section 6.2). The limitation of signoff stays on signoff/pending as comp_offset_rerun.
   * - E3
     - The 300-sample records of the DAC and the comparator, the code-29 threshold search at ss and the model sweep in 1 nA steps predated the redesigned bias and the DAC's cascodes.
     - minor
     - Each was run again on the channel with the extracted core, DAC and comparator.
     - ``make mismatch``, the code-29 threshold search, ``make sweep`` and ``make crossings``, each in the design notes (sections 6.1, 6.2, 6.4 and 6.5) with the run that made it.
   * - E4
     - The bias current's supply sensitivity S_IB was 0.065, 0.068 and 0.109 %/V at tt, ss and ff against the plan's 0.05 %/V, and the row held with 3.2 dB to spare at ff only because the amplifier alone has 16 dB more than its budget.
     - minor
     - None required by the specification. The leakage of the start-up pull-downs, which followed kick and pm with the supply, is now cut by the footer MSF, and S_IB at ff fell to about 0.07 %/V.
     - tia_psrr at three corners, which prints S_IB, S_DAC and the amplifier alone, and the row psrr_held.
   * - E5
     - dac_dnl and model_dac stepped through the codes with a chain of operating points, and one sample (seed 7, sample 91) read 3.25 uA at code 33 against 2.72 uA, 6.47 LSB of DNL, from an equilibrium that the DAC does not hold.
     - risks idac_dnl
     - Both benches step through the codes in one transient, a code each 20 us slot, and read each current at the end of its slot (design notes, section 4.9). On the schematic of that time the sample gives 0.0160 LSB, with 2.7191 uA at code 33.
     - dac_dnl and idac_dnl on 30 samples of the extracted DAC, model_cal at every corner, the hand run of seed 70091 in the design notes, section 4.9, and the 300-sample record (section 6.2).
   * - F1
     - With a PMOS gate line at vdd, the NMOS below is the only cut of its branch, and a long NMOS does not cut: the DAC's vcd branch (a 1/80 diode over a 10/4 sink) leaks 100 nA to 145 nA at ff, 70 C.
     - blocks idd_off (a later row)
     - The DAC carries its power-down devices from its first drawing: with en low a 0.5/0.5 PMOS pulls ibdac to vdd, and a 1/0.13 NMOS footer under the vcd mirror cuts both vcd branches. hoap_afe holds en at vdd. The core's branches are not cut yet.
     - dac_off (signoff/idac.toml, no row yet) on the extracted DAC: 28.9 nA at ff, 1.32 V, 70 C, of which 0.84 nA is the vcd branch and about 24 nA the 14 kit inverters (design notes, section 8.1).
   * - F4
     - No NMOS whose gate is on vn can sense the start-up at ff, 70 C: the 40/4 diode leaks 582 nA at V_GS = 0 and carries about 1.46 uA in operation, so such a sense switches its current by only 2.5 to 6 against the factor of more than 100 that the pull-up needs.
     - blocks bias_restart over the range
     - The sense is taken from the PMOS side, a 0.15/12 copy of M3 with a 0.3/2 cascode on pcas. With the core off the copy carries at most 5 pA and kick stays at 0.94 V or more, within 0.21 V of vdd, at every point of the range, against 5 nA to 17 nA with the core running (schematic). That current returns through vss_startup and counts in startup_off.
     - bias_restart, bias_settle_range and startup_off_range at the twelve points, and startup_gate_stuck (MS2's gate on vss) against startup_off and startup_branch_open (MS3 and MS4 cut off from pm and pcas) against bias_restart.

.. ----------------------------------------------------------------------------
.. datasheet.rst   Hoap receive channel datasheet
.. ----------------------------------------------------------------------------

==========================
Hoap receive channel
==========================

1 Description
=============

Hoap is the receive channel of a wearable heart-rate chip on IHP SG13G2. A 500 kΩ transimpedance amplifier holds the photodiode at a 0.35 V virtual ground, and at power-up a 6-bit current DAC, set by a successive-approximation search, cancels the ambient photocurrent. The output then rests within half a DAC step of 0.35 V, and the swing above it is left for the pulsatile LED signal. In its two-phase mode the logic keeps a code for each of two LED phases and switches the DAC with the phase of each slot (section 8). The channel runs from 1.08 V to 1.32 V over 0 °C to 70 °C on sg13_lv devices, the kit's rppd resistors and its cap_cmim capacitors.

The design rests on ratio tracking. A beta multiplier with K = 4 sets the bias current to about 1.16·U_T·ln K / R_b, and the DAC step is a tenth of it. R_b is an rppd unit of the same width and orientation as the units of R_f, drawn in the same array, so the output step I_LSB·R_f does not move with the sheet resistance of rppd. It grows with absolute temperature only, together with the bias current. The table below gives the output step at the corners and at the two crossings in which the passives run against the transistors, from the block simulations of the model (section 9) on the extracted blocks: the corners from ``make sweep``, the crossings from model_cal run alone there (``signoff sim benches/crossings.toml model_cal --corner ... --at iamb=2.35e-6``).

================================  ========  ==========  ===========
Corner                            R_f, kΩ   step, nA    step at out
================================  ========  ==========  ===========
tt, 1.20 V, 27 °C                 496.74    95.72       47.5 mV
ss, 1.08 V, 0 °C, wcs passives    544.03    79.00       43.0 mV
ss, 1.08 V, 0 °C, bcs passives    445.26    97.95       43.6 mV
ff, 1.32 V, 70 °C, bcs passives   450.70    142.85      64.4 mV
ff, 1.32 V, 70 °C, wcs passives   550.69    120.33      66.3 mV
================================  ========  ==========  ===========

R_f moves by 18 % between the passive corners, while the output step moves by 1 % to 3 %. The half-step unit, switched on by done after the search, then centres the residual, so the trimmed output lies within about half a step of 0.35 V, 43 mV at the hot corner in the model's 10 nA sweep.

2 Block diagram
===============

The channel is shown below. hoap_core contains the bias, the OTA and the feedback network. hoap_core, the DAC hoap_idac and the comparator hoap_comparator are drawn blocks whose leaves are xschem schematics, and hoap_afe, a hand-written SPICE subcircuit, joins them and buffers every digital crossing with a kit cell. hoap_sar is synthesisable SystemVerilog.

::

                 +----------------------- hoap_core -----------------------+
                 |  +-----------+  pbias   +----------+                    |
                 |  | hoap_bias |--------->| hoap_ota |------------------------ out ---+--> out
                 |  +-----------+          |          |                    |          |
     vref -------------------------------->|+         |  +---------------+ |          |
                 |        |          +---->|-         |  | hoap_feedback | |          |
     pd --+--------------------------+     +----------+  | 500 k || 20 p |---- fb ----+
          |      |        |          +------------------>|               | |          |
          |      |        |                              +---------------+ |          |
          |      +--------|------------------------------------------------+          |
          |               | ibdac                                                     |
          |        +-----------+                        +-----------------+           |
          +--------| hoap_idac |                        | hoap_comparator |<-- inp ---+
                   +-----------+                        |                 |<-- inn = vref
                         ^                              |                 |<-- clkc
                         | code5..code0, done           +-----------------+
                         |                                       | cmp
                   +-----------+                                 |
      clk, rst_n ->| hoap_sar  |<--------------------------------+
     dual, phase ->|           |
                   +-----------+

3 Pins
======

The pins of the analog channel hoap_afe and of the logic hoap_sar are listed in the table below.

==============  =========  ==========  ====================================================
Pin             Block      Direction   Function
==============  =========  ==========  ====================================================
vdd, vss        both       supply      1.08 V to 1.32 V
pd              hoap_afe   input       photodiode cathode, held at vref
vref            hoap_afe   input       0.35 V reference
out             hoap_afe   output      transimpedance output, 0.35 V after trim
code5..code0    hoap_afe   input       DAC code, from hoap_sar
done            hoap_afe   input       search finished, switches the half-step unit on
clkc            hoap_afe   input       comparator clock, decision on its rising edge
cmp             hoap_afe   output      high when out lies above vref
clk             hoap_sar   input       13.3 kHz (75 µs period), 2 µs high phase
rst_n           hoap_sar   input       power-on reset, asserted low, asynchronous
cmp             hoap_sar   input       comparator decision
dual            hoap_sar   input       two-phase mode, static, taken while rst_n is low
phase           hoap_sar   input       LED of the slot that begins at the next falling edge of clk
code[5:0]       hoap_sar   output      DAC code of the slot's phase, changes on the falling edge of clk
done            hoap_sar   output      raised after the last decision of every search
clkc            hoap_sar   output      clk gated to the slots that hold a trial
==============  =========  ==========  ====================================================

4 Operating conditions
======================

The channel is specified under the conditions in the table below. The corners of the sign-off runs are tt at 1.20 V and 27 °C, ss with wcs rppd and MIM at 1.08 V and 0 °C, and ff with bcs rppd and MIM at 1.32 V and 70 °C.

======================  ==================  ================================================
Condition               Value               Note
======================  ==================  ================================================
supply vdd              1.08 V to 1.32 V
temperature             0 °C to 70 °C
reference vref          0.35 V              through 1 kΩ in every bench
photodiode              10 pF               dark current 1 nA at 27 °C, doubling every 10 °C
ambient photocurrent    0 to 3.5 µA
output load             2 pF                plus the comparator, in every bench
clock clk               13.3 kHz            75 µs period, 2 µs high, 5 ns edges through 1 kΩ
supply ramp             10 µs               rst_n released 2 µs after its end
======================  ==================  ================================================

5 Electrical characteristics
============================

The figures below come from one whole sign-off run, ``signoff run signoff/hoap.toml -j 8`` as ``make test`` calls it, on the netlists, benches and logic committed here (design notes, section 7.1). Every bench simulates the extracted netlists of hoap_core, hoap_idac and hoap_comparator, with the kit buffers as the kit's netlists. dac_dnl and comp_offset judge the extracted DAC and comparator. The model rows come from the real-number model with parameters from block simulations at the same corner (section 9). Typical is tt, and minimum and maximum are taken over the three corners and, for the channel, over ambient currents of 0, 1.15, 2.35 and 3.5 µA. The limits are the specification's.

=================================  ========  ========  ========  =================  ==============
Parameter                          Min       Typ       Max       Limit              Source
=================================  ========  ========  ========  =================  ==============
transimpedance at 100 Hz, kΩ       450.7     496.7     544.0     375 to 625         extracted
−3 dB bandwidth, kHz               13.46     16.23     19.86     ≥ 10               extracted
loop phase margin, °               65.1      68.8      71.7      ≥ 55               extracted
input noise at 1 kHz, pA/√Hz       0.313     0.345     0.406     ≤ 0.5              extracted
PSRR at 1 kHz, dB                  52.9      55.7      55.7      ≥ 50 (stretch)     extracted
bias settling after ramp, µs       1.48      2.55      6.21      ≤ 20               extracted
start-up branch current, nA        26.1      39.8      55.7      ≤ 100              extracted
bias restart from zero, µs         1.33      2.83      3.63      ≤ 20 (own row)     extracted
settling over the range, µs        0.51      5.20      6.21      ≤ 20 (own row)     extracted
start-up current over range, nA    23.3      52.1      63.7      ≤ 100 (own row)    extracted
calibration done, µs               610.0     610.0     610.0     ≤ 1000             extracted
output error after trim, mV        2.9       25.4      25.4      ≤ 100              extracted
pulse transimpedance, kΩ           450.7     496.8     544.0     375 to 625         extracted
supply current, µA                           19.69               ≤ 50               extracted
DAC DNL, 30 samples, LSB                               0.0926    ≤ 0.5              extracted
comparator offset sigma, mV                            2.31      ≤ 10               extracted
two-phase calibration done, µs     985.0     985.0     985.0     ≤ 1000 (own row)   extracted
two-phase output error, mV         13.3      14.2      35.3      ≤ 100 (own row)    extracted
settling after a phase edge, µs    23.5      37.2      38.5      ≤ 60 (own row)     extracted
two-phase pulse Z_T, kΩ            450.6     496.3     544.0     375 to 625 (own)   extracted
model code against transistors     0         0         0         ≤ 1 LSB            model
model residual, 10 nA sweep, mV    26.3      31.1      42.5      ≤ 100 (own row)    model
codes never returned               0         0         0         0 (own row)        model
two-phase model code error         0         0         0         ≤ 1 LSB (own)      model
two-phase model residual, mV       28.4      31.7      42.5      ≤ 100 (own row)    model
two-phase codes never returned     0         0         0         0 (own row)        model
=================================  ========  ========  ========  =================  ==============

The restart and the two rows over the range are run at the four ends of the supply and temperature range at each process corner, and their typical figure is the worst of the four at tt. The two-phase rows run the three photocurrent pairs of section 8 and take the worse phase of each run, and their typical figure is the worst of the three pairs at tt. The two-phase model rows run the model over the pairs (A, 3.5 µA − A) in 10 nA steps, interleaved and blocked. The typical output error is the worst of the four ambient currents at tt. The supply current is taken at tt with 3.5 µA of ambient after calibration, and the logic's own supply current is not in it. Its leakage is 198 nW at the slow library corner and 116 nW at the fast one, from the flow's power report (section 10). The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis. Matching is judged at ss, 1.08 V and 0 °C alone, on 30 fixed-seed mismatch samples.

5.1 Start-up
------------

The bias leaves its zero-current state through its own start-up branch. An always-on pull-up of three 0.15/60 PMOS charges the node kick, which pulls the mirror gate and the cascode gate of the reference down. A 0.15/12 PMOS copy of the mirror with its own cascode senses the core's current, and a short NMOS mirror with a gain of about 13 then holds kick at vss. The copy carries at most 5 pA while the core is off and 5 nA to 17 nA once it runs, so kick stays at 0.94 V or more with the core off and below 12 mV with the core running, at every point of the range (schematic, design notes, section 6.7). The copy's current returns through the start-up branch's own pin and counts in the start-up branch current. The table below gives the start-up at the twelve points of the range from the same sign-off run, on the extracted blocks. Restart is the time from the zero-current state at a steady supply, settling the time after the end of a 10 µs supply ramp, both until every bias output lies within 10 % of its final value.

=======  ======  ======  =========  ============  ===============
Process  Supply  Temp.   Restart,   Settling,     Start-up
                         µs         µs            branch, nA
=======  ======  ======  =========  ============  ===============
tt       1.08 V  0 °C         2.83          3.72             33.8
tt       1.32 V  0 °C         2.37          2.28             52.1
tt       1.08 V  70 °C        2.45          5.20             30.3
tt       1.32 V  70 °C        2.21          3.12             44.5
ss       1.08 V  0 °C         3.63          6.21             26.1
ss       1.32 V  0 °C         3.03          4.11             43.4
ss       1.08 V  70 °C        3.47          6.10             23.3
ss       1.32 V  70 °C        3.06          3.36             36.6
ff       1.08 V  0 °C         2.06          2.07             45.2
ff       1.32 V  0 °C         1.83          0.51             63.7
ff       1.08 V  70 °C        1.33          3.11             41.2
ff       1.32 V  70 °C        1.81          1.48             55.7
=======  ======  ======  =========  ============  ===============

6 Typical characteristics
=========================

The plots are made by ``make plots`` (scripts/plots.py), which names the run behind each of them in doc/plots/runs.txt. The transimpedance against frequency at the three corners is shown below. It comes from the tia_ac bench on the extracted blocks at code 0.

.. figure:: plots/zt_frequency.png

   Transimpedance against frequency, extracted blocks

The input-referred current noise is shown below, from the tia_noise bench with a swept .noise analysis added, on the extracted blocks with the photodiode dark and the half-step unit on.

.. figure:: plots/noise.png

   Input current noise density, estimate from .noise, extracted blocks

The DNL of the DAC over the 300 fixed-seed mismatch samples of ``make mismatch`` at ss, 1.08 V and 0 °C is shown below. The worst sample reaches 0.1022 LSB. The DAC is the extracted netlist of the drawn array.

.. figure:: plots/dnl.png

   DAC DNL against code, 300 mismatch samples, extracted DAC

7 Calibration
=============

The bench ramps vdd in 10 µs and releases rst_n at 12 µs. hoap_sar holds code 0 for one clock period while the bias settles, then tries bits 5 to 0 in turn, one a clock period, and keeps a bit when cmp is high. The comparator decides at the rising edge of clkc and the code changes at the falling edge of clk, so each trial settles for 73 µs. After the sixth decision done is raised, clkc stays low and the half-step unit is switched on. The sequence is given in the table below, with the times of the channel bench, which are the same at every corner.

=========================================  ==========
Event                                      Time
=========================================  ==========
supply ramp ends                           10 µs
rst_n released                             12 µs
first falling edge of clk after release    85 µs
MSB trial starts (code 32)                 160 µs
last decision, done raised                 610 µs
output settled, 5 τ with τ ≤ 11.8 µs       ≤ 670 µs
specification                              1000 µs
=========================================  ==========

A calibration against 2.35 µA of ambient at tt is shown below, with a 0.5 µA pulse after it. The code steps through 32, 16, 24, 28, 26, 25 and ends at 24, and the pulse lifts out by 248 mV, which is 496.8 kΩ.

.. figure:: plots/calibration.png

   Calibration at tt with 2.35 µA of ambient, extracted blocks, logic under d_cosim

8 Two-phase mode
================

With dual high while rst_n is low, hoap_sar keeps a cancellation code for each of two LED phases, so that out rests near 0.35 V in the slots of both LEDs and the pulsatile part of each LED's signal keeps the full swing. A slot is one clk period, from one falling edge to the next. The chip's timing engine sets phase while clk is high and switches the LED at the following falling edge, where hoap_sar loads code with the present trial or the final code of that slot's phase, so the DAC and the LED switch at one edge. The decision at the end of a slot belongs to that slot's phase, each phase's search advances only in its own slots, and clkc runs only in slots whose phase still has a trial pending. Interleaved (ABAB) and blocked (six A slots, then six B slots) schedules therefore both calibrate. done rises once both searches are done and switches the half-step unit on in both phases. dual is held by a latch that is open only while rst_n is low, so a change of dual takes effect at the next reset, which also calibrates both phases again. With dual low, phase is ignored and the sequence of section 7 is unchanged.

The ports of the mode are given in the table below.

==============  ==========  ================================================================
Pin             Direction   Function
==============  ==========  ================================================================
dual            input       0: one phase; 1: two phases, a code each. Static, taken while rst_n is low
phase           input       LED of the slot that begins at the next falling edge of clk (0: A, 1: B), changed while clk is high
code[5:0]       output      trial or final code of the slot's phase
done            output      raised when both searches are done
==============  ==========  ================================================================

In the mode the first trial of both phases starts at the first falling edge of clk after the release. It needs no settling period of its own, because the bias settles within 6.3 µs of the end of the supply ramp at every corner (section 5), early in the first slot. Twelve slots follow, one decision each, so at the worst clock phase, with the first falling edge 75 µs after the release, done rises at 987 µs. The sequence is given in the table below, with the times of the two-phase channel bench, whose clock falls 73 µs after the release.

=================================================  ==========  ==================
Event                                              Bench       Worst clock phase
=================================================  ==========  ==================
rst_n released                                     12 µs       12 µs
first falling edge, MSB trial of both phases       85 µs       87 µs
last decision, done raised                         985 µs      987 µs
specification                                      1000 µs     1000 µs
=================================================  ==========  ==================

After calibration every phase edge changes the photocurrent and the code together. out steps between the two phases' trimmed levels, which lie less than one DAC step apart, and the charge of the skew between the LED's edge and the code's settles with τ = R_f·C_f. The channel must come within 2 mV of its end-of-slot level within 60 µs of the edge, which leaves 15 µs of the slot for the outside converter's sample.

The two-phase channel bench (benches/channel_dual.sp) runs the whole channel on the extracted blocks with dual high and a photocurrent that follows the phase schedule, with a 1 µs LED edge at the falling edge of clk. Its three pairs (A, B) are (0.4, 3.3) µA and (3.3, 0.4) µA interleaved and (1.7, 1.75) µA blocked. After calibration it runs four phase edges and then a 0.5 µA pulse over one slot of each phase. The results of the sign-off run are given in the table below. The trimmed error is the distance of out from 0.35 V at the end of a slot, the settling time is the worst of the four edges, and the transimpedance is the step of the end-of-slot level over the pulse.

=======  ============  =========  ===============  ==========  =================
Corner   Pair (µA)     Codes      Error, mV        Settling    Z_T, kΩ
=======  ============  =========  ===============  ==========  =================
tt       0.4, 3.3      4, 34      14.2, 0.3        37.2 µs     496.8, 496.4
tt       3.3, 0.4      34, 4      0.3, 14.2        37.2 µs     496.8, 496.4
tt       1.7, 1.75     17, 18     13.3, 9.4        23.5 µs     496.4, 496.3
ss       0.4, 3.3      4, 41      24.8, 12.0       38.5 µs     544.0, 542.6
ss       3.3, 0.4      41, 4      12.0, 24.8       38.5 µs     544.0, 542.7
ss       1.7, 1.75     21, 22     1.2, 14.5        23.6 µs     542.7, 542.6
ff       0.4, 3.3      2, 23      28.9, 16.1       23.6 µs     450.7, 450.6
ff       3.3, 0.4      23, 2      16.1, 28.9       23.6 µs     450.7, 450.6
ff       1.7, 1.75     11, 12     35.3, 6.5        24.1 µs     450.7, 450.6
=======  ============  =========  ===============  ==========  =================

Every run is done at 985.0 µs. The rows of the mode (dual_cal_time, dual_residual, dual_settle and dual_zt) judge the worse phase of each run against 1000 µs, 100 mV, 60 µs and 375 kΩ to 625 kΩ. A calibration of the first pair at tt and the phase edges after it are shown below.

.. figure:: plots/dual_calibration.png

   Two-phase calibration at tt, 0.4 µA in phase A and 3.3 µA in phase B interleaved, extracted blocks, logic under d_cosim

9 Real-number model
===================

The model in model/ is written in SystemVerilog with real numbers, one block a file, and runs in Icarus with the product logic hoap_sar. Its equations are those of the channel:

* hoap_bias_model gives the bias current I_B.
* hoap_idac_model gives I_DAC = (I_code(c) + half·I_half)·I_B / I_B,cal, from 64 code currents and the half-step unit.
* hoap_tia_model holds pd at the virtual ground V_G while out lies inside its limits, and out settles towards V_G + R_f·(I_amb + I_dark − I_DAC) with τ = R_f·C_f. When out reaches out_high or out_low, out stays there and pd moves towards out + R_f·(I_DAC − I_amb − I_dark) with τ = R_f·(C_f + C_in), held between the photodiode's forward clamp pd_low and the DAC's compliance pd_high. The loop closes again when pd crosses V_G.
* hoap_comparator_model sets cmp to out > vref + V_OS at the rising edge of clkc.

The stage is solved with a fixed 100 ns step by the exact update of a first-order system. Every parameter is read at run time from a parameter file (``+model_params=FILE``) with one ``name value`` line each, and a missing, repeated, unknown or unreadable entry stops the run. scripts/model_cal.py writes the file from block simulations at the corner, through the same netlists as every other bench: model_tia (V_G, I_dark, R_f from the transimpedance at 10 Hz, C_f from the −3 dB frequency, and the limits from two railed operating points), model_tia_open (C_in from the admittance of pd with the loop open), model_dac (the 64 code currents, the half-step unit and I_B on the core's own bias, into V_G), and model_comp (V_OS). The table below gives the parameters at the corners, from the block simulations of ``make sweep`` (design notes, section 6.5), which model_cal repeats in the sign-off run.

===============  ==========  ==========  ==========
Parameter        tt          ss          ff
===============  ==========  ==========  ==========
I_B              0.9648 µA   0.7930 µA   1.4558 µA
DAC step         95.72 nA    79.00 nA    142.85 nA
I_half           0.490 LSB   0.490 LSB   0.488 LSB
R_f              496.74 kΩ   544.03 kΩ   450.70 kΩ
C_f              19.74 pF    21.74 pF    17.78 pF
C_in             10.94 pF    11.15 pF    11.12 pF
V_G              349.98 mV   350.00 mV   349.97 mV
out_low          6.9 mV      5.6 mV      11.5 mV
out_high         1.168 V     1.048 V     1.294 V
pd_low           −0.489 V    −0.578 V    −0.287 V
pd_high          1.145 V     1.032 V     1.262 V
I_dark           1.000 nA    0.154 nA    19.70 nA
V_OS             7.289 mV    4.055 mV    9.898 mV
===============  ==========  ==========  ==========

C_f is the value that gives the model the channel's own bandwidth, and it lies within 1.3 % of the drawn 20 pF at tt. V_OS is the comparator's trip point in out − vref, taken 10 ns before the clock edge with the comparator wired in hoap_afe as in the channel, on the extracted blocks. It holds the kickback offset, which arises because out is held by the OTA and 2 pF while vref sits behind the bench's 1 kΩ. The static offset of comp_offset, with 1 kΩ on both inputs, is −0.301, 0.475 and −0.234 mV on the extracted comparator, and the corners carry no mismatch.

The model_cal bench runs the block simulations, the transistor channel with the logic under d_cosim at 2.35 µA of ambient, and the model at the same ambient, and prints code_error. It then runs the two-phase channel bench at its first pair, 0.4 µA in phase A and 3.3 µA in phase B interleaved, and the model at the same pair and schedule, and prints dual_code_error, the larger of the two phases' code distances. The final codes are given in the table below.

=========  ===================  =====  ==========  ===================  ==========  ===============
Corner     Transistor channel   Model  code_error  Two-phase channel    Model       dual_code_error
=========  ===================  =====  ==========  ===================  ==========  ===============
tt         24                   24     0           4, 34                4, 34       0
ss         29                   29     0           4, 41                4, 41       0
ff         16                   16     0           2, 23                2, 23       0
=========  ===================  =====  ==========  ===================  ==========  ===============

The thresholds of design notes section 6.4, where at ss the channel and the model changed from code 28 to 29 within 1 nA of each other, were found before the bias was redesigned for supply rejection and have not been searched again on it.

The model_sweep bench runs the model over 0 to 3.5 µA in 10 nA steps at each corner in CI and prints the worst residual and the codes that the search never returns. It also runs the two-phase mode over the pairs (A, 3.5 µA − A) of the same grid, interleaved and blocked, so that each phase meets every code and one phase often rails the output while the other searches, and prints the worst residual of either phase and the codes that either phase never returns. ``make sweep`` runs the same in 1 nA steps, 3501 calibrations a corner in one phase and 3501 pairs in each schedule, with parameters from the extracted blocks (design notes, section 6.5). The worst residual there is 32.0 mV at tt, 28.0 mV at ss and 42.9 mV at ff in one phase, shown below, and 32.7, 28.4 and 43.0 mV in two phases. Every code from 0 to the one returned at 3.5 µA (36, 44 and 24) is returned in both modes. In the sign-off run the 10 nA sweep gives 31.1, 26.3 and 42.5 mV in one phase and 31.7, 28.4 and 42.5 mV in two, with no code missing.

.. figure:: plots/model_residual.png

   Output error after trim against ambient current, model, 1 nA steps

10 Logic
========

hoap_sar holds the search in four stages (armed, settle, search, finished) on flops clocked by the falling edge of clk, with an asynchronous reset, and the mode in a latch that is open while rst_n is low. Each phase has a code register and a one-hot trial register of its own. clkc is clk gated by an enable flop that moves only while clk is low. The results of its checks are given in the table below.

==========================  ===============================================  ===========
Check                       Run                                              Result
==========================  ===============================================  ===========
self-checking bench         sar_bench, 744 calibrations on the model         0 failures
reset test                  sar_reset, Icarus, cmp, dual and phase unknown   0 unknown
route                       sar_flow, stock OpenROAD flow                    0 violations
setup slack, slow / fast    sar_flow, 5 % derate                             498.4 / 499.2 ns
hold slack, slow / fast     sar_flow, 5 % derate                             0.37 / 0.13 ns
==========================  ===============================================  ===========

sar_bench runs the model with ideal parameters (tests/cases/ideal.params) at both sides of the threshold of every code, at a tenth of a step. In one phase it runs each ambient with phase unknown or moving, which the logic must ignore. In two phases it runs pairs of these ambients, pairs in which one phase rails the output, and the interleaved schedule, the blocked one at every alignment and an irregular one in which a finished phase's slots run without clkc. After every falling edge it checks the code against the trial of the slot's phase, one clkc pulse in each slot whose phase has a trial pending and none in the others, done, the half-step enable and, after done, code following phase. It also resets a two-phase search after each of its first 14 edges, and turns dual over after done in both directions, which must change nothing until the next reset. The flow (scripts/sar_flow.sh) uses the kit's slow_1p08V_125C and fast_1p32V_m40C libraries, and times each corner alone on the routed design with its parasitics. Its constraints take phase from the rising edge of clk, at most 1 µs into the high phase, to the falling edge that samples it, and treat dual as static. The die is 18,042 µm² with 224 cells of 3,442 µm².

11 Layout
=========

hoap_core is drawn by layout/hoap_core.tcl with the kit's Magic device generators, 308.7 µm by 200.9 µm (62,024 µm², the area figure of ``signoff run signoff/core.toml -j 2``). The rppd array, which holds the eleven units of R_f with R_b and the five segments of R_x among them, stands at the left edge. The OTA, C_c and a slot of 100 µm by 95 µm for the bias group form the lower row, and the four C_f units lie in a row above the routing channel. All five capacitors of the feedback network and the amplifier are equal cap_cmim units. The bias group occupies 98.3 µm by 90.9 µm of its slot, and the build stops with an error if the group outgrows the slot. The input pair and the K = 4 pair are common-centroid arrays with dummies, and the PMOS mirror of the bias is interleaved with its cascodes and dummies in one column. The core is clean in the kit's KLayout DRC deck, matches its schematic in LVS, and is extracted with capacitances only (signoff/core.toml). In the same run, the loop of the extracted core alone (core_loop) gives 68.6°, 71.5° and 64.9° of phase margin at tt, ss and ff. The own measurement of LU.b gives a worst tie distance of 11.47 µm over 43 N+ areas, and the wide-metal spacing measurement finds no violation over 38 wide-line pairs. On the DAC it gives 5.80 µm over 17 N+ areas and no violation over 432 pairs, and on the comparator 3.10 µm over 11 N+ areas and no violation over 37 pairs.

.. figure:: plots/layout.png

   hoap_core, 308.7 µm by 200.9 µm

hoap_idac is drawn by layout/hoap_idac.tcl, 133.6 µm by 158.0 µm (21,114 µm², the area figure of ``signoff run signoff/idac.toml``). Its 75 unit cells, each a 1/40 source with its 2/2 cascode, stand in 39 rows of two columns inside one n-well, every unit an instance of its own. The 32 units of d5 and the 16 of d4 form groups placed point-symmetric about the array centre, the smaller groups, the ten reference units and the vcd copy lie near the centre, and a ring of dummy units closes the array. The steering pairs stand in a column to the right of the array, and the 14 kit inverters in a row below them. The idac line runs with a vss line between it and the digital lines, and the gate line ibdac runs under vdd bands over the array. The block is clean in DRC, matches in LVS and is extracted with capacitances only, and its own row idac_dnl gives 0.0926 LSB at worst over 30 samples at ss on the extracted netlist. The DAC carries a power-down input en, held at vdd by hoap_afe: with en low it pulls ibdac to vdd and cuts the vcd branch with a short footer, and the extracted DAC then draws 28.9 nA at ff, 1.32 V, 70 °C, most of it in the kit inverters (design notes, section 8.1).

.. figure:: plots/layout_idac.png

   hoap_idac, 133.6 µm by 158.0 µm

hoap_comparator is drawn by layout/hoap_comparator.tcl, 22.0 µm by 35.3 µm (776.6 µm²). It is mirror-symmetric about one centre line: the input pair is one row of single fingers in the order dummy, A, B, B, A, dummy, and the latch, tail and reset devices are placed as mirror images with the clock routed alike to both halves. The kit cells stand in a row at the foot. Its own row comparator_offset gives a sigma of 2.31 mV over 30 samples at ss on the extracted netlist.

.. figure:: plots/layout_comparator.png

   hoap_comparator, 22.0 µm by 35.3 µm

12 Not met and not built
========================

Every row of the specification is met. The bias current moves by 0.056 to 0.069 %/V with the supply against the plan's budget of 0.05 %/V, which the amplifier's own rejection covers (design notes, sections 2.2 and 5.16). The drawn DAC's gate line couples about 41 fF to nodes that do not follow vdd, which costs 1.5 dB of supply rejection at ss (design notes, section 8.3).

The own measurement of LU.b and of the wide-metal spacing rules reads the drawn GDS alone, so it is no sign-off row. ``make test`` runs it with ``--check`` on the three drawn blocks and fails on a violation.

Some transient runs of the comparator stop with "Timestep too small", about one mismatch sample in 150 at ss on the extracted comparator (design notes, sections 3.3 and 6.2). The offset bench runs such a decision once more with a 0.25 ns maximum step, but signoff still counts the sample as a failed run. Every run in CI finishes without a rerun.

The DAC's power-down input is held on, and the channel has no enable yet.

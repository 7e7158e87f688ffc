<!-- ------------------------------------------------------------------------
     README.md   Hoap photoplethysmography receive channel
     ------------------------------------------------------------------------ -->

# Hoap receive channel

## 1 Description

Hoap is the receive channel of a wearable heart-rate chip on IHP SG13G2. It is a 500 kΩ transimpedance amplifier for a photodiode, and it cancels its own ambient photocurrent at power-up, so that only the pulsed LED signal reaches its output. It runs from 1.08 V to 1.32 V over 0 °C to 70 °C on sg13_lv devices.

A beta-multiplier reference with K = 4 and its own start-up branch biases the channel at 1 µA. The start-up branch senses the core through a cascoded PMOS copy of its mirror, which leaks picoamperes while the core is off, so the core starts within 4 µs from its zero-current state at every point of the supply and temperature range. The reference's PMOS mirror is cascoded, its NMOS cascodes are regulated and a feed-forward capacitor cancels its quadrature error, so that the cancelled ambient current moves by about 0.1 %/V with the supply. A PMOS-input two-stage Miller OTA holds the photodiode node at the 0.35 V reference, with 500 kΩ of rppd in parallel with 20 pF of cap_cmim as its feedback. After reset, a 6-bit successive-approximation search sets a binary-weighted current DAC of 100 nA steps against the ambient current, using a StrongARM comparator that compares the output with 0.35 V. When the search is done a 50 nA half-step unit is switched on, which centres the residual error. For a wearable that pulses two LEDs in alternate slots, the logic's two-phase mode (dual high at reset) keeps a code for each LED phase, found by the same search within the same 1 ms, and switches the DAC with the phase input, so that out rests near 0.35 V in the slots of both LEDs.

## 2 Block diagram

The channel is shown below. hoap_core contains the bias, the OTA and the feedback network, with the OTA output (out) and the far end of the feedback network (fb) on separate pins, so that a bench can break the loop there. The two are joined in hoap_afe. The start-up branch of the bias returns through a pin of its own (vss_startup), which hoap_afe joins to vss, so that a bench can read its current on the drawn core.

```
                 +----------------------- hoap_core -----------------------+
                 |  +-----------+  pbias   +----------+                     |
                 |  | hoap_bias |--------->| hoap_ota |------------------------- out ---+--> out
                 |  +-----------+          |          |                     |          |
     vref -------------------------------->|+         |  +---------------+  |          |
                 |        |          +---->|-         |  | hoap_feedback |  |          |
     pd --+--------------------------+     +----------+  | 500 k || 20 p |----- fb ----+
          |      |        |          +------------------>|               |  |          |
          |      |        |                              +---------------+  |          |
          |      +--------|-------------------------------------------------+          |
          |               | ibdac                                                      |
          |        +-----------+                        +-----------------+            |
          +--------| hoap_idac |                        | hoap_comparator |<-- inp ----+
                   +-----------+                        |                 |<-- inn = vref
                         ^                              |                 |<-- clkc
                         | code5..code0, done           +-----------------+
                         |                                       | cmp
                   +-----------+                                 |
      clk, rst_n ->| hoap_sar  |<--------------------------------+
     dual, phase ->|           |
                   +-----------+
```

The ports of the channel, spice/hoap_afe.spice, are listed in the table below. A kit standard cell buffers every digital crossing.

| Port          | Direction | Function                                              |
|---------------|-----------|-------------------------------------------------------|
| vdd, vss      | supply    | 1.08 V to 1.32 V                                      |
| pd            | input     | photodiode cathode, held at vref                      |
| vref          | input     | 0.35 V reference                                      |
| out           | output    | transimpedance output, 0.35 V with no signal          |
| code5..code0  | input     | DAC code from hoap_sar                                |
| done          | input     | search finished, switches on the half-step unit       |
| clkc          | input     | comparator clock, decides on its rising edge          |
| cmp           | output    | high when out is above vref                           |

The ports of the logic, rtl/hoap_sar.sv, are listed in the table below. Slots are clk periods, each beginning at a falling edge of clk.

| Port          | Direction | Function                                              |
|---------------|-----------|-------------------------------------------------------|
| clk           | input     | 13.3 kHz (75 µs period), 2 µs high                    |
| rst_n         | input     | power-on reset, asserted low, asynchronous            |
| cmp           | input     | comparator decision                                   |
| dual          | input     | 0: one phase, 1: two phases with a code each; static, taken while rst_n is low |
| phase         | input     | LED of the slot that begins at the next falling edge of clk (0: A, 1: B), changed while clk is high; ignored with dual at 0 |
| code[5:0]     | output    | DAC code of the slot's phase, changes on the falling edge of clk |
| done          | output    | raised once every search is finished                  |
| clkc          | output    | clk gated to the slots that hold a trial              |

## 3 Drawn blocks

The three analog blocks are drawn by short Magic scripts with the kit's device generators and kit cells, and `make layout` builds them into build/layout. Each is clean in the kit's KLayout DRC deck, matches its schematic in LVS by Magic and netgen, and is extracted with capacitances only in a configuration of its own, and every channel bench simulates the three extracted netlists. The xschem leaves carry no estimated wire loads, and hoap_afe keeps them only on the nets between the blocks. The failures met while drawing are recorded in the design notes, sections 5 and 8.

| Block           | Script                     | Size                    | Matching                                                              |
|-----------------|----------------------------|-------------------------|-----------------------------------------------------------------------|
| hoap_core       | layout/hoap_core.tcl       | 308.7 µm × 200.9 µm     | one rppd array with R_b among the R_f units, common-centroid input and K = 4 pairs, interleaved mirrors, equal cap_cmim units |
| hoap_idac       | layout/hoap_idac.tcl       | 133.6 µm × 158.0 µm     | 75 unit cells in one array, d5 and d4 in point-symmetric groups about its centre, a ring of dummies, the steering row beside it |
| hoap_comparator | layout/hoap_comparator.tcl | 22.0 µm × 35.3 µm       | input pair in common centroid with dummies, latch and reset devices mirror-symmetric with the clock routed alike to both halves |

## 4 Results

The figures below come from a whole run of `signoff run signoff/hoap.toml -j 8`, as `make test` calls it, on the netlists, benches and logic committed here, recorded in the design notes, section 7.1. Every bench simulates the extracted netlists of hoap_core, hoap_idac and hoap_comparator, so dac_dnl and comp_offset judge the drawn DAC and comparator. The model rows come from the real-number model with parameters from block simulations at the same corner, and the sar rows from the logic's bench, its reset test and the stock flow. The limits are the specification's, and the datasheet ([doc/datasheet.rst](doc/datasheet.rst)) gives the figures at each corner.

<!-- results-table-start -->

The table below is generated by scripts/readme_table.py from the sign-off run in build/signoff/hoap/spec. Each figure is the worst over the corners, conditions and samples of its row, and the next column gives where it was found.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| zt | 375 to 625 kΩ | 450.7 kΩ | ff_1v32_70c | extracted blocks | met |
| bw | ≥ 10 kHz | 13.46 kHz | ss_1v08_0c | extracted blocks | met |
| pm | ≥ 55° | 65.12° | ff_1v32_70c | extracted blocks | met |
| noise | ≤ 0.5 pA/√Hz | 0.4061 pA/√Hz | ff_1v32_70c | extracted blocks | met |
| psrr | ≥ 50 dB | 52.93 dB | ss_1v08_0c | extracted blocks | met (stretch) |
| bias_settle | ≤ 20 µs | 6.208 µs | ss_1v08_0c | extracted blocks | met |
| startup_off | ≤ 100 nA | 55.72 nA | ff_1v32_70c | extracted blocks | met |
| cal_time | ≤ 1000 µs | 610 µs | tt_1v20_27c iamb=0.0 | extracted blocks | met |
| cal_residual | ≤ 100 mV | 25.42 mV | tt_1v20_27c iamb=1.15e-06 | extracted blocks | met |
| channel_typical | 375 to 625 kΩ | 496.8 kΩ | tt_1v20_27c iamb=2.35e-06 | extracted blocks | met |
| channel_corners | 375 to 625 kΩ | 450.7 kΩ | ff_1v32_70c iamb=0.0 | extracted blocks | met |
| idd | ≤ 50 µA | 19.69 µA | tt_1v20_27c iamb=3.5e-06 | extracted blocks | met |
| dac_dnl | ≤ 0.5 LSB | 0.0926 LSB | ss_1v08_0c sample 17 | extracted hoap_idac | met |
| comp_offset | ≤ 10 mV | 2.313 mV | ss_1v08_0c, sigma of 30 samples | extracted hoap_comparator | met |
| model_code | ≤ 1 LSB | 0 LSB | tt_1v20_27c iamb=2.35e-06 | model | met |
| sar_bench | ≤ 0 | 0 | one run, no corner | logic | met |
| sar_reset | ≤ 0 | 0 | one run, no corner | logic | met |
| sar_route | ≤ 0 | 0 | one run, no corner | logic | met |
| sar_setup_slow | ≥ 0 ns | 498.4 ns | one run, no corner | logic | met |
| sar_hold_slow | ≥ 0 ns | 0.3695 ns | one run, no corner | logic | met |
| sar_setup_fast | ≥ 0 ns | 499.2 ns | one run, no corner | logic | met |
| sar_hold_fast | ≥ 0 ns | 0.1264 ns | one run, no corner | logic | met |
| bias_restart | ≤ 20 µs | 3.633 µs | ss_1v08_0c temp=0 vdd=1.08 | extracted blocks | met |
| bias_settle_range | ≤ 20 µs | 6.208 µs | ss_1v08_0c temp=0 vdd=1.08 | extracted blocks | met |
| startup_off_range | ≤ 100 nA | 63.69 nA | ff_1v32_70c temp=0 vdd=1.32 | extracted blocks | met |
| psrr_held | ≥ 50 dB | 52.93 dB | ss_1v08_0c | extracted blocks | met |
| model_residual | ≤ 100 mV | 42.52 mV | ff_1v32_70c | model | met |
| model_missing_codes | ≤ 0 codes | 0 codes | tt_1v20_27c | model | met |
| dual_cal_time | ≤ 1000 µs | 985 µs | tt_1v20_27c pair=1 | extracted blocks | met |
| dual_residual | ≤ 100 mV | 35.34 mV | ff_1v32_70c pair=3 | extracted blocks | met |
| dual_settle | ≤ 60 µs | 38.47 µs | ss_1v08_0c pair=1 | extracted blocks | met |
| dual_zt | 375 to 625 kΩ | 450.6 kΩ | ff_1v32_70c pair=3 | extracted blocks | met |
| model_dual_code | ≤ 1 LSB | 0 LSB | tt_1v20_27c iamb=2.35e-06 | model | met |
| model_dual_residual | ≤ 100 mV | 42.51 mV | ff_1v32_70c | model | met |
| model_dual_missing_codes | ≤ 0 codes | 0 codes | tt_1v20_27c | model | met |

<!-- results-table-end -->

The channel rows run the whole channel with the logic under d_cosim for ambient currents from 0 to 3.5 µA, and the worst case is printed. At 2.35 µA the search ends at code 24, 29 and 16 at tt, ss and ff, and the model at 24, 29 and 16. The supply current is taken at 3.5 µA of ambient. The noise is an estimate from .noise.

The rows dual_cal_time, dual_residual, dual_settle and dual_zt run the whole channel with dual high (benches/channel_dual.sp) at photocurrent pairs (A, B) of (0.4, 3.3) µA and (3.3, 0.4) µA interleaved and (1.7, 1.75) µA blocked, six slots a phase, and judge the worse phase of each run. After calibration the bench runs four phase edges and a 0.5 µA pulse in a slot of each phase, and dual_settle is the longest time after an edge for out to come within 2 mV of its end-of-slot level. model_dual_code compares each phase's final code of the model with the transistors at the first pair, in the run of model_code, and model_dual_residual and model_dual_missing_codes run the model over the pairs (A, 3.5 µA − A) in 10 nA steps, interleaved and blocked.

Each drawn block has a configuration of its own with one row on that block alone, run on its extracted netlist, and in each run DRC, LVS and extraction pass. In signoff/core.toml the loop of the core alone (row core_pm, core_loop bench, broken between out and fb with the photodiode and the channel's load on out) gives 68.6°, 71.5° and 64.9° of phase margin at tt, ss and ff, against at least 55°, and the planted layout fault rf_via_missing fails LVS. In signoff/idac.toml the row idac_dnl gives 0.0926 LSB at worst over 30 samples at ss, against 0.5 LSB, and the planted layout fault dac_switch_open fails LVS. In signoff/comparator.toml the row comparator_offset gives a sigma of 2.31 mV over 30 samples at ss, against 10 mV. The own measurement of LU.b and of the wide-metal spacing rules gives a worst substrate tie distance of 11.47 µm, 5.80 µm and 3.10 µm on the core, the DAC and the comparator, against 20 µm, and no spacing violation.

Every row of the specification is met. The start-up rows run at the four ends of the supply and temperature range at each process corner as rows of the project's own (bias_restart, bias_settle_range and startup_off_range), so that a start-up that fails inside the range fails CI. The stretch row psrr, which gates nothing, is held by the project's own row psrr_held at every corner, so that a miss fails CI. The split of the supply rejection into the bias current, the DAC's copy of it and the amplifier alone is printed by tia_psrr and recorded in the design notes, section 2.2.

Runs outside CI are recorded in the design notes, section 6. The crossings (section 6.1), the 300-sample records of the DAC and the comparator (section 6.2), the model's code-29 threshold search (section 6.4) and the full model sweep in 1 nA steps (section 6.5) were run on the channel with all three blocks extracted, and the start-up over mismatch, a supply dip and a slow supply ramp (section 6.7) on the present bias with the extracted core. The channel at the MSB threshold (section 6.3) was run again at the 75 µs clock with all three blocks extracted. In 2 of the 300 comparator samples at ss a decision stopped with "Timestep too small" and finished when run again with a 0.25 ns maximum step; signoff still counts such runs as failed because the first run's error stays in the log, and no CI sample needs a rerun.

## 5 Use

The build and the runs are driven by make, as shown in the table below.

| Command          | Action                                                                                   |
|------------------|------------------------------------------------------------------------------------------|
| `make`           | netlists the xschem cells into build/netlist, draws the three blocks into build/layout and compiles the logic for d_cosim |
| `make layout`    | draws the core, the DAC and the comparator with Magic into build/layout and adds the core's rppd markers |
| `make channel`   | runs the whole channel at tt and prints final code, done time, residual and supply current |
| `make flow`      | takes hoap_sar through the stock OpenROAD flow into build/flow and prints route violations, slack and leakage |
| `make crossings` | runs each block's shortest bench and the channel at five crossings of the corners, outside CI |
| `make mismatch`  | runs dac_dnl and comp_offset with 300 mismatch samples at ss on the extracted DAC and comparator, outside CI |
| `make sweep`     | runs the model over 0 to 3.5 µA of ambient in 1 nA steps at each corner, and over the two-phase pairs (A, 3.5 µA − A) of the same grid, outside CI |
| `make plots`     | makes the datasheet's plots in doc/plots from the runs that scripts/plots.py names, outside CI |
| `make readme-table` | writes the results table below from the last whole run of signoff/hoap.toml        |
| `make test`      | runs the own tests and the own rule measurement on the three drawn blocks, then `signoff run` whole on every configuration in signoff/ |

`.ci/run` checks the tools and calls `make test`, which took 29 min 3 s of wall time in a fresh clone with an empty HOME on 8 cores (design notes, section 7.1). `make test` ends by printing signoff/pending.

## 6 Sign-off

The project needs the `signoff` command of this machine, together with xschem, Magic, ngspice 45 with the kit's OSDI models, Icarus Verilog, OpenROAD and Yosys with the stock OpenROAD flow under `$FLOW_HOME`, a Python with KLayout's module (`$PYTHON_EXE`, /opt/eda/bin/python3 by default) and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff` runs every bench at the three corners and the mismatch samples, compares the limits with the locked copies, applies the planted faults in tests/faults to a copy and requires each to fail its row or check. signoff/hoap.toml signs off the channel, and signoff/core.toml, signoff/idac.toml and signoff/comparator.toml the drawn blocks, each with DRC, LVS, extraction and its own row. The plots need matplotlib, which `make plots` installs from PyPI into build/plotenv.

Only a run whose last line reads SIGNOFF PASS is signed off. The runs of signoff/hoap.toml, signoff/core.toml, signoff/idac.toml and signoff/comparator.toml end with SIGNOFF PASS, with every row met and all eight planted faults caught. signoff/pending holds one item, comp_offset_rerun, a limitation of signoff: it voids a comparator run whose log holds a stopped first run even when the bench's rerun finishes. The own measurement of LU.b and of the wide-metal spacing rules reads the drawn GDS alone and no netlist, so it is no `signoff` row. `make test` runs it with `--check` on the three drawn blocks and fails on a violation, and it prints the pending list with each reason at its end.

## 7 Files

The project is organised as given in the table below.

| Path                       | Contents                                                          |
|----------------------------|-------------------------------------------------------------------|
| xschem/                    | leaf schematics, one block a file                                 |
| layout/                    | the Magic scripts of the drawn blocks, the core's one file a group, with shared shape procedures |
| spice/hoap_afe.spice       | the channel, hand-written                                         |
| spice/hoap_sar_cosim.spice | the logic as a d_cosim instance                                   |
| rtl/hoap_sar.sv            | successive-approximation logic                                    |
| model/                     | real-number SystemVerilog model of the channel, one block a file, and its parameter reader |
| flow/hoap_sar/             | settings and timing constraints of hoap_sar for the stock OpenROAD flow |
| benches/                   | ngspice benches, the model's block benches, the logic bench and reset test, the bench photodiode model, the d_cosim wrapper of the logic, and the crossing and sweep configurations |
| scripts/                   | model calibration, stock-flow run, DNL and layout rule measurements, plots, README table, rppd marker, DAC array and symbol generators |
| signoff/                   | sign-off configurations, locked limits and the pending list       |
| tests/                     | own tests, test cases and planted faults                          |
| doc/                       | datasheet with its plots, design review and design notes          |

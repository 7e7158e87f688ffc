<!-- ------------------------------------------------------------------------
     README.md   Hoap photoplethysmography receive channel
     ------------------------------------------------------------------------ -->

# Hoap receive channel

## 1 Description

Hoap is the receive channel of a wearable heart-rate chip on IHP SG13G2. It is a 500 kΩ transimpedance amplifier for a photodiode, and it cancels its own ambient photocurrent at power-up, so that only the pulsed LED signal reaches its output. It runs from 1.08 V to 1.32 V over 0 °C to 70 °C on sg13_lv devices.

A beta-multiplier reference with K = 4 and its own start-up branch biases the channel at 1 µA. A PMOS-input two-stage Miller OTA holds the photodiode node at the 0.35 V reference, with 500 kΩ of rppd in parallel with 20 pF of cap_cmim as its feedback. After reset, a 6-bit successive-approximation search sets a binary-weighted current DAC of 100 nA steps against the ambient current, using a StrongARM comparator that compares the output with 0.35 V. When the search is done a 50 nA half-step unit is switched on, which centres the residual error.

## 2 Block diagram

The channel is shown below. hoap_core contains the bias, the OTA and the feedback network, with the OTA output (out) and the far end of the feedback network (fb) on separate pins, so that a bench can break the loop there. The two are joined in hoap_afe.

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

## 3 Results

The figures below come from the run of `signoff run signoff/hoap.toml -j 8` that `.ci/run` made in a fresh clone, on the schematics with estimated wire loads, junction areas and the kit's models. No block is drawn yet and the model is not built, so every figure is from the schematic, none from an extracted layout or the model. The limits are the specification's, and the last column says which rows are met.

| Row             | Figure                         | Limit          | tt 1.20 V 27 °C | ss 1.08 V 0 °C | ff 1.32 V 70 °C | Status                   |
|-----------------|--------------------------------|----------------|-----------------|----------------|-----------------|--------------------------|
| zt              | transimpedance, kΩ             | 375 to 625     | 496.7           | 544.0          | 450.7           | met                      |
| bw              | −3 dB bandwidth, kHz           | ≥ 10           | 16.25           | 13.47          | 19.91           | met                      |
| pm              | loop phase margin, °           | ≥ 55           | 71.6            | 74.3           | 68.0            | met                      |
| noise           | input noise at 1 kHz, pA/√Hz   | ≤ 0.5          | 0.348           | 0.315          | 0.410           | met                      |
| psrr (stretch)  | supply rejection at 1 kHz, dB  | ≥ 50           | 20.8            | 18.1           | 14.4            | missed at every corner   |
| bias_settle     | bias within 10 %, µs           | ≤ 20           | 1.63            | 3.44           | 0.0             | met                      |
| startup_off     | start-up branch current, nA    | ≤ 100          | 31.6            | 21.2           | 44.0            | met                      |
| bias_restart    | restart from zero current, µs  | ≤ 20           | 3.73            | 3.88           | 3.06            | met (own row)            |
| cal_time        | calibration done, µs           | ≤ 1000         | 650.0           | 650.0          | 650.0           | met                      |
| cal_residual    | worst output error, mV         | ≤ 100          | 23.9            | 22.7           | 41.75           | met                      |
| channel_corners | pulse transimpedance, kΩ       | 375 to 625     | 496.8           | 544.0          | 450.7           | met                      |
| channel_typical | pulse transimpedance, kΩ       | 375 to 625     | 496.8           |                |                 | met                      |
| idd             | supply current, µA             | ≤ 50           | 19.29           |                |                 | met                      |
| dac_dnl         | worst DNL of 30 samples, LSB   | ≤ 0.5          |                 | 0.0818         |                 | met                      |
| comp_offset     | offset sigma of 30 samples, mV | ≤ 10           |                 | 1.95           |                 | met                      |

The channel rows run the whole channel with the logic under d_cosim for ambient currents from 0 to 3.5 µA, and the worst case is printed. At tt and 2.35 µA the search ends at code 23. The supply current is taken at 3.5 µA of ambient. The noise is an estimate from .noise.

One row is not met. The stretch row psrr misses at every corner, because the cancelled ambient current follows the bias current, which moves by about 4.6 %/V with the supply (Design notes, section 2.2). A stretch row gates nothing, and the sign-off run prints it as missed with its figure at each corner.

## 4 Use

The build and the runs are driven by make, as shown in the table below.

| Command        | Action                                                                            |
|----------------|-----------------------------------------------------------------------------------|
| `make`         | netlists the xschem cells into build/netlist and compiles the logic for d_cosim   |
| `make channel` | runs the whole channel at tt and prints final code, done time, residual and supply current |
| `make test`    | runs the own tests, then `signoff run` whole on every configuration in signoff/   |

`.ci/run` checks the tools and calls `make test`, which took 316 s of wall time in a fresh clone on 8 cores. `make test` ends by printing signoff/pending.

## 5 Sign-off

The project needs the `signoff` command of this machine, together with xschem, ngspice 45 with the kit's OSDI models, Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff` runs every bench at the three corners and the mismatch samples, compares the limits with the locked copy, applies the planted faults in tests/faults to a copy and requires each to fail its row.

Only a run whose last line reads SIGNOFF PASS is signed off. At present the run ends SIGNOFF OPEN, because rows and parts listed in signoff/pending are not met or not built yet. These are the real-number model and its comparison with the transistors, the logic bench, reset test and flow, the drawn core with its layout checks and planted layout fault, and the own rule scripts. The run prints that list with each reason.

## 6 Files

The project is organised as given in the table below.

| Path                     | Contents                                                            |
|--------------------------|---------------------------------------------------------------------|
| xschem/                  | leaf schematics, one block a file                                   |
| spice/hoap_afe.spice     | the channel, hand-written                                           |
| spice/hoap_sar_cosim.spice | the logic as a d_cosim instance                                   |
| rtl/hoap_sar.sv          | successive-approximation logic                                      |
| benches/                 | ngspice benches and the bench photodiode model                      |
| scripts/                 | DNL measurement, DAC array and symbol generators                    |
| signoff/                 | sign-off configuration, locked limits and the pending list          |
| tests/                   | own tests, test cases and planted faults                            |
| doc/                     | design review and design notes                                      |

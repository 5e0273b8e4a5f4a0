# mobshift

mobshift is the front-end sample-and-hold and first gain stage of a 10-bit pipeline ADC on IHP SG13G2, built from sg13_lv devices at 1.2 V (1.08 to 1.32 V, -40 to 105 C). It samples a ±0.4 V differential input on bottom-plate cap_cmim arrays through clock-bootstrapped switches. Three StrongARM comparators find the quarter of the range that the sample lies in, a split capacitor DAC subtracts ±Vref/4 or ±3Vref/4, and a two-stage Miller amplifier with switched-capacitor common-mode feedback applies a gain of two. The residue therefore stays within ±Vref/2, where the amplifier is nearly linear, and the back end's unused range gives ±50 mV of redundancy for comparator errors. A pin selects 20 MS/s or 5 MS/s and scales the amplifier's bias.

```
            +------------------+     +----------------------+      +------------+
 vinp/vinn -| bootstrap_switch |--+--| cap_array            |--+---| amplifier  |-- voutp/voutn
            +------------------+  |  | dac_switches         |  |   | FC + CS,   |
                                  |  +----------^-----------+  +---| Miller,    |
                                  |             | dacp, dacn       | SC-CMFB    |
            +-------------------+ |  +----------+-----------+      +-----^------+
 vrefp/n ---| threshold_ladder  |-+--| comparator x3        |            | fast, ibias
            +-------------------+    +----------+-----------+            |
 clk, rst_n ----------------------------> clockgen (SystemVerilog, kit cells) --> code[1:0], phi2, phi2e
```

The stage computes `vout = 2 vin - (q - 1.5) Vref`, where q is the number of comparators that fired, and the back end reconstructs `D = (q - 1.5) Vref/2 + vout/2`.

## Results

Every figure below comes from the whole sign-off run `signoff run signoff/mobshift.toml` on schematic netlists with estimated wire loads. The amplifier has no layout yet, so no figure comes from an extracted layout. Worst means the worst value over the corners and rates that the row names.

| row | figure | limit | worst value | where | status |
|---|---|---|---|---|---|
| conversion_typical | stage.error_mv | ≤ 1.56 mV | 0.498 mV | tt, 5 MS/s (0.494 mV at 20 MS/s) | met |
| conversion | stage.error_mv | ≤ 1.56 mV | 25.0 mV | ss_cold, 20 MS/s; at most 0.634 mV at the seven other points | open: the bench's next-stage sampler fails at ss_cold |
| residue_deviation | stage.deviation_uv | ≤ 390 µV | 22.0 mV | ss_cold, 20 MS/s; at most 241 µV at the seven other points | open: same sampler fault |
| residue_deviation_mismatch | stage.deviation_uv | ≤ 390 µV, 5 samples | 61 µV in the three samples that ran | tt, 20 MS/s | open: samples 1 and 3 stop with timestep too small |
| settling_error | settling.error_uv | ≤ 200 µV | 439 µV | ss_cold; 167 µV at ss_hot, 13 µV at tt | open |
| phase_margin | loop.phase_margin_deg | ≥ 55° | 57.2° | ff_cold, 5 MS/s | met |
| cm_phase_margin | loop.cm_phase_margin_deg | ≥ 45° | 75.1° | ff_cold, 5 MS/s | met |
| comparator_offset | comparator.offset_mv, sigma of 30 | ≤ 8 mV | 2.95 mV | tt | met |
| input_noise | noise.input_uv | ≤ 150 µV | 146.8 µV | ss_hot, 20 MS/s | met, as an estimate |
| power_20msps | stage.supply_mw | ≤ 4 mW | 2.53 mW | tt | met |
| power_5msps | stage.supply_mw | ≤ 1.3 mW | 0.564 mW | tt | met |
| startup | startup.conversions | ≤ 10 | 2 | ss_cold, 20 MS/s | met |
| model_agreement | model.agreement_uv | ≤ 150 µV | | | open: no model yet |
| comparator_threshold (project) | comparator.offset_mv | ±5 mV | 5.56 mV | ff_cold; 2.7 mV at tt | open |
| held_residue (project) | stage.held_live_uv | ≤ 100 µV | 183 µV | ss_hot; 58 µV at tt | open |
| summing_common_mode (project) | stage.sum_cm_mv | ±10 mV | 66 mV | ss_hot, 20 MS/s; 58 mV at ss_cold | open |
| strobe_after_top_plates (project) | stage.strobe_lag_ps | ≥ 0 ps | 141 ps | ff_cold, 20 MS/s | met |
| loop_operating_point (project) | loop.op_error_mv | ≤ 5 mV | 0.566 mV | ss_cold, 20 MS/s | met |

Rows that are not met yet, and the parts of the specification that are not built, are listed in signoff/pending, which CI prints. The noise figure is an estimate from kT/C plus .noise of the amplify-phase loop, because ngspice has no periodic noise analysis.

## Benches

| bench | what it runs | figures |
|---|---|---|
| stage | the whole stage, 56 conversions of held levels in a shuffled order (4 warm-up), next stage as a real bottom-plate sampler on phi2 and phi2e | stage.error_mv, stage.deviation_uv, stage.supply_mw, stage.held_live_uv, stage.sum_cm_mv, stage.strobe_lag_ps |
| settling | the whole stage with three stretched amplify phases: +0.298 V after -0.298 V, the reverse, and a 10 MHz full-scale tone sampled at its zero crossing; thresholds moved ±50 mV by the bench so that 0.3 V residues occur | settling.error_uv |
| loop | the amplify phase in transient, floating nodes held through 1 Gohm, then Tian's method on the differential loop and on each common-mode loop with the other closed | loop.phase_margin_deg, loop.cm_phase_margin_deg, loop.op_error_mv |
| noise | kT/C of the sampling network from the netlist's capacitors plus .noise of the amplify-phase loop, with each device's share | noise.input_uv |
| comparator | three comparators on one ladder, inputs through 100 ohm, the bootstrap switches and Cs, strobe from the DAC switch cell, a nine-step bisection around +Vref/2 steered by the bench from the last decision | comparator.offset_mv |
| startup | supply ramp from 0 V with the clock running and a fixed input | startup.conversions |

## Ports

| port | direction | value |
|---|---|---|
| vdd, vss | supply | 1.2 V (1.08 to 1.32 V) |
| vinp, vinn | input | ±0.4 V differential around 0.6 V |
| vrefp, vrefn, vcm | input | 0.8, 0.4 and 0.6 V |
| ibias | input | 20 µA into the pin |
| clk | input | master clock at eight times the sample rate |
| rst_n | input | active-low reset, at least 16 master cycles |
| fast | input | 1 for 20 MS/s bias, 0 for 5 MS/s |
| voutp, voutn | output | residue, for a next stage of 1 pF per side |
| code0, code1 | output | q, valid from 3T to the next 3T |
| phi2, phi2e | output | the next stage's tracking phase and sampling instant (falling edge of phi2e) |

## Using it

You need the tools of this machine: ngspice 45, xschem, Yosys with read_slang, and the ihp-sg13g2 kit under PDK_ROOT (default /opt/pdk). You also need `signoff`, the project's sign-off tool. It judges every figure against signoff/mobshift.limits.toml, the locked copy of the specification's limits, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Run the stage at the typical corner and print its figures:

    make setup stage

Build everything, run the tests and the whole sign-off, and print the open items:

    make setup check

`make` alone netlists the xschem cells into build/xschem and synthesises clockgen into build/clockgen/clockgen.spice, a subcircuit of sg13g2 standard cells.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells (.sch and .sym) and the project's xschemrc |
| spice/ | mobshift.spice, the hand-written top |
| rtl/ | clockgen.sv |
| scripts/ | clockgen synthesis, the Verilog-to-SPICE mapper, set-up |
| benches/ | ngspice decks, their input generators and post scripts |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest tests of the measurement code and the generators |
| doc/ | design review and failure notes |

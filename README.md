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

The amplifier is drawn (layout/amplifier.py, 202 x 393 um), and every stage bench simulates it as extracted by Magic from that layout, capacitance only. clockgen is simulated as routed by the OpenROAD flow, kit cells with each net's routed capacitance. The other cells are simulated from their schematics with estimated wire loads.

![amplifier layout](doc/amplifier_layout.png)

## Results

Every figure below comes from one whole sign-off, `bash .ci/run` on a clean clone of commit acbfa04 with an empty HOME, which ran `signoff run` on signoff/amplifier.toml (SIGNOFF PASS) and on signoff/mobshift.toml (SIGNOFF OPEN). In every bench of signoff/mobshift.toml the amplifier is the netlist extracted by Magic from its layout, capacitance only, and every other cell is its schematic with estimated wire loads. signoff's own table calls that configuration's figures "on the schematic", because it judges no layout there. The amplifier_phase_margin row is judged on the extracted amplifier alone. Worst means the worst value over the corners, rates and samples that the row names.

| row | figure | limit | worst value | where | view | status |
|---|---|---|---|---|---|---|
| conversion_typical | stage.error_mv | ≤ 1.56 mV | 0.518 mV | tt, 20 MS/s | stage, amplifier extracted | met |
| conversion | stage.error_mv | ≤ 1.56 mV | 0.580 mV | ff_cold, 20 MS/s | stage, amplifier extracted | met |
| residue_deviation | stage.deviation_uv | ≤ 390 µV | 16.1 µV | ss_cold, 20 MS/s | stage, amplifier extracted | met |
| residue_deviation_mismatch | stage.deviation_uv, 5 samples | ≤ 390 µV | 2.30 µV | tt, 20 MS/s, sample 4 | stage, amplifier extracted | met |
| settling_error | settling.error_uv | ≤ 200 µV | 11.2 µV | ss_hot | stage, amplifier extracted | met |
| phase_margin | loop.phase_margin_deg | ≥ 55° | 62.5° | ss_hot, 5 MS/s | amplify phase, amplifier extracted | met |
| cm_phase_margin | loop.cm_phase_margin_deg | ≥ 45° | 84.2° | ff_cold, 20 MS/s | amplify phase, amplifier extracted | met |
| amplifier_phase_margin | amplifier_loop.phase_margin_deg | ≥ 55° | 63.8° | ff_cold, 5 MS/s | extracted amplifier alone | met |
| comparator_offset | comparator.offset_mv, sigma of 30 | ≤ 8 mV | 2.85 mV | tt | schematic | met |
| input_noise | noise.input_uv | ≤ 150 µV | 145.3 µV | ss_cold, 20 MS/s | amplifier extracted | met, as an estimate |
| power_20msps | stage.supply_mw | ≤ 4 mW | 3.41 mW | tt | stage, amplifier extracted | met |
| power_5msps | stage.supply_mw | ≤ 1.3 mW | 0.778 mW | tt | stage, amplifier extracted | met |
| startup | startup.conversions | ≤ 10 | 2 | tt, ss_hot, ss_cold | stage, amplifier extracted | met |
| model_agreement | model.agreement_uv | ≤ 150 µV | | | | open: no model yet |
| logic_bench, logic_reset, logic_setup, logic_hold, logic_routing | | | | | | open: not built |
| comparator_threshold (project) | comparator.offset_mv | ±5 mV | 1.81 mV | ff_cold | schematic | met |
| held_residue (project) | stage.held_live_uv | ≤ 100 µV | 5.71 µV | tt, 20 MS/s | stage, amplifier extracted | met |
| summing_common_mode (project) | stage.sum_cm_mv | ±10 mV | -7.98 mV | ss_cold, 20 MS/s | stage, amplifier extracted | met |
| strobe_after_top_plates (project) | stage.strobe_lag_ps | ≥ 0 ps | 137 ps | ff_cold, 20 MS/s | stage, amplifier extracted | met |
| loop_operating_point (project) | loop.op_error_mv | ≤ 5 mV | 9.32 mV | ss_hot, 20 MS/s | amplify phase, amplifier extracted | open |
| output_common_mode (project) | stage.out_cm_mv | ±20 mV | -22.3 mV | ss_cold, 20 MS/s | stage, amplifier extracted | open |
| skewed_deviation (project) | settling.skewed_deviation_uv | ≤ 390 µV | 19.5 µV | ss_cold | stage, amplifier extracted | met |
| switch_time_constants (project) | switches.worst_ratio | ≤ 0.1 | 0.0961 | ss_cold | amplifier extracted | met |

Rows that are not met, and the parts of the specification that are not built, are listed in signoff/pending, which CI prints. The noise figure is an estimate from kT/C plus .noise of the amplify-phase loop, because ngspice has no periodic noise analysis. Both planted faults were caught in that run.

## CPU time

The same run took 245.5 CPU-minutes and 34.6 minutes of wall time on 8 cores, against the plan's 220 CPU-minutes, so it would take about two hours on a 2-core machine. The stage runs at 5 MS/s keep a 0.5 ns maximum step, because a longer one stopped two of them (see doc/failures.rst). signoff ran up to eight single-thread simulations at once, so the wall time of each run is close to its CPU time.

| bench | runs | CPU-minutes |
|---|---|---|
| stage | 8 corner and rate points, 5 mismatch samples (9 to 10 a run at 20 MS/s, 12 to 13 at 5 MS/s) | 138 |
| settling, with the skewed conversions at ss_hot and ss_cold | 4 | 38 |
| startup | 4 | 28 |
| loop | 8 | 10 |
| noise | 8 | 9 |
| comparator | 34 | 9 |
| switches | 4 | 4 |
| amplifier configuration: DRC, LVS, extraction, amplifier_loop, its fault | 8 runs of amplifier_loop | about 4 |
| mobshift fault (switches at 4 corners) | 4 | 1 |
| build and tests | | 2 |

## Benches

| bench | what it runs | figures |
|---|---|---|
| stage | the whole stage after a 4-cycle reset: one warm-up conversion with a full-scale residue, then 16 measured levels, four a code at each segment's ends within 5 mV and at its thirds; next stage as a real bottom-plate sampler tracking through a bootstrap_switch on phi2 and sampling at phi2e falling | stage.error_mv, stage.deviation_uv, stage.supply_mw, stage.held_live_uv, stage.sum_cm_mv, stage.out_cm_mv, stage.strobe_lag_ps |
| settling | the whole stage with bench-driven thresholds and three stretched amplify phases (+0.298 V after -0.298 V, the reverse, a 10 MHz full-scale tone at its zero crossing); at 1.08 V, 16 more conversions with the thresholds skewed by (-50, +50, -50) and (+50, -50, +50) mV | settling.error_uv, settling.skewed_deviation_uv |
| switches | every switch of the stage in its phase, at its real gate drive and terminal voltages; Ron from a voltage step and the switch's own current, C from an ac drive of the charged node | switches.worst_ratio |
| loop | the amplify phase in transient, floating nodes held through 1 Gohm, then Tian's method on the differential loop and on each common-mode loop with the other closed | loop.phase_margin_deg, loop.cm_phase_margin_deg, loop.op_error_mv |
| noise | kT/C of the sampling network from the netlist's capacitors plus .noise of the amplify-phase loop, with each device's share | noise.input_uv |
| comparator | three comparators on one ladder, inputs through 100 ohm, the bootstrap switches and Cs, a nine-step bisection around +Vref/2 steered by the bench from the last decision | comparator.offset_mv |
| startup | supply ramp from 0 V with the clock running and a fixed input, 12 conversions | startup.conversions |
| amplifier_loop | the extracted amplifier alone, closed by kit capacitors equal to Cs, Cf and the next-stage load (signoff/amplifier.toml) | amplifier_loop.phase_margin_deg |
| logic | clockgen's RTL in Icarus: a self-checking testbench that compares every half period with a slot table of the phases and with the code of each comparator pattern, bubbles included, over 343 conversions with a reset asserted in four slots of the cycle, then a reset test with the clock and comparator inputs unknown | logic.failures, logic.unknown_outputs |
| flow | OpenSTA on clockgen as routed by `make`, with its extracted parasitics, the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty and a 5% derate; the detailed router's violations | flow.setup_slack_ns, flow.hold_slack_ns, flow.drc_violations |

The amplifier's inner nets that these benches read or hold (tail, fa, fb, o1a, o1b, cmc, cmp, cmq, ncm, ap, an, bp, bn, pb, nb) are labelled on metal, and no bench reads a device parameter, so every bench runs on the extracted amplifier.

Three planted faults check that the sign-off catches a designer's slip: the DAC's output-reset gates left at the width that suffices at typical (caught by switch_time_constants), the outp Miller capacitor wired to outn in the layout (caught by LVS), and clockgen's falling-edge amplify register fed one slot early, so that phi2 rises as phi1 falls (caught by logic_bench). The patches are in tests/faults/.

`make crossings` runs each block's shortest bench once at the corners between the signed-off ones, outside CI. doc/crossings.rst records its figures.

## clockgen

clockgen goes through the stock OpenROAD flow for ihp-sg13g2 (flow/config.mk) on a 60 x 60 um core. The flow repairs timing at the slow and fast corners, buffers no port and places fill cells without decap, because every transistor of clockgen is simulated in every stage run. `python3 benches/flow.py --run` runs the flow in build/flow and then times the result, and `make clockgen` calls it and maps the final netlist to build/clockgen/clockgen.spice. Each net there carries its routed capacitance from the flow's SPEF file, coupling included and lumped to ground.

flow/clockgen.sdc holds the constraints with their reasons. The phases and DAC lines must settle within 1.2 ns of the clock edge that launches them, cmp arrives 0.5 to 3 ns after the rising edge that starts the strobe, code gets a whole period and rst_n is not timed.

## Ports

| port | direction | value |
|---|---|---|
| vdd, vss | supply | 1.2 V (1.08 to 1.32 V) |
| vinp, vinn | input | ±0.4 V differential around 0.6 V |
| vrefp, vrefn, vcm | input | 0.8, 0.4 and 0.6 V |
| ibias | input | 20 µA into the pin |
| clk | input | master clock at eight times the sample rate |
| rst_n | input | active-low reset of at least 4 master cycles, which holds the sampling phase |
| fast | input | 1 for 20 MS/s bias, 0 for 5 MS/s |
| voutp, voutn | output | residue, for a next stage of 1 pF per side |
| code0, code1 | output | q, valid from 3T to the next 3T |
| phi2, phi2e | output | the next stage's tracking phase and sampling instant (falling edge of phi2e) |

## Using it

You need the tools of this machine: ngspice 45, xschem, Yosys with read_slang, Icarus Verilog 13, OpenROAD with OpenSTA, OpenROAD-flow-scripts under FLOW_HOME (default /opt/orfs/flow), KLayout with the kit's PCells, Magic and netgen, and the ihp-sg13g2 kit under PDK_ROOT (default /opt/pdk). You also need `signoff`, the project's sign-off tool. It judges every figure against the locked copies signoff/mobshift.limits.toml and signoff/amplifier.limits.toml, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Run the stage at the typical corner and print its figures:

    make setup stage

Build everything, run the tests and the whole sign-off of both configurations, and print the open items:

    make setup check

`make` alone netlists the xschem cells into build/xschem, routes clockgen with the stock OpenROAD flow in build/flow and maps its final netlist into build/clockgen/clockgen.spice (kit standard cells with each net's routed capacitance), and draws the amplifier into build/layout/amplifier.gds. `make crossings` runs the crossings, `make layout-png` redraws doc/amplifier_layout.png, and `make schematic-png` redraws doc/amplifier_schematic.png and doc/comparator_schematic.png under a headless X server (xvfb-run, from Debian's xvfb package). None of them is part of CI.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells (.sch and .sym) and the project's xschemrc |
| spice/ | mobshift.spice, the hand-written top |
| rtl/ | clockgen.sv |
| layout/ | the amplifier's layout script and its picture script |
| flow/ | clockgen's flow configuration and timing constraints |
| scripts/ | the Verilog-to-SPICE mapper, set-up |
| benches/ | ngspice decks, their input generators and post scripts |
| crossings/ | the crossings configuration, its decks and scripts |
| signoff/ | the two configurations, the locked limits and the pending list |
| tests/ | pytest tests of the measurement code and the generators, and the planted faults |
| doc/ | design review, failure notes, crossings, the layout picture |

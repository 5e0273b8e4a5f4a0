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

Every figure below comes from a schematic netlist with estimated wire loads, run by `signoff` on the configuration signoff/mobshift.toml. The amplifier has no layout yet, so nothing here is from an extracted layout.

| figure | limit | value | run |
|---|---|---|---|
| reconstruction error, stage.error_mv | ≤ 1.56 mV | see below | stage bench, tt, 20 and 5 MS/s, schematic |

The rows that are not met yet, and the parts that are not built, are listed in signoff/pending, which CI prints.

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

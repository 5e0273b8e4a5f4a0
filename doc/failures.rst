Design failures
===============

Each entry gives what failed, its cause and the fix. Entries are grouped by block and kept in the order they were met. Every figure here is from schematic netlists. Figures under Stage and the comparator's pin-network entry come from the project's own benches at the corner named. The other block entries come from each cell's own scratch testbench at the corner named, which is not committed.

Stage
-----

Operating point of the whole stage
   The first stage run stopped before time zero with "Transient op failed, timestep too small". The clock generator's flip-flops and the comparator latches have no unique DC solution, and ngspice's gmin and source stepping did not find one. The stage, settling and start-up benches now start from zero with ``uic`` and ramp the supply over the first 2 ns, and the 16 reset cycles set every register.

Simulation time
   A 300 ns stretch of the stage took 400 s of CPU at tt, so a 56-conversion run would have taken over an hour. 70% of the transistors were in the clock generator's 21 flip-flops, and the 0.05 ns maximum step forced over 6,000 time points. The generator now holds one thermometer register and gates it with phi2 (10 flip-flops, 486 transistors instead of 930), and the benches let ngspice choose steps up to 0.5 ns between the clock edges.

Next-stage read
   The first stage run read the residue from the next stage's top plates after its bottom plates had returned to vcm, and the read values were 10 to 25% off the live output. The bench's 0.5 um top-plate switches could not hold the 1 pF top plates at vcm during phi2, so the top plates followed the residue. The post script now reads the stored charge, bottom minus top plate, a quarter period after phi2e falls, while the top plates float and the bottom plates still follow the output. Even with 2/4 um top-plate switches the held residue stayed 0.12% below the live output at tt (held against live up to 322 uV), because the switches' 3.7 kohm left the top plates short of vcm at phi2e. The bench sampler's track and top-plate switches are now 8/16 um, behind their own clock buffers.

Next-stage read at ss_cold (open)
   At ss_cold the residue held by the bench's next-stage sampler was up to 44 mV off the stage's output, while the output 1 ns before phi2e was within 0.53 mV of the ideal residue at every conversion. The sampler resets its top plates to vcm = 0.6 V through transmission gates, and at 1.08 V and -40 C neither device of a gate at mid-rail conducts well, so the top plates do not return to vcm within phi2. The fix is to reset the top plates to the next stage's own input common mode (about 0.35 V, as in this stage) through NMOS switches. It is not made yet, so the stage rows read from the held value stand open at ss_cold.

Mismatch samples stop (open)
   Two of the five fixed-seed mismatch samples of the stage bench stop with "timestep too small", sample 1 at 1.42 us on node vrefp and sample 3 at 2.87 us on node clk. The nominal runs and the other three samples finish. The cause is not traced yet.

Solver tolerance
   With reltol = 1e-4 a 20 MS/s stage run did not finish within 40 CPU-minutes. The same 300 ns of the stage at the default 1e-3 ran 1.35 times faster and its residues 1 ns before phi2e agreed with the 1e-4 run within 20 uV for the same comparator decisions, so the stage, settling, start-up and comparator benches run at the default tolerance. The loop and noise benches keep 1e-4.

Settling input
   In the settling bench a -0.298 V residue after a +0.298 V one came out as -0.329 V and stayed there through the stretched amplify phase, which looked like memory in the reset. The input itself was wrong: the generated PWL ran straight from that conversion's level to the first point of the following tone, so the input drifted by 15 mV before the sampling instant. The generator now holds the last level until the tone starts, and a test checks that every held level is steady over its tracking window.

Corner rows not run
   The first whole sign-off ran the stage at tt only and left the corner rows of the stage, settling and start-up benches unmeasured. Those rows vary the supply, and signoff reads the supply ports of every cell in the bench from its schematic, which clockgen lacked. clockgen's synthesised netlist now serves as its schematic too.

bootstrap_switch
----------------

PMOS source and drain
   The first netlists had PMOS drain and source exchanged, because the kit's PMOS symbol has its source at the top. The schematics were regenerated with the pins swapped.

On-resistance spread
   With NMOS switches alone the on-resistance varied 15 to 18% over 0.4 to 0.8 V from body effect. PMOS helpers in parallel, driven from phi1's complement and sized in the same 2:2:2:1:1 ratio, bring it to about 4% except at ss_cold (10.6%).

Boost capacitor undershoot
   At turn-off the capacitor's bottom plate went to -0.49 V because the follower held the boost switch on while the gate discharged. The follower was made weak and the release device widened. At turn-on the bottom plate went to -0.44 V because it floated before the input device conducted, so the bottom-plate release is now delayed by a slow inverter pair.

Cascode drain voltage
   The discharge cascode saw 1.59 V while tracking because its drain node sagged. A precharge device now parks that node at vdd and the discharge device was made weak, which leaves 1.34 to 1.40 V.

dac_switches
------------

Residue error at ss_cold
   The residue was 39 mV off at ss_cold because the 6 um top-plate switch and the 20 um vcm gates left fp 14 mV away from vcm at the sampling instant. They were widened to 12 um and 40/40 um, which brings the error to 0.27 mV.

amplifier
---------

Residue carried into the next conversion
   The output difference grew from 0.30 to 0.54 V over five conversions. With only the first-stage outputs shorted, the outputs decayed through the second stage's output resistance into Cc and the load with a 12 ns time constant, too slow to clear before the sampling edge. A transmission gate now also shorts outp to outn while phi2 is low.

First-stage short too weak
   A 2 um gate left several millivolts between the first-stage outputs, which the second stage amplified. The NMOS of that gate was widened to 40 um.

NMOS cascode headroom
   The first-stage outputs sat at 0.36 V, which left the NMOS cascode 0.15 V. The second-stage NMOS moved to L = 0.15 um, whose higher threshold raises the first-stage outputs to about 0.45 V.

PMOS cascode bias
   The PMOS cascode bias came out at 0.27 V because its triode reference device was too weak. That device was widened.

Low DC gain and a weak common-mode loop
   The first cut reached 64.6 dB at ss_hot, and its output common mode sat at 0.46 V at ss_cold and 0.72 V at ff_cold. The NMOS sinks and cascodes limited the gain, and the second-stage current was set twice, by a replica through the first-stage loop and by the loads' bias, so the SC-CMFB control had to move and its loop gain was only 6 dB. The second stage was cascoded and its current is now set once, through an exact replica whose load-gate voltage is also the SC-CMFB reference. In the amplifier's own closed-loop testbench A0 is now 73.6 dB at ss_hot and up to 82.8 dB at ff_cold, and the SC-CMFB loop gain is about 20 dB.

Narrow-finger replica
   The one-finger replica had a 26 mV higher threshold than the nine-finger second stage, so the replica current was 45% off. Both now use 2 um fingers.

First-stage short at ss_cold
   With L = 0.15 um second-stage devices the first-stage outputs sat at 0.61 V at ss_cold, where the short switch's NMOS is off, so the previous residue survived the reset and the output of a 0.3 V step was 376 mV. The second-stage devices and their replica moved to L = 0.25 um, the cascode replica was matched to the cascode's current density, and the short switch moved to L = 0.2 um. The first-stage outputs now sit at 0.44 V at tt and 0.54 V during the reset at ss_cold.

comparator and threshold_ladder
-------------------------------

Hysteresis from the SR latch
   The NAND latch loaded the regeneration nodes directly, so their load depended on the stored state and comparator 1 tripped several millivolts off. Two inverters now buffer each side before the NAND latch.

Kickback on the ladder
   At tt the ±Vref/2 comparators tripped at ±207.5 mV. At reset the input devices return their channel charge and raise the tap common mode by about 4 mV, which the ladder's 11 ns common-mode time constant has not removed by the next strobe. Dummy channel devices on all four gates, driven by a buffered strobe, bring the error to 1.5 mV in that bench. Larger tap capacitors made it worse.

Offset from the reference devices
   With 8/0.5 um input devices the offset sigma was about 6.7 mV, because at ±Vref/2 the device with the higher gate voltage carries up to twice the weight. The input and reference devices are now 8/1 um.

Threshold moved by the pin network
   Driven through the real pin network, the +Vref/2 comparator tripped at +221.7 mV at tt. When the shared tail fell at the strobe edge it pulled vinp down 39 mV and vinn 17 mV through the input devices' gate capacitance, and the 100 ohm pins recovered only after the decision. With one shared tail the pair at 0.7 V has far more transconductance than the pair at 0.5 V, so the pins' common-mode step against the taps moved the trip point about 1 mV per mV. Each pair now has its own tail, a strobe switch above a current sink, with both sinks mirrored from one bias, so the two pairs keep equal transconductance. The trip error in the comparator bench is now +2.7 mV at tt and +3.7 mV at ss_cold. Split tails with plain switches cut the sensitivity only to 0.37 mV per mV, and a sink shared by both tails pulled the bias node down at the strobe edge and slowed the decision to 2.8 ns.


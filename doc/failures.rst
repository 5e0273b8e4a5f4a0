Design failures
===============

Each entry gives what failed, its cause and the fix. Entries are grouped by block and kept in the order they were met. A figure names the bench and corner that gave it, and comes from schematic netlists unless it says extracted. Entries that were found with a cell's own scratch testbench, which is not committed, give no figure.

Stage
-----

Operating point of the whole stage
   The first stage run stopped before time zero with "Transient op failed, timestep too small". The clock generator's flip-flops and the comparator latches have no unique DC solution, and ngspice's gmin and source stepping did not find one. The stage, settling and start-up benches now start from zero with ``uic`` and ramp the supply over the first 2 ns, and the reset cycles set every register.

Simulation time
   A 300 ns stretch of the stage took 400 s of CPU at tt, so a 56-conversion run would have taken over an hour. 70% of the transistors were in the clock generator's 21 flip-flops, and the 0.05 ns maximum step forced over 6,000 time points. The generator now holds one thermometer register and gates it with phi2 (10 flip-flops instead of 21), and the benches let ngspice choose steps up to 0.5 ns between the clock edges.

Next-stage read
   The first stage run read the residue from the next stage's top plates after its bottom plates had returned to vcm, and the read values were 10 to 25% off the live output. The bench's 0.5 um top-plate switches could not hold the 1 pF top plates at vcm during phi2, so the top plates followed the residue. The post script now reads the stored charge, bottom minus top plate, a quarter period after phi2e falls, while the top plates float.

Next-stage read at ss_cold
   At ss_cold the residue held by the bench's next-stage sampler was up to 44 mV off the stage's output (stage bench), while the output 1 ns before phi2e was within 0.53 mV of the ideal residue. The sampler reset its top plates to vcm = 0.6 V through transmission gates, and at 1.08 V and -40 C neither device of a gate at mid-rail conducts well. The sampler now tracks through the stage's own bootstrap_switch cell and resets its top plates to the next stage's input common mode of 0.35 V through NMOS switches. The stage bench at ss_cold then gave a conversion error of 0.52 mV and a deviation of 11.8 uV at 20 MS/s.

Solver tolerance
   With reltol = 1e-4 a 20 MS/s stage run did not finish within 40 CPU-minutes. The same 300 ns of the stage at the default 1e-3 ran 1.35 times faster and its residues 1 ns before phi2e agreed with the 1e-4 run within 20 uV for the same comparator decisions, so the stage, settling, start-up and comparator benches run at the default tolerance. The loop and noise benches keep 1e-4.

Settling input
   In the settling bench a -0.298 V residue after a +0.298 V one came out as -0.329 V. The generated PWL ran straight from that conversion's level to the first point of the following tone, so the input drifted by 15 mV before the sampling instant. The generator now holds the last level until the tone starts, and a test checks that every held level is steady over its tracking window.

Corner rows not run
   The first whole sign-off ran the stage at tt only and left the corner rows of the stage, settling and start-up benches unmeasured. signoff reads the supply ports of every cell in a bench from its schematic, which clockgen lacked. clockgen's synthesised netlist now serves as its schematic too.

Settling error at the slow corners
   The settling bench gave 439 uV at ss_cold and 167 uV at ss_hot. The SC-CMFB transmission gates of 0.5 and 1.0 um could not pass 0.45 to 0.65 V at 1.08 V, so the sensing capacitors were never refreshed and the output common mode drifted through the amplify phase. The gates are now 16/32 um behind their own buffers, and the control node is tied to its bias in phi1e. The settling bench then gave 21 uV at ss_cold with a 16-cycle reset and 98.6 uV with the 4-cycle reset that the benches now use.

Summing-node and warm-up figures
   The summing-node common mode and tail headroom were taken over every conversion, so the first conversion after reset set the reported worst. Every stage figure now comes from the measured conversions only, and a test puts the worst value of each figure in the warm-up conversion.

Duplicate wire loads
   Adding bottom-plate wire loads to cap_array stopped every run with "device already exists", because the cell already had them under a name that differed only in case. The added ones were removed.

Timestep too small at 5 MS/s
   With the extracted amplifier the stage bench at tt and 5 MS/s stopped at 2.16 us with "timestep too small" on node clk. The synthesised clockgen netlist had no capacitance on any of its nets. Every clockgen net now carries an estimated wire load of 1 fF plus 0.5 fF for each pin, and the run finishes (deviation 6.9 uV, stage bench at tt).

Stage step at 5 MS/s
   Raising the stage bench's maximum step from 0.5 ns to a twelfth of the master period (2.1 ns at 5 MS/s) moved the nominal figures at tt by under 0.5 uV and cut the run by a third, but with the amplifier's own SC-CMFB replica the whole sign-off then stopped at 5 MS/s with "timestep too small" on vrefp at tt and on vcm at ss_cold. The bench keeps the 0.5 ns step. A relative tolerance of 2e-3 or a trtol of 14 saved 18% of a run but moved held_residue by 13 uV, so neither is used.

Timestep too small while the comparators regenerate
   With the 1.3 kohm nulling resistor and the 80 um rate switch in the amplifier, the stage bench at tt and 20 MS/s stopped at 542.6 ns with "timestep too small" on vrefp, in a clean-clone run of .ci/run and again alone, while the three comparators regenerated with steps near 0.1 ns. A maximum Gear order of 2 stopped at the same instant. A node tolerance (vntol) of 0.5 uV instead of 1 uV, an abstol of 1e-13 A and a 0.4 ns maximum step each ran past it (stage deck alone to 600 ns). The stage bench now uses vntol = 0.5 uV, which tightens the solution and cost no time at tt and 5 MS/s (295 s against 294 s, each beside other stage runs). There its figures moved by at most 4 nV of held residue and 0.7 nV of deviation (stage bench, tt, 5 MS/s, amplifier extracted); at 20 MS/s the run had no earlier figure to compare. Why Newton's iteration failed at that instant was not found, so the tolerance stands in the stage bench alone, where the stop occurred; the settling and start-up benches, which simulate the same comparators and clockgen, keep the default and ran through in the same sign-off.

Master period in the mode-change run
   The first mode-change post script took each conversion's master period from the last two clock edges, and its own test with a synthetic clock read the input 0.56 ns off, because crossings found on a sampled waveform move by up to half a time step. It now averages the six periods before each phi2e edge, which all lie in one conversion.

CPU time over the plan
   The whole of .ci/run took 234.5 to 245.5 CPU-minutes on 8 cores against the plan's 220, because every stage run simulates the extracted amplifier's 615 transistors. Drawing the amplifier with fewer, wider fingers (467 transistors) moved the output common mode at ss_cold from -22.3 to -26.7 mV and the summing-node common mode to -10.1 mV (stage bench, 20 MS/s, amplifier extracted), because the second-stage cascodes no longer matched their 2 um replicas, so the layout keeps its fingers. The KLU solver with a 1 ns maximum step ran single stage runs 5 to 35% faster with figures within 0.2 uV (stage, settling and start-up benches, amplifier extracted), but in a clean-clone run of the whole of .ci/run the stage at ff_cold and 20 MS/s stopped at 91 ns with "timestep too small" on vcm, mismatch sample 4 stopped on clk, and the run still took 245.2 CPU-minutes. Both were undone. The CPU time then stayed in signoff/pending until the three entries below brought the whole of .ci/run to 162.7 and 183.9 CPU-minutes (clean-clone runs of commits 5318b7e and 22d36c3).

Finger by finger
   Magic writes each finger of the drawn amplifier as a transistor of its own, so the extracted amplifier held 615 of the stage's 1476 transistors, against 101 devices in its schematic, and every Newton step evaluated each of them. The stage benches now simulate Magic's extraction with the fingers that share model, W, L, gate, bulk and both diffusion nets merged into one device with m fingers and their areas and perimeters averaged per side (scripts/merge_fingers.py, 87 devices, every capacitor kept). A 150 ns stretch of the stage at tt took 104 s of CPU instead of 161 s for the same 8968 Newton iterations, and a whole stage run at tt and 20 MS/s 623 s instead of 912 s, beside each other. Its figures moved by at most 0.04 uV in deviation and 0.04 mV in output common mode (stage bench, tt, 20 MS/s, amplifier extracted).

KLU at the plan's step
   The KLU solver was tried again with the 0.5 ns maximum step. The only run that stopped (mismatch sample 1 at tt, on the isolated well's diode) stopped in the same place with the Sparse solver, so the earlier stops with KLU came with the 1 ns step. The stage, settling and start-up benches now use KLU. Other changes did not pay on a 150 ns stretch of the stage at tt with the merged fingers (stage deck alone, amplifier extracted). A sine master clock squared by a kit buffer removed the clock source's breakpoints but doubled the Newton iterations (17590 against 8968), the trapezoidal method stopped at 0.9 ns with "timestep too small" on vrefp, and itl4 = 40, bypass and abstol = 1e-10 left the iterations within 1.3%. None is used. With the merged fingers, the unbuffered clock net and KLU, the 13 runs of the stage bench took 97.5 CPU-minutes, eight at a time, against 187 in the clean-clone run of cafd246. Together with the isolated well and the wider precharge device, the nominal deviations moved by at most 0.7 uV. The mismatch samples draw anew, because the merged amplifier has 87 devices to draw for instead of 615, and their worst is 7.4 uV against 7.8 uV (stage bench, amplifier extracted).

Diode fingers in the opened common-mode loop
   The loop bench opens the first-stage common-mode loop by moving every gate on ncm to a probe, except the diode-connected device, which it found by its drain alone. Magic names either diffusion of a finger the drain, so one of the two fingers of the ncm diode had its gate on the probe, and the bench reported 87.5 deg and 44.9 dB for a loop that was opened in the wrong place (loop bench at tt, 20 MS/s, clean-clone run of cafd246, amplifier extracted). With the fingers merged, the whole diode moved to the probe and the bench reported 74.7 deg. A device whose gate shares a net with either diffusion now keeps its gate, and the loop gives 82.0 deg at tt and at least 79.9 deg over the corners (loop bench, amplifier extracted).

Singular start of the extracted amplifier
   The switches bench stopped at ff_cold because ngspice reported a singular matrix on an inner joint of the replica's resistor, although gmin stepping then solved the operating point. The command benches now count a singular-matrix warning as a failure only when neither gmin nor source stepping completes.

Parasitic capacitance of the summing nodes
   The noise estimate took Cp from the capacitor instances that touch the summing nodes, 36 fF a side, and missed the input pair's gate capacitance and the extracted wiring on inp and inn. The noise bench now drives the two summing nodes with opposite ac currents at 1 MHz in the sampling phase and takes Cp as the rest of the node's capacitance after Cs and Cf. It reads 0.33 to 0.36 pF a side at ff_cold's devices and passives at 105 C, which raises the kT/C share there from 94 to 99 uV (noise bench, amplifier extracted). Reading each side on its own gave -0.40 to +0.56 pF, because the top-plate switches' conductance is about 600 times the capacitive admittance and a common-mode residue of 1e-4 moved each side by hundreds of fF, so the bench reads half the differential voltage.

bootstrap_switch
----------------

PMOS source and drain
   The first netlists had PMOS drain and source exchanged, because the kit's PMOS symbol has its source at the top. The schematics were regenerated with the pins swapped.

On-resistance spread
   With NMOS switches alone the on-resistance varied with the input through body effect. PMOS helpers in parallel, driven from phi1's complement and sized in the same 2:2:2:1:1 ratio, reduce the spread.

Boost capacitor undershoot
   At turn-off the capacitor's bottom plate went below ground because the follower held the boost switch on while the gate discharged. The follower was made weak and the release device widened. At turn-on the bottom plate went below ground because it floated before the input device conducted, so the bottom-plate release is now delayed by a slow inverter pair.

Cascode drain voltage
   The discharge cascode's drain-to-source voltage grew while tracking because its source node sagged. A precharge device now parks that node at vdd and the discharge device was made weak. The same device still saw 2.0 V from drain to bulk at ff_cold and 1.32 V, above the kit's 1.6 V, because its drain follows the boosted gate while its bulk was the substrate. The cascode is now placed in the kit's isolated p-well (isolbox of 4.7 by 7.3 um) with the well tied to its source, the NWell ring to vdd and the substrate terminal to vss. A first box of 4 by 6.8 um failed the kit's nmosi.b and nmosi.c rules on a scratch cell (KLayout DRC). The box is sized for the 1.24 um nBuLay enclosure that the kit's isolated-NMOS rules require around the device, its well tap and its gate contact. The terminal scan of the crossings configuration at ff_cold (terminals bench, bootstrap_switch schematic) then gives 1.23 V from drain to bulk on the cascode. The only devices left above 1.6 V are the sampling switches, Minput and Mfollow, at 2.0 V from gate to bulk.

Mismatch sample after the isolated well
   With the cascode in its isolated well, stage mismatch sample 1 at tt stopped at 792.6 ns with "timestep too small" on the well's junction diode, with the Sparse solver and with KLU alike, while the node sat at vdd in mid-track. The well adds about 13 fF of junction capacitance to the discharge node, which the 0.5 um precharge device charged late. The precharge device is now 1 um wide, and all 13 stage runs finish (stage bench, every corner and rate and 5 samples, amplifier extracted).

Mismatch sample of the comparator bench
   The clean-clone run of commit 840b212 then stopped comparator sample 11 at tt at 426 ns with "timestep too small" on the same diode of the isolated well, and a global gmin of 1e-11 S did not help. The kit's well diode has a series resistance whose inner node sees almost no conductance at zero bias. Every bench of signoff/mobshift.toml now runs with a 1e15 ohm shunt from every node to ground (rshunt), which leaks under 1 fA. All 30 samples then finish, with a sigma of 2.84 mV against 2.85 mV and the nominal trip point within 0.2 uV (comparator bench, tt). A shunt of 1e12 ohm also cured the stop but moved the trip point by 75 uV, so it is not used.

dac_switches
------------

Residue error at ss_cold
   The residue was tens of millivolts off at ss_cold because the 6 um top-plate switch and the 20 um vcm gates left fp away from vcm at the sampling instant. They were widened to 12 um and 40/40 um.

Switch time constants at the slow corners
   The switches bench gave a worst Ron·C of 0.187 of the phase time at ss_cold and 0.108 at ss_hot, against 0.1. The output-reset gates (539 ohm on 3.8 pF) and the DAC segment switches (394 ohm on 0.59 pF for the 2 ns DAC allowance) were too small. The output-reset gates are now 80/80 um and the segment switches 24 um (PMOS) and 20 um (NMOS), with stronger gate drivers. The worst ratio is then 0.097 at ss_cold, on the amplifier's cmc-to-cmp gate.

amplifier
---------

Residue carried into the next conversion
   The output difference grew over successive conversions. With only the first-stage outputs shorted, the outputs decayed through the second stage's output resistance into Cc and the load, too slowly to clear before the sampling edge. A transmission gate now also shorts outp to outn while phi2 is low.

First-stage short too weak
   A 2 um gate left several millivolts between the first-stage outputs, which the second stage amplified. The NMOS of that gate was widened to 40 um.

NMOS cascode headroom
   The first-stage outputs sat too low for the NMOS cascode. The second-stage NMOS moved to a longer channel, whose higher threshold raises the first-stage outputs.

PMOS cascode bias
   The PMOS cascode bias came out too low because its triode reference device was too weak. That device was widened.

Low DC gain and a weak common-mode loop
   The first cut lacked DC gain at ss_hot, and its output common mode wandered far from vcm at the cold corners. The NMOS sinks and cascodes limited the gain, and the second-stage current was set twice, by a replica through the first-stage loop and by the loads' bias. The second stage was cascoded and its current is now set once, through a replica whose load-gate voltage is also the SC-CMFB reference.

Narrow-finger replica
   The one-finger replica had a higher threshold than the multi-finger second stage, so the replica current was far off. Both now use 2 um fingers.

First-stage short at ss_cold
   With L = 0.15 um second-stage devices the first-stage outputs sat so high at ss_cold that the short switch's NMOS was off, so the previous residue survived the reset. The second-stage devices and their replica moved to L = 0.25 um, the cascode replica was matched to the cascode's current density, and the short switch moved to L = 0.2 um.

Phase margin at 5 MS/s
   The loop bench gave 56.6 deg at ff_cold and 5 MS/s against the design target of 65 deg, because the second stage's transconductance falls with the 5 MS/s bias while the nulling resistor stays fixed. A 6 um nulling resistor gave 66.5 deg or more at every corner but raised the input noise at ss_cold to 164 uV (noise bench), because it widened the loop's bandwidth at 20 MS/s. The nulling resistor became 780 ohm, with a 3.1 um resistor switched in parallel by the rate pin at 20 MS/s (raised to 1.3 kohm later, below). On the extracted amplifier this gives 62.0 deg at ff_cold and 5 MS/s, 67.4 deg at ff_cold and 20 MS/s, and 145.5 uV of noise at ss_cold (loop and noise benches). The whole sign-off, with the amplifier's later changes, gives at least 62.5 deg (ss_hot, 5 MS/s) and at most 145.3 uV (ss_cold, 20 MS/s).

Slow common-mode mode
   The loop bench's operating point differed from the end of its amplify-phase transient by 6.4 mV at tt and 8.4 mV at ss_hot at 20 MS/s, and the output common mode at the back end's sampling instant reached 40.8 mV at ss_hot and 5 MS/s (stage bench, extracted). The SC-CMFB switches of phi1e tied about 2 pF to cmp, the diode node of the first-stage common-mode loop, which rang and ended phi1e away from its amplify value, and their turn-off charge kicked cmp by 53 mV. The phi1e bias of the SC-CMFB now comes from a node of its own, cmq, a one-eighth copy of the second stage outside the first-stage loop, held by a 0.25 pF MIM unit. Its diode width sets the output common mode, and the spread between corners stays about 37 mV, because the diode's source-drain voltage equals its gate voltage while the load's is VDD - VCM.

VCMI replica too weak
   VCMI relaxed with about 100 ns at ss_cold after the top plates first connected, because the replica's output impedance was 12 to 16 kohm against 7 to 10 pF. The replica now runs at 12 times the current at the same current densities, with 1 pF of local decoupling, and its sink is mirrored from nb, whose feed and diode were made four times stronger so that nb settles within the 4-cycle reset. VCMI is then settled by the first measured conversion, and the summing-node common mode at the end of phi2 is within 10 mV of VCMI at ss_cold and ss_hot (stage bench, schematic). The supply power at tt rose to 3.41 mW at 20 MS/s (whole sign-off of acbfa04).

Switch time constant of the cmc tie
   With the new bias node the gate that ties cmc to cmq in phi1e read 0.106 of its phase time at ss_cold (switches bench). A 20 um NMOS half brought it down but its turn-off charge moved the output common mode at ff_cold and 5 MS/s to +20.5 mV, so the gate is 18/36 um. A whole sign-off then read 0.1016 at ss_cold on the output short (outp to outn, 3.5T), which is now 72/72 um instead of 60/60 um, and the next one read 0.0961 on the cmc gate.

Output common mode at ss_cold (open)
   The project row holds the output common mode within ±20 mV of VCM at the back end's sampling instant. Three attempts were made. Larger sensing capacitors (20 um) and a 0.5 um wider bias diode each moved the common mode by about 30% and 19 mV at tt, in opposite directions, but no single sizing held every corner (loop bench transients). The SC-CMFB bias then moved to the replica node cmq, which brought the worst of the schematic runs to -18.9 mV at ss_cold. With the cmc gate at 18/36 um and the amplifier extracted, the whole sign-off gives -22.3 mV at ss_cold and 20 MS/s. A servo on the replica, which would set the diode's source-drain voltage to VDD - VCM, is not built.

Loop operating point at 20 MS/s (open)
   The loop bench's operating point must be within 5 mV of its transient. Three attempts were made: the switched nulling resistor (2.0 mV at ss_hot in the loop bench), the bias replica cmq (4.89 mV at ss_cold on the schematic), and both together with the extracted amplifier, which gives 9.3 mV at ss_hot and 9.0 mV at ss_cold at 20 MS/s in the whole sign-off. The output common mode still moves at the end of the 20 MS/s amplify phase, so the transient's last point is not a rest point.

Start-up servo at 105 C
   The loop bench stopped at ss_hot because its start-up servo left the output common mode 30 mV from vcm. The wider SC-CMFB switches leak about a nanoampere at 105 C, which drops most of a volt across the servo's 1 Gohm. That servo now works through 1 Mohm, and it only sets the starting point of the transient.

Fold-sink fingers
   Redrawing the fold sinks with 10 fingers of 15 um, so that each splits into two equal halves, dropped the margin at 5 MS/s to 33.7 deg at ff_cold (amplifier_loop bench), because 15 um fingers carry 6.8% more current than the 10 um finger of their mirror reference at the same bias. The sinks keep 15 fingers of 10 um and the layout splits them 8 and 7.

Layout rule hits
   The first layout had 14 Metal1 pads under the minimum area of 0.09 um2, on single-finger gate straps, and 12 Via4 end-enclosure hits where tracks ended inside a column. The gate straps are at least 0.36 um wide and tracks now run across the whole column.

Phase margin with fast devices at 105 C
   With ff_cold's devices and passives taken to 105 C the loop bench gave 52.0 deg at 5 MS/s and 1.08 V and 51.9 deg at 1.32 V, against 55 deg. At 5 MS/s the second stage runs at about 53 uA a side, and at fast devices and 105 C its 1/gm2 is about 970 ohm, above the 780 ohm nulling resistor, so the Miller zero sat in the right half-plane and the loop lagged 128 deg at its 20 MHz crossover. The 5 MS/s resistor is now 10 um (about 1.3 kohm). A 12 um resistor gave 62.8 deg, but at ss_cold the 20 um rate switch of the 20 MS/s leg conducts only a few kohm with 0.5 V of gate drive, so the long resistor also set the 20 MS/s zero there, and the loop crossed at 243 MHz with 52.8 deg and 37 mV of operating-point error. The rate switch is therefore 80 um, which holds ss_cold at 88.6 deg and 99.8 MHz as before. The loop bench then gives 58.8 and 59.3 deg at 5 MS/s and 59.7 deg at 20 MS/s at 1.08 and 1.32 V, and the amplifier alone 59.7 to 59.8 deg (amplifier extracted). Raising the first-stage output level with 0.15 um second-stage devices, which puts the NMOS cascodes back into saturation at that point (they sit 62 mV across at 5 MS/s), raised the DC loop gain from 52.5 to 61.5 dB but lowered the margin to 48.7 deg, so it is not used. In the clean-clone run of commit d9e8677 the open loop_operating_point row moved from 9.32 to 9.88 mV at its worst, at ss_cold and 20 MS/s instead of ss_hot, within a tenth (loop bench, amplifier extracted).

Input noise at 105 C with best-case capacitors (open)
   With the measured Cp the noise bench gives 160.5 uV at fast devices, 105 C and 1.08 V at 20 MS/s and 162.4 uV at ss_hot_bcs, against 150 uV, because the kT/C share is 99 uV and the amplifier adds 126 to 128 uV, 40% of it from the input pair and 21% from the fold sinks. Three attempts were made (noise bench, amplifier extracted with the named change made in its netlist). A Miller capacitor of 13, 14 or 16 units a side instead of 10 (the latter two with an 8 um resistor at 5 MS/s) gave 152.9, 150.7 and 147.8 uV at 20 MS/s, but the output common mode settled so much slower that the loop bench's operating-point error, an open row, grew from 5.6 to 13.6 mV at that point with 13 units and from 9.3 to 21.9 mV at ss_hot with 16, where the crossover at 20 MS/s fell to 37.5 MHz, so it is not used. A shorter 20 MS/s nulling leg (2 um) raised the amplifier's share by 1.4 uV, and a longer one (6 um) lowered it by 0.9 uV at 1.08 V but raised it at ss_hot_bcs. The 10 um resistor and 80 um rate switch that are now drawn give 159.6 uV at 20 MS/s and 155.7 uV at 5 MS/s at 1.08 V (whole sign-off figures are in signoff/pending). The fold sinks run at gm/Id of about 13, near the input pair's transconductance, and have no headroom left at fast devices and 105 C, so lowering their share needs the first-stage output level raised first.

comparator and threshold_ladder
-------------------------------

Hysteresis from the SR latch
   The NAND latch loaded the regeneration nodes directly, so their load depended on the stored state. Two inverters now buffer each side before the NAND latch.

Kickback on the ladder
   At reset the input devices return their channel charge and raise the tap common mode, which the ladder's common-mode time constant does not remove by the next strobe. Dummy channel devices on the four gates were the fix in a scratch testbench. A later change undid it: the netlist has no dummy devices, and the split tails below are what holds the trip point in the comparator bench.

Offset from the reference devices
   At ±Vref/2 the device with the higher gate voltage carries more weight, which raises the offset sigma. Longer input and reference devices (8/1 um) were the fix in a scratch testbench. A later change undid it: the netlist has 16/0.5 um input and reference devices, at an offset sigma of 2.95 mV over 30 samples at tt (comparator bench).

Threshold moved by the pin network
   Driven through the real pin network, the +Vref/2 comparator tripped at +221.7 mV at tt (comparator bench). When the shared tail fell at the strobe edge it pulled the input pins down through the input devices' gate capacitance, and the 100 ohm pins recovered only after the decision. With one shared tail the pair at 0.7 V has far more transconductance than the pair at 0.5 V, so the pins' common-mode step against the taps moved the trip point. Each pair now has its own tail, a strobe switch above a current sink, with both sinks mirrored from one bias. The trip error in the comparator bench was then +2.7 mV at tt and +3.7 mV at ss_cold.

Trip point moved by the other comparators' kick
   The +Vref/2 comparator tripped 5.56 mV high at ff_cold (comparator bench). Its own kick was small, but the two comparators far from their thresholds pull vinp down much more than vinn at the strobe, because their vinp devices are fully on. The tail, switched above its sink, shared charge with the discharged sink node and fell about 0.2 V within 50 ps, and the pins sit behind 100 ohm while the taps sit on 2 pF. The strobe switch now sits below a sink of 24 um, so the tail is no longer pulled down by charge sharing and the dip of the bias line softens the start of the tail current. The trip error is now +1.06 to +1.69 mV at the four corners and the offset sigma 2.85 mV over 30 samples at tt (comparator bench), and the decision at 1 mV at ss_cold takes 1.53 ns.

Coarse trip point
   The 50-decision ramp moved the input 1 mV a decision, so it could only place the trip point within 1 mV, and it cost 80 CPU-seconds a run. The comparator bench now bisects in nine decisions, steered by a bench-only source from the last decision, to 0.125 mV, in about 19 CPU-seconds.

clockgen
--------

Code over-constrained
   With the phases' budget of 1.2 ns from the launching edge, code[0] had 0.044 ns of setup slack at the slow corner (flow bench, routed clockgen). The back end reads code with the residue, four periods after capture, so code now gets a whole period, and the worst path is a DAC line with 0.144 ns.

Delay cells on cmp
   A minimum input delay of 0 on cmp made the flow insert five delay cells on the cmp paths for hold at the fast corner. cmp cannot move before phi1e has left clockgen, passed its buffer and turned the top plates off, so the minimum is now 0.5 ns and the delay cells are gone.

Mapping the routed netlist
   The Verilog-to-SPICE mapper stopped on the flow's netlist, which orders its bus ports differently, names registers with characters that SPICE rejects, holds a clock-tree load cell with an open output and places cells without devices. The Makefile now passes the pin order that spice/mobshift.spice expects, register names are flattened, outputs that the Liberty file marks unconnected get a node of their own, and cells without devices are left out.

Slack report format
   OpenSTA prints the worst slack as "worst slack max" and "worst slack min", and the flow bench's first parser expected "worst slack" and exited with an error. It now reads each slack by its kind.

Clock tree in every stage run
   The routed clockgen made the stage, settling and start-up runs 46 to 89% longer than the synthesised netlist had. Its clock tree (a root and two leaf buf_2 cells, a dummy load and a buf_8 rebuffer) spread every master edge over several switching instants, and a 150 ns stretch of the stage at tt needed 8968 Newton iterations against 7255 with the registers clocked from the port. A larger CTS cluster size, a root and tree buffer of buf_4 and CTS_ARGS without the dummy load all kept the two-leaf tree (flow bench), so CTS now skips the clock net (flow/pre_cts.tcl), because the ten registers lie at most 86 um of Manhattan distance from the port and its driver serves them directly through 13.5 fF of routed wire. Setup slack is then 0.183 ns and hold slack 0.185 ns (flow bench), and a whole stage run at tt and 20 MS/s took 395 CPU-seconds beside at most two other simulations, with deviation 1.68 uV and output common mode 1.88 mV (stage bench, amplifier extracted).

Schematics
----------

Device order and mismatch
   After the wired redraw the comparator netlisted the same devices in another order, each device then drew another mismatch sample, and comparator sample 19 at tt stopped at 177 ns with "timestep too small" on vrefp (clean-clone run of commit 9b63c7a). The schematic now lists its devices in the earlier order, its netlist is identical to the grid schematic's, and the 30 samples at tt run again to a sigma of 2.85 mV (comparator bench, schematic).

Port type of ibias
   The first wired amplifier schematic netlisted with exit code 10 and no message, because ibias was drawn as an input pin while its symbol declares it inout, and the ports were not in the symbol's order. Every port now keeps its symbol's type and order, and the netlist is compared with the grid schematic's device by device and by exit code.

Picture export
   Exporting the schematics under xvfb-run hung, because the kit's xschemrc reads PDK, which named another kit in this environment, and xschem waited on an error dialog. The make target sets PDK=ihp-sg13g2, runs xschem with -q and no input, and passes absolute schematic paths.

Model
-----

Bent transfer at ss_cold
   The model bench's first transfer run sampled its input through kit transmission gates, which at 1.08 V and -40 C sit near threshold at mid-rail, so the ±0.1 V residues came out about 5% low. The fit gave a false cubic term of 1.15 /V², and the agreement at ss_cold was 1098 uV with a model SNDR of 43.9 dB (model bench, amplifier extracted). Gates four times wider still bent the transfer by about 2 mV. The transfer run now samples through the stage's own bootstrap_switch driven by a kit buffer, and the gain it gives matches the signal path's at every corner.

Model bench over its CPU share
   The first model bench took 285 CPU-seconds at tt (amplifier extracted), 89 of them in the transfer run with 16-period frames and a maximum step of T/25. Frames of 10 periods and a step of T/12.5 bring a corner to about 240 CPU-seconds.

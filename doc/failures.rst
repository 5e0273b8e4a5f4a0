Design failures
===============

Each entry gives what failed, its cause and the fix. Entries are grouped by block and kept in the order they were met.

Stage
-----

Operating point of the whole stage
   The first stage run stopped before time zero with "Transient op failed, timestep too small". The clock generator's flip-flops and the comparator latches have no unique DC solution, and ngspice's gmin and source stepping did not find one. The stage, settling and start-up benches now start from zero with ``uic`` and ramp the supply over the first 2 ns, and the 16 reset cycles set every register.

Simulation time
   A 300 ns stretch of the stage took 400 s of CPU at tt, so a 56-conversion run would have taken over an hour. 70% of the transistors were in the clock generator's 21 flip-flops, and the 0.05 ns maximum step forced over 6,000 time points. The generator now holds one thermometer register and gates it with phi2 (10 flip-flops, 486 transistors instead of 930), and the benches let ngspice choose steps up to 0.5 ns between the clock edges.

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

Crossings run
=============

The four corners of signoff/mobshift.toml move transistors, supply, temperature and passives together: slow devices with 1.08 V and worst-case passives, fast devices with 1.32 V and best-case passives. The crossings run takes each block's shortest bench once to the combinations in between, where a block can fail although every signed-off corner passes. CI never runs it. You start it with::

    make crossings

It reads crossings/crossings.toml, which lies outside signoff/ so that CI does not pick it up, and writes everything below build/crossings/. The whole run takes about 62 CPU-minutes, two simulations at a time, and exits non-zero while any row misses.

Corners
-------

The crossing corners are chosen so that each one stresses the blocks in a way that the locked corners do not. ss_cold and ff_cold are the locked corners of the same name, repeated in the configuration for the mismatch runs, the stage sweep and the terminal-voltage scan.

.. list-table::
   :header-rows: 1
   :widths: 14 8 8 8 12 50

   * - corner
     - devices
     - supply
     - temperature
     - res, cap, hbt
     - what it stresses
   * - slow_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
     - slow and cold, the same combination as the locked ss_cold, so its figures must agree with CI's at ss_cold
   * - fast_hot_low
     - ff
     - 1.08 V
     - 105 C
     - bcs
     - fast devices at the highest temperature and the lowest supply, with the smallest capacitors, against the loop's stability and the amplifier's gain
   * - ss_bcs
     - ss
     - 1.08 V
     - 105 C
     - bcs
     - slow transistors against small capacitors at 105 C, which gives the most kT/C noise and the least Miller capacitance for the least gm
   * - ff_wcs
     - ff
     - 1.32 V
     - -40 C
     - wcs
     - fast transistors against slow passives, at the supply and temperature of ff_cold

Configuration
-------------

crossings/crossings.toml is of kind models, like signoff/mobshift.toml. It names its own corners and includes no limits file, and ``signoff validate`` and ``signoff sim`` accept it as it is. Its [library] and [[cell]] entries are those of signoff/mobshift.toml, so the amplifier is simulated as extracted by Magic from build/layout/amplifier.gds (capacitance only) in every bench that contains it: switches, loop, noise, amplifier_loop, sweep and terminals. Every other cell is simulated from its schematic. The comparator, thresholds and offset benches contain no amplifier. The configuration's rows repeat the specification's limits for the figures that it measures, so ``signoff sim`` judges them in build/crossings/\*/spec/table.md.

.. list-table::
   :header-rows: 1
   :widths: 14 46 20 20

   * - bench
     - what it runs
     - corners
     - figures
   * - comparator
     - benches/comparator.sp unchanged: three comparators on one ladder through the pin network, a ramp through +Vref/2
     - the four crossings
     - comparator.offset_mv
   * - switches, loop, noise
     - benches/switches.py, loop.py and noise.py unchanged
     - the four crossings; loop at 20 and 5 MS/s, switches and noise at 20 MS/s
     - switches.worst_ratio, loop.phase_margin_deg, loop.cm_phase_margin_deg, loop.op_error_mv, noise.input_uv
   * - amplifier_loop
     - benches/amplifier_loop.py unchanged, the extracted amplifier alone
     - the four crossings, 20 and 5 MS/s
     - amplifier_loop.phase_margin_deg
   * - offset
     - crossings/offset.sp: the comparator bench's circuit held at one input for one decision from the operating point, six decisions bisecting 168 to 232 mV
     - ss_cold and ff_cold, 30 fixed-seed mismatch samples
     - offset.offset_mv, sigma of 30
   * - thresholds
     - crossings/thresholds.sp: the comparator bench's circuit with one 1 mV-a-decision ramp through each of the three thresholds
     - ss_cold
     - the trip point of each comparator
   * - sweep
     - crossings/sweep.sp: the whole stage as in the stage bench, one warm-up conversion at -0.3 V, then 11 levels 1 mV apart around each trip point of the thresholds bench, one conversion a level
     - ss_cold, 20 MS/s
     - the input at which the code steps, and its gap to the trip point
   * - terminals
     - crossings/terminals.sp: the whole stage, two conversions at +0.4 V and two at -0.4 V after reset, every node saved
     - ff_cold (1.32 V), 20 MS/s
     - the largest voltage on each terminal pair of every MOS device below xdut

The offset bench bisects instead of ramping, because 30 samples of the 50-decision comparator bench at two corners would take 90 CPU-minutes. The bisection takes about 20 CPU-seconds a sample. It is also run once without mismatch at each corner, to show that its first decision from the operating point sees the same threshold as the comparator bench's ramp.

The noise estimate runs at 20 MS/s alone, because the amplifier's share, 2kTγ/(4βCc), does not depend on its bias current.

The sweep levels are placed around the measured trip points, so the thresholds bench runs first and crossings/sweep.py writes build/crossings/sweep_input.inc from its figures. A transition that lies more than 5.5 mV from its trip point is not placed, and the sweep then fails.

The terminal scan flattens the simulated deck and its cells, names each MOS device's drain, gate, source and bulk as ngspice names their nodes, and takes the largest magnitude of each pair from the node voltages after reset. It reads no device parameter, so it works on the extracted amplifier too.

Results
-------

Every figure here is from one run of ``make crossings`` at commit 292f94c, whose circuits are those of commit 1fbea9d, unless it says otherwise. Two parts were added to the target after that run and run once on the same circuits: the offset bench without mismatch, and the terminal scan's list of devices above 1.6 V, printed by the same script from the same waveforms.

Block benches
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 24 10 8 14 14 14 14

   * - figure
     - limit
     - rate
     - slow_cold
     - fast_hot_low
     - ss_bcs
     - ff_wcs
   * - comparator.offset_mv (+Vref/2 trip point, no mismatch)
     - ±5 mV
     -
     - 3.74
     - 0.70
     - 0.71
     - **6.60**
   * - switches.worst_ratio
     - ≤ 0.1
     - 20
     - **0.103**
     - 0.037
     - 0.063
     - 0.049
   * - loop.phase_margin_deg
     - ≥ 55
     - 20
     - 91.6
     - 78.0
     - 80.2
     - 71.9
   * -
     -
     - 5
     - 66.5
     - **51.9**
     - 57.7
     - 69.9
   * - loop.cm_phase_margin_deg
     - ≥ 45
     - 20
     - 90.3
     - 92.9
     - 84.2
     - 83.2
   * -
     -
     - 5
     - 101.7
     - 88.5
     - 84.7
     - 89.2
   * - loop.op_error_mv
     - ≤ 5 mV
     - 20
     - **5.24**
     - 4.73
     - 0.85
     - **6.61**
   * -
     -
     - 5
     - 0.07
     - 0.29
     - 0.60
     - 0.48
   * - noise.input_uv
     - ≤ 150 µV
     - 20
     - **158.5**
     - **160.2**
     - **166.2**
     - **151.5**
   * - amplifier_loop.phase_margin_deg
     - ≥ 55
     - 20
     - 97.7
     - 78.4
     - 83.9
     - 66.4
   * -
     -
     - 5
     - 69.4
     - **52.8**
     - 59.3
     - 71.0

Figures in bold miss their row.

Comparator offset
~~~~~~~~~~~~~~~~~

The +Vref/2 comparator's untrimmed offset from 30 fixed-seed mismatch samples of the offset bench. The mean is the threshold error that the comparator has without mismatch.

.. list-table::
   :header-rows: 1
   :widths: 14 18 14 14 20 20

   * - corner
     - sigma (limit 8 mV)
     - mean
     - range
     - without mismatch, offset bench
     - without mismatch, comparator bench
   * - ss_cold
     - 2.88 mV
     - 3.57 mV
     - -1.53 to 8.51 mV
     - 3.47 mV
     - 3.74 mV (slow_cold above)
   * - ff_cold
     - 2.87 mV
     - 5.09 mV
     - -0.59 to 10.31 mV
     - 5.30 mV
     - 5.56 mV (sign-off run)

Both corners hold the 8 mV row, with a sigma close to the 2.95 mV that the sign-off run gives at tt.

Code transitions
~~~~~~~~~~~~~~~~

The stage sweep at ss_cold and 20 MS/s places every transition within one 1 mV step of the thresholds bench's trip point.

.. list-table::
   :header-rows: 1
   :widths: 20 26 26 28

   * - transition
     - trip point, thresholds bench
     - code step, stage sweep
     - gap (limit ±3 mV)
   * - code 0 to 1
     - -203.72 mV
     - -203.20 mV
     - +0.52 mV
   * - code 1 to 2
     - +0.26 mV
     - -0.20 mV
     - -0.46 mV
   * - code 2 to 3
     - +203.24 mV
     - +203.70 mV
     - +0.46 mV

The gaps are no larger than the half step of the sweep, so the stage adds no measurable threshold error to that of its comparators. The thresholds bench puts the +Vref/2 trip point 0.5 mV below the comparator bench's 3.74 mV at the same corner, because its ramp reaches the threshold after a different history of decisions.

Terminal voltages
~~~~~~~~~~~~~~~~~

At ff_cold (1.32 V, -40 C) through four full-scale conversions, 1307 MOS devices of the stage.

.. list-table::
   :header-rows: 1
   :widths: 10 12 44 34

   * - pair
     - worst
     - device
     - where
   * - VGS
     - 1.481 V
     - xdut.xcore.xtrackn.xminput
     - the negative bootstrap switch's input device turning off after tracking, gate at 1.64 V over the boost capacitor's bottom plate at 0.16 V
   * - VGD
     - 1.434 V
     - xdut.xcore.xamp.x29 (extracted)
     - gate on the fast pin at 1.32 V, drain 0.11 V below ground
   * - VGB
     - **2.003 V**
     - xdut.xcore.xtrackn.xminput
     - bootstrapped gate at 2.00 V over the 0.83 V input at the end of tracking, channel still formed
   * - VDS
     - 1.575 V
     - xdut.xcore.xclock.x43.xn0
     - a clockgen xnor2 cell, its inner stack node at -0.25 V
   * - VDB
     - **2.003 V**
     - xdut.xcore.xtrackn.xmcascode
     - the bootstrap switch's discharge cascode
   * - VSB
     - 1.419 V
     - xdut.xcore.xclock.x68.xn9
     - an inner node of a clockgen flip-flop 0.1 V above the supply

Sixteen devices exceed the kit's 1.6 V, all in the two bootstrap switches. In each, the input device (xminput), the five segment switches (xmsw_b0 to xmsw_b3b) and the follower (xmfollow) see 2.003 V (negative side) or 1.997 V (positive side) gate to bulk, and the discharge cascode (xmcascode) sees the same drain to bulk, because its drain is the bootstrapped gate. Every other device stays at or below 1.575 V.

The discharge cascode was then placed in an isolated p-well with its bulk on its own source, and clockgen lost its clock tree. ``signoff sim crossings/crossings.toml terminals --corner ff_cold`` on the circuits with the 1 um precharge device (commit 2e37582; schematics, amplifier extracted, 1394 MOS devices) gives:

.. list-table::
   :header-rows: 1
   :widths: 10 12 44 34

   * - pair
     - worst
     - device
     - where
   * - VGS
     - 1.532 V
     - xdut.xcore.xtrackn.xminput
     - the input device turning off after tracking
   * - VGD
     - 1.421 V
     - xdut.xcore.xclock.x42.xn2
     - a clockgen gate
   * - VGB
     - **2.003 V**
     - xdut.xcore.xtrackn.xminput
     - bootstrapped gate over the input at the end of tracking, channel still formed
   * - VDS
     - 1.566 V
     - xdut.xcore.xclock.x38.xn0
     - a clockgen gate's inner stack node
   * - VDB
     - 1.422 V
     - xdut.xcore.xclock.xtrack_fall__dff_nn1.xn10
     - an inner node of a clockgen flip-flop
   * - VSB
     - 1.422 V
     - xdut.xcore.xclock.xtrack_fall__dff_nn1.xn9
     - the same flip-flop

Fourteen devices exceed 1.6 V, all gate to bulk while they conduct: the five segment switches, the input device and the follower of each bootstrap switch, at 2.003 V (negative side) and 1.997 V (positive side). The datasheet gives the reason under Device voltages. The cascode's drain sits at most 1.230 V above its bulk, and its largest pair is 1.354 V, gate to drain.

Block benches after the comparator and nulling-resistor changes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The comparator's strobe switch then moved below its sink, and the amplifier's nulling resistor became 780 ohm with a parallel leg switched in by the rate pin at 20 MS/s. The block benches were run again at the four crossings with ``signoff sim crossings/crossings.toml noise comparator loop amplifier_loop switches -j 2`` on the circuits of commit 21c8113, with the amplifier extracted. The stage, sweep, terminal and offset runs were not repeated. The amplifier's own SC-CMFB replica and faster VCMI replica came after this run and are not in it.

.. list-table::
   :header-rows: 1
   :widths: 24 10 8 14 14 14 14

   * - figure
     - limit
     - rate
     - slow_cold
     - fast_hot_low
     - ss_bcs
     - ff_wcs
   * - comparator.offset_mv (no mismatch)
     - ±5 mV
     -
     - 1.56
     - 0.69
     - 0.19
     - 2.81
   * - switches.worst_ratio
     - ≤ 0.1
     - 20
     - **0.103**
     - 0.037
     - 0.063
     - 0.049
   * - loop.phase_margin_deg
     - ≥ 55
     - 20 / 5
     - 88.6 / 65.4
     - 58.0 / **51.4**
     - 62.0 / 57.2
     - 75.3 / 69.3
   * - loop.op_error_mv
     - ≤ 5
     - 20 / 5
     - 2.30 / 0.22
     - 0.48 / 0.21
     - 3.02 / 1.53
     - 1.16 / 1.05
   * - noise.input_uv
     - ≤ 150
     - 20
     - 145.5
     - **157.3**
     - **159.2**
     - 113.7
   * - amplifier_loop.phase_margin_deg
     - ≥ 55
     - 20 / 5
     - 99.8 / 69.0
     - 57.9 / **52.3**
     - 64.8 / 58.8
     - 75.8 / **no value**

The amplifier_loop bench at ff_wcs and 5 MS/s stopped in its start-up operating point with a singular matrix on an extracted inner net, so that combination has no figure.

Loop bench after the diode fix
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every loop.cm_phase_margin_deg above came from a loop bench that opened the first-stage common-mode loop in the wrong place, because one finger of the extracted ncm diode had its gate moved to the probe (doc/failures.rst, amplifier). ``signoff sim crossings/crossings.toml loop -j 8`` on the circuits of commit 22d36c3, with the amplifier extracted, gives:

.. list-table::
   :header-rows: 1
   :widths: 24 10 8 14 14 14 14

   * - figure
     - limit
     - rate
     - slow_cold
     - fast_hot_low
     - ss_bcs
     - ff_wcs
   * - loop.cm_phase_margin_deg
     - ≥ 45
     - 20 / 5
     - 93.3 / 85.3
     - 87.8 / 88.0
     - 78.0 / 80.9
     - 86.5 / 89.1
   * - loop.phase_margin_deg
     - ≥ 55
     - 5
     - 65.5
     - **52.0**
     - 57.2
     - 70.0

The differential loop still misses 55 deg at fast_hot_low and 5 MS/s.

Open items
----------

What misses at the crossings, as seen in the runs above. None of it is mended here. The comparator threshold at ff_wcs, 6.60 mV in the first run, is 2.81 mV after the comparator change, and the loop operating point is within 5 mV at every crossing after the nulling-resistor change.

Switch time constant at slow_cold
   The CMFB gate between cmc and its phi1e bias reaches 970 ohm at 0.468 V against 1.33 pF, 0.103 of its two master periods. slow_cold is the locked ss_cold, where the sign-off run judges the same gate, now 18/36 um.

Loop phase margin at fast_hot_low, 5 MS/s
   The amplify-phase loop has 51.4 deg and the amplifier alone 52.3 deg, against 55 deg. Its DC loop gain there is 52.4 dB (48.4 dB at 20 MS/s), against 67.6 dB at slow_cold.

Input noise at 105 C
   The estimate exceeds 150 uV at fast_hot_low (157.3 uV) and ss_bcs (159.2 uV), where sampling alone gives 93.8 uV with the best-case capacitors. It is 145.5 uV at slow_cold and 113.7 uV at ff_wcs.

amplifier_loop at ff_wcs, 5 MS/s
   The bench's start-up operating point does not solve.

Terminal voltages
   The bootstrap switches' sampling, input and follower devices see 2.0 V gate to bulk at ff_cold while their channel is formed, against the kit's 1.6 V. Since the cascode moved into its isolated well, no device exceeds 1.6 V on any other pair.

The stage, settling and start-up benches are not run at the crossings, because each runs the whole stage through 12 or more conversions a corner, and they are not the blocks' shortest benches. The lower loop gain at fast_hot_low is therefore not yet measured as residue deviation.

Mode change
-----------

``make modes`` runs the whole stage once at tt and once at ss_cold (crossings/modes.toml) through 6 conversions at 5 MS/s, 8 at 20 MS/s and 6 at 5 MS/s again. The rate pin and the master clock change together at the start of a conversion, and the input steps through five levels that cover every code. crossings/modes_post.py reads each conversion with the master period of its own clock and counts the conversions after each change until the reconstruction error stays within 1.56 mV. The run took about 15 minutes of wall time, two simulations at a time, at commit 8763c4f with the amplifier extracted.

.. list-table::
   :header-rows: 1

   * - Corner
     - 5 to 20 MS/s
     - 20 to 5 MS/s
     - Largest error after the first conversion
   * - tt
     - 0 conversions
     - 0 conversions
     - 0.476 mV
   * - ss_cold
     - 0 conversions
     - 0 conversions
     - 0.432 mV

Every conversion after each change stays within 1.56 mV, the first one included. The first conversion after reset at ss_cold is 135.8 mV off, as the start-up row allows, and is not counted.

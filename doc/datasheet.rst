mobshift datasheet
==================

mobshift is the sample-and-hold and first gain stage of a 10-bit pipeline ADC on IHP SG13G2, built from sg13_lv devices at 1.2 V. It samples a differential input of ±0.4 V, finds the quarter of the range in which the sample lies with three comparators, subtracts ±Vref/4 or ±3Vref/4 with a capacitor DAC and amplifies the difference by two. The residue stays within ±0.2 V for ideal comparators and within ±0.3 V for comparator errors up to ±50 mV, so the back end sees the amplifier only in its linear range. A pin selects 20 MS/s or 5 MS/s and scales the amplifier's bias with the rate.

Function
--------

The stage is a non-flip-around MDAC with Cs = 2 pF and Cf = 1 pF per side, both made of 250 fF MIM units. In phi1 the bootstrapped input switches track the input onto the bottom plates of Cs, and the falling edge of phi1e samples it. The comparators then decide on taps of a resistor ladder at -Vref/2, 0 and +Vref/2, and clockgen registers their thermometer decisions at 3T. In phi2 the DAC connects each segment of Cs to VREFP or VREFN and the amplifier drives

.. math::

   v_{out} = 2\,(v_{in} - s), \qquad s = (q - 1.5)\,\frac{V_{ref}}{2}

where q = 0 to 3 is the number of comparators that fired and is output as code[1:0]. You recover the input as D = s + vout/2 in the digital back end. Because the comparator decisions only pick the segment, a comparator error up to ±50 mV changes the residue but not D.

.. code-block:: text

               +------------------+     +----------------------+      +------------+
    vinp/vinn -| bootstrap_switch |--+--| cap_array (Cs, Cf)   |--+---| amplifier  |-- voutp/voutn
               +------------------+  |  | dac_switches         |  |   | FC + CS,   |
                                     |  +----------^-----------+  +---| Miller,    |
                                     |             | segments         | SC-CMFB    |
               +-------------------+ |  +----------+-----------+      +-----^------+
    vrefp/n ---| threshold_ladder  |-+--| comparator x3        |            | fast, ibias
               +-------------------+    +----------+-----------+            |
    clk, rst_n ---------------------------> clockgen ----> code[1:0], phi2, phi2e

The amplifier is a PMOS-input folded cascode followed by cascoded common-source stages, Miller-compensated with a nulling resistor that the rate pin switches. Its input common mode (VCMI, about 0.35 V) is made inside the amplifier by a replica of the input branch. Switched-capacitor common-mode feedback holds the output at VCM, and its control node is reset to its bias in every phi1e.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.2 V, 1.08 to 1.32 V
   * - vinp, vinn
     - input
     - ±0.4 V differential around 0.6 V
   * - vrefp, vrefn, vcm
     - input
     - 0.8, 0.4 and 0.6 V, decoupled on chip by at least 100 pF
   * - ibias
     - input
     - 20 µA sourced into the pin
   * - clk
     - input
     - master clock at eight times the sample rate (160 MHz for 20 MS/s, 40 MHz for 5 MS/s)
   * - rst_n
     - input
     - active-low reset; hold it for at least 4 master cycles
   * - fast
     - input
     - 1 selects the 20 MS/s bias, 0 the 5 MS/s bias
   * - voutp, voutn
     - output
     - residue, for a bottom-plate sampler of 1 pF per side that tracks in phi2
   * - code[1:0]
     - output
     - q, valid from the capture at 3T until the next capture
   * - phi2, phi2e
     - output
     - the back end's tracking phase, and its sampling instant at the falling edge of phi2e

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - supply
     - 1.08 to 1.32 V
   * - temperature
     - -40 to 105 C
   * - sample rate
     - 20 MS/s with fast = 1, 5 MS/s with fast = 0
   * - reference
     - Vref = VREFP - VREFN = 0.4 V

Device voltages
~~~~~~~~~~~~~~~

The kit allows 1.6 V between any two terminals of an sg13_lv device. The bootstrap switch lifts the gates of its sampling switches to about VDD + vin, which reaches 2.0 V at 1.32 V and a 0.8 V input. The discharge cascode whose drain is that boosted node sits in an isolated p-well (the kit's isolbox) with its bulk on its own source, so no pair of its terminals sees more than 1.36 V. The five sampling switches, the boost input device and the follower of each switch still see 2.0 V from gate to bulk, but only while they conduct. Their channel then lies at the input voltage, so the oxide sees about VDD, and with the channel gone in hold their gates are at ground. Every other device stays below 1.6 V. These figures come from the terminal scan of crossings/crossings.toml at ff_cold and 1.32 V, run on the schematics with the amplifier extracted.

Timing
------

T is the master clock period. Every phase edge comes from a register, so the non-overlap gaps are half a master period at every corner.

.. list-table::
   :header-rows: 1

   * - Signal
     - High from
     - Low from
     - Use
   * - phi1
     - 0
     - 2.5T
     - input switches track
   * - phi1e
     - 0
     - 2T
     - top plates and Cf at their sampling values; its falling edge samples the input
   * - capture
     - 3T
     -
     - comparator decisions registered and held as code[1:0]
   * - phi2
     - 3T
     - 7.5T
     - amplify
   * - phi2e
     - 3T
     - 7T
     - the back end samples at its falling edge

While rst_n is low, phi1 and phi1e are held high and phi2 low, so the first conversion after reset starts from the sampling state.

Electrical characteristics
--------------------------

The table gives every row over the sign-off corners (tt; ss at 1.08 V, 105 C and -40 C; ff at 1.32 V, -40 C; ss at 1.08 V, 105 C with best-case passives for the loop and noise rows; ff_cold's devices and passives at 105 C and 1.08 or 1.32 V for the rows named fast_hot_low and fast_hot_high) and both rates where the row has both. Typ is the value at tt and 20 MS/s. The view column says what was simulated: "extracted amplifier" means the amplifier extracted from its layout with every other cell from its schematic, with estimated wire loads. The input noise is an estimate from kT/C and .noise of the amplify-phase loop, because ngspice has no periodic noise analysis. Rows marked open are listed in signoff/pending with their reason. With best-case capacitors at 105 C, at ss_hot_bcs and with fast devices at either supply, the input noise misses its rows, and signoff/pending lists it with its figures.

.. include:: results.rst

Curves
------

.. figure:: plots/residue_transfer.png

   Held residue against the differential input, with the ideal segments.

.. figure:: plots/deviation.png

   Input-referred deviation of each measured level from its segment's straight line at every corner.

.. figure:: plots/settling.png

   Residue during a stretched amplify phase at ss_cold. The back end samples 25 ns after phi2e rises.

.. figure:: plots/loop_gain.png

   Differential loop gain of the amplify phase at tt, both rates.

.. figure:: plots/model_spectrum.png

   Spectrum of a near-Nyquist tone at 20 MS/s through the model of the stage and an ideal 9-bit back end.

Schematics
----------

Both cells are drawn with the signal flowing from left to right, and every device carries the reason for its size beside it. ``make schematic-png`` redraws these pictures from xschem/amplifier.sch and xschem/comparator.sch.

.. figure:: amplifier_schematic.png

   The amplifier runs from its bias and the PMOS input pair through the folded cascode and the cascoded second stage to the Miller networks and the outputs, with the SC-CMFB, the two common-mode replicas, the VCMI replica and the phase buffers drawn below.

.. figure:: comparator_schematic.png

   The comparator's bias sits at the far left, followed by the input and reference pairs under the StrongARM latch, then the inverters and the NAND SR latch that hold the decision, with the estimated wire loads along the bottom.

Amplifier layout
----------------

.. figure:: amplifier_layout.png

   The amplifier as drawn by layout/amplifier.py. The input pair is a common-centroid array with dummies, and the two halves are mirrored about the vertical axis.

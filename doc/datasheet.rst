KOWTR datasheet
===============

KOWTR converts the core current of the crystal oscillator into a DC current equal
to its RMS value. It is built on sky130 from nfet_01v8, nfet_01v8_lvt, pfet_01v8
and cap_mim_m3_1, runs from 1.71 to 1.89 V and -40 to 85 C, and takes inputs from
4 to 24 MHz.

Operation
---------

The input holds the pin near 0.3 V with a common-gate lvt device and mirrors
I0 - iin through three rotating pfet units, one diode and two copies, so that
X = 2*iin reaches the loop at sb. I0 follows the loop, I0 = 32*IF plus a floor of
about 3 uA, from four copies of the filter unit on vf. X drives a loop of four
nfet_01v8_lvt devices (w=3.5 l=1.4). Two carry IB as diodes and two carry the
signal, and the loop gives

    sqrt(I1) + sqrt(I2) = sqrt(I3) + sqrt(I4),  I1 = I2 = IB,  I4 - I3 = X

so that I3 + I4 = 2*IB + X^2/(8*IB) while |X| <= 4*IB. The feedback mirror takes
2*IB back at the sum node os, which leaves isq = X^2/(8*IB). The squarer sources
isq/8 into the filter, which folds it onto vf, where the gates of the 82 mirror
units and 3.6 pF of MIM average it, less a compensation current Ic/8 (Ic about
0.49 uA) that cancels the law residue of moderate inversion. Sixteen-unit copies
of the filter unit F give IB and the output. With r = 16/8 = 2 the loop settles
at IB = Irms and iout = IB = Irms. The crest-factor limit is sqrt(2*r) = 2.

Every ratio that sets the gain is chopped. On each phase of chop_clk the bias
and signal roles of the loop exchange through bootstrapped lvt drain switches,
the two cascoded sinks on sa and sb trade places through their cascode gates,
and the four IB unit groups exchange pairs. The diode role of the input rotates
through its three units on every fourth chop_clk edge. A servo holds os at the
mean gate level of the loop, and a replica on a poly resistor holds sa near
0.45 V.

When en is low, vf is pulled to vdd, every mirror line goes to its off rail, the
squarer's isq and sink gates are clamped, and an nfet returns the oscillator's
signal at the pin to ground. After enable a floor detector pulls vf down with
15 uA while IF is below about 40 nA, which precharges the filter. With no input
a linear floor in the filter mirrors any shortfall of IF below about 0.15 uA
into the fold, so IF rests there and the fold stays biased for the next signal.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Leaf
     - Contents
   * - kowtr_bias
     - 10 uA reference diode, NU and PU lines (5 uA in nfet w=2 l=2 and pfet
       w=4 l=2), cascode gate, enable inverter
   * - kowtr_clkgen
     - non-overlapping two-phase clocks, and the three-phase rotation stepped by
       a Johnson counter on every fourth chop_clk edge, with long-L hold delays
       in the counter and the ring, held in power-down
   * - kowtr_input
     - pin cascode, clamp and power-down switch, three cascoded rotating pfet
       units with lvt role switches, I0 sink and 2*I0 return at sb set from vf
   * - kowtr_squarer
     - lvt loop, eight bootstrapped drain switches on six bootstraps, cascoded
       sinks, sa replica, isq units with the os servo, isq/8 output (drawn)
   * - kowtr_lpf
     - fold of isq/8 onto vf, Ic/8 from the reference, 3.6 pF MIM, linear
       floor
   * - kowtr_fbmirror
     - F and its 80 copies (pfet w=5 l=16) on a common-centroid grid, F's
       cascode, eight exchange switches (drawn)
   * - kowtr_output
     - output cascode with a MIM on its source, power-down pull-up, floor
       detector and 15 uA preset sink
   * - kowtr_dac
     - 5 uA units (b0 one, b1 two) on both sides with steering switches

Results
-------

The figure of every row at every corner is in the table of the README, from the
whole sign-off run of commit ab6bb86 with the squarer and the feedback mirror
extracted. The block
figures below come from the block benches (``make NAME CORNER=...``, plain
ngspice on the schematic of one leaf).

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Figure
     - Budget
   * - ``sqlaw``, converged loop error with Ic, 5 to 20 uA and test squares
     - four corners
     - -1.75 to +1.85 % (sine), -0.80 to +2.81 % (squares)
     - 1.7 %
   * - ``sqedge``, chop-edge effect on mean isq
     - tt
     - -0.30 % at 5 uA, -0.51 % at 20 uA (edge at the X peak)
     - 1 % and 0.5 %
   * - ``pinz``, mirror-node pole at the trough with the source's 0.1 pF
     - ss_hot
     - 120 MHz
     - 120 MHz
   * - ``inblock``, rotation state offsets, six samples
     - tt
     - 0.83 uA sigma
     - 0.7 uA
   * - ``fbchain``, IB unit and G copy over IF, six samples
     - tt
     - 0.40 % and 0.44 % sigma
     - 0.5 %
   * - ``fbchain``, filter time constant
     - tt, ss_cold
     - 6.1 us, 5.4 us (before the 3.6 pF MIM was added)
     - about 6 us, at least 4 us

Layout
------

Both drawn blocks pass Magic and KLayout DRC and netgen LVS in their sign-off
configurations. The feedback mirror (21,341 um²) has F alone in its centre row,
and each group of 16 units in two rows of eight placed symmetrically above and
below it, so every group's centroid is on F. A row holds one drain net only,
which keeps each chopped unit node near 80 fF. Dummies and tap strips ring the
array. The squarer
(45,032 um²) has its loop and its sink cascodes as cross-quads with dummies, the
isq units on a 3 x 3 grid about the output unit, each bootstrap as a local cell
beside the switch it drives, and the os servo directly under the isq units so its
inner nets stay short.

.. image:: plots/kowtr_fbmirror.png

.. image:: plots/kowtr_squarer.png

Plots of the first cut
----------------------

The plots below are made by ``tools/plots.py`` from the tt runs of the first cut
(schematic, ``make settle startup step testmode``) and are kept until the runs of
revision 3 replace them.

.. image:: plots/settle.png

.. image:: plots/startup.png

.. image:: plots/step.png

.. image:: plots/testmode.png

Known limits
------------

- At ss_hot the loop gates reach the 1.40 V ceiling of the IB units, and the
  error rows read -15.8 % (16 MHz, 20 uA) and -28.3 % (24 against 4 MHz) there.
- At tt the 16 MHz error is -4.3 %. About 1 point of it is the 80 fF on each
  chopped unit node of the feedback mirror, which the pair exchange moves
  between ga, gb and os.
- The 4 MHz ripple is 2.7 to 4.4 % against 2 %, from the 8 MHz line through the
  filter and a spike on iout at each chop edge.
- The servo on the mean of X is not built. The mean of X is 0.31 to 0.67 uA
  over the corners, and the state offsets are 0.83 uA sigma against 0.7 uA.
- The 1:8 isq copy inside the squarer is neither chopped nor sized for
  matching.
- The loop's law residue after Ic reaches 1.85 % at ss_cold against 1.7 %, and
  one Ic does not cover cold and hot corners alike.
- At the ss_cold crossing with low-resistance poly, sa sits at 0.35 V, below its
  0.40 V window, because its level is set by a poly resistor.
- There is no real-number model yet, and the sequencer has not been through the
  OpenROAD flow.
- Every row that is not met is listed with its figure and attempts in
  ``signoff/pending``.

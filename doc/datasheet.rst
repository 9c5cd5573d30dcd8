KOWTR datasheet
===============

KOWTR is the amplitude detector of the crystal oscillator in a sky130
microcontroller. It converts the oscillator core's bipolar current into a DC
current equal to its RMS value, by MOS translinear implicit computation. It is
built from nfet_01v8, nfet_01v8_lvt, pfet_01v8 and cap_mim_m3_1, and a 2-bit
DAC with a SystemVerilog sequencer lets a production tester check it without a
16 MHz source.

Block diagram
-------------

::

   iin --+--> INPUT --X--> SQUARER --isq/8--> LPF (fold, Ic/8, C_AV) --vf--> FBMIRROR --+--> IB, IB, 2*IB
         |    (pin cascode,  ^  (chopped roles,                               (F unit)   |    back to the squarer
   DAC --+     1:2 rotated)  |   os servo)                                               +--> G copy --> OUTPUT --> iout
   (test_en b0 b1 pol)       +------------------- IB, IB, 2*IB (chopped unit groups) <---+
   CLKGEN: chop_clk to the two chop phases and the three-phase input rotation
   BIAS: ibias and en to every block
   SEQUENCER (rtl/kowtr_seq.sv): tester clock to test_en, b0, b1, pol, chop_clk, flag, done

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V
   * - iin
     - in
     - bipolar input current, pin held near 0.3 V by the input cascode
   * - iout
     - out
     - RMS current sourced into the amplitude loop's nfet diode, 0 V to vdd - 0.5 V
   * - ibias
     - in
     - 10 uA reference into the pin, off when en is low
   * - en
     - in
     - high for on, low for power-down
   * - chop_clk
     - in
     - 1 to 2 MHz square wave, from the sequencer in test mode
   * - test_en, b0, b1, pol
     - in
     - test DAC, 5 uA x (b0 + 2 b1), pol high sources into iin

The sequencer's own pins are clk (tester clock, 2 MHz), rst_n and start in,
and test_en, b0, b1, pol, chop_clk, flag and done out.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply
     - 1.71 to 1.89 V
   * - Temperature
     - -40 to 85 C
   * - Input
     - 4 to 24 MHz, 5 to 20 uA peak, sine. The error rows hold for sine inputs,
       and a pulse train of crest factor 2 reads more than 4 % low on transistors
   * - Source
     - the oscillator's replica output, modelled as 1 Mohm with 0.1 pF
   * - Chop clock
     - 1 to 2 MHz. The figures hold at the benches' one phase of chop_clk against
       the input, and the error moves with that phase. err_16m_20u and
       err_16m_5u fail at tt at other phases
   * - Reference
     - 10 uA into ibias
   * - Load
     - nfet_01v8 diode of the amplitude loop (w=2 l=1 in the benches)

Operation
---------

The input holds the pin near 0.3 V with a common-gate lvt device and mirrors
I0 - iin through three rotating pfet units, one diode and two copies, so that
X = 2*iin reaches the loop at sb. I0 follows the loop, I0 = 32*IF plus a floor of
about 3 uA, from four copies of the filter unit on vf. X drives a loop of four
nfet_01v8_lvt devices (w=3.5 l=1.4). Two carry IB as diodes and two carry the
signal, and the loop gives

    sqrt(I1) + sqrt(I2) = sqrt(I3) + sqrt(I4),  I1 = I2 = IB,  I4 - I3 = X

so that I3 + I4 = 2*IB + X^2/(8*IB) while ``|X| <= 4*IB``. The feedback mirror takes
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
mean gate level of the loop. An lvt follower holds sa within nanoseconds through
the sink gates, and a slow pair sets the follower's gate so that the mean of ga
and gb stays a fixed step above a transistor reference; sa sits near 0.45 V at tt
and lower at ss_hot, where the loop gates need the room.

The G copy works into a pfet output cascode. Its gate line vcp comes from the
bias block, which also carries some of the squarer's 8 MHz line, so the cascode
takes vcp through two long nfets and a MIM (about 0.5 us). 8 pF of MIM on the
cascode's source gout hold it through each pair exchange of the mirror.

When en is low, vf is pulled to vdd, every mirror line goes to its off rail, the
squarer's isq and sink gates are clamped, and an nfet returns the oscillator's
signal at the pin to ground. While the pin current passes I0 the class-A input
clips and its pin clamp conducts; a copy of the clamp with 9.5 times its W/L
then pulls vf down, which raises IB and I0 until the clipping ends, so a large
signal that meets the loop at its floor does not hold it in the squarer's
overload. After enable a floor detector pulls vf down with 15 uA while IF is
below about 40 nA, which precharges the filter. With no input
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
     - pin cascode, clamp with its overload copy onto vf, power-down switch, three cascoded rotating pfet
       units with lvt role switches, I0 sink and 2*I0 return at sb set from vf
   * - kowtr_squarer
     - lvt loop, eight bootstrapped drain switches on six bootstraps, cascoded
       sinks, sa follower with the gate level hold, isq units with the os servo, isq/8 output (drawn)
   * - kowtr_lpf
     - fold of isq/8 onto vf, Ic/8 from the reference, 3.6 pF MIM, linear
       floor
   * - kowtr_fbmirror
     - F and its 80 copies (pfet w=5 l=16) on a common-centroid grid, F's
       cascode, eight exchange switches (drawn)
   * - kowtr_output
     - output cascode with 8 pF of MIM on its source and its gate filtered
       through two long nfets and a MIM (about 0.5 us), power-down pull-up,
       floor detector and 15 uA preset sink
   * - kowtr_dac
     - 5 uA units (b0 one, b1 two) on both sides with steering switches

Results
-------

The table below is written by ``make datasheet`` from a whole sign-off run. The
converter rows simulate the squarer and the feedback mirror from their extracted
layouts and every other leaf from its schematic with estimated wire loads. The
model rows compare the model, fitted at each corner, with one converter run of
that corner. The block rows come from the blocks' own configurations
(extracted). Every converter bench keeps chop_clk at exactly 2 MHz with its edges
at one phase of the input, so the figures hold at that phase only (known limits).

.. include:: results.rst

The block figures below come from the block benches (``make NAME CORNER=...``,
plain ngspice on the schematic of one leaf, outside CI).

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Figure
     - Budget
   * - ``sqlaw``, converged loop error with Ic, 5 to 20 uA and test squares
     - four corners, squarer before the gate level hold
     - -1.75 to +1.85 % (sine), -0.80 to +2.81 % (squares)
     - 1.7 %
   * - ``sqlaw``, the squarer of commit a06dc9d
     - ss_hot
     - -1.50 % at 5 uA, -2.78 % at 20 uA; highest gate 1.201 V, lowest IB unit
       drain 1.259 V, every unit within 0.19 % of saturation at the X peaks
     - 1.7 %; 1.31 V
   * - ``sqlaw``, the squarer of commit a06dc9d
     - ss_cold crossing with low MIM
     - -0.09 % at 5 uA, -0.73 % at 20 uA; sa 0.381 V, highest gate 1.167 V
     - 1.7 %; 1.36 V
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
(68,451 um²) has its loop and its sink cascodes as cross-quads with dummies, the
isq units on a 3 x 3 grid about the output unit, each bootstrap as a local cell
beside the switch it drives, and the os servo directly under the isq units so its
inner nets stay short. The gate level hold, its reference and the follower on sa
sit directly under the loop, so the ga and gb trunks end there (32 and 38 fF of
wiring), and the tall sink and cascode arrays close the block at the bottom.

.. image:: plots/kowtr_fbmirror.png

.. image:: plots/kowtr_squarer.png

Model
-----

``model/kowtr_model.sv`` is a real-number model for chip simulations. It
follows the loop's equations: the input with its gain Kin and pole, the
up-down squarer X^2/(8 IB) with its fitted law gain and excess and its
rectification beyond ``|X| = 4 IB``, the fold and Ic/8 into the filter with time
constant tau, the feedback ratio M and the output copy G, the preset and linear
floors, power-down, the test DAC and the chop edges. Its parameters carry the
names of those quantities.

The model bench (``make model CORNER=...``, run by the sign-off at every corner)
fits the parameters from block runs of that corner. ``model/blocks.sp`` opens
the loop at the squarer and reads G, M, the fold and Ic/8 under chopping, tau
and the input's Kin and 16 MHz loss from AC runs at the operating point.
``model/sqmean.sp`` reads the squarer's mean isq at six points of a held sine.
The bench then runs the model in Icarus and the converter in ngspice on the same
16 MHz, 20 uA peak sine, and prints the model's agreement with the transistors
(row model_agreement) and the fitted parameters.

The sign-off run of commit e93ebd5 gave the figures below (model against the
converter with the squarer and the feedback mirror extracted).

.. list-table::
   :header-rows: 1

   * - Corner
     - Model error
     - Converter error
     - Agreement
     - Fitted G
     - Fitted tau
   * - tt
     - -1.58 %
     - -2.92 %
     - +1.37 %
     - 15.97
     - 7.19 us
   * - ss_cold
     - -1.19 %
     - -1.56 %
     - +0.37 %
     - 15.97
     - 6.65 us
   * - ss_hot
     - -2.91 %
     - -6.11 %
     - +3.36 %
     - 16.00
     - 7.88 us
   * - ff_hot
     - -2.58 %
     - -4.47 %
     - +1.99 %
     - 16.00
     - 7.56 us

The agreement row is met at tt, ss_cold and ff_hot, at ff_hot by 0.01 point. At
ss_hot the converter still loses about 3.2 points more than the model, because
the loop gates pass the IB units' line at the 16 MHz X peaks there (known
limits), for which the model has no term. The row stands in ``signoff/pending``
with its attempts.

The records below come from the model fitted at tt (``make model-records``,
tables in the model records note). They are optimistic by the model's
disagreement at tt.

.. image:: plots/model_error_amplitude.png

.. image:: plots/model_error_frequency.png

Test mode and sequencer
-----------------------

The sequencer is clocked by the tester at 2 MHz. It holds each code of 5, 10
and 15 uA for 40 tester cycles, chops the DAC into a 1 MHz square wave of both
polarities and raises flag on the last 10 cycles of each code. The tester reads
iout while flag is high. Its testbench (``rtl/tb_kowtr_seq.sv``) drives the
model with it and checks the codes, pol, chop_clk, the flag timing, done, the
model's ratio of the 10 and 5 uA codes, and that no output is unknown after
reset.

The sequencer goes through the stock OpenROAD flow on sky130_fd_sc_hd
(``flow/``, ``make seq-flow``), with the slow (ss, 100 C, 1.60 V) and fast (ff,
-40 C, 1.95 V) Liberty corners and a 5 % derate.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow corner
     - Fast corner
     - Limit
   * - Routed DRC violations
     - 0
     -
     - 0
   * - Antenna violations
     - 0
     -
     - 0
   * - Worst setup slack
     - 147.9 ns
     - 149.1 ns
     - 0 or more
   * - Worst hold slack
     - 0.375 ns
     - 0.155 ns
     - 0 or more

These are the flow's own figures from the sign-off run of commit e93ebd5 (routed
layout with its extracted parasitics, read by OpenSTA one corner at a time). The
testbench around the model read no failure and no unknown output.

Plots
-----

Each plot is made by ``tools/plots.py`` (``make datasheet``) from the tt runs
of the sign-off run named in its caption, with the squarer and the feedback
mirror extracted.

.. image:: plots/settle.png

.. image:: plots/ripple4.png

.. image:: plots/testmode.png

.. image:: plots/startup.png

.. image:: plots/step.png

Known limits
------------

- At ss_hot and 1.71 V the loop gates still pass the IB units' line at the 16
  MHz X peaks. The gate level hold keeps them at 1.201 V at DC (``make
  sqlaw``), but in the converter they peak at 1.35 V against the 1.31 V at
  which a unit keeps its current within 1 %. The error rows read -6.1 % (16
  MHz, 20 uA), -9.4 % (16 MHz, 5 uA) and -13.2 % (24 against 4 MHz) there. The
  hold of sa and sb at their midpoint that revision 4 plans is not in the
  design (design failure notes).
- err_16m_20u also fails at ff_hot (-4.47 %), and at 1.71 V and 85 C with
  typical (-5.11 %) and fast (-4.82 %) transistors. These and the figures of
  the next two items are single runs of the converter decks outside sign-off
  on the design of commit e93ebd5, with the squarer and the feedback mirror
  extracted.
- The error moves with the phase of chop_clk against the input. With the 16 MHz,
  20 uA input delayed by a quarter, a half and three quarters of its period the
  error reads -3.99, -4.49 and -3.66 % at tt (-2.92 % at the benches' phase), and
  -5.98, -6.02 and -5.15 % at ff_hot (-4.47 %). At 5 uA and tt eight phases an
  eighth of a period apart read -2.72 to -7.15 %. err_16m_20u and err_16m_5u
  therefore fail at tt at some phases.
- The error rows hold for sine inputs. 4 MHz pulse trains of 20 uA peak and
  crest factor 2, the loop's own limit sqrt(2 r), read -6.99 % at tt (alternating
  pulses T/8 wide at half height) and -7.85 % at tt, -8.44 % at ff_hot and
  -10.69 % at ss_hot (a one-sided train, +20 uA for a fifth of the period and
  -5 uA for the rest), each the mean over 34 to 40 us. The model's -0.49 % at
  crest factor 2 in the records is the model's alone.
- Beyond the crest-factor limit the input clips, and the overload copy of its
  pin clamp raises IB until I0 carries the peak, so a pulse train of crest
  factor 3 reads -29.5 % at tt, low but not collapsed.
- The input's 2*I0 return at sb is not cascoded and moves by 0.8 to 1.2 % of X
  between the X peaks.
- At tt the 16 MHz error is -2.92 %. About 1 point of it is the 80 fF on each
  chopped unit node of the feedback mirror, which the pair exchange moves
  between ga, gb and os.
- At ss_hot the 4 MHz ripple is largest, because vf itself still carries the
  4 and 8 MHz lines there. The G copy has no filter of its own on its gate line,
  since vf sits near 0.47 V, where no pfet resistor conducts.
- The servo on the mean of X is not built. The mean of X is 0.31 to 0.67 uA
  over the corners, and the state offsets are 0.83 uA sigma against 0.7 uA.
- The 1:8 isq copy inside the squarer is neither chopped nor sized for
  matching.
- The loop's law residue after Ic reaches 1.85 % at ss_cold against 1.7 % in the
  squarer before the gate level hold, and 2.78 % at 20 uA at ss_hot with it; one
  Ic does not cover cold and hot corners alike.
- The model agrees with the converter within 1.4 % at tt and ss_cold and within
  2.0 % at ff_hot. At ss_hot it reads 3.4 % above the converter, because it has
  no term for the IB units leaving saturation at the X peaks.
- Until err_16m_20u_tt is met, the G-copy fault is caught by the output ratio
  alone, which the bench ``gratio`` reads from the model bench's block runs.
- The converter benches need a 3 ns step and a charge tolerance of 0.1 fC. With
  ngspice's default of 10 fC the step control does not follow the clock
  generator's logic nodes, and the input rotation lost its token at ff_hot at
  3 ns and at 1 ns. Each converter bench's measurement therefore refuses a run
  without exactly one token.

Pending rows
------------

Every row that is not met, and every part of the specification not built yet,
stands in ``signoff/pending`` with its figure and attempts, and CI prints it.
While it holds a row the verdict is SIGNOFF OPEN, never SIGNOFF PASS.

.. include:: ../signoff/pending
   :literal:

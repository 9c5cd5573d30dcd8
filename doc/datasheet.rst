KOWTR datasheet
===============

KOWTR converts the core current of the crystal oscillator into a DC current equal
to its RMS value. It is built on sky130 from nfet_01v8, nfet_01v8_lvt, pfet_01v8
and cap_mim_m3_1, runs from 1.71 to 1.89 V and -40 to 85 C, and takes inputs from
4 to 24 MHz.

Operation
---------

The input mirror delivers X = 2*iin to a loop of four matched nfet_01v8_lvt
devices. Two carry IB as diodes and two carry the signal, and the loop gives

    sqrt(I1) + sqrt(I2) = sqrt(I3) + sqrt(I4),  I1 = I2 = IB,  I4 - I3 = X

so that I3 + I4 = 2*IB + X^2/(8*IB) while |X| <= 4*IB. The feedback mirror takes
2*IB back at the sum node, which leaves isq = X^2/(8*IB). A 1:8 copy of isq
charges C_AV (30 pF) on the gate of the filter diode F, and sixteen-unit copies of
F give IB and the output. With r = 16/8 = 2 the loop settles at IB = Irms and the
output iout = IB = Irms. The crest-factor limit is sqrt(2*r) = 2.

Every ratio that sets the gain is chopped. On each phase of chop_clk the bias and
signal roles of the loop devices exchange by drain-side switches, the two sinks
on the loop's source nodes exchange places, and the four IB units of the
feedback mirror exchange pairs. The diode role of the input mirror rotates
through its three units, one step each chop_clk edge. The role switches make
before they break.

When en is low, vf is pulled to vdd, every mirror line goes to its off rail, the
input units lose their supply and the squarer's isq and sink gates are clamped.
After enable a floor detector pulls vf down with 15 uA while IF is below about
30 nA, which precharges the filter and keeps the loop out of its zero state.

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
     - non-overlapping two-phase clocks and the three-phase make-before-break
       rotation from chop_clk, held in phase 1 and unit 0 when en is low
   * - kowtr_input
     - six NU for I0 = 30 uA, three rotating pfet units (diode and two copies),
       twelve NU taking 2*I0 back at sb, shared supply switch
   * - kowtr_squarer
     - lvt loop (w=2 l=1.4), eight drain switches, flipped follower holding sa
       near 0.46 V, two exchanged lvt sinks, eight isq units on a level-shifted
       gate, 800 fF feedforward capacitor, power-down clamps
   * - kowtr_lpf
     - 1:8 isq copy, nfet fold onto vf, C_AV of four 61 x 61 um MIM capacitors
   * - kowtr_fbmirror
     - F (pfet w=3 l=1.5), four IB units and the G copy, each sixteen copies of
       F, eight exchange switches
   * - kowtr_output
     - output cascode, power-down pull-up, floor detector and 15 uA preset sink
   * - kowtr_dac
     - 5 uA units (b0 one, b1 two) on both sides with steering switches

Results
-------

The figure of every row at every corner is in the table of the README, from
one whole sign-off run on the schematic. The block runs below come from
``make law``, ``make pinz`` and ``make sqpole`` (plain ngspice, schematic, at the
corner each names).

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Figure
     - Budget
   * - Loop DC law, mean isq over a sine against X^2/(8*IB)
     - tt
     - +1.1 % at 20 uA, +15.6 % at 10 uA, +33 % at 5 uA peak
     - law error of the plan, 0.3 % at 20 uA
   * - Loop DC law, test-mode squares
     - tt
     - +24 % at the 5 uA code, +6.4 % at the 10 uA code
     - ratio 2.00 within 4 %
   * - Input pin impedance at 24 MHz, trough of a 20 uA peak
     - ss_hot
     - 7.8 kohm
     - below 5 kohm
   * - Input pole (pin to sb), trough of a 20 uA peak
     - ss_hot
     - 104 MHz
     - above 250 MHz
   * - Squarer signal-node pole, 20 uA point
     - ss_hot
     - 136 MHz, 8.1 % small-signal loss at 24 MHz
     - above 140 MHz
   * - Supply current, enabled, 20 uA at 16 MHz
     - tt
     - 211 uA (bench supply, sign-off run)
     - 250 uA

Plots
-----

The plots are made by ``tools/plots.py`` from the tt runs of the benches named
on each (schematic, ``make settle startup step testmode``, before the rotation of
the clock generator was made self-correcting).

.. image:: plots/settle.png

.. image:: plots/startup.png

.. image:: plots/step.png

.. image:: plots/testmode.png

Known limits of this cut
------------------------

- At ss_cold the loop gates run out of headroom at the 20 uA peak and the
  output reads 30 % low.
- The output reads 1.8 to 2.5 uA with no input at tt. A DC offset of X of one to
  two microamps at the loop comes from the input copies sitting further from the
  rail than the diode unit, and squaring turns it into output. This dominates the
  5 uA point and the test ratio.
- The loop runs in moderate inversion at the 5 uA point (IC near 5), where the
  law gain is high.
- Mismatch of the unchopped 1:8 copy, its nfet fold and F sets the spread of the
  mismatch samples.
- No block is drawn yet, and there is no real-number model.

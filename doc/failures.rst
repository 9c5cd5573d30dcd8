Design failures
===============

Each note gives what failed, why, and what was changed. Figures are from the
schematic at tt unless a corner is named.

Time step collapse at every phase edge
--------------------------------------

The first converter transient stopped with "timestep too small" at a falling
edge of ph1, after about 4 us. In the non-overlap gap every role switch of the
loop, the sinks and the IB units was open, so each drain floated and was pulled
to a rail by its own device in about a nanosecond. The switches were rewired so
that a role is held while the other phase is low. They now make before they
break, and the same non-overlapping phases serve.

Feedback units copying 10.6 times instead of 16
-----------------------------------------------

The loop settled 21 % low. Probes showed IB = 10.3 IF where 16 was drawn. F was
a 3 um pfet and each IB unit a single 48 um one, which the model places in
another width bin. Fingers (48 um in 16) still gave 13.7. Every IB unit and the
G copy are now sixteen instances of F's own geometry, and the error fell to
-4.8 %.

Sum node too low for the signal pair
------------------------------------

pfet_01v8 has a threshold near 0.9 to 1.0 V here, so a plain pfet diode held the
sum node near 0.8 V. The signal device at its peak current needs about 1 V. The
isq units now hang their gates on an lvt follower below os, which holds os near
1.3 to 1.5 V.

Input cascodes do not fit
-------------------------

With the same pfet threshold a cascode on the input copies needs a gate below
ground. The copies drive sb directly and sit within 0.25 V of the diode's drain
voltage.

Sink copy losing X
------------------

With 2*I0 of input bias flowing through the source sinks, the copy on sb lost
3.3 uA of X at the peak, because sb swings 0.2 V against sa and the sinks carried
80 uA. The bias is now taken back at sb by twelve NU, sa is held by a flipped
follower at 0.46 V instead of a diode at 0.57 V, and the sinks are 2 um long. The
loss fell to about 1 uA at a 40 uA peak.

Loop law low at the peaks
-------------------------

With W/L = 1 the loop gave 5 % less isq than the square law at a 40 uA peak,
from mobility degradation at 0.6 V overdrive, and the converter read -5.4 %
with chopping held. W/L = 1.4 brought the 16 MHz error to -0.3 % in the first
full run, -1.05 % in the whole sign-off run and -1.47 % after the rotation fix.

Squarer ringing
---------------

``squarer_step`` read 104 %. The isq units and the level-shift follower form a
loop whose two poles sit near 250 MHz, with a damping near 0.2. More follower
current or a larger follower helped little. An 800 fF MIM capacitor from os to
gq bypasses the follower at that frequency and the overshoot fell to 1.3 %.

Power-down current
------------------

``idd_off_85c`` read 7.6 uA at tt. The input pin floats in power-down and turned
the pfet input units on into sb (4.6 uA), and the squarer's isq gate and sink
gate floated (2.3 uA). The input units now share a source switch, and the
squarer clamps gq to vdd and its sink gate to ground while en is low.

Latched state without a diode unit
----------------------------------

A transient with a 1 ns maximum step settled at 30 uA instead of 14. The
rotation had stopped with no unit in the diode role. All three input units then
copy into sb, which rises to the rail, and the loop holds there. The clock
generator's own bench showed the ring of three double-edge flip-flops dropping
its token at a 1 ns step, through a fight at the output select and a short hold
margin. The first flip-flop now loads NOR of the other two, each latch drives the
select through its own inverter, and the ring is delayed by long-L inverters.
Every illegal state returns to one rotating token within two edges at both time
steps and at every corner.

Coherent chop residue at 4 MHz
------------------------------

With ideal phases at 2 MHz, the 4 MHz error was -8.9 % against -5.7 % with
chopping held, and the phase exchange and the rotation each added about 2 %. The
chop edges fall on the same signal phase every time because 4 MHz is a multiple
of the chop clock. With the clock generator's own timing the 24 MHz over 4 MHz
row reads -0.27 %, but the residue is not understood yet.

Error at low levels
-------------------

``err_16m_5u`` reads +18.3 % at tt and the loop's DC law is +33 % at the 5 uA point.
When isq is small the isq units run toward their threshold, and os rises 0.3 V
above the diode gates, so the signal devices carry more than the bias devices
for the same gate drive. The offset is about 0.04 to 0.08 IB. A standing current
in the isq units, a servo on os, or a larger r are the candidates. Each changes
the architecture and goes through review first.

Revision 3
==========

The notes below come from the block benches of revision 3 (make targets in
``benches/blocks``), from single converter runs at tt and from the extracted
layouts. Each names the run that showed it.

Error read against the pin
--------------------------

The first cut's 5 uA bench read +19.2 % against the pin current, which carries
the converter's kickback, the DC that the source's 1 Mohm draws and a
step-to-step alternation of the trapezoidal rule. Metered at the ideal source
itself (``vms``), the same schematic reads +35.3 % at tt (``make rms16_5u``).
Every error is now taken against the source, and the pin current is only
printed.

I0 copies sized for the old filter diode
----------------------------------------

The first converter run of revision 3 read +320 % at tt (``make rms16``). The
input's four copies of F, which set I0 from vf, were still drawn at the first
cut's w=3 l=1.5, while F itself had become a w=5 l=16 unit. Each copy then
carried about six times IF, and the input's offset fed the loop. The copies now
take F's unit, and the same run read -4.0 %. The input's block benches carried
the same stale F and now use the new unit too.

Bootstraps stuck off after extraction
-------------------------------------

With the drawn squarer the converter read -93.8 % at tt, and every bootstrapped
gate stayed near 0.45 V while the schematic reached 2.7 V. On a rising phase
the pull-down that joins bp to the floating bottom plate raced the keeper pfet
that holds bp at the boosted top plate, and the keeper (w=0.42 l=0.25) lifted
both plates before the latch could flip. A small shift in node capacitance
decided the race. The keeper is now l=2, so the pull-down always wins, and the
boosted gates reach 2.3 to 2.5 V on the extraction. The first placement of the
bootstraps, with bt and bg on long shared trunks, had collapsed the boost the
same way (55 fF on bt and 79 fF on bg against 72 fF), so each bootstrap is now a
local cell.

Feedback mirror ratios
----------------------

The filter diode F of the first cut was one small device against sixteen-unit
copies, about 7 % sigma at the output. F is now one unit of the same w=5 l=16
pfet as every copy, 81 units on a common-centroid grid, which gives 0.40 to
0.44 % sigma per ratio over six samples (``make fbchain SEED=1..6``). The gates
of those units hold about 34 pF, which by itself sets tau near 6 us. The fold
onto vf read -0.64 % until its diode drain was cascoded to vf, and 0.69 % sigma
until each side became two strings of two units (0.27 %).

Cascode gate at the slow corners
--------------------------------

The first cut's vcp diode (w=0.5 l=3) could not carry 5 uA at ss and left vcp at
0.08 V. A triode pfet over a diode at the output cascode's density now leaves
0.37 to 0.49 V across every cascoded copy (``make fbchain`` at the four corners).

Rotation glitches
-----------------

Copy switches driven from the other units' rotation lines floated every drain
and dumped 47 uA into sb at each edge. Minimum switches gave 1.1e-19 A²s per edge
but saturated at the ss_hot peak (Kin 2.33). With w=1 lvt switches, rkb leading
rk and a rotation step on every fourth chop_clk edge, the area is 3.6e-20 to
6.4e-20 A²s per chop_clk edge (``make inblock``), just over the budget at ff_hot.

Squarer chop edges at the 20 uA peak
------------------------------------

With each switch set held over the whole non-overlap gap, a chop edge at the X
peak cost -2.0 % of isq at 20 uA (``make sqedge`` at tt). Driving both sets from
ph1 and ph1b, so that the roles change at one edge, brought it to -0.51 %.

Floor cycling with no input
---------------------------

With Ic in and no input, IF relaxes between about 30 and 180 nA with a period of
about 40 us at ss_hot and ff_hot instead of resting on the floor, because the
floor detector's delay works against the 15 uA preset. IF never reaches zero.

Probes in a copy of the ``startup`` run at tt showed what held the loop down.
With no input the fold carries no current, and its 5 pF gate falls to about
0.08 V. When the signal arrives, the squarer's first 0.1 to 0.2 uA only
recharges that gate for about 6 us, while Ic/8 pulls IF from 64 to 39 nA. Near
the floor the squarer returns only 2 to 4 times IF, which loses to IF + Ic/8
below about 45 nA, so the loop waited for the next preset pulse. ``startup``
read -33.6 % at tt. A linear floor in the filter now mirrors the shortfall of a
replica of IF below about 0.16 uA, 24 times, into the fold. IF rests at 0.12 to
0.15 uA with no input, the fold stays biased and the preset acts only after
enable. ``startup`` then read -0.69 % at tt, -0.45 % at ss_cold and -3.67 % at
ss_hot. A lower threshold length (l=10) gave -1.93 % at ss_hot but held the loop
up at the 5 uA point, and a doubled I0 floor gave -2.19 % at a cost of about
8 uA of supply, so neither was kept.

Converter error with the drawn blocks extracted
-----------------------------------------------

With both drawn blocks extracted, ``rms16`` at tt read -11.1 % against -3.8 % on
the schematics, and iout carried about 5 uA peak to peak. Converter transients
of 20 us at tt (2 ns step, outside sign-off) separated the two blocks:

- squarer extracted, feedback mirror on its schematic: -3.9 %;
- feedback mirror extracted, squarer on its schematic: -9.7 %, with the ripple;
- both on their schematics, with every extracted net capacitance of the squarer
  put to ground: -4.6 %.

Before the runs were separated, three changes were made to the squarer: a longer
bootstrap keeper with 9 x 9 um bootstrap capacitors, trunks 2 um apart with the
sink gate df first beside vss, and a larger sink-gate capacitor (taken back).
Each left the error between -11.3 and -12.6 %, because the loss sits in the
mirror's extraction. The mirror's rows are strapped on met2 side by side across
190 um, so the unit groups u1 to u4 couple 140 to 180 fF to each other and to
gout, and about 40 fF each to vf, while every chop exchange moves the u nodes.
Runs of ``rms16`` at tt on copies of the converter with the mirror's
extraction edited confirmed it. With every extracted capacitor as drawn the
converter read -13.0 %, with the couplings between the mirror's nets moved to
vdd -9.3 %, and with the mirror's devices alone -5.08 %, as on the schematic.
The u nodes carried about 0.42 pF each, and through the exchange switches that
load sits on ga, gb and os, whose voltages differ at every chop edge. The
mirror is now drawn with one drain net a row, two rows of eight units for each
group, placed symmetrically about F, and with the trunks 1.6 um apart. Each u
node now carries about 80 fF and the converter reads -6.2 % at tt. Removing the
remaining u-node capacitance in a copy gave -5.2 %, so the rest of the gap
between layout and schematic sits in that 80 fF. The mirror's extraction now
stands in every converter bench.

Signal current in power-down
----------------------------

``idd_off_85c`` read 1.6 to 2.2 uA at every corner, and 1.9 uA at 27 C too,
while each block's own bench read a few nA. The oscillator's signal keeps
running in power-down, and its negative half pulls the pin below ground. The
path was not probed. The likely one is the pin cascode turning on and drawing
from vdd through the pull-up on the mirror node. An nfet from the pin to ground, on while en is low, now returns
both halves of the signal to ground, and ``supply`` reads 0.5 nA at tt and
2.1 nA at tt and 85 C.

Squarer ringing on the extraction
---------------------------------

``squarer_step`` read 11.3 % at tt and 12.9 % at ff_hot on the squarer's
extraction against 5.7 % on the schematic. Removing groups of extracted
capacitors from a copy of the tt run pointed at the os servo, whose inner nets
ran on trunks up to 260 um long, and at 47 fF on the gq trunk, which divides
down the path from the compensation capacitor to gq. The servo's rows now sit
directly under the mirror, its inner nets and iq take the first trunk columns at
the narrow pitch, and the gq trunk is 34 um long. That alone gave 9.05 % at tt
and 10.5 % at ff_hot. The compensation capacitor grew from 28 x 28 to 30 x 30 um,
and the row reads 7.8 % at tt and 9.1 % at ff_hot. The larger capacitor costs
about 0.19 points of the 24 MHz output at tt.

Steady-state rows read in the loop's tail
-----------------------------------------

``rms16`` and ``ripple4`` took their figures over 14 to 20 us. Probes of the
output at tt showed the loop still rising there with a time constant near
3.3 us, from 12.99 to 13.47 uA against a final value near 13.5 uA, so about
2 points of the error and 2.5 points of the ripple were the loop's own settling,
which the settling rows judge. The steady-state rows now read the last rotation
period (3 us) of a 26 us run. With that window ``make rms16`` read -4.15 % at tt,
before the linear floor in the filter was added.

Spike on iout at each chop edge
-------------------------------

A split of the 4 MHz output at tt showed a spike of -0.2 then +0.12 uA, 2 to
3 ns wide, at every chop_clk edge. It disappears with only the mirror's chopping
held, and it remains with gear integration and on the schematics. The pair
exchange steps gout by about 1.5 mV while vcp moves less, so the output
cascode's source-gate voltage jumps. A 25 x 25 um MIM from gout to vdd now holds
gout through the edge. In the copy that showed the spike, the settled ripple
fell from 2.97 to 1.93 % at tt. Slower phase drivers and a shorter non-overlap
delay did not move it. The rotation itself adds under 0.02 %.

Test mode with KLU
------------------

With KLU as the solver, the test-mode bench with the d_cosim sequencer did not
leave its operating point in 10 minutes, where ngspice's default solver needs 20
s for the first 4 us. The operating point fails on every solver there and ends
in a transient one, where the KLU run stalled. With the gmin and source steps
skipped KLU went through at tt, but two of the six mismatch samples then failed
the transient operating point in the sign-off run of commit 164aa81. A shunt of
1e12 ohm on every node (rshunt) lets KLU through the operating point at every
corner and sample, and the deck sets trtol back to 7, which ngspice cuts to 1
when XSPICE devices are present. Against the default solver the ratio moves by
0.1 % (1.9934 against 1.9957 at tt, 1.9370 against 1.9389 for sample 5), and a
run takes about a third less time.

Rotation token lost at a falling clock edge
-------------------------------------------

With the steady-state window moved to 23 to 26 us, mismatch sample 7 of
``rms16`` read +54.7 % and ``rms16_5u`` at ff_hot +90.8 %. The output jumped
from 13.5 to 25 uA at 21.4 us, and the probes showed none of r0 to r2 high for
750 ns. At a falling edge of ck the quarter stage's slave output glitched for
about 1 ns, because the pfet of the master's pass gate opens while the closing
slave's pfet still conducts, and the master's new value raced through. That
glitch reached the ring's select and cleared the token. At ff_hot the same run
lost it four times in 26 us. The masters' data inputs now pass two long-L
inverters, and each slave takes its input from the master through two more.
The same two runs then read -1.91 % and -2.48 %, with no state outside one hot
in 26 us.

Sign-off time
-------------

The whole sign-off run took 218 CPU minutes against 150. KLU cut the converter
benches by about 30 % with rms16 moving by 0.0002 points, a 3 ns step moved the
output by 0.07 % against 2 ns, and the supply bench now runs only the part that
its temperature needs. Gear integration was slower (229 against 162 s) and
ngspice's bypass option moved rms16 at tt from -6.15 to -1.35 %, so neither is used.

Model above the converter
-------------------------

The first model bench fitted the model from the 69 us filter-chain run and read
+1.84 % against the converter at tt, but took about 6 CPU minutes a corner. Fitted
from operating points and AC runs of the blocks it read +2.64 %, and with the
feedback ratios read under chopping +2.60 % (sign-off run of commit 662db6e:
+2.00 % at ss_cold, +3.33 % at ff_hot, +15.3 % at ss_hot). Reading the input's
loss on the 16 MHz sine itself gave 0.08 % against 0.30 % small-signal, and the
squarer on a 16 MHz sine at fixed IB lost 0.37 % of isq against its held
levels, so neither the input nor the squarer's bandwidth carries the gap. What
the model lacks is the loop's chopped dynamics, the chop edges and the charge
that the pair exchange moves on the mirror's unit nodes, which cost the
converter about 2.5 points at tt and show in no block at its operating point.
At ss_hot the converter itself is 15.8 % low.

Second rotation token at a 4 ns step
------------------------------------

To save CPU time, rms16 was run at a 4 ns maximum step in place of 3 ns. At tt
the output rose from 13.4 to 20.1 uA between 17 and 19 us and the run read
+25.6 %. Probes of r0 to r2 and ck4 in a copy showed that at the ck4 edges of
1.127 and 17.127 us unit 0 kept its token while unit 1 took it, so two input
units were diodes for 2 us until the ring's NOR feedback cleared the second
token. The same run with the truncation-error tolerance trtol at 1 in place of
7 read -4.25 % (against -4.26 % at 3 ns), with one token throughout, so the
second token comes from the integration error of the larger step and not from
the circuit. That run took 65 % more CPU time than 3 ns, and the converter
benches stay at 3 ns. The 4 MHz ripple bench at 6 ns
read 3.507 % against 3.517 % at tt and test mode at 25 ns read the same ratio.
In the whole sign-off run of commit c5aac38 the 6 ns step moved ripple_4m at
ss_cold from 2.69 to 3.34 %, and the run read 161.8 CPU minutes against 153.4
for the run before, because rms16 with unchanged decks took 15 % longer on this
shared machine. Both steps were reverted.

Revision 4
==========

The notes below come from the block benches and converter runs of revision 4, each
named with its run. Converter figures are with the squarer and the feedback mirror
extracted.

The 8 MHz line around the filter
--------------------------------

``ripple_4m`` read 3.52 % at tt and 4.44 % at ss_hot, and the output averaged over
20 ns still swung 2.4 % peak to peak, about three times what tau lets through. A
split of the 4 MHz output at tt (the harmonics of 4 MHz fitted away from the first
40 ns after each chop edge, the spike taken inside those 40 ns, the chop-rate
residue as the means between edges) gave an 8 MHz line of 1.09 % amplitude, a
spike of 2.64 % peak to peak and a residue of 0.04 % at a 2 MHz chop clock, and
0.71 %, 4.17 % and 0.09 % at 1 MHz. With both drawn blocks on their schematics the
line fell to 0.15 %.

The line does not come through vf, which carries 0.17 mV of it, about 0.11 % of
iout at the units' gm/Id. With the mirror extracted and the squarer on its
schematic the ripple read 1.66 %, and with the squarer extracted and the mirror on
its schematic 3.51 %. The squarer's extraction couples the line onto the bias line
vbn (0.57 mV), the bias block's vcp copy turns it into 1.1 to 1.5 mV on the high
impedance vcp, the output cascode's source gout follows its gate, and the MIM on
gout turns that swing into output current. With the cascode's gate on a clean
level the same run read 1.17 %. A larger MIM on gout alone would have made the
line worse.

The cascode's gate now goes through two long nfets (w=0.5 l=20, 160 to 310 kohm
each over the corners) and a 25 x 25 um MIM, about 0.5 us, and the MIM on gout is
8 pF against the spike. The filter's nfets take en as their gate and the filtered
node is pulled to ground in power-down. With their gates at vdd the node started
from 1.26 V after enable, where the nfets barely conduct, and gout took about 4 us
to come down. ``ripple4`` at tt then read 0.44 % (8 MHz line 0.10 %, spike 0.21 %,
residue 0.01 %), and the 1 MHz bench 0.61 %. No supply current was added
(``idd_on`` 232.59 uA at tt).

The coupling of gout to the exchanged unit nodes in the mirror's extraction is
0.17 fF. Removing it from a copy moved the ripple from 0.435 to 0.428 %, so the
mirror's layout was left as it is. An RC on the G copy's own gate line was not
built. vf sits near 0.46 to 0.49 V, where a pfet resistor does not conduct
(760 Mohm for a pfet w=0.42 l=20 with its gate at ground), and an nfet resistor
needs a vss body inside the mirror, which has no vss port. At ss_hot vf itself
still carries 0.95 mV at 4 MHz and 0.48 mV at 8 MHz, which is what is left of the
ripple there (1.28 %).

Loop tail in the ripple window
------------------------------

The ripple benches read the last 3 us of a 23 us run, which at ss_hot still held
about 1.1 % of the loop's own settling. They now hold vf at the level of a bench
replica of F (one unit at Irms/16 from the measured vdd) through an nfet switch
for the first 3 us. A hold of 1 us released vf before the input and the squarer
had settled, and the loop dipped to 12.97 uA against 13.51 uA and then needed
until 16 us. With 3 us the window of a 17 us run moves by 0.06 % at tt and 0.16 %
at ss_hot, and ``ripple4`` takes 103 s of CPU time at tt against 127 s.

IB units out of saturation at ss_hot
------------------------------------

``make sqlaw`` now feeds ga, gb and os from the real feedback mirror (vf held on
a bench copy of F at IB/16) and puts a copy of the input block's 2*I0 return on
sb, so it prints the headroom at the X peaks. At ss_hot the 20 uA positive peak
puts the highest loop gate at 1.435 V and the lowest unit drain at 1.464 V, and
that unit gives 5.2 % less than its saturated copy. At ss_cold it sits at
1.363 V against the 1.36 V line and gives 0.28 % less (highest gate 1.303 V). The pfet exchange switch drops 55 to 70 mV at 14 uA at
ss_hot, not about 30 mV, so the loop's gate must stay near 1.24 V there for a unit
drain at 1.31 V.

Midpoint hold, first cut (not kept)
-----------------------------------

A hold of the midpoint of sa and sb was built and drawn in place of the follower
on sa. A differential pair senses ga and gb by their gates (two nfet_01v8 w=0.42
l=2 on the diode side of a pfet mirror, 5 uA tail) against a reference on two lvt
w=2 l=1 on the output side, which drives df. Two 12 x 12 um MIM halves from sa and
from sb carry the midpoint to df at speed, and no current enters sa or sb. The
reference is an nfet_01v8 diode (w=0.84 l=1) at 5 uA. The step between the pair's
nfet_01v8 inputs and its lvt devices rises with temperature while the diode
falls, and the held mean of ga and gb came out at 1.136 V (ss_hot), 1.135 V
(ss_cold), 1.087 V (tt) and 1.038 V (ff_hot). The sinks became w=48 l=1 with w=30
cascodes. The follower, its replica, the poly resistor and the follower's return
on sb (15 uA) went, and the hold took 10 uA.

On ``make sqlaw`` (schematic) the line was met: highest gate 1.216 V and lowest
unit drain 1.271 V at ss_hot, 1.193 V and 1.302 V at ss_cold, with every unit
within 0.22 % of saturation and the sinks within 0.38 % of X (0.76 % at ff_hot,
where the cascodes sit at 0.08 V). The drawn block passed DRC and LVS, ``sq_law``
read 2.07 to 7.47 % on the extraction and ``squarer_step`` 6.83 % at ss_hot.

The converter did not follow. ``rms16`` read -14.69 % at ss_hot (-15.8 % before)
and -7.93 % at tt (-4.26 % before), and ``rms16_5u`` -25.6 % at ss_hot. Node
probes of the ss_hot run showed ga and gb at 1.315 and 1.335 V and sb from 0.164
to 0.611 V at the 16 MHz peaks, against 1.216 and 0.307 V at DC, so the hold does
not keep the midpoint at the signal frequency. Each sink must carry X/2 at 16 to
24 MHz, and with a 5 uA pair on 0.55 pF of sink gates the midpoint reaches df
mainly through the MIM halves. At tt the schematic read -4.08 % (-4.07 % with the
old w=10 cascodes), so 3.9 points came from the drawn block, which had grown to
63,600 um². Its extraction put 21 fF between the ga and gb trunks and 15 fF from
df to each of sa and sb. Reordering the trunks to ga, os, gb gained 0.3 points.
``make sqedge`` at ss_hot also missed with this cut (-1.13 % at the 5 uA peak,
-2.76 % at the 20 uA peak). The squarer was left as it was, and the hold needs
gain at the signal frequency (a faster stage into the sink gates, or X fed as
+X/2 and -X/2 on sa and sb) and a layout that keeps ga and gb apart.

Midpoint hold, second cut (schematic only)
------------------------------------------

This section records the schematic work; the drawn cut follows below.


The first cut was taken further on the schematic, with ``rms16`` at ss_hot as
the measure (first cut on the schematic: -7.16 % at ss_hot, -4.08 % at tt).

- A follower between the pair and df. The pair's output moves to a node hf, an
  lvt follower (w=4 l=0.35) on hf drives df with a 10 uA pull-down of two NU,
  and the MIM halves move from df to hf, so the midpoint reaches df through the
  follower instead of being divided by 0.55 pF of sink gate: -5.95 %. Node saves
  showed the midpoint moving 59 mV at 16 MHz, hf following it and df following
  hf with a gain of 0.8, so the pair (about 44 uS into 0.58 pF) added little.
- Narrower sinks (w=24 l=0.5, a quarter of the gate area): -6.70 % alone and
  -6.36 % with the follower, because the short sinks' output conductance costs
  more than their gate charge saves.
- The follower with the MIM halves at 8 x 8, 6 x 6 and 4 x 4 um: -4.35, -4.19 and
  -7.33 %. With smaller halves the pair works into less capacitance and gains at
  16 MHz, and below 6 x 6 the common-mode loop loses its margin. The pair doubled
  at 6 x 6 made the hold unstable (-64.4 %), so the 6 x 6 cut has less than a
  factor of 2 in hand.
- X fed as +X/2 on sb and -X/2 on sa by ideal sources in a bench copy (a test of
  the principle, not a design): -5.33 %, worse than X on sb alone. The common
  mode no longer limits ss_hot once the follower is in, so the fold was not
  pursued.

The follower with 6 x 6 um halves reads -4.19 % (ss_hot), -2.25 % (tt), -1.42 %
(ss_cold) and -3.50 % (ff_hot) on ``rms16``, +0.48 % on ``rms16_5u`` at ss_hot,
3.90 % on ``sqstep`` at ss_hot and 239.9 uA on ``supply`` at tt, all on the
schematic. ``make sqlaw`` at ss_hot puts the highest gate at 1.229 V and the
lowest unit drain at 1.281 V, with the sinks within 0.33 % of X. It adds about
12.8 uA at tt against the first cut on the schematic. It is not drawn and was
not run extracted or in a sign-off run, so the squarer as drawn stays.

Midpoint hold, second cut drawn (not kept)
------------------------------------------

The second cut was drawn in the block's old floorplan, with the hold's pair at the
top of the block. It passed DRC and LVS, but ``rms16`` with both blocks extracted
read -21.09 % at ss_hot against -4.20 % on the schematic of the same run set, and
-3.62 % at tt. Node probes at ss_hot showed hf clipped at 1.34 V by the pfet load of
the pair, df no higher than 0.66 V, sa and sb swinging from 0.29 to 0.71 V at 22 us
and the output still rising. Attempts, each one ``rms16`` run at ss_hot:

- pfet loads and follower widened (w=8): -34.2 %; pull-down of df doubled to
  20 uA: -15.7 %; both: -20.7 %;
- 20 uA and 10 x 10 um MIM halves from sa and sb straight onto df: -46.2 %;
- 20 uA and 10 x 10 um halves on hf: -11.8 %, but -5.21 % at tt and -7.48 % at
  ff_hot. Split at ss_hot: -5.20 % on the schematic, -8.39 % with the squarer alone
  extracted and -6.57 % with the feedback mirror alone extracted;
- the block re-placed with the hold's pair, reference and follower under the loop
  and the sink arrays at the bottom, which cut the wiring on ga and gb from 72 and
  77 fF (trunks of 450 and 481 um) to 32 and 38 fF: -9.25 % at ss_hot, -3.04 % at
  tt, -1.73 % at ss_cold and -4.71 % at ff_hot with 20 uA and 6 x 6 um halves.

That cut then lost the 5 uA point: ``rms16_5u`` read -14.5 % at tt and -10.4 % at
ff_hot against -5.47 and -2.48 % before, and -2.37 % on the schematic. At 5 uA the
chop edges pull ga and gb down by about 0.25 V within 2 ns in the extraction. The
pair reads that as a low midpoint, hf falls to 0.67 V and df to 0.08 V, the sinks
let go, and sa and sb rise to 0.97 V before the loop recovers about 100 ns later,
at every edge. The pair sensing os, which the servo holds at the mean of ga and gb
and which moves only 40 mV at the edges, gave -9.35 % at 5 uA and -6.38 % at tt at
20 uA. The cut was not kept; the floorplan and the wide sinks were.

Gate level hold over the follower
---------------------------------

The kept design goes back to the follower xff that holds sa within nanoseconds,
keeps the w=48 sinks and w=30 cascodes of the midpoint cuts, and sets the
follower's gate vff from the pair that holds the mean of ga and gb a step above
vref, with a 24 x 24 um MIM on vff as the pair's dominant pole. sa then comes from
transistors, and the poly resistor is gone. At ss_hot sa settles at 0.36 V instead
of 0.45 V, which gives the loop gates about 0.1 V of room. ``rms16_5u`` at tt
read +2.23 % on the schematic and -3.22 % extracted, ``rms16`` -3.98 % at ss_hot on
the schematic and -6.37 % extracted, where the highest gate still reaches 1.35 V
at the X peaks.

Slow start out of overload at ss_hot
------------------------------------

Once X passes 4*IB the MOS translinear loop has no solution with both I3 and I4
positive and gives at most about 2*IB of isq, so a loop that starts from the filter
floor grows out of overload at a rate set by how far isq stays above its settled
value. Meters between the blocks at ss_hot showed iq at 0.57 uA with IB at 4.9 uA
against 0.87 uA settled at 14.3 uA: sb jumped by 0.4 V once a period, the loop
gates reached 1.43 V and the IB units starved, and the output read 6.5 uA at 10 us
and was still rising at 22 us. The input block clips at the same time, because
the pin current passes I0 = 2*IB + floor, and its pin clamp conducts. A copy of the
clamp now pulls vf down while the input clips. Copies of W/L 0.05, 0.1, 0.5 and 1
read -8.54, -7.98, -6.64 and -6.06 % at ss_hot on ``rms16`` in the re-placed midpoint
cut (-9.25 % without); the kept w=1 l=1 copy reads -6.29 % there and puts about 9 fF of gate
on the pin (w=2 l=2 about 35 fF). ``startup`` at ss_hot read -1.00 % with it. It is off
once I0 carries the peak, so no settled row sees it, and ``rms16_5u`` at tt read
-5.41 % with it in the old squarer against -5.47 % without.

Cut rows of a MIM off the grid
------------------------------

The 30 x 30 um MIM cc failed ``via3.2`` (148 places) once the block was re-placed:
its centre fell on half a grid step, the rows of via3 cuts were snapped one by
one, and neighbouring rows came 0.195 um apart. The MIM's corner is now snapped
before its cuts are laid out; the feedback mirror's GDS is unchanged by it.

2*I0 return at sb
-----------------

The same ``make sqlaw`` runs show the input block's 2*I0 return (four nfet w=24
l=3 at 15.6 uA) moving by 0.45 to 0.97 % of its 62 uA between the X peaks, 0.8 to
1.2 % of X, in both the old squarer and the midpoint hold, against the 0.5 % sink
row. Its output conductance is about 5 uS, so 0.16 V of sb swing moves it by
0.8 uA. It costs about 2 points of the law at the 20 uA point and is not cascoded
yet.

Rotation token lost at a 3 ns step
----------------------------------

``rms16`` at ff_hot read -2.30 % in the sign-off run of commit a06dc9d. At the
chop_clk edge at 11.876 us r2 fell and no unit took the diode role until the next
edge, 250 ns later. For that time the input mirror had no diode, the pin fell to
0 V, sb rose to 0.83 V, the overload copy of the pin clamp pulled vf down, and iout
jumped from 13.2 to 18.0 uA. It was still 2.4 % above its final value in the
20 to 23 us window. Copies of the same deck at ff_hot kept one token at a 1 ns
maximum step (-4.63 %), at 2 ns (-4.64 %), with reltol=1e-4 (-4.58 %) and with
trtol 1 (-4.57 %), for 2.4, 1.6, 2.8 and 2.5 times the CPU time of 3 ns. With the
input delayed by a quarter of its period, though, the 1 ns run lost the token at
5.876 us as well. The clock generator's logic nodes hold a few fC, below
ngspice's default charge tolerance of 10 fC, so the step control never saw their
edges. With chgtol at 0.1 fC and the 3 ns step both phases kept one token and read
-4.58 and -6.07 %, against -6.08 % at a 0.5 ns step, for about the CPU time of
1 ns. The converter fixture now sets that tolerance, and each converter bench's
measurement refuses a run in which the three select lines did not keep exactly one
high for longer than 100 ns. Test mode at 10 ns kept one token at ff_hot (ratio
1.9569).

Slow climb after enable at 24 MHz
---------------------------------

With a 24 MHz, 20 uA input the ``settle`` deck read -5.44 % at ss_hot at a 3 ns
step and -4.86 % at 1 ns, against -0.23 % at tt and -0.55 % at ss_hot at 16 MHz.
The preset and the overload copy of the pin clamp brought the output to 5.3 uA by
3 us, and from there it climbed almost linearly to its 12.0 uA. A meter on iq
showed why: at ss_hot and 24 MHz the loop gates pass the IB units' line, so isq/8
stays at 0.7 to 0.9 uA while IB climbs and only about 0.3 uA is left to charge vf.
The copy had twice the clamp's W/L, so it lifted IB only slowly while the input
clipped. At 1 ns a copy of W/L 4 reached 11.6 uA by 3 us and read -0.16 %, but it
also conducts at the settled signal peaks and moved the final output by +1.8 %,
so it was not kept. The clamp was made smaller instead, which raises the copy's
gain over it without widening the copy. At 1 ns the clamp at w=0.42 l=2 (4.8
times) read -2.13 % and at w=0.42 l=4 (9.5 times) -1.42 %. IB now reaches 8 uA by
3 us, where the clipping ends, and the loop covers the rest. With the converter
benches' settings the kept clamp reads -1.32 % at ss_hot and -0.13 % at ss_cold,
``startup`` at ss_hot -0.82 %, ``rms16`` at tt -2.92 % against -2.99 % with the
old clamp, and ``rms16_5u`` at ff_hot +0.46 % against +0.41 %. The shortfall of
isq at 24 MHz itself stays, as flat_24m_vs_4m shows.

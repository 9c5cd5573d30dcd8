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

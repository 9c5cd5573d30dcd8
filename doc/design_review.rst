Design review
=============

The plan was read by reviewers who had no part in it, working from the
specification and the plan alone. A second reading added three cases. The first
cut was then measured on its own benches and on short block runs, and the
revised plan (revision 3) was read twice more; those findings follow the first
table, numbered as in the review. Each line
gives the failing case, its severity, the fix or the reason for none, and the
row or run that covers it. The figures of the first table are those of the
first cut, from the schematic at tt unless a corner is named, and its runs
(``make law``, ``make pinz``, ``make sqpole``) were the first cut's review decks.
Those decks are now the block benches ``sqlaw``, ``pinz`` and ``sqpole``, and
the second table gives the figures of revision 3. Rows are those of
``signoff/kowtr.limits.toml`` and the project's configuration.

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 40

   * - Failing case
     - Severity
     - Fix
     - Covered by, and where it stands
   * - Loop matching against bandwidth: 30 um² loop devices put the signal-node
       pole near 40 to 55 MHz at ss_hot, so flatness fails, and smaller devices
       break the mismatch row.
     - breaks two rows
     - Loop chopped by drain-side role exchange, offset units chopped on the same
       phases, loop devices small (2 x 1.4 um).
     - ``flat_24m_vs_4m`` (-2.1 to +4.2 % over the corners, met), ``err_16m_20u_mismatch`` (10 samples
       spread from -13.8 to +14.2 %, unmet), run ``make sqpole`` (136 MHz at
       ss_hot against 140 MHz, 8.1 % small-signal loss at 24 MHz, unmet).
   * - Input mirror pole and the missing Kin term: 0.2 pF and an 8 uA trough put
       the input pole near 136 MHz.
     - breaks two rows
     - I0 = 30 uA (10 uA trough), 1 Mohm with 0.1 pF source, diode role rotated
       through three units each chop_clk edge.
     - ``flat_24m_vs_4m``, run ``make pinz`` (7.8 kohm at 24 MHz against 5 kohm,
       input pole 104 MHz against 250 MHz at ss_hot, unmet).
   * - Error budget without margin: 1 % systematic plus 1.9 sigma of 1.6 % left
       no room for the worst of ten samples.
     - breaks a row
     - Budget 0.4 % random after chopping and 1.5 % systematic at tt.
     - ``err_16m_20u_tt`` (-1.05 %, met), ``err_16m_20u_mismatch`` (unmet, see
       above), ``test_ratio_mismatch``.
   * - Power-down current counts a live reference.
     - breaks a row or hides leakage
     - The bench reference is a pfet copy from the measured vdd gated by en, with
       no series switch against a live source.
     - ``idd_off_85c`` (0.005 to 0.15 uA at 85 C, met).
   * - Wake-up and start-up too slow: an overloaded squarer returns at most 2*IB.
     - breaks two rows
     - The squarer rectifies in overload because the sink copy on sb forces
       I4 - I3 = X. A floor detector pulls vf down with 15 uA while IF is under
       about 30 nA, which precharges vf after enable and holds the loop out of its
       zero state.
     - ``settle_20us`` and ``startup`` (both within 0.02 % at every corner, met).
   * - Moderate inversion breaks the square law at the 5 uA point.
     - breaks two rows
     - Loop sized for the headroom at 1.8 V (W/L 1.4). The law error at low levels
       is dominated by the sum node sitting 0.3 V above the diode gates when isq
       is small, not by the inversion level.
     - run ``make law`` (+1.1 % at 20 uA, +15.6 % at 10 uA, +33 % at 5 uA on isq;
       +24 % and +6.4 % on the 5 and 10 uA squares), ``err_16m_5u`` (+18.3 % at tt,
       -47 to +42.5 % over the corners, unmet), ``test_ratio`` (1.60 to 1.81, unmet).
   * - Output headroom: a pfet diode load leaves iout too low at ss_cold.
     - breaks every row at ss_cold
     - F is a pfet diode, IB and iout are sourced from vdd, iout drives the
       amplitude loop's nfet_01v8 diode.
     - Every bench carries that load.
   * - Second reading, case 1: rotation does not cancel an input offset, because
       the squarer squares it, and the 5 uA row had no mismatch run.
     - breaks a row
     - Not fixed. The DC offset of X at the loop is already 1.2 uA without
       mismatch (the copies sit 0.25 V above the diode's drain voltage), worth
       several percent at 5 uA. A servo that nulls the mean of X is the planned
       fix.
     - Project row ``err_16m_5u_mismatch`` (+2.6 to +52.8 % over 4 samples,
       unmet), ``err_16m_5u``.
   * - Second reading, case 2: the headroom budget used the gate-source drop at
       IB, not at the signal peak.
     - breaks rows at ss_cold
     - Confirmed on the schematic. Sources at 0.46 V, gates reach 1.6 V at the
       20 uA peak at tt, which leaves 0.2 V for the IB units. The flipped
       follower on sa and the level-shifted isq diode were added for it.
     - Every row at ss_cold (``err_16m_20u`` reads -29.7 % there, unmet).
   * - Second reading, case 3: chop ripple at a 1 MHz chop clock exceeds 2 %, and
       the ripple row runs without mismatch.
     - breaks a row
     - Not fixed yet.
     - Project row ``ripple_4m_chop1m_mismatch`` (3.2 to 6.7 % over 4 samples,
       unmet).
   * - Crest factor 3 cannot pass at r = 2, whose limit is 2.
     - stretch only
     - A crest-factor mode with a larger r, after the specification is met.
     - ``crest3_tt`` (+2.6 % at tt, stretch, printed). The rectifying overload
       of the squarer keeps the error small despite the limit.
   * - The squarer's own stability was shown nowhere.
     - unshown
     - Added the ``squarer_step`` row. The sum-node follower rang at 250 MHz with
       a damping near 0.2 until an 800 fF feedforward capacitor was added.
     - ``squarer_step`` (0 to 3.7 % over the corners, met).

Review of the first cut
-----------------------

Findings 8 to 26 come from the measurements of the first cut and from two
readings of revision 3 of the plan. Block benches are make targets outside CI
(``make NAME CORNER=...``); rows are sign-off rows. The figures in the last
column are those of the runs named there.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 28 38

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, and where it stands
   * - 8
     - Error measured against the pin current. At 5 uA the pin carries the
       converter's kickback, the DC drawn by the source's 1 Mohm and a
       step-to-step alternation of the trapezoidal rule, so the bench read
       +19.2 % where the output stood +35.4 % above the source.
     - hides a failing row
     - Every error is taken against the ideal source's own current, metered by
       vms ahead of its 1 Mohm and 0.1 pF. The pin current is printed beside it
       as ``pin_rms_ua`` and ``pin_ac_pct`` and never used as the reference.
     - Every error row; rmserr tests in which a spiky, alternating pin column
       leaves the figure unchanged and a source of the wrong amplitude moves it.
       The first cut reads +35.3 % at 5 uA against the source (``make rms16_5u`` at tt, schematic). Now ``err_16m_5u`` reads -5.47 % at tt and -2.47 to -15.8 % over the corners (sign-off run of commit ab6bb86, squarer and feedback mirror extracted).
   * - 9
     - Headroom at ss_cold: the follower that set sa followed the lvt
       threshold, sa sat at 0.53 V, the highest loop gate at 1.57 V, and the IB
       units kept 0.14 V (-31.7 %).
     - breaks err_16m_20u
     - sa set by a 5 uA replica on a high-resistance poly resistor (0.40 to 0.49 V), loop W 3.5 L 1.4, bootstrapped lvt drain switches.
     - ``make sqlaw`` at the four corners (highest gate, lowest sb, sa level),
       ``err_16m_20u`` at ss_cold. ``make sqlaw``: highest gate 1.31 V (tt), 1.31 V (ss_cold), 1.44 V (ss_hot, 0.03 V over the ceiling), 1.28 V (ff_hot); lowest sb 0.25 to 0.33 V; sa 0.40 to 0.49 V, and 0.35 V at the ss_cold crossing with low-resistance poly (listed). ``err_16m_20u`` reads -4.2 % (ss_cold) to -16.3 % (ss_hot) (same run).
   * - 10
     - Square law at low level: the loop's converged error at 5 uA with ideal
       drain levels was +7.3 to +9.0 % (W/L 1.43), plus the drain offset of os
       and a 2.2 % loss of X in the sinks.
     - breaks err_16m_5u and test_ratio
     - Ic of 0.49 uA fed into vf as Ic/8 from the reference, os held at the mean gate level by a servo, cascoded sinks that exchange through their cascode gates.
     - ``make sqlaw`` (converged error at 5, 7, 10, 14 and 20 uA and at the two
       test squares, with and without Ic), ``err_16m_5u``, ``test_ratio``.
       ``make sqlaw``, converged error with Ic 0.49 uA: -1.75 to +1.85 % over 5 to 20 uA at the four corners (1.85 % at ss_cold, 10 uA, against 1.7 %); test squares -0.80 to +2.81 %. Without Ic: up to +14.0 % at 5 uA. ``err_16m_5u`` reads -5.47 % at tt and -2.47 to -15.8 % over the corners (sign-off run of commit ab6bb86, squarer and feedback mirror extracted); ``test_ratio`` is met at every corner, 1.979 to 1.996 (same run).
   * - 11
     - Rotation edges: the incoming unit's drain floated and two units shared
       the diode role for about 2 ns, so X fell by about 42 uA at every edge
       (about +11 % at 5 uA) and the pin jumped 77 mV.
     - breaks err_16m_5u
     - Make-before-break delays removed; rkb leads rk so an outgoing unit reaches sb first; lvt nfet role switches; rotation on every fourth chop_clk edge.
     - ``make inblock`` (squared glitch area per edge at the worst phase),
       ``err_16m_5u``. ``make inblock``: 1.3e-19 to 2.2e-19 A²s per rotation edge, which is 3.6e-20 to 6.4e-20 A²s spread over every chop_clk edge (ff_hot just over 6e-20).
   * - 12
     - Offsets of X: every state carried 3.0 uA at zero input (1.4 uA of it the
       source's DC) and the states differed by 1.75 uA RMS over six samples.
     - breaks the mismatch rows at 5 uA
     - Pin cascode keeps the source capacitance off the mirror node, and I0 follows IB (I0 = 32*IF plus a 3 uA floor). The servo on the mean of X is not built: no sense point was found inside the input block.
     - ``make inblock SEED=1..6`` (offset of each state), ``err_16m_5u_mismatch``,
       ``test_ratio_mismatch``. ``make inblock SEED=1..6`` at tt: state offsets 0.83 uA sigma against 0.7 uA, worst 1.81 uA; common mean of X 0.48 uA with 0.13 uA sigma. ``err_16m_5u_mismatch`` reads -20.2 to -14.8 % (same run); ``test_ratio_mismatch`` reads 1.994 to 2.080 over five samples, and the sixth stopped in d_cosim (same run).
   * - 13
     - Unchopped low-current chain: the 1:8 isq copy, the W 1 L 0.5 nfet fold
       onto vf (about 13 % sigma at 0.9 uA) and F alone gave -13.8 to +14.2 %
       over ten samples.
     - breaks err_16m_20u_mismatch
     - F is one unit of the same w=5 l=16 pfet as every IB unit and the G copy (81 units, common-centroid); the fold is two strings of two w=4 l=20 nfets a side with a cascode holding its diode drain at vf.
     - ``make fbchain SEED=1..6`` (spread of each ratio),
       ``err_16m_20u_mismatch``. ``make fbchain SEED=1..6`` at tt: IB units over IF 0.40 % sigma each, G copy 0.44 %, fold 0.27 %, iout closed on an ideal squarer 0.21 %; the 1:8 isq copy inside the squarer is unchopped and was not sampled. ``err_16m_20u_mismatch`` reads -7.85 to -3.29 % over ten samples, against -13.8 to +14.2 % for the first cut (same run).
   * - 14
     - Ripple at ss_cold, 3.06 %, where tau is shortest.
     - breaks ripple_4m
     - tau set by the gate capacitance of the 82 mirror units plus 3.6 pF of MIM, 5.4 us at ss_cold and 6.1 us at tt before the MIM was added.
     - ``make fbchain`` (tau at tt and ss_cold), ``ripple_4m``. ``make fbchain``: tau 6.1 us (tt), 5.4 us (ss_cold), 6.6 us (ss_hot), 6.6 us (ff_hot) before the MIM was added; 7.4 us at ss_hot with it. ``ripple_4m`` reads 2.7 to 5.6 % (same run), now set by the rotation ripple rather than tau.
   * - 15
     - CI time: 422 CPU minutes, about 211 minutes on two cores against 120.
     - nothing lands
     - A 1 ns maximum step, benches only as long as their rows need, and a
       sequencer hold only as long as the loop needs to settle. .ci/run prints
       the CPU minutes of the sign-off run.
     - The CPU time printed by .ci/run. 153.4 CPU minutes, 22.6 minutes on 8 cores, for the sign-off run of commit 662db6e with the model bench and the flow, against 150; listed as ci_time
   * - 16
     - Chop edges charge isq: each edge put 59 fC into isq at 5 uA (101 fC with
       the mirror units), +13 to +23 % of isq, because the non-overlap gap
       shorted os to the gates while os sat 0.2 to 0.5 V above them.
     - breaks err_16m_5u and test_ratio
     - The os servo holds os at the gate level; bootstrapped drain switches; both switch sets driven from ph1 and ph1b.
     - ``make sqedge`` (charge per edge and effect on isq at 5 and 20 uA, edge
       at zero crossing and at the X peak). ``make sqedge`` at tt: -1.1 fC per edge at 5 uA at the zero crossing (-0.19 % of isq), -1.7 fC at the X peak (-0.30 %); at 20 uA -5.0 fC (-0.27 %) and -9.5 fC (-0.51 % against 0.5 %). Not run at the other corners.
   * - 17
     - Ic at os goes negative: isq is -Ic at every zero crossing, which the
       source-only isq path clips (+1.8 % at 5 uA).
     - breaks err_16m_5u
     - Ic/8 is fed into vf, after the average.
     - ``make fbchain`` (Ic/8 at vf over the corners), ``err_16m_5u``. ``make fbchain``: Ic/8 60.3 to 62.7 nA over the four corners, 3.6 % sigma over six samples against about 2.4 % wanted.
   * - 18
     - A signal-following I0 alone cannot hold both the mirror pole and the
       offset with the source's 0.1 pF on the mirror node.
     - breaks the 5 uA rows
     - A common-gate lvt device at the pin (w=30 l=0.35), cascoded mirror units, I0 following IB.
     - ``make pinz`` at ss_hot, ``make inblock``. ``make pinz``: mirror-node pole with the source's 0.1 pF 119 to 148 MHz at the trough over the corners, 120 MHz at ss_hot; 117 MHz at the fast, hot, low-supply crossing (listed).
   * - 19
     - DC through the source's 1 Mohm: the pin at 0.6 to 1.0 V draws 0.6 to
       1.0 uA, which X carries in every state (+1.4 to +3.9 % at 5 uA).
     - breaks err_16m_5u
     - Not fixed: the servo on the mean of X is not built. The pin sits at 0.28 to 0.34 V, so the 1 Mohm draws about 0.3 uA, and the mean of X is 0.31 to 0.67 uA over the corners.
     - ``make inblock`` (offset common to the states), ``err_16m_5u``. ``make inblock``: mean of X 0.31 to 0.67 uA over the corners. ``err_16m_5u`` reads -5.47 % at tt and -2.47 to -15.8 % over the corners (sign-off run of commit ab6bb86, squarer and feedback mirror extracted).
   * - 20
     - Supply budget: a full-scale fold for I0 adds 28 uA and leaves 237 to
       250 uA.
     - breaks idd_on
     - I0 follows IB, the floor detector's replica is one unit at IF, Ic costs 5 uA.
     - ``idd_on``. ``idd_on`` reads 231 uA at tt (same run)
   * - 21
     - Sum-node window priced with the slope of a device at 30 uA, while the
       slope at 5 uA is many times steeper.
     - breaks err_16m_5u
     - os held by a servo (a symmetric OTA trimming the level shift of the fast isq path).
     - ``make sqlaw``, ``make sqedge``. ``make sqlaw``: os within about 15 mV of the gate level at the middle and high levels, 40 to 100 mV at the smallest isq of each case.
   * - 22
     - The loop's drain switches do not conduct at the loop's levels: ga, gb
       and os sit at 0.96 to 1.25 V at ss_cold, where a pfet switch with a
       grounded gate needs about 1.3 V and an lvt nfet with its gate at vdd
       pinches off.
     - breaks every error row at ss_cold
     - Bootstrapped lvt nfet drain switches; the keeper pfet of each bootstrap is l=2 so the boost starts on every edge.
     - ``make sqlaw`` at ss_cold, ``err_16m_20u``. ``make sqlaw`` at ss_cold: 1.85 % worst converged error. ``err_16m_20u`` reads -4.2 % (ss_cold) to -16.3 % (ss_hot) (same run).
   * - 23
     - The 2*I0 return at sb's lowest point: at sa = 0.35 V sb falls to about
       0.17 V while the return carries 60 uA.
     - breaks err_16m_20u_tt
     - sa at about 0.45 V; sinks cascoded with lvt devices. The input's 2*I0 return at sb is not cascoded.
     - ``make sqlaw`` (lowest sb), ``err_16m_20u``. ``make sqlaw``: lowest sb 0.25 V at ff_hot.
   * - 24
     - A 1 ns rotation overlap misses the edge budget: X falls by I0 - iin
       during the overlap, about 2e-19 A²s per edge against 6e-20.
     - breaks err_16m_5u
     - Rotation on every fourth chop_clk edge.
     - ``make inblock`` (glitch area per edge). ``make inblock`` as in finding 11.
   * - 25
     - Chop edges lose isq when a signal is present: the new signal devices
       start from the old diode gates, up to -0.9 % of the output at 5 uA.
     - breaks err_16m_5u, phase term in flat_24m_vs_4m
     - Both drain-switch sets driven from ph1 and ph1b so roles change at one edge.
     - ``make sqedge`` with the edge at the X peak. ``make sqedge``: -0.30 % at 5 uA with the edge at the X peak, -0.51 % at 20 uA.
   * - 26
     - No speed budget at 5 uA: mirror node, cascode source, gate-node lag and
       sb add to -3 to -4 % at 16 MHz, ss_hot.
     - breaks err_16m_5u
     - Pin cascode and small mirror units (w=16 l=0.6) for the pole; no separate speed row yet.
     - ``err_16m_5u`` at ss_hot, ``make pinz``. ``make pinz``: 16 MHz loss at the trough at the 5 uA point 1.5 % (ss_cold) to 2.4 % (ss_hot, ff_hot) against 2 % for all losses. ``err_16m_5u`` reads -5.47 % at tt and -2.47 to -15.8 % over the corners (sign-off run of commit ab6bb86, squarer and feedback mirror extracted).

Review of revision 3 as built
-----------------------------

Finding 27 comes from the sign-off run of commit 535a459 and from kit figures,
and findings 28 to 32 from one more reading of revision 4 of the plan, which took
them all in. Finding 33 comes from a check of that sign-off run's waveforms, and finding 34
from a settling run at 24 MHz. ``make sqlaw`` now feeds the loop from the real feedback mirror and
a copy of the input's 2*I0 return, and prints the headroom at the X peaks of the
5 and 20 uA points.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 28 38

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, and where it stands
   * - 27
     - The headroom budget left the IB units no margin at ss_hot: with sa held,
       the loop's gate reaches sa + Vgs(42 uA), 1.44 V, while a unit (pfet w=5
       l=16 at 0.88 uA) loses 1 % of its current above 1.36 V at 1.71 V.
     - breaks err_16m_20u, err_16m_5u, flat_24m_vs_4m, settle_20us and startup
       at ss_hot
     - The follower on sa is kept for speed, the sinks widened to w=48 with
       w=30 cascodes, and the follower's gate set by a slow pair that holds the
       mean of ga and gb a step above a transistor reference (sa 0.36 V at
       ss_hot in the converter). The hold of sa and sb at their midpoint was
       built in two cuts and not kept (design failure notes). A copy of the
       input's pin clamp pulls vf down while the input clips, against the slow
       start out of overload.
     - ``make sqlaw`` at ss_hot and ss_cold, the error rows at ss_hot.
       ``make sqlaw`` with the squarer of commit a06dc9d (schematic): highest gate
       1.201 V and lowest unit drain 1.259 V at ss_hot, every unit within 0.19 %
       of saturation at the 20 uA peaks (met at DC); 1.167 V at the ss_cold
       crossing with low MIM. In the sign-off run of commit a06dc9d
       ``settle_20us`` (-1.00 %) and ``startup`` (-0.99 %) are met at ss_hot;
       ``err_16m_20u`` reads -6.37 %, ``err_16m_5u`` -10.15 % and
       ``flat_24m_vs_4m`` -15.5 % there (listed), with the gates peaking at
       1.35 V at 16 MHz. At commit 9b5b501 these read -15.8, -15.8, -28.8, -2.72
       and -3.66 %.
   * - 28
     - The hold carries X/2 at the signal frequency: each sink carries
       2*IB + X^2/(16*IB) - X/2, 15 to 55 uA at 16 to 24 MHz, and the sink
       carrying 55 uA sits at the lowest source.
     - breaks the sink row, err_16m_20u and flat_24m_vs_4m at ss_hot
     - Sinks sized for 55 uA at the lowest source (w=48, cascodes w=30). The
       sinks are driven by the follower on sa, which has gain at the signal
       frequency; the pair that senses ga and gb by their gates only sets its
       level.
     - The first midpoint cut let sb swing from 0.164 to 0.611 V at 16 MHz,
       ss_hot (-14.69 %); the second, drawn, read -9.25 % at ss_hot but -14.5 %
       at 5 uA at tt, because the chop edges drive the pair (runs on their own
       branch, both drawn blocks extracted). ``make sqlaw`` at ss_hot with the
       kept design: sinks within 1.49 % of X at the 20 uA peak, of which the
       2*I0 return carries most (listed as return_sink_row).
   * - 29
     - A larger loop W/L costs more law residue than the row allows (about 2.5
       to 3.1 % for the W/L that would gain 0.12 to 0.17 V).
     - breaks the law row and err_16m_20u_tt
     - W/L left at 2.5, so no law is lost.
     - ``make sqlaw`` (law at 5 to 20 uA at the four corners).
   * - 30
     - IB units with a lower saturation voltage cost sigma or tau, and a lower
       sa alone starves the return.
     - breaks settle_20us or err_16m_20u_mismatch, and the sink row
     - Lower-voltage IB units are not used. sa is lower only where the gate
       level hold puts it (0.36 V at ss_hot, about 0.45 V at tt), with the
       wider sinks.
     - ``make sqlaw`` at ss_hot: lowest sb 0.288 V, sinks within 1.49 % of X.
   * - 31
     - A cascode beside the exchange switch takes back the headroom (0.13 to
       0.2 V on a unit drain).
     - breaks the headroom row
     - No cascode there. The 80 fF on each exchanged unit node stays until the
       mirror's layout removes it. ``make sqlaw`` also shows that the pfet
       exchange switch drops 55 to 70 mV at 14 uA at ss_hot, so the loop's gate
       must stay near 1.24 V for a unit drain at 1.31 V.
     - ``err_16m_20u_tt`` (listed).
   * - 32
     - The output's ripple: a current-mode second pole costs supply current, an
       RC on the G copy's gate line cannot reach a 2 ns spike, and the window
       of the ripple benches held the loop's tail.
     - breaks ripple_4m and ripple_4m_chop1m_mismatch
     - The 8 MHz line was found on the output cascode's gate (vcp), fed from the
       bias line through the squarer's extraction, not on vf. The cascode's
       gate is filtered through two long nfets and a MIM (about 0.5 us), gout
       has 8 pF of MIM, and the ripple benches hold vf at a replica's level for
       3 us. No supply current is added. The G copy's gate-line RC was not
       built, because vf sits near 0.47 V where no pfet resistor conducts.
     - ``ripple_4m`` and ``ripple_4m_chop1m_mismatch``.
       In the sign-off run of commit a06dc9d ``ripple_4m`` reads 0.41 % (tt),
       0.42 % (ss_cold), 0.56 % (ss_hot) and 0.41 % (ff_hot), and
       ``ripple_4m_chop1m_mismatch`` 1.06 to 1.21 % over three samples (met);
       1.28 % at ss_hot and 1.34 to 1.48 % at commit 9b5b501.
       The same bench at a 1 MHz chop clock without mismatch reads 0.61 % (tt),
       0.61 % (ss_cold), 1.86 % (ss_hot) and 0.67 % (ff_hot), single runs
       outside sign-off.
   * - 33
     - At a 3 ns step ``rms16`` at ff_hot lost the rotation token for 250 ns and
       read -2.30 % against -4.58 % with the token kept.
     - hides a failing row
     - A 0.1 fC charge tolerance, and every converter measurement refuses a run without one token.
     - ``err_16m_20u``, ``model_agreement`` and every converter row.
   * - 34
     - Row 4 at 24 MHz: at ss_hot the loop climbs from the floor on a short isq
       and reads -5.44 % 20 us after enable.
     - breaks settle_20us
     - Clamp shrunk to W/L 0.1, so the boost copies it 9.5 times.
     - ``settle_20us_24m``.

The lesser point on the 2*I0 return holds: its output conductance moves it by
0.8 to 1.2 % of X between the X peaks (``make sqlaw`` at ss_hot and ss_cold),
against the 0.5 % sink row. It is taken with the loss at tt and stays listed.

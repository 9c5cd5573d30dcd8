Design review
=============

The plan was read by reviewers who had no part in it, working from the
specification and the plan alone. A second reading added three cases. The first
cut was then measured on its own benches and on short block runs, and the
revised plan (revision 3) was read twice more; those findings follow the first
table, numbered as in the review. Each line
gives the failing case, its severity, the fix or the reason for none, and the
row or run that covers it with its latest figure. Figures come from the
schematic at tt unless a corner is named. Rows are those of
``signoff/kowtr.limits.toml`` and the project's configuration. Runs are make
targets kept outside CI.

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
@@REV3@@

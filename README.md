# KOWTR

KOWTR is the amplitude detector of the crystal oscillator in a SKY130
microcontroller. It is a current-mode true RMS-to-DC converter. It reads the
oscillator core's bipolar current from 4 to 24 MHz and returns its RMS value as
a DC current that the amplitude loop sinks in an nfet diode. A saturated MOS
translinear loop squares the input and divides it by its own bias IB. A
first-order current-mode filter on a MIM capacitor averages the square, and the
filter current is mirrored back as IB, so the loop settles where IB equals the
input RMS. There is no rectifier and the square-law constant cancels. Every ratio
in the fast path is chopped on a 1 to 2 MHz clock. A 2-bit DAC and a
SystemVerilog sequencer let a production tester check the converter without a
16 MHz source.

The circuits are hand-written SPICE on sky130 nfet_01v8, nfet_01v8_lvt, pfet_01v8
and cap_mim_m3_1, one leaf block a file in `ip/`.
The squarer and the feedback mirror are drawn by klayout.db scripts in `layout/`,
and every converter bench simulates both from their extraction.

## Block diagram

```
 iin ─┬─> INPUT (pin cascode, 1:2 rotated, I0 = 2*IB + floor) ──X──> SQUARER ──isq/8──> LPF (fold, Ic/8, C_AV) ──vf──> FBMIRROR ──> IB, IB, 2*IB ──┐
      │                                                                ^ (roles chopped, bootstrapped switches, os servo)   (F unit)   └─> G copy ─> OUTPUT ─> iout
  DAC ┘ (test_en b0 b1 pol)                                            └──────────────────── IB, IB, 2*IB (chopped unit groups) <───────────────────────┘
 CLKGEN: chop_clk -> two-phase chop, three-phase rotation on every fourth edge.   BIAS: ibias (10 uA) and en -> every block.
 SEQ (rtl/kowtr_seq.sv, 2 MHz tester clock): test_en b0 b1 pol, chop_clk in test mode, flag, done.
```

## Results

Figures come from one whole `signoff run`, the CI run of commit e93ebd5. The
squarer and the feedback mirror are simulated from their extracted layouts, and
every other leaf from its schematic with estimated wire loads. Every converter
bench keeps chop_clk at exactly 2 MHz with its edges at one phase of the input,
as a chop clock divided from the crystal would. The error moves with that phase,
so the figures hold for the benches' phase only (see below).

| Row | tt | ss_cold | ss_hot | ff_hot | Limit | Status |
|---|---|---|---|---|---|---|
| err_16m_20u_tt | -2.92 % | | | | within 2 % at tt | unmet |
| err_16m_20u | -2.92 % | -1.56 % | -6.11 % | -4.47 % | within 4 % | unmet at ss_hot and ff_hot |
| err_16m_20u_mismatch | -5.98 to -1.55 % (10 samples) | | | | within 4 % | unmet (2 samples) |
| err_16m_5u | -3.14 % | -2.05 % | -9.44 % | +0.46 % | within 6 % | unmet at ss_hot |
| flat_24m_vs_4m | -3.20 % | -2.76 % | -13.2 % | -3.72 % | within 5 % | unmet at ss_hot |
| ripple_4m | 0.41 % | 0.43 % | 0.58 % | 0.46 % | below 2 % | met |
| settle_20us | -0.05 % | -0.06 % | -0.19 % | -0.05 % | within 2 % | met |
| startup | -0.26 % | -0.19 % | -0.82 % | -0.23 % | within 2 % | met |
| loop_overshoot | 0 % | 0 % | 0 % | 0 % | below 5 % | met |
| squarer_step | 8.37 % | 6.84 % | 6.14 % | 9.71 % | below 10 % | met |
| test_ratio | 1.987 | 1.989 | 1.970 | 1.956 | 2.00 within 4 % | met |
| test_ratio_mismatch | 1.935 to 2.029 (6 samples) | | | | 2.00 within 4 % | met |
| idd_on | 245.2 uA | | | | below 250 uA at tt | met |
| idd_off_85c | 2.3 nA | 1.8 nA | 1.8 nA | 4.4 nA | below 1 uA at 85 C | met |
| model_agreement (model against extracted converter) | +1.37 % | +0.37 % | +3.36 % | +1.99 % | within 2 % | unmet at ss_hot |
| seq_bench, seq_reset (RTL in Icarus, around the model) | 0 failures, 0 unknown outputs | | | | 0 | met |
| seq_drc, seq_antenna (routed sequencer) | 0, 0 | | | | 0 | met |
| seq_setup, seq_hold (routed, slow and fast Liberty, 5 % derate) | slow 147.9 and 0.375 ns, fast 149.1 and 0.155 ns | | | | 0 or more | met |
| model_output_ratio (project, block runs of the model bench) | 15.97 | | | | 16 within 2 % | met |
| err_16m_5u_mismatch (project) | -4.66 to +2.00 % (3 samples) | | | | within 6 % | met |
| ripple_4m_chop1m_mismatch (project) | 1.07 to 1.22 % (3 samples) | | | | below 2 % | met |
| settle_20us_24m (project, row 4 at 24 MHz) | -0.10 % | -0.13 % | -1.32 % | -0.14 % | within 2 % | met |
| crest3_tt (stretch) | -29.5 % | | | | within 5 % | printed |
| kowtr_squarer sq_law (extracted, own configuration) | 5.36 % | 7.34 % | 1.89 % | 2.69 % | -0.1 to 9.4 % | met |
| kowtr_fbmirror fb_unit_ratio (extracted, own configuration) | 16.01 | 16.00 | 15.98 | 16.01 | 16 within 1 % | met |

Both drawn blocks pass Magic and KLayout DRC and netgen LVS. The four planted
faults are caught: the offset branch at os sized for one IB in the feedback
mirror, the G copy one unit short (which moves the output ratio that the bench
`gratio` reads from the model bench's block runs),
a dummy gate on vf in the mirror's layout and an early flag in the sequencer.
At ss_hot and 1.71 V the loop gates still pass the IB units' line at the 16 MHz X
peaks, which is what the rows unmet there have in common.

These cases fail beyond the table:

- With chop_clk at exactly 2 MHz and the 16 MHz, 20 uA input delayed by a quarter,
  a half and three quarters of its period against the benches' phase, the error
  reads -2.92 (the benches' phase), -3.99, -4.49 and -3.66 % at tt, and -4.47,
  -5.98, -6.02 and -5.15 % at ff_hot. At 5 uA and tt eight phases an eighth of a
  period apart read from -2.72 to -7.15 %. So err_16m_20u and err_16m_5u fail at
  tt at some phases.
- err_16m_20u reads -5.11 % at 1.71 V and 85 C with typical transistors and
  -4.82 % with fast ones.
- The error rows hold for sine inputs. 4 MHz pulse trains of 20 uA peak and
  crest factor 2 read -6.99 % at tt (alternating pulses T/8 wide at half height)
  and -7.85 % at tt, -8.44 % at ff_hot and -10.69 % at ss_hot (a one-sided train,
  +20 uA for a fifth of the period and -5 uA for the rest), each the mean over
  34 to 40 us.

These figures are single runs of the converter decks outside sign-off on the
design of commit e93ebd5, with the squarer and the feedback mirror extracted and
the converter benches' step and tolerance, each with one rotation token
throughout.

`signoff/pending` lists every unmet row and open part with its figure, its
attempts and the reason, and CI prints it. Until it is empty the verdict is
SIGNOFF OPEN, not SIGNOFF PASS. The datasheet
(`doc/datasheet.rst`) has the same figures with their limits, plots and known
limits, and the model's long records are in `doc/records.rst`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| iin | in | bipolar input current, pin held near 0.3 V by the input cascode |
| iout | out | RMS current sourced into the amplitude loop's nfet diode, 0 V to vdd - 0.5 V |
| ibias | in | 10 uA reference into the pin, off when en = 0 |
| en | in | 1 = on, 0 = power-down |
| chop_clk | in | 1 to 2 MHz square wave |
| test_en, b0, b1, pol | in | test-mode DAC control (5 uA x (b0 + 2*b1), pol = 1 sources into iin) |

## Use

The converter's main bench, the 16 MHz error at 20 uA peak at tt:

    make rms16

The tests (measurement and fit scripts, sequencer testbench around the model),
which CI calls:

    make test

Any other bench runs the same way (`make flat CORNER=ss_hot`). The block benches
in `benches/blocks/` run one leaf at one corner outside CI, with a fixed-seed
mismatch sample on request (`make sqlaw CORNER=ss_cold`, `make inblock SEED=3`).
`make sqlaw` feeds the squarer from the real feedback mirror and a copy of the
input's 2*I0 return and prints, besides the law, the headroom at the X peaks of
the 5 and 20 uA points (loop gates, sources, each IB unit's drain-source voltage
and current, the sinks and the return).
`make layout` draws the two layouts into `build/layout/` and `make layout-png`
renders their pictures. `make model CORNER=ss_cold` runs the model bench at one
corner, `make seq-flow` takes the sequencer through the stock OpenROAD flow into
`build/flow/`, `make model-records` runs the model's long records into
`doc/records/`, and `make datasheet RUN="..."` writes the datasheet's results
table and plots from a finished sign-off run in `build/signoff/`.

## Sign-off

The project needs `signoff`, the machine's sign-off command (`signoff help`).
CI runs `signoff run` whole on every configuration in `signoff/`, after building
the sequencer image and the layouts, and prints `signoff/pending`. The converter
is judged by `signoff/kowtr.toml` (kind models); the squarer and the feedback
mirror each have a configuration of kind analog with DRC, LVS, extraction, one
row on the block alone and, for the mirror, the layout fault. The last line of a run is its
verdict, and only SIGNOFF PASS is signed off. While rows stand in
`signoff/pending` the verdict is SIGNOFF OPEN.

The tools come with the machine: ngspice 45 with XSPICE d_cosim, Icarus Verilog,
Yosys with read_slang, OpenROAD and the stock OpenROAD flow (`FLOW_HOME`),
OpenSTA, Magic, Netgen, KLayout with its Python module (`PYTHON_EXE`), the sky130A
kit under `PDK_ROOT` and `signoff`. `.ci/run` installs the rest (make, patch,
time, numpy, pytest), and `make test` installs numpy and pytest itself where they
are missing. The records and the datasheet's plots also need matplotlib, which
their make targets install.

The whole sign-off run of commit e93ebd5 took 315.6 CPU minutes (47.5 minutes
on 8 cores, the first few beside four single bench runs), over the 150 CPU
minutes that keep CI inside 120 minutes on a 2-core machine, and is listed in
`signoff/pending` as ci_time. The run of commit 39b00d5 took 224.3; the rise
comes from the converter benches' charge tolerance and the new `settle24` bench.
`.ci/run` prints the figure of every run. The
converter benches use KLU, a 3 ns step with a charge tolerance of 0.1 fC and
windows no longer than their rows need, the ripple benches start with vf held at
a replica's level and stop at 17 and 20 us, and test mode runs at a 10 ns step.
With ngspice's default charge tolerance the input rotation lost its token at
ff_hot, so each converter bench's measurement refuses a run in which the rotation
did not keep exactly one select line high (the supply bench, which writes no
waveform, has no such check).

## Layout of the repository

| Path | Contents |
|---|---|
| `ip/` | leaf subcircuits and the top level `kowtr.spice` |
| `benches/` | ngspice decks, one a bench, the shared fixture, the ripple benches' loop start and the squarer harnesses |
| `benches/blocks/` | block benches, one leaf at one corner, outside CI |
| `layout/` | klayout.db drawing scripts and their shared device module |
| `rtl/` | sequencer and its testbench |
| `model/` | real-number model, its testbenches, the model bench's decks and the fit at tt |
| `flow/` | the sequencer's configuration, constraints and timing script for the stock flow |
| `tools/rmserr.py` | error, ripple, settling, ratio and overshoot measurement |
| `tools/modelbench.py`, `tools/modelfit.py` | model bench and its parameter fit |
| `tools/flowfig.py` | the flow's DRC, antenna and slack figures |
| `tools/records.py`, `tools/rowtable.py`, `tools/plots.py` | model records, results table and plots |
| `tools/corner.py` | model header of one corner for the block benches |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, model records, design review and failure notes |

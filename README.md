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

The circuits are hand-written SPICE on sky130 nfet_01v8, nfet_01v8_lvt, pfet_01v8,
cap_mim_m3_1 and one high-resistance poly resistor, one leaf block a file in `ip/`.
The squarer and the feedback mirror are drawn by klayout.db scripts in `layout/`,
and every converter bench simulates their extraction.

## Block diagram

```
 iin ─┬─> INPUT (pin cascode, 1:2 rotated, I0 = 2*IB + floor) ──X──> SQUARER ──isq/8──> LPF (fold, Ic/8, C_AV) ──vf──> FBMIRROR ──> IB, IB, 2*IB ──┐
      │                                                                ^ (roles chopped, bootstrapped switches, os servo)   (F unit)   └─> G copy ─> OUTPUT ─> iout
  DAC ┘ (test_en b0 b1 pol)                                            └──────────────────── IB, IB, 2*IB (chopped unit groups) <───────────────────────┘
 CLKGEN: chop_clk -> two-phase chop, three-phase rotation on every fourth edge.   BIAS: ibias (10 uA) and en -> every block.
 SEQ (rtl/kowtr_seq.sv, 2 MHz tester clock): test_en b0 b1 pol, chop_clk in test mode, flag, done.
```

## Results

@@RESULTS@@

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

The tests (measurement tool, sequencer testbench), which CI calls:

    make test

Any other bench runs the same way (`make flat CORNER=ss_hot`). The block benches
in `benches/blocks/` run one leaf at one corner outside CI, with a fixed-seed
mismatch sample on request (`make sqlaw CORNER=ss_cold`, `make inblock SEED=3`).
`make layout` draws the two layouts into `build/layout/` and `make layout-png`
renders their pictures.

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
Yosys, Magic, Netgen, KLayout with its Python module (`PYTHON_EXE`), the sky130A
kit under `PDK_ROOT` and `signoff`. `.ci/run` installs the rest (make, patch,
numpy, pytest), and `make test` installs numpy and pytest itself where they are
missing.

@@CPU@@

## Layout of the repository

| Path | Contents |
|---|---|
| `ip/` | leaf subcircuits and the top level `kowtr.spice` |
| `benches/` | ngspice decks, one a bench, and the shared fixture |
| `benches/blocks/` | block benches, one leaf at one corner, outside CI |
| `layout/` | klayout.db drawing scripts and their shared device module |
| `rtl/` | sequencer and its testbench |
| `tools/rmserr.py` | error, ripple, settling, ratio and overshoot measurement |
| `tools/corner.py` | model header of one corner for the block benches |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review and failure notes |

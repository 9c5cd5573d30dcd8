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

## Block diagram

```
 iin ──┬──> INPUT (1:2, rotated) ──X──> SQUARER ──isq──> LPF (1:8, C_AV 30 pF) ──vf──> FBMIRROR ──> IB, 2*IB ──┐
       │                                  ^  (roles chopped)                           (F diode)  └─> G copy ─> OUTPUT ─> iout
   DAC ┘ (test_en b0 b1 pol)              └──────────────── IB, IB, 2*IB (chopped units) <──────────────────────────┘
 CLKGEN: chop_clk -> two phases and three-phase rotation.   BIAS: ibias (10 uA) and en -> every block.
 SEQ (rtl/kowtr_seq.sv, 2 MHz tester clock): test_en b0 b1 pol, chop_clk in test mode, flag, done.
```

## Results

Figures come from the schematic with estimated wire loads, from one whole
`signoff run` (the CI run) at commit dee23f6. The rotation of the clock generator
was made self-correcting after it, and `make rms16` then gave -1.47 % at tt and
`make flat CORNER=ss_cold` gave +4.27 %. No block is drawn yet, so there is no
extracted figure.

| Row | tt | ff_hot | ss_hot | ss_cold | Limit | Status |
|---|---|---|---|---|---|---|
| err_16m_20u_tt | -1.05 % | | | | within 2 % at tt | met |
| err_16m_20u | -1.05 % | +5.32 % | -5.66 % | -29.7 % | within 4 % | unmet |
| err_16m_20u_mismatch | -13.8 to +14.2 % (10 samples) | | | | within 4 % | unmet |
| err_16m_5u | +18.3 % | +42.5 % | +6.86 % | -47.0 % | within 6 % | unmet |
| flat_24m_vs_4m | -0.27 % | -0.65 % | -2.11 % | +4.23 % | within 5 % | met |
| ripple_4m | 1.73 % | 1.83 % | 1.68 % | 3.06 % | below 2 % | unmet |
| settle_20us | 0.0001 % | -0.013 % | -0.008 % | -0.002 % | within 2 % | met |
| startup | -0.0008 % | -0.0002 % | -0.002 % | -0.004 % | within 2 % | met |
| loop_overshoot | 0 % | 0 % | 0 % | 0 % | below 5 % | met |
| squarer_step | 1.33 % | 3.66 % | 0 % | 0.91 % | below 10 % | met |
| test_ratio | 1.73 | 1.60 | 1.71 | 1.81 | 2.00 within 4 % | unmet |
| test_ratio_mismatch | 1.65 to 1.77 (6 samples) | | | | 2.00 within 4 % | unmet |
| idd_on | 211 uA | | | | below 250 uA at tt | met |
| idd_off_85c | 0.033 uA | 0.152 uA | 0.005 uA | 0.005 uA | below 1 uA at 85 C | met |
| seq_bench, seq_reset | 0 failures, 0 unknown outputs | | | | 0 | met |
| crest3_tt (stretch) | +2.62 % | | | | within 5 % | printed |

`signoff/pending` lists every row and part that is not met or not built yet,
with its figure and reason, and CI prints it. Until it is empty the verdict is
SIGNOFF OPEN, not SIGNOFF PASS.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| iin | in | bipolar input current, pin near 0.7 V |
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

Any other bench runs the same way (`make flat CORNER=ss_hot`). `make law`,
`make pinz` and `make sqpole` are the design-review runs, kept outside CI.

## Sign-off

The project needs `signoff`, the machine's sign-off command (`signoff help`).
CI runs `signoff run` whole on every configuration in `signoff/`, after building
the sequencer image, and prints `signoff/pending`. The last line of a run is its
verdict, and only SIGNOFF PASS is signed off. While rows stand in
`signoff/pending` the verdict is SIGNOFF OPEN.

The tools come with the machine: ngspice 45 with XSPICE d_cosim, Icarus Verilog,
Yosys, the sky130A kit under `PDK_ROOT` and `signoff`. `.ci/run` installs the
rest (make, patch, numpy, pytest).

## Layout of the repository

| Path | Contents |
|---|---|
| `ip/` | leaf subcircuits and the top level `kowtr.spice` |
| `benches/` | ngspice decks, one a bench, and the shared fixture |
| `benches/review/` | design-review runs |
| `rtl/` | sequencer and its testbench |
| `tools/rmserr.py` | error, ripple, settling, ratio and overshoot measurement |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review and failure notes |

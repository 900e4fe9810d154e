# bamboo-bias

bamboo-bias is a 10 uA constant-gm bias generator in SKY130, delivered as hard IP for a
wearable biopotential chip with eight amplifier channels. A beta multiplier (K = 4) sets a
current whose gm is 1/R_S, where R_S is a string of res_high_po units that a 7-bit code
shortens. At every power-up a ninth copy of the current is steered into an off-chip 50 kohm
precision resistor, a comparator weighs its drop against a 0.5 V reference, and a SAR
controller finds the code at which the two agree. The controller then raises ready, holds
the code, and switches the comparator and the calibration copy off. Eight cascoded PMOS
outputs carry the trimmed current to the amplifier channels.

```
  clk ─> drivers ─ clk_buf ─> cmp_latch <─ cmp_preamp <─ rext (50 kohm, 10 pF, off chip)
           ^   │                  │            ^  ^
           │   │                  │ cmp        │  └─ vref (0.5 V)
           │   │                  v            │ pg (tail)
           │   └──── sar_ctrl (SystemVerilog in d_cosim) ──> code[6:0], ready, cal_en
           │                      │ code, cal_en
           │                      v
           │               trim_array ─ rs ─ bias_core ─ pg, pc ─> mirror_bank ─> iout[7:0]
           │                                   ^  │                    └─ ical ─> rext
           └──────────── run ──────────── startup (detector, supply check, injector)
```

The PMOS mirror runs in moderate to weak inversion (240/3 devices, V_SG near 1.1 V at
ss_cold), because pfet_01v8 needs about 1 V of V_SG and everything below the diode must fit
in about 0.5 V at 1.62 V. The trim string spans 9.1 to 21.0 kohm at tt (ratio 2.31), which
covers the untrimmed current at the five corners and at the crossings of process, resistor
and temperature with every calibrated code between 21 and 97.

## Ports

The top level is the subcircuit `bamboo_bias` in `spice/bamboo_bias.spice`.

| port | direction | meaning |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| clk | input | 100 kHz calibration clock |
| vref | input | 0.5 V reference for the comparator |
| rext | output | calibration copy into the off-chip 50 kohm resistor (10 pF of pad) |
| iout0 to iout7 | output | 10 uA each, sourced into 0 V to 0.9 V |
| code0 to code6 | output | trim code, high bit shorts its segment, so a higher code gives more current |
| ready | output | high once calibration is done and the code is held |

Inside, every net that crosses between the logic and the analog blocks passes a
non-inverting pair of inverters in `drivers`, so each keeps the level below.

| net | from, to | active level and meaning |
|---|---|---|
| code0 to code6 | SAR to trim_array | high shorts the bit's segment, so the current rises with the code |
| cal_en | SAR to comparator, mirror_bank and trim_array | high while calibrating, which turns on the comparator, ical and the half-LSB segment |
| cmp | cmp_latch to SAR | high when rext is above vref, that is, the current is too high |
| run | startup to SAR | high when the loop conducts and the supply has headroom, and low resets the SAR |

The SAR samples cmp and steps the trial on the falling edge of clk, and the
latch decides on the rising edge, so each trial gets half a period to settle.
ready rises on the 14th falling edge after the first one that samples run high
(a synchroniser flop, two synchronised high samples, four settling cycles and
seven decisions). A low
run shorter than two clock samples is ignored once ready is high, so a legal
supply step does not erase the trim. Before ready, a low run restarts the
search at once and holds the code at 64, so the loop starts from mid-scale.

## Results

Every figure below is from the schematic (no block is drawn yet), from `signoff run
signoff/bamboo_bias.toml` unless the row says otherwise. The limits are the specification's.

| row | limit | figure | where |
|---|---|---|---|
| calibrated output error, typical | 4% | 0.50% | tt |
| calibrated output error, every corner | 4% | 0.50% worst | tt (0.008% at ss_cold) |
| calibrated error with mismatch, 20 samples | 4% | 2.00% worst | tt |
| calibrated error, every corner (stretch) | 2% | 0.50% worst | tt |
| supply sensitivity S, held code | 0.06 | 0.0125 worst | ss_hot |
| copy mismatch, 30 samples | 1% sigma | 0.50% worst | tt |
| output compliance, 0 to 0.9 V | 1% | 0.038% | ss_cold |
| time to ready from a 10 us ramp | 300 us | 160 us worst | ss_cold |
| core start-up | 50 us | 20.5 us worst | ss_cold |
| loop settling after a 1.62/1.98 V step | 10 us | never leaves 0.5% | all corners |
| supply current after calibration, less outputs | 60 uA | 33.5 uA | tt |
| comparator offset, 30 samples | 2.5 mV sigma | 0.92 mV | tt |
| model agreement, logic bench, reset test, flow | | not built yet | see signoff/pending |

Three rows of the project's own hold the cases that the design review added:

| row | limit | figure | where |
|---|---|---|---|
| trim code inside the usable codes 4 to 123 | margin of at least 0 codes | 28 codes least | ff_hot (code 32) |
| ready held through the 1.98 V to 1.62 V step in 1 us | no dip | none | all corners |
| ready while the supply stalls at 1.4 V | at most 0.7 V | 36 uV worst | ff_hot |

The whole circuit at tt, from `make calibrate` (one ngspice run of about 15 s of CPU on this
machine, whole circuit on transistors with the SAR in d_cosim):

| output | iout0 | iout1 | iout2 | iout3 | iout4 | iout5 | iout6 | iout7 |
|---|---|---|---|---|---|---|---|---|
| current (uA) | 10.05 | 10.05 | 10.05 | 10.05 | 10.05 | 10.05 | 10.05 | 10.05 |

The final code is 69, the same code that a DC search of the loop finds at tt, and ready rises
150 us after the start of the supply ramp. The outputs are equal here because this run has no
mismatch.

## Using it

Two commands do all the set-up work:

| command | what it does |
|---|---|
| `make calibrate` | builds the leaf netlists and the SAR library, runs the whole circuit calibrating at tt, and prints the eight currents, the code, the time to ready, the error and the supply current |
| `make test` | builds everything, runs the unit tests (`tclsh tests/run.tcl`), then `signoff run` on each configuration in `signoff/` |

`.ci/run` installs the Debian packages the build uses and calls `make test`.

The project needs ngspice 45 with its `vlnggen` script, xschem, Verilator, and
`signoff`, the sign-off command, all of which the machine image provides. `signoff`
judges every row of the specification over corners and mismatch. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`, which is the list of open items.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf schematics, one block a file (bias_core and startup are kept by hand as columns from vdd to vss; mirror_bank and trim_array are typed out by `xschem/regular_schematics.py` beside them, the drivers by `scripts/gen_drivers.tcl`) |
| `spice/` | hand-written levels above the leaves: `bias_loop.spice` and the top level `bamboo_bias.spice` |
| `rtl/` | the SAR controller and its d_cosim wrapper |
| `benches/` | the sign-off benches, with shared fixtures in `benches/include/` and design runs in `benches/design/` |
| `scripts/` | the supply-sensitivity measurement and the schematic generators |
| `tests/` | unit tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the configuration, the copy of the locked limits, and the pending list |
| `doc/` | the design review, the design failures met, and notes |

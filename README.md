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
| ready | output | high once calibration is done and the code is held; low during calibration and after a failed search |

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
seven decisions). A low run shorter than two clock samples is ignored once
ready is high, so a legal supply step does not erase the trim. Before ready, a low run restarts the
search at once and holds the code at 64, so the loop starts from mid-scale.

A search that ends at code 0 or 127 has failed, because every corner and
crossing calibrates between codes 21 and 97. This happens when the calibration
pin is open or shorted. ready then stays low, the code returns to 64 and cal_en
falls, so the comparator and ical are off, until run falls and a new search
starts. Two searches in a row that a dip of run cuts off at a trial of code 112
or more fail in the same way, because the start-up block's supply check drops
run there at 1.62 V when the pin is shorted. Only a low run seen on two clock
samples clears that count.

After a failed search the eight outputs carry the untrimmed mid-scale current
(9.42 uA at tt in the schematic design run `code_sweep`), which can be off by
the full trim range. The chip should treat ready still low after the search
time as a board fault and not rely on the bias accuracy.

## Results

Every figure below is from `signoff run signoff/bamboo_bias.toml` unless the row says
otherwise. bias_core, startup, trim_array and mirror_bank are simulated from their
extracted layout, and the comparator and the drivers from their schematics, which is why
signoff labels the rows "on the schematic". The limits are the specification's.

| row | limit | figure | where |
|---|---|---|---|
| calibrated output error, typical | 4% | 0.31% | tt (code 69) |
| calibrated output error, every corner | 4% | 0.77% worst | ff_hot (code 31) |
| calibrated error with mismatch, 20 samples | 4% | 1.50% worst | tt |
| calibrated error, every corner (stretch) | 2% | 0.77% worst | ff_hot |
| supply sensitivity S, held code | 0.06 | 0.0126 worst | ss_cold |
| copy mismatch, 30 samples | 1% sigma | 0.48% worst | tt |
| output compliance, 0 to 0.9 V | 1% | 0.037% | ss_cold |
| time to ready from a 10 us ramp | 300 us | 160 us worst | ss_cold |
| core start-up | 50 us | 21.3 us worst | ss_cold |
| loop settling after a 1.62/1.98 V step | 10 us | 1.13 us worst | ss_cold |
| supply current after calibration, less outputs | 60 uA | 33.6 uA | tt |
| comparator offset, 30 samples | 2.5 mV sigma | 0.92 mV | tt |
| model agreement, logic bench, reset test, flow | | not built yet | see signoff/pending |

The calibrated codes are 69, 91, 72, 55 and 31 at tt, ss_cold, ss_hot, ff_cold and
ff_hot. The same corners on the schematic gave 69, 90, 71, 56 and 32, so the layout moves
the trim by one code at most.

Rows of the project's own hold the cases that the design reviews added:

| row | limit | figure | where |
|---|---|---|---|
| trim code inside the usable codes 4 to 123 | margin of at least 0 codes | 27 codes least | ff_hot (code 31) |
| ready held through the 1.98 V to 1.62 V step in 1 us | no dip | none | all corners |
| ready while the supply stalls at 1.4 V | at most 0.7 V | 36 uV worst | ff_hot |
| peak gain of the core's positive-feedback loop | at most -3 dB | -3.13 dB worst | ss_hot |
| phase margin of any loop that crosses 0 dB | at least 60 degrees | 85.5 degrees (bias branch) | ff_cold |
| ready with the calibration pin open or shorted | at most 0.5 V | 83 uV worst | ff_hot |
| code after a failed search | 64 | 64 | all corners |
| cal_en after a failed search | at most 0.5 V | 83 uV worst | ff_hot |
| start-up from pc and ng high at 1.98 V | 50 us, one run edge | 2.02 us, one edge | ss_cold |

The core's loop never reaches 0 dB, so its phase margin is reported as 180
degrees. With the pin shorted at ss_cold the supply check cuts off two
searches at code 112 before the controller gives up, so cal_en falls 240 us
after the start of the supply ramp (run rises at 22 us, the cuts come at 115
and 205 us, in the extracted `pin_shorted` deck rerun with run saved).

The whole circuit at tt, from `make calibrate` (one ngspice run of about 100 s on this
machine, whole circuit on transistors with the four drawn blocks extracted and the SAR in d_cosim):

| output | iout0 | iout1 | iout2 | iout3 | iout4 | iout5 | iout6 | iout7 |
|---|---|---|---|---|---|---|---|---|
| current (uA) | 10.03 | 10.03 | 10.03 | 10.03 | 10.03 | 10.03 | 10.03 | 10.03 |

The final code is 69, the same code that a DC search of the loop finds at tt, and ready rises
150 us after the start of the supply ramp. The outputs are equal here because this run has no
mismatch.

## Layout

The four blocks of the loop are drawn by one Magic script, `layout/draw.tcl`,
which places the kit's own devices with Magic's sky130 generators and joins
them with explicit paths. `make layout` writes `build/layout/BLOCK.gds` for
each block, and `make plots` redraws the plots in `doc/` from those files. The
comparator, the drivers and the SAR are not drawn, and neither is the routing
between the blocks. The whole circuit therefore runs on the four extracted
blocks joined by ideal wires, and only the comparator's nets keep an estimated
load in `spice/bamboo_bias.spice`.

| block | area (um²) | area goal (um²) | devices after LVS | wiring C (fF) | matching |
|---|---|---|---|---|---|
| bias_core | 4,804 | 6,000 | 13 | 709 | N1 and N2 as 2 + 8 units of 1.5/4 in one row (D N2 N2 N1 N2 N2 N2 N2 N1 N2 N2 D). P1, P2 and P3 as 20 pairs of 15/3 fingers in one row, mirrored about the middle, with a dummy finger at each end. Cascodes beside the devices they serve |
| startup | 2,362 | 2,500 | 51 | 418 | The 0.5/20 stack M2 to M9 folded into eight rows in one ring, M21 in an n-well of its own on mid |
| trim_array | 4,473 | 6,000 | 67 | 389 | res_high_po units in four rows with a dummy at each end, each segment's switch at the end of its row |
| mirror_bank | 10,684 | 16,000 | 20 | 2,383 | Nine copies of 16 fingers of 15/3 in four rows, two drains a row each, placed mirror-wise and with the middle rows reversed, so every copy shares the array's centroid. Dummies at both ends, cascodes above |

Every block has no DRC error in Magic's full rules or the kit's KLayout deck,
and its layout matches its schematic in Netgen (`signoff run
signoff/BLOCK.toml`, SIGNOFF PASS for each). The LVS device counts are after
parallel fingers are merged and tied-off dummies dropped. Each block alone
meets its own row on the extracted netlist: supply sensitivity at most 0.0129
(bias_core) and 0.0114 (trim_array) against 0.06, core start-up at most 20.6
us (startup) against 50 us, and output compliance 0.040% (mirror_bank) against
1%. The planted fault `tests/faults/n2_unit_source_on_vss.patch` moves one N2
unit's source strap from rs to vss, and LVS of bias_core must fail with it.

![bias_core](doc/layout_bias_core.png)
![startup](doc/layout_startup.png)
![trim_array](doc/layout_trim_array.png)
![mirror_bank](doc/layout_mirror_bank.png)

## Using it

Two commands do all the set-up work:

| command | what it does |
|---|---|
| `make calibrate` | builds the leaf netlists, the layouts and the SAR library, runs the whole circuit calibrating at tt, and prints the eight currents, the code, the time to ready, the error and the supply current |
| `make test` | builds everything, runs the unit tests (`tclsh tests/run.tcl`), then `signoff run` on each configuration in `signoff/` |

`.ci/run` installs the Debian packages the build uses and calls `make test`.

The project needs ngspice 45 with its `vlnggen` script, xschem, Verilator, Magic with the
kit's set-up, and `signoff`, the sign-off command, all of which the machine image provides. `signoff`
judges every row of the specification over corners and mismatch. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`, which is the list of open items.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf schematics, one block a file (bias_core and startup are kept by hand as columns from vdd to vss; mirror_bank and trim_array are typed out by `xschem/regular_schematics.py` beside them, the drivers by `scripts/gen_drivers.tcl`) |
| `spice/` | hand-written levels above the leaves: `bias_loop.spice` and the top level `bamboo_bias.spice` |
| `layout/` | the Magic script that draws the four analog blocks of the loop |
| `rtl/` | the SAR controller and its d_cosim wrapper |
| `benches/` | the sign-off benches, with shared fixtures in `benches/include/` and design runs in `benches/design/` |
| `scripts/` | the supply-sensitivity measurement and the schematic generators |
| `tests/` | unit tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the configuration, the copy of the locked limits, and the pending list |
| `doc/` | the design review, the design failures met, the layout plots and `layout_png.py`, which draws them with KLayout |

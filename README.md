# bamboo-bias

bamboo-bias is a 10 uA constant-gm bias generator in SKY130, delivered as hard IP for a
wearable biopotential chip with eight amplifier channels. A beta multiplier (K = 4) sets a
current whose gm is 1/R_S, where R_S is a string of res_high_po units that a 7-bit code
shortens. At every power-up a ninth copy of the current is steered into an off-chip 50 kohm
precision resistor, a comparator weighs its drop against a 0.5 V reference, and a SAR
controller finds the code at which the two agree. The controller then raises ready, holds
the code, and switches the comparator and the calibration copy off, each over a ramp of
several microseconds so that its charge does not kick the outputs. Eight cascoded PMOS
outputs carry the trimmed current to the amplifier channels. A supply monitor with a bias of
its own resets the controller at power-up and lets it calibrate only while the supply and
the reference leave the loop and the comparator enough headroom. After the first result a
tracking pass walks the held code back to 10 uA, one step a clock period with ready kept
high, whenever the supply changes band or the chip raises `recal`.

```
  clk ─> drivers ─ clk_buf ─> cmp_latch <─ cmp_preamp <─ rext (50 kohm, 10 pF, off chip)
           ^   │                  │            ^  ^
           │   │                  │ cmp        │  └─ vref (0.5 V)
           │   │                  v            │ pg (tail)
           │   └──── sar_ctrl (SystemVerilog in d_cosim) ──> code[6:0], ready, cal_en
           │                 ^  ^ │ code, cal_en    recal (from the chip's logic)
           │                 │    v
           │                 │  trim_array ─ rs ─ bias_core ─ pg, pc ─> mirror_bank ─> iout[7:0]
           │                 │                      ^  │                    └─ ical ─> rext
           │                 │      cal_en, pg ─> cal_ramp ─> cal_soft (ical switch, preamp loads)
           ├──── run ────────┼─────────── startup (detector, injector)
           │                 │
           └── por_n, vdd_ok, vdd_high ┴─ supply_monitor <─ vdd, vref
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
| recal | input | a rising edge after ready asks for a tracking pass; synchronised in the SAR, ignored before the first result, after a failed search and during a pass |
| rext | output | calibration copy into the off-chip 50 kohm resistor (10 pF of pad) |
| iout0 to iout7 | output | 10 uA each, sourced into 0 V to 0.9 V |
| code0 to code6 | output | trim code, high bit shorts its segment, so a higher code gives more current |
| ready | output | high once calibration is done and the code is held, while vdd is above the monitor's trip. It stays high through every tracking pass. It is low before the first result, after a failed search and while vdd is below the trip |

Inside, every net that crosses between the logic and the analog blocks passes a
non-inverting pair of inverters in `drivers`, so each keeps the level below.

| net | from, to | active level and meaning |
|---|---|---|
| code0 to code6 | SAR to trim_array | high shorts the bit's segment, so the current rises with the code |
| cal_en | SAR to trim_array and the two cal_ramp cells | high while calibrating, which puts the half-LSB segment in the string and, through the ramps, turns on the preamp and ical |
| cmp | cmp_latch to SAR | high when rext is above vref, that is, the current is too high |
| run | startup to SAR | high when the loop conducts, and a low run seen at two samples resets the SAR |
| por_n | supply_monitor to SAR | low resets every flop of the SAR at once, ready's included, without a clock |
| vdd_ok | supply_monitor to SAR | high when vdd is above the monitor's trip (about 1.56 V rising, 1.51 V falling, monitor bench on the schematic) and vref is above about 0.4 V |
| vdd_high | supply_monitor to SAR | high when vdd is above about 1.70 V, with 60 mV of hysteresis. A change that four samples see starts a tracking pass |

The supply monitor holds por_n low from the start of the supply ramp until vdd
has passed about 1.2 V, and for 9 to 15 us more so that its taps settle after a
fast ramp. por_n resets every flop of the SAR asynchronously, so the controller
starts at code 64 with cal_en high and ready low, whatever its flops powered up
to and whether the clock runs or not. por_n falls again only below about 0.5 to
0.75 V, where the flops can lose their state, so a dip to 1.0 V does not reset
the controller. These figures are from the monitor bench on the schematic at the
five corners.

The SAR samples cmp and steps the trial on the falling edge of clk, and the
latch decides on the rising edge, so each trial gets half a period to settle.
The controller stays idle while run or vdd_ok is low. Once both have been high
for two samples it waits four cycles and decides one bit a cycle, MSB first,
and ready rises on the 14th falling edge, counting the first one that samples
both high. Before a result is held, a low run or a low vdd_ok sends the code
back to 64 at the next falling edge, and the search starts again once both are
back. vdd_ok's fall reaches the controller through a synchroniser that it
clears asynchronously, so no decision is kept from a comparator whose supply
fell while the trial settled or the latch decided, the last decision included.

cal_en puts the half-LSB segment into the string at once. The preamp and ical
follow it through two copies of `cal_ramp`, each a capacitor that copies of the
loop current charge and discharge, so they turn on and off over several
microseconds. ical passes an NMOS switch between its cascode and the rext pin,
and the preamp's load strings end in NMOS switches to vss. The gates of the
preamp's tail, of the nine copies and of their cascodes never leave pg and pc,
so switching moves only the channel charge of the tail and of ical's copy, and
that reaches the loop over microseconds rather than at once. The ramp crosses the
switches' range (about 0.6 to 1.1 V) in 6 to 11 us and reaches 1.5 V 14 to 27
us after cal_en rises, before a pass first reads cmp. It falls at half that
rate, below 0.6 V 19 to 56 us after cal_en falls, because nothing waits for
the switches to open (scratch runs of the sign-off `supply_change` decks, cut
at 420 us, at the five corners, with the four drawn blocks extracted).

Each trim switch holds about 0.2 pC of channel charge, which a code step would
otherwise hand to the string at once. Beside each 100/0.15 switch, a 40/0.15
dummy on each of its string terminals, with drain and source tied to that
terminal and its gate on the inverted bit from an inverter in trim_array, takes
back that charge as the switch gives it. The half-LSB segment's 160/0.15 switch
has two 80/0.15 dummies on cal_en itself, and bit 6's switch has none on its
vss side. In the design run `code_kick` (the extracted loop behind its drivers
at ff_hot), a pass's two steps across the carries at codes 31, 55, 63, 69 and
91 and the edges of cal_en move the outputs' 1 us mean by at most 1.31% of the
current they settle to, at the step from 63 to 64.

After calibration the code is held. ready is the held state gated by vdd_ok, so
ready reads low while vdd is below the monitor's trip and comes back with the
same code once vdd_ok returns. A low run seen at two samples in a row means
that the loop has stopped, and it clears the held code and starts a new search,
while a dip of run that one sample sees is ignored, so a legal supply step does
not erase the trim.

The held code is right only at the supply and temperature it was found at. At a
held code the current rises with temperature by 0.35%/C to 0.43%/C of its 0 C
value over the five corners: from 0 to 85 C it rose by 29.6% at ss_cold and
ss_hot, 32.4% at tt and 36.5% at ff_cold and ff_hot (the model bench's
temperature runs at code 64 on the extracted loop, in the sign-off run named
under Results; the two corners of a process share its resistor corner and
supply, so they give one sweep). The step is largest at the cold end: at ff a
part trimmed at 0 C and run 10 C warmer is 4.2% off, past the specification's
4% before any calibration error, and 5 C warmer it is 2.1% off (1.8% at ss). A
tracking pass trims it back without dropping ready. Three events start one
after the first result:

| event | seen by the SAR as |
|---|---|
| the supply crosses vdd_high's edge (about 1.70 V up, 1.64 V down) | the synchronised vdd_high differs from the band of the held code at four falling edges in a row |
| vdd_ok returns after a dip below the monitor's trip | both of vdd_ok's synchroniser flops high again |
| the chip raises recal | a rising edge after two synchroniser flops |

A pass raises cal_en, waits four periods for ical and rext to settle, and then
reads cmp once a period. The first reading sets the direction. Walking down, the
code drops by one while cmp reads high, and the first low reading ends the
pass on that code. Walking up, the code rises by one while cmp reads low, and
the first high reading steps back once and ends the pass. Either way the pass
ends on the code that a full search would choose, with no limit on the number
of steps. While cal_en is high the half-LSB segment is in the string, so every
output sits half a step low for the pass's length even when the code does not
move, and moves by at most one step a period otherwise. Within a period, each
edge of cal_en and each code step also moves every output for a microsecond or
two, and between 16 and 52 us after cal_en falls, while ical and the preamp
switch off, every output dips for a few microseconds. As a 1 us mean against
10 uA, from the first ready through every pass of `supply_change`, the worst
output stays within 2.89% (ff_cold, row `pass_edge_error`). The dip alone was
1.3% to 2.5% of the held value as a 1 us mean in the waveforms of the sign-off
`supply_change` and `recal_walk` runs at f48fdd6, before the trim switches had
their dummies; no code step falls in that time.

A fall of vdd_ok during a pass freezes it. The code goes back to where the pass
started, cal_en falls and ready reads low, and the pass starts again from its
settling periods once vdd_ok is back. A band change that completes during a
pass restarts its settling periods from the present code. recal is ignored
before the first result, after a failed search and during a pass. A pass that
would step onto code 0 or 127 ends as a failed search, with ready low. So after
the first result ready falls only while vdd_ok is low, after a failed pass, or
when a stopped loop starts a new search. A supply that stays within one band,
such as a 50 mV droop on a 1.8 V rail, starts no pass, and no pass runs on a
timer, because each one costs half a step on every output for its length.

A search that ends at code 0 or 127 has failed, because every corner and
crossing calibrates between codes 21 and 97 at 50 kohm. This happens when the
calibration pin is open or shorted. ready then stays low, the code returns to
64 and cal_en falls, so the comparator and ical are off, until run falls or
por_n resets the controller.

For the integrator, ready high means that the outputs carry the trimmed current
at the present supply, as of the last search or pass. These rules follow from
the sequence:

- During a supply dip below the monitor's trip, ready is low. A dip during the
  search restarts it, and a dip after calibration leaves the code as it was
  and starts a pass once vdd_ok returns.
- The clock may start late. por_n does not need it, and the search starts on
  the first clock edges after run and vdd_ok are both high.
- vref must be within 0.5% of 0.5 V whenever vdd_ok is high. vdd_ok stays low
  while vref is under about 0.4 V, but a reference that is still settling above
  that is calibrated to as it is. If the reference can settle after the supply,
  raise recal once it has settled.
- Raise recal after warm-up and whenever the die temperature has moved by more
  than about 5 C since the last search or pass. Hold it high for at least two
  clock periods. A pass ends 6 or 7 periods plus one a step after recal rises, and the outputs
  sit half a step low while it runs.
- ready covers the transients of a pass within the specification's 4%. For a
  microsecond or two at each edge of cal_en and each code step, and for a few
  microseconds 16 to 52 us after cal_en falls, every output moves by up to
  2.89% as a 1 us mean against 10 uA (ff_cold). A measurement that needs
  better can be kept about 60 us clear of a pass that recal starts, but not of
  one that a band change or vdd_ok's return starts, because no pin shows a
  pass under way.

After a failed search the eight outputs carry the untrimmed mid-scale current
(9.42 uA at tt in the schematic design run `code_sweep`), which can be off by
the full trim range. The chip should treat ready still low after the search
time as a board fault and not rely on the bias accuracy.

## Results

Every figure below is from `signoff run signoff/bamboo_bias.toml` in the clean-clone run of
`.ci/run` at commit 8650de6 unless the row says otherwise. bias_core, startup, trim_array and mirror_bank are simulated from their
extracted layout, and the comparator, the ramps of cal_en, the supply monitor and the drivers from their schematics, which is why
signoff labels the rows "on the schematic". The limits are the specification's.

| row | limit | figure | where |
|---|---|---|---|
| calibrated output error, typical | 4% | 0.31% | tt (code 69) |
| calibrated output error, every corner | 4% | 0.76% worst | ff_hot (code 31) |
| calibrated error with mismatch, 20 samples | 4% | 1.70% worst | tt |
| calibrated error, every corner (stretch) | 2% | 0.76% worst | ff_hot |
| supply sensitivity S, held code | 0.06 | 0.0126 worst | ss_cold |
| copy mismatch, 30 samples | 1% sigma | 0.58% worst | tt |
| output compliance, 0 to 0.9 V | 1% | 0.037% | ss_cold |
| time to ready from a 10 us ramp | 300 us | 160 us worst | ss_cold |
| core start-up | 50 us | 21.1 us worst | ss_cold |
| loop settling after a 1.62/1.98 V step | 10 us | 2.03 us worst | ss_cold |
| supply current after calibration, less outputs | 60 uA | 32.6 uA | tt |
| comparator offset, 30 samples | 2.5 mV sigma | 1.10 mV | tt |
| model against transistors at codes 0, 64 and 127 | 1% | 0.70% worst | ss_cold (code 127) |
| failed checks of the logic bench | 0 | 0 | 441 runs over the five corners' models |
| outputs unknown after reset | 0 | 0 | Icarus, 100 power-ups from hostile states |
| setup slack of the routed SAR, slow and fast, 5% derate | 0 ns | 97.3 ns | sky130hd, slow Liberty |
| hold slack of the routed SAR | 0 ns | 0.115 ns | sky130hd, fast Liberty |
| routing violations of the SAR | 0 | 0 | sky130hd, detailed routing |

The rows with mismatch moved more than the rest against the run at f48fdd6 (copy
mismatch 0.47% to 0.58%, calibrated error 2.60% to 1.70%), although only the trim
array changed; the likely cause is that its new devices shift which draws of the
fixed seed the other devices get, which was not checked.

The calibrated codes are 69, 91, 72, 55 and 31 at tt, ss_cold, ss_hot, ff_cold and
ff_hot. The same corners on the schematic gave 69, 90, 71, 56 and 32, so the layout moves
the trim by one code at most.

Rows of the project's own hold the cases that the design reviews added:

| row | limit | figure | where |
|---|---|---|---|
| trim code inside the codes that calibrate at 1.62 V (4 to 123 at every corner) | margin of at least 0 codes | 27 codes least | ff_hot (code 31) |
| code read back from the trim search's sources, less trim_code | 0 | 0 | supply, mirror, compliance and loop-gain benches |
| ready held through the 1.98 V to 1.62 V step in 1 us | no dip | none | all corners |
| ready while the supply stalls at 1.4 V | at most 0.7 V | 36 uV worst | ff_hot |
| peak gain of the core's positive-feedback loop | at most -3 dB | -3.13 dB worst | ss_hot |
| phase margin of any loop that crosses 0 dB | at least 60 degrees | 85.3 degrees (bias branch) | ff_cold |
| ready with the calibration pin open or shorted | at most 0.5 V | 83 uV worst | ff_hot |
| code after a failed search | 64 | 64 | all corners |
| cal_en after a failed search | at most 0.5 V | 83 uV worst | ff_hot |
| start-up from pc and ng high at 1.98 V | 50 us, one run edge | 2.67 us, one edge | ss_cold |
| ready during supply dips to 1.0 V and 1.45 V, from 2 us after the edge | at most 0.5 V | 0.09 mV worst | ff_hot, 1.45 V |
| ready high at the end on an output more than 4% off, after both dips | never | never | all corners, both depths |
| worst output after both dips | 4% | 0.94% worst | ff_hot (code 31) |
| calibrated 10 mV above vdd_ok's rising trip, then stepped to the corner's supply | 2% | 0.76% worst | ff_hot (trip 1.561 V) |
| calibration to 34 kohm at ss_cold, against 0.5 V over the resistor | 4%, code 110 or more | 0.23%, code 113 | ss_cold |
| calibration to 65 kohm at ff_hot, against 0.5 V over the resistor | 4%, code 10 or less | 0.15%, code 6 | ff_hot |
| model's start-up time | at most 50 us | 21.1 us | ss_cold |
| outputs ending wrong after power-up from hostile states | 0 | 0 | Icarus, 100 power-ups |
| model against transistors at codes 0, 64 and 127 at the other supply ends | 1% | 0.54% worst | tt (code 127, 1.62 V) |

The core's loop never reaches 0 dB, so its phase margin is reported as 180
degrees. The supply dips are 40 us long with 1 us edges, one during the search
at 100 us and one after ready at 330 us. In every `supply_dip` run the loop kept
conducting through the dip, so run stayed high. The dip during the search sent
the code back to 64 and the search started again once vdd_ok returned, with
ready at 280 us, and after the second dip ready came back on the held code within
2 us of the supply. The return of vdd_ok then started a pass, which ended by
460 us on the same code (waveforms of the ten runs). The calibrated codes of all
these runs equal those of the calibrate bench.

The tracking pass and recal have rows of the project's own, from the same run:

| row | limit | figure | where |
|---|---|---|---|
| passes completed as the supply crosses vdd_high's edge and back, a 1.0 V dip freezing the second | 2 | 2 | all corners |
| cal_en high as that dip starts | yes | yes | all corners |
| largest move of an output from one clock period to the next while ready is high | 1.5 steps | 1.05 steps worst | ff_hot (codes 31 and 32) |
| ready over vdd wherever vdd_ok is high after the first ready | at least 0.5 | 0.999 least | ss_hot |
| worst output after both passes and the dip | 2% | 0.76% worst | ff_hot (code 31) |
| steps of the pass that recal starts after vref steps to 0.45 V | at least 5 | 7 least | ss_cold |
| worst output against vref / 50 kohm after that pass | 2% | 0.44% worst | ff_cold |
| worst output after vref returns and a second recal walks back | 2% | 1.13% worst | ff_hot |
| worst output after a reference that settles 100 us behind the supply, and recal | 2% | 0.76% worst | ff_hot |
| ready over vdd from the first ready to the end of `recal_walk` | at least 0.5 | 0.99992 least | ss_cold |
| worst output as a 1 us mean with ready high, from the first ready through every pass of `supply_change` to 60 us after it | 4% | 2.89% worst | ff_cold (2.46% at ff_hot, 2.35% at tt) |
| passes started by a 50 mV droop of 40 us at 1.8 V | 0 | 0 | all corners |

`supply_change` ramps the supply across the band edge and back in 100 us each way,
and its second pass restarted once vdd_ok was back from the dip and ended by 760
us (ss_cold and ss_hot). The final codes equal those of the calibrate bench. In
`recal_walk` the reference rises after the supply with a 100 us time constant,
and the first search decides on it:

| corner | vdd_ok rises | ready | code found, error | first pass starts | code after it, error | walk |
|---|---|---|---|---|---|---|
| tt | 169 us, vref 0.399 V | 300 us | 63, 7.85% low | 580 us, recal | 69, 0.31% | 69 to 61 and back |
| ss_cold | 146 us, vref 0.372 V | 280 us | 85, 9.07% low | 480 us, band | 91, 0.10% | 91 to 84 and back |
| ss_hot | 140 us, vref 0.364 V | 280 us | 63, 12.2% low | 510 us, band | 72, 0.27% | 72 to 64 and back |
| ff_cold | 212 us, vref 0.433 V | 350 us | 52, 3.99% low | 580 us, recal | 55, 0.51% | 55 to 46 and back |
| ff_hot | 203 us, vref 0.428 V | 340 us | 27, 4.94% low | 580 us, recal | 31, 0.76% | 31 to 22 and back |

The error of the code found is read from 5 to 20 us after ready, while ical and
the preamp are still turning off, which moves it by up to 0.6% (ss_cold). At the
slow corners the supply of 1.62 V lies under vdd_high's falling edge only
once vref is close to 0.5 V, so the search latched the high band, and the
settling reference then moved the band and started a pass before recal rose at
560 us. recal fell inside that pass and was ignored. A pass ended 6 or 7 clock
periods plus one a step after recal rose, so the walks of 7 to 9 steps took 130
to 160 us.

The supply monitor, from the monitor bench in the same sign-off run (schematic):

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| vdd_ok rising trip (V) | 1.563 | 1.564 | 1.562 | 1.563 | 1.561 |
| vdd_ok falling trip (V) | 1.509 | 1.510 | 1.507 | 1.510 | 1.508 |
| vdd_ok fall after a 1 us edge to 1.45 V (us) | 1.60 | 1.60 | 1.60 | 1.38 | 1.38 |
| vdd_high rising trip (V) and hysteresis (mV) | 1.698, 58 | 1.701, 60 | 1.695, 61 | 1.701, 56 | 1.695, 57 |
| por_n released at (V), asserted again under (V) | 1.228, 0.675 | 1.257, 0.752 | 1.187, 0.514 | 1.257, 0.755 | 1.161, 0.530 |
| monitor current (uA) | 1.32 | 0.97 | 0.98 | 1.78 | 1.78 |

With 30 mismatch samples at tt the rising trip lies between 1.546 and 1.573 V and the
falling trip between 1.493 and 1.519 V (rows `monitor_ok_rise`, at least 1.40 V and at
most 1.62 V, and `monitor_ok_fall`, at least 1.46 V). vdd_ok reads at most 0.13 V while
the supply is 20 mV or more under its trip, on slow and 10 us ramps and with the supply
held at 1.54 V after a 10 us ramp, and at most 0.4 uV with vref at 0 V. The design run
`monitor_headroom` at ss_cold shows the loop's headroom beside the trip: at code 91 every
output stays within 0.5% of its 1.62 V value down to 1.512 V, and at code 110 down to
1.576 V (2% down to 1.520 V), a run made with the monitor's first sizing, whose trips lay
about 10 mV higher.

The whole circuit at tt, from `make calibrate JOBS=1` (the calibrate bench at its rows' seven
corners and resistors one at a time, 320 s on this machine, whole circuit on transistors with the
four drawn blocks extracted and the SAR in d_cosim):

| output | iout0 | iout1 | iout2 | iout3 | iout4 | iout5 | iout6 | iout7 |
|---|---|---|---|---|---|---|---|---|
| current (uA) | 10.03 | 10.03 | 10.03 | 10.03 | 10.03 | 10.03 | 10.03 | 10.03 |

The final code is 69, the same code that a DC search of the loop finds at tt, and ready rises
150 us after the start of the supply ramp. The outputs are equal here because this run has no
mismatch.

## Model and logic

The real-number model `model/bias_model.sv` stands in for the loop in logic
simulations. It builds the string's resistance from the trim array's fixed part
and the steps that the set code bits short, plus the half-LSB segment while
cal_en is high. The core's current against R_S is a power law between eight
knots (codes 8 to 120 in steps of 16), each segment with its own exponent,
taken with the supply at 1.98 V, and the supply moves it by S. At the top codes
and the low end of the supply the loop runs out of headroom on the string's
drop, so a soft limit on that drop carries the compression of the loop's
devices leaving saturation:

```
I_out = I_free (1 + (I_free R_S / V_knee)^n)^(-1/n),   V_knee = k (vdd - V_floor)
```

The knee rises with the supply, so the limit bites at 1.62 V and hardly at
1.98 V, and the knots are stored with the limit taken out, so the model meets
them at 1.98 V. The loop conducts
t_start after the supply comes up, and run stays high until the supply falls
back under 0.1 V, so the model's loop rides through dips that the transistors'
may not. The supply monitor is modelled by its thresholds: por_n rises
por_delay_us after vdd passes por_rise and falls under por_fall, vdd_ok follows
ok_rise and ok_fall and needs por_n and vref above vref_low, and vdd_high
follows high_rise and high_fall.

The command bench `model` (`scripts/model_bench.tcl`, with its fitting steps in
`scripts/model_fit.tcl`) finds every parameter at the corner from runs of the
extracted blocks: the start-up bench, which must see the loop start within its
window, the string alone at codes 1, 2, 3, 4, 8, 16, 32 and 96, the loop at the
knots at 1.62, 1.71, 1.80 and 1.98 V, a supply sweep at code 72 and the monitor
bench. n, k and V_floor are fitted by least squares to the knots below 1.98 V.
It then runs the model in Icarus over all 128 codes and compares it with fresh
runs of the loop at codes 0, 64 and 127, which are never fitting points, at the
corner's own supply (`error_pct`, the specification's row) and at whichever of
1.62 V and 1.98 V is not the corner's own (`error_ends_pct`, both at tt).
`make model-params` copies each corner's parameters into `model/params/`, where
the logic bench and the records read them, and `make test` fails where those
files differ from what the same sign-off run's model bench wrote by more than a
unit in the sixth significant digit (`scripts/check_params.tcl`).

Model against the transistors at the codes it is checked at, in percent, from the model
bench in `signoff run signoff/bamboo_bias.toml` (transistors with the four drawn blocks
extracted):

| corner | own supply: codes 0, 64, 127 | other ends: codes 0, 64, 127 | untrimmed current at code 64 (model) | S | t_start |
|---|---|---|---|---|---|
| tt | 1.80 V: -0.17, 0.09, -0.09 | 1.62 V: -0.17, 0.08, -0.55. 1.98 V: -0.17, 0.11, -0.12 | 9.41 uA | 0.0086 | 16.7 us |
| ss_cold | 1.62 V: -0.14, 0.12, -0.70 | 1.98 V: -0.13, 0.14, -0.31 | 6.93 uA | 0.0089 | 21.1 us |
| ss_hot | 1.62 V: -0.23, 0.16, -0.02 | 1.98 V: -0.19, 0.20, -0.17 | 8.98 uA | 0.0082 | 19.2 us |
| ff_cold | 1.98 V: -0.15, 0.07, -0.10 | 1.62 V: -0.14, 0.02, -0.51 | 11.19 uA | 0.0093 | 14.4 us |
| ff_hot | 1.98 V: -0.23, 0.07, -0.23 | 1.62 V: -0.36, -0.13, -0.42 | 15.27 uA | 0.0137 | 14.0 us |

At four of the five corners the largest error is at code 127 and 1.62 V, where the soft limit carries most of the
current's compression.

The logic has three checks of its own. `scripts/sar_bench.tcl` runs the SAR RTL
around the model in Icarus with a comparator model and the pin's resistor and
pad, over the five corners' parameter files. Its cases are comparator offsets of
±7.5 mV (3 sigma of the specification's bound) with ±1% of resistor, an open and
a shorted pin, a slow latch, a clock that stops mid-search, the loop stopping
during the search and after ready, four hostile power-up states (every flop
unknown, calibrated on a random code, a search half done, a tracking pass
under way) at ten clock phases, a clock that starts 50 us late, supply dips of
40 us to 1.45 V and to 1.0 V during the search, over the last decision and after
ready, a soft start to 1.65 V over 10 ms, vref rising after vdd with a 1 ms time
constant, and a sweep of targets from code 4 to 123 at 1.62 V. The tracking
pass has cases of its own: the supply across vdd_high's edge and back, a 1.0 V
dip during a pass, two band changes 50 us apart, a 20 us excursion across the
edge and a 50 mV droop at 1.8 V (neither may start a pass), recal during the
search and during a pass (both ignored), vref moved to 0.45 V with recal (a walk
of seven or eight steps and back), and a part calibrated on ss_cold's
parameters that then runs on ss_hot's and sees recal. Each case expects the
code that the model gives, found without the SAR's algorithm, and from the
first ready on ready must follow vdd_ok alone. `scripts/sar_reset.tcl` starts
the RTL in Icarus from the same four hostile states, with por_n, run and vdd_ok
rising at
ten phases of the clock, with the clock running and with a clock that starts
50 us after the supply, and once with por_n low for only 3 us. It counts the
outputs left unknown and the outputs that end wrong after a search against a
simple comparator. `scripts/flow.tcl` takes the SAR through the stock OpenROAD
flow for sky130hd, with slow and fast Liberty, a 5% derate and the asynchronous
clears from por_n, run and vdd_ok timed as recovery and removal. Records too
long for CI, the trim law over every code and a calibration yield of 10,000
draws a corner, come from the model and are in `doc/model_records.rst`.

Seven planted faults, each a patch in `tests/faults/` that signoff applies to a
copy, must each make their rows fail:

| patch | slip | what must fail |
|---|---|---|
| `inverted_code_msb` | code6's driver takes its output stage from the logic input, so code6 reaches the string inverted | `calibrated_typical` |
| `startup_nc_on_ng` | the start-up block's nc pin is wired to ng in the loop, so the loop never starts | `core_startup`, `model_startup` |
| `sar_cmp_sense` | the SAR reads cmp the wrong way round | `logic_bench` |
| `ready_no_por` | ready's flag is left out of the power-on reset | `logic_reset_wrong` |
| `pass_step_reversed` | a tracking pass steps the code up while cmp reads high and down while it reads low | `logic_bench` |
| `monitor_divider_top` | the divider's vdd label lands five units down the string, so vdd_ok rises near 1.38 V | `monitor_ok_rise`, `ready_low_on_stalled_supply` |
| `n2_unit_source_on_vss` | one N2 unit's source strap lands on vss instead of rs in the layout | LVS of bias_core |

## Layout

The four blocks of the loop are drawn by one Magic script, `layout/draw.tcl`,
which places the kit's own devices with Magic's sky130 generators and joins
them with explicit paths. `make layout` writes `build/layout/BLOCK.gds` for
each block, and `make plots` redraws the plots in `doc/` from those files. The
comparator, the ramps of cal_en, the supply monitor, the drivers and the SAR are not
drawn, and neither is the routing between the blocks. The whole circuit therefore runs on the four
extracted blocks joined by ideal wires, and only the comparator's and the
monitor's nets keep an estimated load in `spice/bamboo_bias.spice`.

| block | area (um²) | area goal (um²) | devices after LVS | wiring C (fF) | matching |
|---|---|---|---|---|---|
| bias_core | 4,804 | 6,000 | 13 | 709 | N1 and N2 as 2 + 8 units of 1.5/4 in one row (D N2 N2 N1 N2 N2 N2 N2 N1 N2 N2 D). P1, P2 and P3 as 20 pairs of 15/3 fingers in one row, mirrored about the middle, with a dummy finger at each end. Cascodes beside the devices they serve |
| startup | 1,375 | 2,500 | 30 | 249 | The 0.5/20 stack M2 to M9 and the veto's sink M53 folded into nine rows in one ring |
| trim_array | 5,723 | 6,000 | 96 | 537 | res_high_po units in four rows with a dummy at each end, each segment's switch at the end of its row with its two dummies outward of it, and each bit's inverter over the gap above its row |
| mirror_bank | 10,684 | 16,000 | 19 | 2,381 | Nine copies of 16 fingers of 15/3 in four rows, two drains a row each, placed mirror-wise and with the middle rows reversed, so every copy shares the array's centroid. Dummies at both ends, cascodes above |

Every block has no DRC error in Magic's full rules or the kit's KLayout deck,
and its layout matches its schematic in Netgen (`signoff run
signoff/BLOCK.toml`, SIGNOFF PASS for each). The LVS device counts are after
parallel fingers are merged and tied-off dummies dropped. Each block alone
meets its own row on the extracted netlist: supply sensitivity at most 0.0129
(bias_core) and 0.0114 (trim_array) against 0.06, core start-up at most 20.5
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
| `make calibrate` | builds the leaf netlists, the layouts and the SAR library, runs the whole circuit calibrating at the calibrate bench's corners, and prints tt's eight currents, code, time to ready, error and supply current (`JOBS=N` limits the cores) |
| `make test` | builds everything, runs the unit tests (`tclsh tests/run.tcl`), then `signoff run` on each configuration in `signoff/`, and writes the datasheet |

`.ci/run` installs the Debian packages the build uses and calls `make test`, which prints the
open items first. In a fresh clone with an empty HOME it took 3576 s (60 minutes) on this
machine's 8 cores at commit 8650de6, against 2431 s (41 minutes) for the commit before it,
8b12eb2, run the same way on the same day. The trim array's dummies and bit inverters add 134
devices to its extracted netlist and about 54% to the CPU time of the sign-off, and both runs
are over the 30 minutes that the plan allows CI. Other targets:

| target | what it does |
|---|---|
| `make datasheet` | writes `doc/datasheet.md` and its plots from the last sign-off in `build/signoff` |
| `make model-params` | runs the model bench at the five corners and copies the parameters into `model/params/` |
| `make records` | the model's trim law and calibration yield at every corner, recorded in `doc/model_records.rst` |
| `make sar-reset`, `make flow` | the reset test and the OpenROAD flow outside signoff, in `build/logic` and `build/flow` |
| `make layout`, `make plots` | the drawn blocks' GDS in `build/layout`, and their plots in `doc/` |

The project needs ngspice 45 with its `vlnggen` script, xschem, Verilator, Magic with the
kit's set-up, OpenROAD and Yosys with the OpenROAD flow in `$FLOW_HOME`, and `signoff`, the
sign-off command, all of which the machine image provides. Icarus Verilog and matplotlib
(for `/usr/bin/python3`) come from Debian's iverilog and python3-matplotlib. `signoff`
judges every row of the specification over corners and mismatch. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`, which is the list of open items.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf schematics, one block a file, each kept in xschem with the reason for each size noted beside the device |
| `spice/` | hand-written levels above the leaves: `bias_loop.spice` and the top level `bamboo_bias.spice` |
| `layout/` | the Magic script that draws the four analog blocks of the loop |
| `rtl/` | the SAR controller and its d_cosim wrapper |
| `model/` | the real-number model of the loop and its parameter files, one a corner |
| `flow/` | the SAR's settings and constraints for the OpenROAD flow |
| `benches/` | the sign-off benches, with shared fixtures in `benches/include/`, the model bench's decks in `benches/model/`, the logic benches in `benches/logic/` and design runs in `benches/design/` |
| `scripts/` | the supply-sensitivity measurement, the model bench, the logic benches' and flow's commands, the model records and the datasheet writer |
| `tests/` | unit tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the configuration, the copy of the locked limits, and the pending list |
| `doc/` | the datasheet and its plots, the design review, the design failures met, the model records, the layout plots and `layout_png.py`, which draws them with KLayout |

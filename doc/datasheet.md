scripts/datasheet.py wrote this datasheet from the sign-off runs named in it, so it is regenerated rather than edited.

# bamboo-bias datasheet

bamboo-bias is a 10 uA constant-gm bias generator in SKY130, delivered as hard IP. A beta multiplier sets a current whose gm is 1/R_S, where R_S is a string of res_high_po units that a 7-bit trim code shortens, so a higher code gives more current. Eight cascoded PMOS outputs carry the current to the amplifier channels.

The current is trimmed once at every power-up. A ninth copy is steered into the off-chip 50 kohm resistor on rext, and a comparator weighs its drop against the 0.5 V on vref. A SAR controller clocked by clk starts from code 64, decides one bit per clock period and so finds the code at which the two agree. It then raises ready, holds the code and switches the comparator and the calibration copy off, each over a ramp of several microseconds, so that their gates' charge does not reach the outputs' bias at once. In the calibrate run at tt the search ended at code 69 with ready 150 us after the start of the supply ramp, and the worst output was 0.306% from 10 uA.

A search that ends at code 0 or 127 has failed, which happens when the rext pin is open or shorted. ready then stays low, the code returns to 64 and the comparator and the calibration copy are switched off, until the loop stops or the power-on reset acts. The chip should treat ready still low after the search time as a board fault.

A supply monitor with a bias of its own holds every flop of the controller in reset until the supply has passed about 1.2 V, without a clock, and lets it calibrate only while the supply is above its trip (about 1.56 V rising and 1.51 V falling) and vref is above about 0.4 V. ready therefore reads low during a supply dip below the trip. A dip during the search starts it again, and a dip after calibration leaves the code as it was, so ready comes back with it. The clock may start after the supply.

After the first result a tracking pass trims the code again, with ready held high. It starts when the supply crosses the monitor's band edge (about 1.70 V rising and 1.64 V falling) and stays across it for four clock periods, when vdd_ok returns after a dip, and on a rising edge of recal. The pass raises cal_en, waits four periods and then moves the code one step a period until cmp changes sign, so the outputs sit half a step low while it runs and move by at most one step a period. A pass that would reach code 0 or 127 fails like a search.

At a held code the current moves with temperature by 0.35%/C to 0.43%/C of its value at 0 C over the five corners: in the sweep at code 64 (Temperature, below) it moved from 0 to 85 C by +32.4% at tt, +29.6% at ss_cold, +29.6% at ss_hot, +36.5% at ff_cold, +36.5% at ff_hot. The largest step is at ff_cold and ff_hot: a part trimmed at 0 C and run 10 C warmer is 4.2% off, past the 4% allowed to a calibrated output before any calibration error, and one trimmed at 0 C and run 5 C warmer is 2.1% off. recal should therefore be raised after warm-up and whenever the die has moved by more than about 5 C.

Within a period the outputs also move for a microsecond or two at each edge of cal_en and at each code step, while ready is high. As a 1 us mean against 10 uA, from the first ready through every pass of the `supply_change` runs (row `pass_edge_error`), the worst output was 2.35% at tt, 2.47% at ss_cold, 1.86% at ss_hot, 2.89% at ff_cold, 2.46% at ff_hot. Between 16 and 52 us after cal_en falls, while ical and the preamp switch off, every output also dips by 1.3% to 2.5% of its held value for a few microseconds, as a 1 us mean (read from the waveforms of the `supply_change` and `recal_walk` runs of the clean-clone sign-off at f48fdd6, before the trim switches had their dummies; no code step falls in that time).

vref must be within 0.5% of 0.5 V whenever the supply is above the monitor's trip. A reference that is still settling above 0.4 V is calibrated to as it is, so a reference that can settle after the supply needs recal once it has settled.

## Pins

| pin | direction | function |
|---|---|---|
| vdd | supply | 1.62 V to 1.98 V |
| vss | supply | ground |
| clk | input | 100 kHz calibration clock |
| vref | input | 0.5 V reference for the calibration comparator |
| recal | input | a rising edge after ready asks for a tracking pass. Ignored before the first result and during a pass |
| rext | output | calibration copy of the current, into an off-chip 50 kohm precision resistor (10 pF of pad allowed) |
| iout0 to iout7 | output | 10 uA each, sourced into 0 V to 0.9 V |
| code0 to code6 | output | trim code, code6 the most significant bit. A higher code gives more current |
| ready | output | high once the search has ended and the code is held, while vdd is above the supply monitor's trip, and through every tracking pass. Low during the first search, after a failed search or pass and while vdd is below the trip |

## Runs

Every figure comes from the sign-off build in `build/signoff`. A figure's run folder is `build/signoff/CONFIGURATION/spec/BENCH/CORNER`, with `_sample_N` after the corner for a mismatch sample.

| configuration | verdict | signoff |
|---|---|---|
| `bamboo_bias` | SIGNOFF OPEN | 1.6c |
| `bias_core` | SIGNOFF PASS | 1.6c |
| `startup` | SIGNOFF PASS | 1.6c |
| `trim_array` | SIGNOFF PASS | 1.6c |
| `mirror_bank` | SIGNOFF PASS | 1.6c |

## Specification

The rows below are those of the locked limits and of the project's own configuration. Limit, worst figure, where it occurred and status are copied from signoff's table in `spec/table.md` of each configuration, and the margin is the distance from the worst figure to the limit. signoff words the status of bamboo_bias rows as "met on the schematic" because that configuration is of the models kind, even where its benches ran the drawn blocks from their extracted layout. The source column gives the view that each bench simulated, as the `cells.spice` of its run folders records it. "extracted and schematic" means that the drawn blocks ran from their extracted layout and the rest from the schematic, as listed under Views.

### Whole circuit (`bamboo_bias`)

| row | limit | worst | where | margin | status | source |
|---|---|---|---|---|---|---|
| `calibrated_typical` | at most 4 | 0.3056 % | tt | 3.694 % | met on the schematic | extracted and schematic, `calibrate` |
| `calibrated` | at most 4 | 0.7561 % | ff_hot | 3.244 % | met on the schematic | extracted and schematic, `calibrate` |
| `calibrated_mismatch` | at most 4 | 1.699 % | tt sample 13 | 2.301 % | met on the schematic | extracted and schematic, `calibrate` |
| `calibrated_stretch` | at most 2 | 0.7561 % | ff_hot | 1.244 % | met on the schematic (stretch) | extracted and schematic, `calibrate` |
| `supply_sensitivity` | at most 0.06 | 0.01259 | ss_cold | 0.04741 | met on the schematic | extracted and schematic, `supply` |
| `copy_mismatch` | at most 1 | 0.5794 % | tt sample 7 | 0.4206 % | met on the schematic | extracted and schematic, `mirror` |
| `output_compliance` | at most 1 | 0.03723 % | ss_cold | 0.9628 % | met on the schematic | extracted and schematic, `compliance` |
| `ready_time` | at most 300 | 160 us | ss_cold | 140 us | met on the schematic | extracted and schematic, `calibrate` |
| `core_startup` | at most 50 | 21.12 us | ss_cold | 28.88 us | met on the schematic | extracted and schematic, `startup` |
| `loop_stability` | at most 10 | 2.025 us | ss_cold | 7.975 us | met on the schematic | extracted and schematic, `stability` |
| `supply_current` | at most 60 | 32.59 uA | tt | 27.41 uA | met on the schematic | extracted and schematic, `calibrate` |
| `model_agreement` | at most 1 | 0.7037 % | ss_cold | 0.2963 % | met on the schematic | model against extracted and schematic, `model` |
| `comparator_offset` | at most 2.5 | 1.103 mV | tt, sigma of 30 samples | 1.397 mV | met on the schematic | schematic, `comparator` |
| `logic_bench` | at most 0 | 0 | tt | 0 | met | RTL around the model, `sar_bench` |
| `logic_reset` | at most 0 | 0 | tt | 0 | met | RTL in Icarus, `sar_reset` |
| `flow_setup_slack` | at least 0 | 97.28 ns | tt | 97.28 ns | met | routed logic, `flow` |
| `flow_hold_slack` | at least 0 | 0.115 ns | tt | 0.115 ns | met | routed logic, `flow` |
| `flow_route_drc` | at most 0 | 0 | tt | 0 | met | routed logic, `flow` |
| `trim_inside_range` | at least 0 | 27 | ff_hot | 27 | met on the schematic | extracted and schematic, `supply` |
| `trim_held_through_supply_step` | at most 0 | 0 | tt | 0 | met on the schematic | extracted and schematic, `calibrate` |
| `ready_low_on_stalled_supply` | at most 0.7 | 36.5 uV | ff_hot | 0.7 V | met on the schematic | extracted and schematic, `stalled_ramp` |
| `core_loop_gain` | at most -3 | -3.132 dB | ss_hot | 0.1318 dB | met on the schematic | extracted and schematic, `loop_gain` |
| `core_loop_phase_margin` | at least 60 | 180 deg | tt | 120 deg | met on the schematic | extracted and schematic, `loop_gain` |
| `bias_loop_phase_margin` | at least 60 | 85.3 deg | ff_cold | 25.3 deg | met on the schematic | extracted and schematic, `loop_gain` |
| `failed_search_open_ready` | at most 0.5 | 83.1 uV | ff_hot | 0.4999 V | met on the schematic | extracted and schematic, `pin_open` |
| `failed_search_open_code` | at least 64, at most 64 | 64 | tt | 0 | met on the schematic | extracted and schematic, `pin_open` |
| `failed_search_open_cal_en` | at most 0.5 | 82.8 uV | ff_hot | 0.4999 V | met on the schematic | extracted and schematic, `pin_open` |
| `failed_search_shorted_ready` | at most 0.5 | 83.1 uV | ff_hot | 0.4999 V | met on the schematic | extracted and schematic, `pin_shorted` |
| `failed_search_shorted_code` | at least 64, at most 64 | 64 | tt | 0 | met on the schematic | extracted and schematic, `pin_shorted` |
| `failed_search_shorted_cal_en` | at most 0.5 | 82.8 uV | ff_hot | 0.4999 V | met on the schematic | extracted and schematic, `pin_shorted` |
| `startup_from_partial_state` | at most 50 | 2.671 us | ss_cold vdd=1.98 | 47.33 us | met on the schematic | extracted and schematic, `startup_partial` |
| `startup_from_partial_state_run_edges` | at least 1, at most 1 | 1 | ss_cold vdd=1.98 | 0 | met on the schematic | extracted and schematic, `startup_partial` |
| `monitor_ok_rise` | at least 1.4, at most 1.62 | 1.564 V | ss_cold | 56 mV | met on the schematic | schematic, `monitor` |
| `monitor_ok_rise_mismatch` | at least 1.4, at most 1.62 | 1.573 V | tt sample 23 | 47.3 mV | met on the schematic | schematic, `monitor` |
| `monitor_ok_fall` | at least 1.46 | 1.507 V | ss_hot | 46.8 mV | met on the schematic | schematic, `monitor` |
| `monitor_ok_delay` | at most 2 | 1.6 us | tt | 0.4 us | met on the schematic | schematic, `monitor` |
| `monitor_ok_early` | at most 0.3 | 0.1255 V | ff_cold | 0.1745 V | met on the schematic | schematic, `monitor` |
| `monitor_vref_missing` | at most 0.3 | 0.348 uV | ff_hot | 0.3 V | met on the schematic | schematic, `monitor` |
| `monitor_high_rise` | at least 1.66, at most 1.74 | 1.695 V | ff_hot | 34.8 mV | met on the schematic | schematic, `monitor` |
| `monitor_high_hysteresis` | at least 50 | 56.29 mV | ff_cold | 6.289 mV | met on the schematic | schematic, `monitor` |
| `monitor_por_rise` | at least 1, at most 1.4 | 1.257 V | ff_cold | 0.1428 V | met on the schematic | schematic, `monitor` |
| `monitor_por_fall` | at most 0.9 | 0.7547 V | ff_cold | 0.1453 V | met on the schematic | schematic, `monitor` |
| `monitor_current` | at most 2 | 1.784 uA | ff_hot | 0.2155 uA | met on the schematic | schematic, `monitor` |
| `dip_ready_low` | at most 0.5 | 86.2 uV | ff_hot dip=1.45 | 0.4999 V | met on the schematic | extracted and schematic, `supply_dip` |
| `dip_calibrated_before_second` | at least 1 | 1 | tt dip=1.0 | 0 | met on the schematic | extracted and schematic, `supply_dip` |
| `dip_no_wrong_ready` | at most 0 | 0 | tt dip=1.0 | 0 | met on the schematic | extracted and schematic, `supply_dip` |
| `dip_final_error` | at most 4 | 0.9404 % | ff_hot dip=1.0 | 3.06 % | met on the schematic | extracted and schematic, `supply_dip` |
| `calibrated_at_trip` | at most 2 | 0.7561 % | ff_hot | 1.244 % | met on the schematic | extracted and schematic, `at_trip` |
| `at_trip_ready_held` | at least 1 | 1 | tt | 0 | met on the schematic | extracted and schematic, `at_trip` |
| `high_code_reached` | at most 4 | 0.2336 % | ss_cold rcal=34000 | 3.766 % | met on the schematic | extracted and schematic, `calibrate` |
| `high_code_value` | at least 110 | 113 | ss_cold rcal=34000 | 3 | met on the schematic | extracted and schematic, `calibrate` |
| `low_code_reached` | at most 4 | 0.1471 % | ff_hot rcal=65000 | 3.853 % | met on the schematic | extracted and schematic, `calibrate` |
| `low_code_value` | at most 10 | 6 | ff_hot rcal=65000 | 4 | met on the schematic | extracted and schematic, `calibrate` |
| `trim_applied_supply` | at least 0, at most 0 | 0 | tt | 0 | met on the schematic | extracted and schematic, `supply` |
| `trim_applied_mirror` | at least 0, at most 0 | 0 | tt | 0 | met on the schematic | extracted and schematic, `mirror` |
| `trim_applied_compliance` | at least 0, at most 0 | 0 | ss_cold | 0 | met on the schematic | extracted and schematic, `compliance` |
| `trim_applied_loop_gain` | at least 0, at most 0 | 0 | tt | 0 | met on the schematic | extracted and schematic, `loop_gain` |
| `model_startup` | at most 50 | 21.12 us | ss_cold | 28.88 us | met on the schematic | model against extracted and schematic, `model` |
| `model_agreement_ends` | at most 1 | 0.5428 % | tt | 0.4572 % | met on the schematic | model against extracted and schematic, `model` |
| `logic_reset_wrong` | at most 0 | 0 | tt | 0 | met | RTL in Icarus, `sar_reset` |
| `pass_count` | at least 2, at most 2 | 2 | tt | 0 | met on the schematic | extracted and schematic, `supply_change` |
| `pass_dip_landed` | at least 1 | 1 | tt | 0 | met on the schematic | extracted and schematic, `supply_change` |
| `pass_output_move` | at most 1.5 | 1.05 | ff_hot | 0.4495 | met on the schematic | extracted and schematic, `supply_change` |
| `pass_ready_held` | at least 0.5 | 0.9989 | ss_hot | 0.4989 | met on the schematic | extracted and schematic, `supply_change` |
| `pass_final_error` | at most 2 | 0.7561 % | ff_hot | 1.244 % | met on the schematic | extracted and schematic, `supply_change` |
| `recal_walk_steps` | at least 5 | 7 | ss_cold | 2 | met on the schematic | extracted and schematic, `recal_walk` |
| `recal_walk_error` | at most 2 | 0.4436 % | ff_cold | 1.556 % | met on the schematic | extracted and schematic, `recal_walk` |
| `recal_walk_back_error` | at most 2 | 1.131 % | ff_hot | 0.8693 % | met on the schematic | extracted and schematic, `recal_walk` |
| `recal_walk_ready_held` | at least 0.5 | 0.9999 | ss_cold | 0.4999 | met on the schematic | extracted and schematic, `recal_walk` |
| `late_vref_recal_error` | at most 2 | 0.7563 % | ff_hot | 1.244 % | met on the schematic | extracted and schematic, `recal_walk` |
| `droop_no_pass` | at most 0 | 0 | tt vdd=1.8 | 0 | met on the schematic | extracted and schematic, `droop` |
| `pass_edge_error` | at most 4 | 2.891 % | ff_cold | 1.109 % | met on the schematic | extracted and schematic, `supply_change` |

### Blocks alone

Each drawn block also has a row of its own, run with only that block extracted and the other blocks from their schematics.

| configuration | row | limit | worst | where | margin | status | source |
|---|---|---|---|---|---|---|---|
| `bias_core` | `supply_sensitivity` | at most 0.06 | 0.01293 | ss_cold | 0.04707 | met | extracted and schematic, `supply` |
| `startup` | `core_startup` | at most 50 | 20.44 us | ss_cold | 29.56 us | met | extracted and schematic, `startup` |
| `trim_array` | `supply_sensitivity` | at most 0.06 | 0.01135 | ss_cold | 0.04865 | met | extracted and schematic, `supply` |
| `mirror_bank` | `output_compliance` | at most 1 | 0.03984 % | ss_cold | 0.9602 % | met | extracted and schematic, `compliance` |

### Meaning of the rows

| row | measures |
|---|---|
| `calibrated_typical` | worst calibrated output's distance from 10 uA, whole circuit with logic on transistors |
| `calibrated` | worst calibrated output's distance from 10 uA at every corner, whole circuit with logic on transistors |
| `calibrated_mismatch` | the same with fixed-seed mismatch; every sample must hold |
| `calibrated_stretch` | stretch goal at every corner without mismatch |
| `supply_sensitivity` | S = (dI/I)/(dVDD/VDD) from 1.62 V to 1.98 V with the code held, worst output and code (extracted) |
| `copy_mismatch` | standard deviation among the eight outputs over their mean, every sample (extracted) |
| `output_compliance` | largest move of an output as its node swings from 0 V to 0.9 V (extracted) |
| `ready_time` | from the start of a 10 us supply ramp to ready, whole circuit on transistors |
| `core_startup` | from the start of a 10 us supply ramp until the loop carries 90% of its final current |
| `loop_stability` | settling of every output to 0.5% of its final value after a 1.62 V to 1.98 V supply step and back, 1 us edges |
| `supply_current` | supply current after calibration, less the eight delivered outputs (transistors) |
| `model_agreement` | model against transistors at trim codes 0, 64 and 127, without mismatch |
| `comparator_offset` | input-referred offset of the calibration comparator |
| `logic_bench` | failed checks of the self-checking SAR bench |
| `logic_reset` | outputs still unknown after reset |
| `flow_setup_slack` | worst setup slack of the routed logic over the slow and fast corners |
| `flow_hold_slack` | worst hold slack of the routed logic over the slow and fast corners |
| `flow_route_drc` | violations left after detailed routing of the logic |
| `trim_inside_range` | codes between the corner's trim code and the nearer end of the codes that calibrate at 1.62 V: within 4 to 123, as far as each step of 8 codes from the trim code still moves the current the right way |
| `trim_held_through_supply_step` | ready falls during the legal supply step 1.98 V to 1.62 V in 1 us after calibration (0 or 1) |
| `ready_low_on_stalled_supply` | highest level of ready while the supply ramps to 1.4 V in 10 us and stays there for 390 us (half of 1.4 V at most) |
| `core_loop_gain` | peak magnitude of the core's positive-feedback loop, opened at the gate of P1, over 10 Hz to 10 GHz |
| `core_loop_phase_margin` | phase margin of the core's loop at any 0 dB crossing (180 where it never reaches 0 dB) |
| `bias_loop_phase_margin` | phase margin of the bias branch's loop, opened at the nc diode, at any 0 dB crossing |
| `failed_search_open_ready` | highest level of ready with the calibration pin open, where the search ends at code 0 and fails |
| `failed_search_open_code` | code held after the failed search with the calibration pin open |
| `failed_search_open_cal_en` | cal_en after the failed search with the pin open, so the comparator and ical are off |
| `failed_search_shorted_ready` | highest level of ready with the calibration pin shorted to ground through 10 ohm, where the search ends at code 127 and fails |
| `failed_search_shorted_code` | code held after the failed search with the calibration pin shorted |
| `failed_search_shorted_cal_en` | cal_en after the failed search with the pin shorted, so the comparator and ical are off |
| `startup_from_partial_state` | from the release of pc and ng at the supply's final value until every output stays within 10% of its final current |
| `startup_from_partial_state_run_edges` | rising edges of run during that start-up |
| `monitor_ok_rise` | supply at which vdd_ok rises on a slow ramp, above the stalled 1.4 V and below the lowest legal supply |
| `monitor_ok_rise_mismatch` | the same with fixed-seed mismatch; every sample must hold |
| `monitor_ok_fall` | supply at which vdd_ok falls on a slow ramp, above the 1.45 V dip of the supply_dip bench |
| `monitor_ok_delay` | from the start of a 1 us supply edge from the corner's supply to 1.3 V or to 1.45 V until vdd_ok falls, the slower of the two |
| `monitor_ok_early` | highest level of vdd_ok while the supply is 20 mV or more below its trip, on slow ramps and 10 us ramps, and while it holds at 1.54 V after a 10 us ramp |
| `monitor_vref_missing` | vdd_ok at the corner's supply with vref at 0 V |
| `monitor_high_rise` | supply at which vdd_high rises on a slow ramp |
| `monitor_high_hysteresis` | vdd_high's rising less its falling trip |
| `monitor_por_rise` | supply at which por_n is released on a slow ramp |
| `monitor_por_fall` | supply under which por_n is asserted again, below the 1.0 V dip that the controller must ride through |
| `monitor_current` | the monitor's own supply current at the corner's supply |
| `dip_ready_low` | highest level of ready during a 40 us dip to 1.0 V or 1.45 V, from 2 us after its edge, during the search and after ready |
| `dip_calibrated_before_second` | ready high just before the second dip, so that dip falls after ready (1 or 0) |
| `dip_no_wrong_ready` | ready high at the end on an output more than 4% from 10 uA, after both dips (1 or 0) |
| `dip_final_error` | worst output's distance from 10 uA once the supply is back after both dips |
| `calibrated_at_trip` | worst output's distance from 10 uA after calibrating 10 mV above vdd_ok's rising trip and stepping to the corner's supply |
| `at_trip_ready_held` | ready high before the supply steps from the trip to the corner's supply (1 or 0) |
| `high_code_reached` | worst output's distance from the current that puts 0.5 V on a 34 kohm calibration resistor, a target near code 113 |
| `high_code_value` | code that the 34 kohm calibration ends at |
| `low_code_reached` | worst output's distance from the current that puts 0.5 V on a 65 kohm calibration resistor, a target near code 6 |
| `low_code_value` | code that the 65 kohm calibration ends at |
| `trim_applied_supply` | code read back from the supply bench's sources less the trim code it printed |
| `trim_applied_mirror` | code read back from the mirror bench's sources less the trim code it printed |
| `trim_applied_compliance` | code read back from the compliance bench's sources less the trim code it printed |
| `trim_applied_loop_gain` | code read back from the loop-gain bench's sources less the trim code it printed |
| `model_startup` | the model's start-up time from the start-up bench, which prints the end of its 100 us window for a loop that never starts |
| `model_agreement_ends` | model against transistors at trim codes 0, 64 and 127 at the supply ends, 1.62 V and 1.98 V, that are not the corner's own |
| `logic_reset_wrong` | outputs that end wrong after power-up from hostile states, ten clock phases and a late clock |
| `pass_count` | passes completed with vdd_ok high after the supply crosses vdd_high's band edge and back, a dip to 1.0 V freezing the second |
| `pass_dip_landed` | cal_en high when the 1.0 V dip starts, so the dip falls inside the second pass (1 or 0) |
| `pass_output_move` | largest move of any output from one clock period to the next while ready is high, in trim steps at the held code (one step plus the half-LSB segment) |
| `pass_ready_held` | lowest level of ready over vdd wherever vdd_ok is high after the first ready, through both passes and the dip |
| `pass_final_error` | worst output's distance from 10 uA after both passes and the dip |
| `recal_walk_steps` | code steps that the pass after recal takes when vref steps from 0.5 V to 0.45 V after calibration |
| `recal_walk_error` | worst output's distance from vref / 50 kohm after that pass, with vref at 0.45 V |
| `recal_walk_back_error` | worst output's distance from 10 uA after vref returns to 0.5 V and a second recal walks back |
| `recal_walk_ready_held` | lowest level of ready over vdd from the first ready through the pass after the late reference and both walks |
| `late_vref_recal_error` | worst output's distance from 10 uA when vref rises after the supply with a 100 us time constant and recal follows once it has settled, or a pass that the settling reference started has ended |
| `droop_no_pass` | passes started by a 50 mV droop of 40 us on a 1.8 V supply after ready |
| `pass_edge_error` | worst output's distance from 10 uA as a mean over any 1 us with ready high and the supply at 1.61 V or more, from the first ready and from each rise of cal_en until 60 us after its fall, through the band passes, vdd_ok's return and recal |
| `supply_sensitivity` (`bias_core`) | S = (dI/I)/(dVDD/VDD) from 1.62 V to 1.98 V with the code held, worst output and code, with the core drawn and extracted |
| `core_startup` (`startup`) | from the start of a 10 us supply ramp until the loop carries 90% of its final current, with the start-up block drawn and extracted |
| `supply_sensitivity` (`trim_array`) | S = (dI/I)/(dVDD/VDD) from 1.62 V to 1.98 V with the code held, worst output and code, with the trim array drawn and extracted |
| `output_compliance` (`mirror_bank`) | largest move of an output as its node swings from 0 V to 0.9 V, with the output mirror bank drawn and extracted |

### Views

| configuration | bench | runs | extracted | schematic |
|---|---|---|---|---|
| `bamboo_bias` | `at_trip` | 5 | bias_core, startup, trim_array, mirror_bank | supply_monitor, cal_ramp, cmp_preamp, cmp_latch, drivers |
| `bamboo_bias` | `calibrate` | 27 | bias_core, startup, trim_array, mirror_bank | supply_monitor, cal_ramp, cmp_preamp, cmp_latch, drivers |
| `bamboo_bias` | `comparator` | 30 |  | drivers, cal_ramp, cmp_preamp, cmp_latch |
| `bamboo_bias` | `compliance` | 1 | bias_core, startup, trim_array, mirror_bank | drivers, cal_ramp |
| `bamboo_bias` | `droop` | 5 | bias_core, startup, trim_array, mirror_bank | supply_monitor, cal_ramp, cmp_preamp, cmp_latch, drivers |
| `bamboo_bias` | `loop_gain` | 5 | bias_core, startup, trim_array, mirror_bank | drivers |
| `bamboo_bias` | `mirror` | 35 | bias_core, startup, trim_array, mirror_bank | drivers, cal_ramp |
| `bamboo_bias` | `model` | 5 | bias_core, startup, trim_array, mirror_bank | cal_ramp, drivers, supply_monitor |
| `bamboo_bias` | `monitor` | 35 |  | supply_monitor |
| `bamboo_bias` | `pin_open` | 5 | bias_core, startup, trim_array, mirror_bank | supply_monitor, cal_ramp, cmp_preamp, cmp_latch, drivers |
| `bamboo_bias` | `pin_shorted` | 5 | bias_core, startup, trim_array, mirror_bank | supply_monitor, cal_ramp, cmp_preamp, cmp_latch, drivers |
| `bamboo_bias` | `recal_walk` | 5 | bias_core, startup, trim_array, mirror_bank | supply_monitor, cal_ramp, cmp_preamp, cmp_latch, drivers |
| `bamboo_bias` | `stability` | 5 | bias_core, startup, trim_array, mirror_bank | drivers, cal_ramp |
| `bamboo_bias` | `stalled_ramp` | 5 | bias_core, startup, trim_array, mirror_bank | supply_monitor, cal_ramp, cmp_preamp, cmp_latch, drivers |
| `bamboo_bias` | `startup` | 5 | bias_core, startup, trim_array, mirror_bank | drivers, cal_ramp |
| `bamboo_bias` | `startup_partial` | 1 | bias_core, startup, trim_array, mirror_bank | cal_ramp |
| `bamboo_bias` | `supply` | 5 | bias_core, startup, trim_array, mirror_bank | drivers, cal_ramp |
| `bamboo_bias` | `supply_change` | 5 | bias_core, startup, trim_array, mirror_bank | supply_monitor, cal_ramp, cmp_preamp, cmp_latch, drivers |
| `bamboo_bias` | `supply_dip` | 10 | bias_core, startup, trim_array, mirror_bank | supply_monitor, cal_ramp, cmp_preamp, cmp_latch, drivers |
| `bias_core` | `supply` | 3 | bias_core | startup, trim_array, mirror_bank, cal_ramp, drivers |
| `mirror_bank` | `compliance` | 1 | mirror_bank | bias_core, startup, trim_array, cal_ramp, drivers |
| `startup` | `startup` | 3 | startup | bias_core, trim_array, mirror_bank, cal_ramp, drivers |
| `trim_array` | `supply` | 3 | trim_array | bias_core, startup, mirror_bank, cal_ramp, drivers |

## Trim law

![output current against code](datasheet_code.png)

The lines are the real-number model's law at the five corners and the points are the transistor circuit at the same corner, filled where the model was fitted (its knots, codes 8 to 120 in steps of 16) and open where it is checked (codes 0, 64 and 127). Run: bamboo_bias, bench model, corners tt, ss_cold, ss_hot, ff_cold, ff_hot, files `law.csv` and `checks.csv` in `build/signoff/bamboo_bias/spec/model/CORNER`. The points simulate bias_core, startup, trim_array, mirror_bank extracted from the layout and cal_ramp, drivers, supply_monitor from the schematic.

Error of the model against the transistors in percent, from `checks.csv` of the same runs:

| corner | code 0 | code 64 | code 127 |
|---|---|---|---|
| tt | -0.17 | 0.09 | -0.09 |
| ss_cold | -0.14 | 0.12 | -0.70 |
| ss_hot | -0.23 | 0.16 | -0.01 |
| ff_cold | -0.15 | 0.07 | -0.10 |
| ff_hot | -0.23 | 0.07 | -0.22 |

Parameters of the model at each corner (`model_params.txt` in the same folders):

| parameter | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
| vdd | 1.8 | 1.62 | 1.62 | 1.98 | 1.98 |
| temp | 27 | 0 | 85 | 0 | 85 |
| r_zero | 20983.2 | 23496.3 | 24430 | 17830.2 | 18536 |
| r_step | 86.6 180.4 368.4 744.7 1497.3 3002.7 6013.6 | 96.3 201.3 411.8 833.1 1676 3361.9 6734.1 | 98.6 207.6 426.4 864.4 1740.7 3493.4 6999.2 | 74.8 154.6 314.4 634.1 1273.7 2552.8 5111.2 | 74.5 157.1 323.1 655.4 1320.1 2649.6 5308.6 |
| r_half | 42.4 | 47.2 | 48 | 36.9 | 36.2 |
| knot_code | 8 24 40 56 72 88 104 120 | 8 24 40 56 72 88 104 120 | 8 24 40 56 72 88 104 120 | 8 24 40 56 72 88 104 120 | 8 24 40 56 72 88 104 120 |
| knot_r | 20238.5 18741.2 17235.8 15738.5 14224.9 12727.6 11222.2 9724.9 | 22663.2 20987.2 19301.3 17625.3 15929.1 14253.1 12567.2 10891.2 | 23565.6 21824.9 20072.2 18331.5 16566.4 14825.7 13073 11332.3 | 17196.1 15922.4 14643.3 13369.6 12084.9 10811.2 9532.1 8258.4 | 17880.6 16560.5 15231 13910.9 12572 11251.9 9922.4 8602.3 |
| knot_i | 5.20702e-06 6.01128e-06 7.06887e-06 8.48528e-06 1.04738e-05 1.33077e-05 1.75612e-05 2.41752e-05 | 3.98066e-06 4.55683e-06 5.30463e-06 6.29375e-06 7.66384e-06 9.60002e-06 1.24917e-05 1.69917e-05 | 4.92873e-06 5.68837e-06 6.69786e-06 8.07042e-06 1.00412e-05 1.29257e-05 1.73809e-05 2.44668e-05 | 6.15419e-06 7.12481e-06 8.39558e-06 1.00878e-05 1.24371e-05 1.57493e-05 2.06557e-05 2.82184e-05 | 7.85965e-06 9.22465e-06 1.10667e-05 1.35822e-05 1.71896e-05 2.23449e-05 3.01027e-05 4.21394e-05 |
| knot_supply | 1.98 | 1.98 | 1.98 | 1.98 | 1.98 |
| compression_n | 11.2689 | 13.5964 | 9.59582 | 11.1974 | 10.3937 |
| compression_slope | 0.426722 | 0.419145 | 0.462184 | 0.436154 | 0.469389 |
| compression_floor | 1.02143 | 1.10739 | 0.950551 | 1.06891 | 0.952424 |
| s | 0.00850324 | 0.00885341 | 0.00817189 | 0.00925285 | 0.0136808 |
| t_start_us | 16.7931 | 21.1234 | 19.1246 | 14.4502 | 13.9413 |
| por_rise | 1.22584 | 1.254 | 1.18246 | 1.2558 | 1.15842 |
| por_fall | 0.675153 | 0.753649 | 0.514229 | 0.753081 | 0.53028 |
| por_delay_us | 9.184 | 11.02 | 11.093 | 7.657 | 7.949 |
| ok_rise | 1.56294 | 1.56406 | 1.56215 | 1.56328 | 1.56162 |
| ok_fall | 1.50916 | 1.50956 | 1.50696 | 1.51056 | 1.50824 |
| high_rise | 1.69818 | 1.7011 | 1.69518 | 1.70072 | 1.69506 |
| high_fall | 1.6404 | 1.6412 | 1.6344 | 1.6452 | 1.63888 |
| vref_low | 0.391558 | 0.361007 | 0.351806 | 0.429012 | 0.422412 |

## Supply

![output current against supply](datasheet_supply.png)

The supply bench finds each corner's trim code with a DC search and then sweeps the supply from 1.62 V to 1.98 V with the code held. The curves are the mean of the eight outputs at that code. Run: bamboo_bias, bench supply, corners tt (code 69), ss_cold (code 91), ss_hot (code 72), ff_cold (code 55), ff_hot (code 31), files `supply_codeN.txt` in `build/signoff/bamboo_bias/spec/supply/CORNER`. It simulates bias_core, startup, trim_array, mirror_bank extracted from the layout and drivers, cal_ramp from the schematic.

## Temperature

![output current against temperature](datasheet_temperature.png)

The current at code 64 is swept over temperature at each corner's process and supply, for the transistors (lines), with the model at the corner's own temperature (squares), since it is fitted there alone. Run: bamboo_bias, bench model, corners tt, ss_cold, ss_hot, ff_cold, ff_hot, file `temp.csv` in `build/signoff/bamboo_bias/spec/model/CORNER`. The points simulate bias_core, startup, trim_array, mirror_bank extracted from the layout and cal_ramp, drivers, supply_monitor from the schematic.

## Calibration

![calibration at tt](datasheet_calibration.png)

The supply ramps to 1.8 V in 10 us. Once run and the monitor's vdd_ok are up the SAR tries one bit a clock period, and cmp is high while rext is above vref, that is, while the current is too high. After ready the bench steps the supply to 1.98 V, to 1.62 V in 1 us and back, and the code must hold. The bottom panel shows cmp, cal_en and ready scaled to the supply. Run: bamboo_bias, bench calibrate, corner tt, file `calibrate_wave.txt` in `build/signoff/bamboo_bias/spec/calibrate/tt`. It simulates bias_core, startup, trim_array, mirror_bank extracted from the layout and supply_monitor, cal_ramp, cmp_preamp, cmp_latch, drivers from the schematic, with the SAR in d_cosim.

## Start-up

![start-up at tt](datasheet_startup.png)

The loop starts from the zero state on a 10 us supply ramp with code 64 held. At tt the slowest output reached 90% of its final current after 16.79 us, and run rose once. Run: bamboo_bias, bench startup, corner tt, file `startup_wave.txt` in `build/signoff/bamboo_bias/spec/startup/tt`. It simulates bias_core, startup, trim_array, mirror_bank extracted from the layout and drivers, cal_ramp from the schematic.

## Layout

The four blocks of the loop are drawn by `layout/draw.tcl`. The comparator, the ramps of cal_en, the supply monitor, the drivers and the SAR are not drawn, and neither is the routing between the blocks. Area, DRC and LVS are from `report.json` of each block's configuration. The pictures are drawn from `build/layout/BLOCK.gds` by `doc/layout_png.py` (`make plots`).

| block | area (um²) | DRC | LVS |
|---|---|---|---|
| bias_core | 4,804 | pass, no violation | pass, 13 devices and 9 ports match |
| startup | 1,375 | pass, no violation | pass, 30 devices and 6 ports match |
| trim_array | 5,723 | pass, no violation | pass, 96 devices and 11 ports match |
| mirror_bank | 10,684 | pass, no violation | pass, 19 devices and 14 ports match |

![bias_core](layout_bias_core.png)

![startup](layout_startup.png)

![trim_array](layout_trim_array.png)

![mirror_bank](layout_mirror_bank.png)

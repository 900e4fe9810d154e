Design review
=============

The plan went through two reviews, each of which worked concrete cases through
it from the requirements and the plan alone. Each finding below came with a
failing case. The table gives the fix that is in the design now and the test or run
that covers it, with its result. The results of the first two tables are from
schematic netlists, run before any block was drawn, and the third table names
the view of each run. "Sign-off" means ``signoff run signoff/bamboo_bias.toml``
and "design run" means ``signoff sim benches/design/runs.toml BENCH``, which adds
the crossing corners ss_lowr_hot (ss, low R and C, 85 C, 1.62 V), ff_highr_cold
(ff, high R and C, 0 C, 1.98 V), ff_hot_lv (ff_hot at 1.62 V) and ss_cold_hv
(ss_cold at 1.98 V).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 6 26 38

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - 1
     - A PMOS V_SG budget of 0.85 V is below the kit's threshold. At ss_cold
       branch B would need about 1.97 V, and a cascoded-tail PMOS pair at 0.5 V
       common mode 1.85 V.
     - high
     - PMOS mirror at W/L = 80 (240/3) in moderate to weak inversion, V_SG
       about 1.10 V at ss_cold. Preamp pair in weak inversion, each device in
       its own n-well on its source, with an uncascoded 240/3 tail on pg.
     - Design run ``headroom`` at 1.62 V and the calibrated code, V_DS - V_DSAT:
       P1, P2 and the copies 78 mV (ss_cold) to 95 mV (ff_hot), worst loop
       device 55 mV (N3, ss_cold). Design run ``cmp_headroom``: preamp tail
       0.12 V, input pair 0.34 V at ss_cold. Sign-off compliance at ss_cold
       0.038%, supply bench S at most 0.0125. At code 127 several devices leave
       saturation. No corner calibrates above 97, and the model carries that
       compression (finding 20).
   * - 2
     - An inverting driver on a code bit reverses the trim law, and the code
       ends at 127 with ready high.
     - high
     - Every crossing net passes non-inverting driver pairs, with the levels of
       the port table in the README.
     - Design run ``code_sweep``: the current rises with the code at every
       corner (tt 4.88, 9.42, 28.05 uA at codes 0, 64, 127). Sign-off
       ``calibrate``: final codes 69, 90, 71, 56, 32 at tt, ss_cold, ss_hot,
       ff_cold, ff_hot, equal to the codes that the DC trim search of the
       supply bench finds. Planted fault ``inverted_code_msb`` must fail
       calibrated_typical.
   * - 3
     - A latch on an inverted clock evaluates on the falling edge, when the SAR
       samples, so each bit is decided on the previous trial.
     - high
     - StrongARM with an NMOS tail on clk_buf, evaluating on the rising edge.
       The SAR samples cmp and moves the trial on the falling edge.
     - Sign-off ``comparator``: delay from the rising edge 1.6 ns at ss_cold,
       under 2 ns at every corner and crossing. The final codes of finding 2
       equal the DC codes. The logic bench ``sar_bench`` gives its comparator
       the sign-off latch delay (0.0013 us) in every case and adds a 4 us
       latch: 0 failures at every corner.
   * - 4
     - A detector on pg, the node the injector drives, stops the injector early
       and lets run pulse, resetting the SAR.
     - high
     - The injector drives ng and nc only. The detector's copy on pg is enabled
       only once ng is up. The SAR needs run high for two samples.
     - Sign-off ``startup``: core_us 13.8 to 20.5 us, one run edge at every
       corner. Design runs ``startup_ncpg`` and ``startup_pcng`` (partial
       states) give one run edge at the nine corners. Injector leakage after
       start about 4.5 fA. ``startup_pcng`` at ss_cold_hv crept for 300 us,
       which finding 15 closed (2.02 us extracted, with Gear integration).
   * - 5
     - On a 1 ms ramp calibration ends before the supply has headroom.
     - high
     - run needs a supply check with hysteresis, engaged only after run has
       held for about 15 us. The SAR restarts at once while run is low before
       ready.
       The supply check has since left the start-up block for the supply
       monitor, whose vdd_ok holds the controller idle (review of the drawn
       core, finding 17).
     - Design run ``calibrate_slow_ramp`` (1 ms ramp): final codes equal the
       10 us results at the five corners (69, 90, 71, 56, 32) and at the
       crossings. Own sign-off row ``ready_low_on_stalled_supply`` (bench
       ``stalled_ramp``, supply stops at 1.4 V): ready stays below 40 uV at the
       five corners, and the same deck run at the four crossings agrees. The
       first run of that deck found ready rising at ff_hot, which was mended
       (see "Stalled supply latched run" in the design failure notes).
   * - 6
     - A supply bench at codes 0, 64 and 127 measures S at codes that
       calibration never picks, where the output cascode leaves saturation.
     - high
     - The supply bench finds the corner's code with a DC trim search, then
       sweeps the supply at that code and 8 codes either side.
     - Sign-off ``supply`` finds codes 69, 90, 71, 56 and 32 and gives S of
       0.0108, 0.0113, 0.0125, 0.0092 and 0.0084 at tt, ss_cold, ss_hot,
       ff_cold and ff_hot. Copies at the
       ff_hot code keep 95 mV of V_DS - V_DSAT (``headroom``).
   * - 7
     - The ±25% string has no margin once corners are counted.
     - medium
     - String of 9.1 to 21.0 kohm at tt (ratio 2.31, see the second review).
     - Design run ``code_sweep``: the 10 uA code lies between 21 (ss_lowr_hot)
       and 97 (ff_highr_cold) at the five corners and four crossings.
   * - 8
     - The accuracy budget counted half a step and left out resistor and switch
       errors.
     - medium
     - A half-LSB segment (R_u/16) is in the string while cal_en is high.
       Switches are equal 100/0.15 devices, resistor units 2.85 um wide.
     - Design run ``carry``: steps at the 15/16, 31/32 and 63/64 carries are
       1.3 to 1.7 LSB at tt, ss_cold, ss_hot and ff_hot, so the string is
       monotonic. Sign-off ``calibrate`` with 20 mismatch samples at tt gives a
       worst error of 2.00%. The carries with mismatch were not run.
   * - 9
     - One trim slope cannot meet the model row.
     - medium
     - The model is a piecewise power law in R(code) through eight knots at
       1.98 V, with a soft limit for the top codes at low supply (finding 20).
     - Model bench ``model`` at the five corners, extracted blocks: 0.15% to
       0.81% at codes 0, 64 and 127, which are never fitting points. Unit test
       ``model_power_law_known`` on a known power law.
   * - 10
     - N2's saturation margin was short.
     - medium
     - nc follows a copy of the loop current through a 0.7/4 diode.
     - Design run ``headroom``: N2 keeps 60 to 76 mV at the calibrated codes of
       every corner, and at code 0 at least 49 mV (a run made before the pc diode was widened).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 6 26 38

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - 11
     - The trim range covers the paired corners but not the crossings of
       resistor and transistor corners, where the SAR would pin at 0 or 127
       and still raise ready.
     - high
     - The string ratio is 2.31 instead of 1.93. The supply bench's trim search
       prints its distance from the usable codes 4 to 123.
     - Design run ``code_sweep`` at the crossings gives codes 21 and 97. Own
       sign-off row ``trim_inside_range`` (supply.trim_margin at least 0):
       28 (ff_hot) to 54 (tt).
   * - 12
     - A short drop of run during the legal supply step 1.98 V to 1.62 V in
       1 us resets the SAR, and no bench sees it.
     - high
     - The SAR ignores a low run shorter than two clock samples once ready is
       high. The supply check has 93 to 126 mV of hysteresis at code 64.
       vdd_ok now has 57 to 66 mV of hysteresis, and its falling trip lies at
       least 100 mV below 1.62 V (monitor bench).
     - The sign-off ``calibrate`` bench steps the supply to 1.98 V, to 1.62 V
       in 1 us and back after ready, and the own row
       ``trim_held_through_supply_step`` (ready_dips at most 0) holds at the
       five corners. Design run ``supply_check`` with 10 mismatch samples at
       tt gives rising thresholds of 1.546 to 1.570 V and falling ones of
       1.424 to 1.456 V (a run made before the hysteresis delay was added,
       which moved the thresholds at code 64 by 3 mV or less).

Review of the first circuit
---------------------------

The first circuit was read as netlists and waveforms and run at cases outside
CI. Each finding came from a simulation of the whole circuit or of its loop on
the schematic. The runs below are on the schematic unless they say
"extracted", in which case the four drawn blocks are simulated from their
layout.

.. list-table::
   :header-rows: 1
   :widths: 4 26 6 26 38

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - 13
     - A failed search still raised ready. With the calibration pin open the
       search ended at code 0 with ready high and 4.9 uA on each output at tt.
       With the pin shorted to ground through 10 ohm it ended at code 127 with
       ready high, 28 uA on each output and 89 uA of supply current.
     - high
     - Every corner and crossing calibrates between codes 21 and 97, so the
       SAR treats a search that ends at 0 or 127 as failed. ready stays low,
       the code returns to 64 and cal_en falls, until run falls and a new
       search starts.
     - Benches ``pin_open`` and ``pin_shorted`` with six rows of the project's
       own (ready's peak at most 0.5 V, code 64, cal_en low at the end).
       Extracted sign-off, five corners: ready never rises above 83 uV, the
       code ends at 64 and cal_en ends low in both benches. With the pin
       shorted at ss_cold the search needs the cut-off rule of finding 18.
   * - 14
     - The stability row showed no dynamics. A 20% supply step moves no output
       by 0.5%, so settle_us was 0 at every corner whatever the loop does.
     - medium
     - Bench ``loop_gain`` breaks the core's loop at the gate of P1 and the
       bias branch at the nc diode with Tian's probe, at the corner's trim
       code. The supply-step row stays as it was.
     - Rows of the project's own: core loop peak at most -3 dB, and 60 degrees
       of phase margin for any loop that crosses 0 dB. Schematic, five
       corners: core peak -3.44 dB (ss_cold) to -3.15 dB (ss_hot, ff_hot),
       never crossing 0 dB. The bias branch peaks at 41 to 43 dB with 85.0
       to 86.5 degrees of margin. Extracted sign-off: core peak -3.13 dB
       (ss_hot) at worst, bias branch margin 85.5 to 86.6 degrees.
   * - 15
     - The partial-state start-up (pc high, ng high) at ss_cold and 1.98 V
       crept from 6.63 to 6.76 uA over 300 us, so core_us was 100.
     - high
     - The node voltages had settled. The creep was an undamped error of
       trapezoidal integration in the ammeter currents after the release of
       the .ic nodes, and the bench now runs with Gear integration (see the
       design failure notes).
     - Own rows ``startup_from_partial_state`` (at most 50 us) and
       ``startup_from_partial_state_run_edges`` (exactly one) at ss_cold with
       1.98 V. Schematic: core_us = 1.98 us with one run edge. Extracted:
       2.02 us with one run edge.
   * - 16
     - The trim step is 1.37% of the current at tt (codes 69 to 70), coarser
       than the 0.8% first planned, because the string was widened to a ratio
       of 2.31 to cover the crossings.
     - low
     - None is needed for the 4% and 2% rows. Quantization is within ±0.7%
       once the half-LSB segment leaves.
     - The model's record of the trim law over all 128 codes at the five
       corners (doc/model_records.rst, ``make records``): monotonic at every
       corner, steps of 1.0% to 1.7% of current next to the calibrated codes
       and 0.73% to 2.80% over the whole range.
   * - 17
     - An intermediate start-up block made the calibrate bench end at code 67
       in two run folders and at 69 in others, so a decision of the search
       could sit near a knife edge.
     - medium
     - That block was dropped, and the final one adds nothing on ng.
     - Design run ``calibrate`` at tt in three separate clone folders: code 69,
       10.05 uA and 0.5002% in each, identical to the last digit. Sign-off at
       the five corners: codes 69, 90, 71, 56 and 32 (errors 0.50, 0.008,
       0.27, 0.11 and 0.016%, ready after 150 to 160 us).
   * - 18
     - The start-up block's supply check rises at 1.385 V at code 0 (ss_hot,
       ff_hot, ff with high R at 0 C) and at 1.641 to 1.778 V at code 127,
       outside the window of 1.40 to 1.62 V, because its threshold follows
       the loop current. At ss_cold with the pin shorted the search holds 64,
       tries 96 and then 112, where run drops for about 1 us, and the SAR
       restarted at 64 every 90 us with cal_en high.
     - medium
     - After finding 13 the ends of the range are held only at the end of a
       failed search, which returns the code to 64, where the check rises at
       1.44 to 1.57 V at every corner and crossing. Two searches in a row cut
       off by run at a trial of 112 or more now fail like one that ends at 0
       or 127. No corner or crossing calibrates above 99, so only a search
       for 96 to 99 tries 112, once. The check itself still follows the code.
       The check and the cut-off rule have since been removed (review of the
       drawn core, findings 17 and 19).
     - SAR unit test ``sar_cosim_cut_search_6`` (two 1 us dips during the
       trial of 112). Extracted ``pin_shorted`` at ss_cold: cuts at 115 and
       205 us, cal_en low from 240 us, code 64, ready low. Extracted
       ``calibrate`` at ff with high R, 0 C and 1.62 V, the highest code at
       the lowest supply: code 97 (0.31%), and on the schematic 20 mismatch
       samples end at codes 95 to 99 with errors of 0.45 to 2.00%.
       Extracted design run ``calibrate_slow_ramp`` (1 ms ramp) at ff with
       high R and 0 C and at ss_cold: codes 97 and 91, the same as after a
       10 us ramp. Finding 22 closes the slow ramp that this rule left open.

Corners and mismatch closed
---------------------------

These runs close the corners and mismatch outside CI. Each uses seed 1, one
thread and the schematic netlists.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Run
     - Result
   * - ``calibrate``, 6 mismatch samples at ss_cold
     - Nominal code 90 (0.008%). Samples end at codes 88 to 91 with errors of
       0.40 to 1.98% (limit 4%), ready after 160.01 us, supply current 31.7 to
       32.2 uA, and ready never dips in the supply step.
   * - ``calibrate``, 6 mismatch samples at ff_hot
     - Nominal code 32 (0.016%). Samples end at codes 31 to 33 with errors of
       0.64 to 1.59%, ready after 150.01 us, supply current 37.4 to 38.2 uA,
       and ready never dips.
   * - ``comparator``, 10 mismatch samples at ss_cold
     - Offset sigma 0.83 mV (limit 2.5 mV), samples from -0.36 to 2.39 mV.
       Delay from the rising clock edge 1.14 to 1.76 ns.
   * - ``comparator``, 10 mismatch samples at ff_hot
     - Offset sigma 0.84 mV, samples from -0.54 to 2.28 mV. Delay 0.61 to
       1.00 ns.
   * - ``mirror`` at the four crossings
     - 30 mismatch samples at each. Copy mismatch sigma 0.16 to 0.51%
       (ss_lowr_hot, codes 16 to 24), 0.20 to 0.63% (ff_highr_cold, codes 94
       to 99), 0.16 to 0.51% (ff_hot_lv, codes 28 to 35) and 0.20 to 0.62%
       (ss_cold_hv, codes 86 to 92), against the 1% limit. Mean output 9.95 to
       10.23 uA.
   * - ``carry``, 10 mismatch samples at tt
     - The string spans 20,944 to 21,037 ohm at code 0 and 9,068 to 9,150
       ohm at code 127, with an LSB of 93.4 to 93.7 ohm. The steps at the
       carries are 1.20 to 1.53 LSB (15 to 16), 1.24 to 1.73 LSB (31 to 32)
       and 1.12 to 2.00 LSB (63 to 64), so every sample stays monotonic.

Review of the model and the logic
---------------------------------

The model, the logic bench, the reset test and the planted start-up fault were
built against the extracted loop. These findings came from their first runs.

.. list-table::
   :header-rows: 1
   :widths: 4 26 6 26 38

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - 19
     - The SAR's flops power up at random. At ff_cold and ff_hot the loop
       starts about 14 us into a 10 us supply ramp, so run rises before the
       second falling edge of clk, and a controller that powers up with ready
       high is never reset. It would report a random code as calibrated.
     - high
     - run is also sampled on the rising edge, and a low run seen at two
       edges in a row clears ready, the cut count and the search. A dip that
       only one edge sees still leaves a calibrated trim alone.
       This has since given way to the supply monitor's power-on reset of
       every flop (review of the drawn core, finding 18).
     - Reset test ``sar_reset`` (9 unknown outputs before any fix, 0 now) and
       logic bench ``sar_bench`` (126 failed checks at ff_cold and ff_hot
       before the change, 0 at every corner now).
   * - 20
     - A piecewise power law through knots at the corner's own supply missed
       code 127 by 2.1% at ss_hot (1.62 V), where several loop devices leave
       saturation and the current bends over within the last seven codes.
     - medium
     - The knots are taken at 1.98 V, and a soft limit fitted from the two
       top knots at the corner's supply carries the compression. The design
       keeps its headroom as it is, since no corner calibrates above code 97.
     - Model bench at the five corners: error 0.15% (ff_cold) to 0.81%
       (ss_cold) against the 1% row, at codes 0, 64 and 127 (``make
       model-params``).
   * - 21
     - The start-up bench passed a loop that never started. Each output
       reached 90% of its final current, about 60 pA, at once, so core_us was
       0.
     - high
     - The bench prints the window's end, 100 us, when any output ends below
       1 uA, and so does the partial-state bench.
     - Planted fault ``startup_nc_on_ng`` (the start-up block's nc pin wired
       to ng) must fail ``core_startup``. Scratch copy at tt: 100 us.
   * - 22
     - The supply check's thresholds follow the trial code (model bench: at
       ss_cold the falling threshold is 1.50 V at code 72 and 1.67 V at code
       120). On a supply ramp much slower than 1 ms, a search for a code of
       96 or more is cut off at trial 112 while the supply is still low, and
       after two such cuts the SAR gave up until run fell, which a ramp that
       keeps rising never does.
     - medium
     - A failed search is tried again 256 clock periods (2.56 ms) later, so
       the search ends once the supply clears the highest trial. With the pin
       open or shorted the comparator and ical are then on for one search in
       every 2.7 ms or so. The model's supply check now follows the code too,
       from thresholds at codes 72 and 120.
       The retry and the model's supply check have since been replaced by
       vdd_ok, which holds the search off until the supply has headroom
       (review of the drawn core, finding 19).
     - Logic bench case ``slow_ramp`` (20 ms ramp, the model's code at 118):
       ready at 17.9 ms (tt), 18.5 ms (ss_hot), 19.1 ms (ff_cold) and 15.2 ms
       (ff_hot) with code 118. At ss_cold the check trips at trial 112 even at
       1.62 V, so ready never rises there, as the model predicts. No
       transistor run of a 20 ms ramp was made.

Review of the drawn core, the model and the logic
-------------------------------------------------

The landed design was run again as a whole with its four drawn blocks
extracted, and its RTL in Icarus, at supply events and power-up states that the
rows did not reach. The numbers below are those of that review, so they repeat
numbers of the tables above. "Sign-off" is the clean-clone run of ``make test``
named in the README, whole circuit with bias_core, startup, trim_array and
mirror_bank extracted and the comparator, the supply monitor and the drivers
from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 26 6 26 38

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - 17
     - A supply dip to 1.0 V during the search leaves run high, because the
       start-up block's supply check takes its reference from copies of pg.
       The search goes on with a starved comparator and ends with ready high
       on code 64 at ss_cold (-30.8%) and on code 63 at ff_cold (+9.9%).
     - high
     - A supply monitor whose thresholds come from vref and a res_high_po
       divider, with a bias of its own. vdd_ok holds the controller idle,
       abandons a search when it falls, and masks ready. The start-up block
       lost its supply check.
     - Sign-off ``supply_dip`` with dips of 40 us to 1.0 V and 1.45 V during
       the search and after ready, at the five corners: ready at most 0.14 mV
       during every dip from 2 us after its edge (``dip_ready_low``), ready
       never high at the end on an output more than 4% off
       (``dip_no_wrong_ready``), and the worst output 0.77% from 10 uA once
       the supply is back (``dip_final_error``, ff_hot), on the calibrated
       codes of the calibrate bench. The loop kept conducting through every
       dip, so the search restarted after the first and ready came back on
       the held code after the second. The first clean-clone run of this
       bench found ready still high 2 us into the 1.45 V dip at ss_cold and
       ss_hot, which the faster vdd_ok comparator mended (design failure
       notes). Dips to 0.8 V and 1.2 V were not run on the whole circuit.
   * - 18
     - ready has no power-on reset. A controller that powers up with ready
       high in state DONE on code 100, with run rising after one clock edge
       has seen it low, keeps ready high on code 100.
     - high
     - por_n from the monitor resets every flop, ready's flag included,
       without a clock.
     - Sign-off ``sar_reset``: 0 unknown and 0 wrong outputs over three hostile
       states at ten clock phases, with the clock running and with a clock
       that starts 50 us late. Planted fault ``ready_no_por`` must fail
       ``logic_reset_wrong`` (34 unknown and 102 wrong outputs in a scratch
       copy). The whole circuit with Verilator's random initial state (two
       seeds) was not run, so the hostile states are shown in Icarus only.
   * - 19
     - Targets of code 96 or more cannot be calibrated at ss_cold and 1.62 V,
       because the supply check follows the trial code and drops run at trial
       112 (45 kohm at ss_cold ends with ready low on code 64).
     - high
     - vdd_ok follows neither the loop current nor the code. The usable range
       is now what calibrates at 1.62 V. A search that a dip of run cuts off
       no longer counts toward giving up. The preamp's loads went from six
       units to five, because at a 15 uA target its input pair left
       saturation (see the design failure notes).
     - Sign-off ``high_code_reached`` (34 kohm at ss_cold): code 113, 0.23%.
       ``low_code_reached`` (65 kohm at ff_hot): code 6, 0.13%. Logic bench: targets
       at codes 4 to 123 calibrate at 1.62 V at every corner's parameters.
       ``trim_inside_range`` against the codes whose current still rises at
       1.62 V: the walk reaches codes 4 and 123 at every corner, and the margin is 27 codes least (ff_hot, code 31).
   * - 20
     - The trim search leaves its sources one code above the trim code it
       prints, and a result of 127 would wrap to code 0.
     - medium
     - The search puts the chosen code back on its sources and tries code + 1
       only below 127.
     - Sign-off rows ``trim_applied_supply``, ``trim_applied_mirror``,
       ``trim_applied_compliance`` and ``trim_applied_loop_gain``: the code
       read back equals trim_code at every corner.
   * - 21
     - calibrate measures the eight outputs into one name, so a failed
       measure would report the previous output.
     - low
     - One name an output, in ``benches/include/output_currents.spice``,
       which every whole-circuit bench uses.
     - Read in review of the change.
   * - 22
     - The model bench accepts a loop that never starts (t_start = 100 us,
       error 0.33%, exit 0).
     - medium
     - When the start-up bench reports the end of its window, the model bench
       fits no model, writes no parameters and prints only the start-up time,
       which the row ``model_startup`` holds under 50 us, so
       ``model_agreement`` has no value.
     - Planted fault ``startup_nc_on_ng`` must fail ``model_startup`` as
       well as ``core_startup``.
   * - 34
     - vdd_ok near 1.50 V lies below the loop's headroom at ss_cold, so a
       soft start to 1.65 V could end its search with the preamp's tail in
       triode.
     - high
     - vdd_ok rises near 1.56 V, fixed by the divider's ratio. A replica that
       tracks the PMOS threshold was not needed.
     - Sign-off ``calibrated_at_trip`` (calibrate 10 mV above the trip, then
       step to the corner's supply): at most 0.77% (ff_hot), with trips of 1.561 to 1.564 V and the same codes as the calibrate bench. Monitor bench, 30 samples at
       tt: rising trip 1.546 to 1.573 V and falling trip 1.493 to 1.519 V. Design run ``monitor_headroom`` at ss_cold: at code 91
       every output stays within 0.5% of its 1.62 V value down to 1.512 V,
       at code 110 down to 1.576 V (2% down to 1.520 V), and the preamp's
       tail keeps a positive margin at the trip. Design run ``soft_start``
       at ss_cold (10 ms ramp's slope from 1.50 V): vdd_ok rises at 1.569 V, ready at 1.591 V on code 91, and the outputs are 0.14% from 10 uA at 1.65 V (a run made before the faster comparator, whose trips lie about 8 mV lower). Logic bench
       soft start at the five corners: the code equals the model's at the
       supply where it decided and at 1.65 V.
   * - 35
     - A late vref: a search can run on a reference that is still rising and
       end with ready high on a wrong code.
     - medium
     - vdd_ok stays low while vref is under about 0.4 V. The README and the
       datasheet state that vref must be settled when vdd_ok rises, and that
       recal trims again once a late reference has settled (finding 41).
     - Monitor bench: vref_low 0.36 to 0.44 V at the five corners, vdd_ok with
       vref at 0 V at most 0.35 uV. The first part of sign-off ``recal_walk``
       (finding 41) keeps the case of the earlier design run ``late_vref``. Logic bench: the
       search waits for vref_low at every corner.

Review of the revised plan and the supply monitor
-------------------------------------------------

The revised plan (supply monitor, power-on reset, tracking pass, top cell,
noise) was read against its own numbers, and the landed design with its
supply monitor was run through CI in a fresh clone and read as schematics,
RTL and benches. Findings 27 to 31 belong to the drawing of the macro and to
noise, which are later work, and finding 34 is in the table above. "Sign-off"
is the clean-clone run of ``make test`` named in the README, whole circuit with
bias_core, startup, trim_array and mirror_bank extracted and the comparator,
the supply monitor and the drivers from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 26 6 26 38

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - 23
     - The model's soft limit, fitted at 1.62 V, applied at every supply: at
       ss_hot the model was 3.0% under its own transistor knot at code 120 and
       1.98 V.
     - medium
     - The soft limit acts on the string's drop I·R_S, with a knee
       k (vdd - V_floor) that rises with the supply, fitted by least squares
       to the knots at 1.62, 1.71 and 1.80 V. The 1.98 V knots are stored
       with the limit taken out.
     - Sign-off model bench at codes 0, 64 and 127: at most 0.70% at the
       corners' own supplies (``model_agreement``, ss_cold, code 127) and
       0.55% at the other supply ends (``model_agreement_ends``, tt, code 127
       at 1.62 V).
   * - 24
     - The logic bench and the records read model/params, which only
       ``make model-params`` refreshes, and nothing compared it with the
       parameters that the same run's model bench writes.
     - medium
     - ``make test`` compares model/params with the ``model_params.txt``
       that the same run's model bench wrote at each corner, within a unit in
       the sixth significant digit (``scripts/check_params.tcl``).
     - Unit tests of the check: equal files and a rounding difference pass,
       a changed value, a changed sign, a list value, a second corner, a
       missing file, a missing parameter, a wrong value count and a garbled
       line fail. In the sign-off run model/params matched at the five
       corners.
   * - 32
     - A band edge on the nominal 1.8 V supply would let a 50 mV droop start
       two passes, each moving every output by half a step with ready high.
     - high
     - vdd_high's edge at about 1.70 V with about 60 mV of hysteresis, and a
       band change counts only once four falling edges in a row see it.
     - Sign-off ``droop_no_pass`` (50 mV for 40 us at 1.8 V, every corner):
       0 passes at every corner, with vdd_high at least 0.9999 of the supply
       throughout. Logic bench: the droop and a 20 us excursion across
       the edge start no pass at any corner's parameters.
   * - 33
     - A step limit on the pass would turn temperature drift into a dropped
       ready: a part calibrated at 0 C and run at 40 C is about ten steps off.
     - high
     - No step limit. The pass walks one step a period until cmp changes
       sign, and only a step onto code 0 or 127 fails it.
     - Logic bench: calibrated on ss_cold's parameters (code 91), switched to
       ss_hot's and given recal, the pass ends on ss_hot's model code 72 with
       ready high throughout. Sign-off ``recal_walk`` on transistors: walks
       of 7 to 9 steps down from the calibrated codes and back, at every
       corner.
   * - 36
     - A dip to 1.0 V during a pass would walk the code on a starved
       comparator, about 3 steps low with ready high.
     - high
     - A fall of vdd_ok freezes the pass and puts back its starting code, and
       the pass starts again once vdd_ok is back.
     - Sign-off ``supply_change`` with the dip timed from the second pass's
       cal_en, so it lands just after that pass's first decision at every
       corner (``pass_dip_landed``): two passes completed and the dip inside
       the second at every corner, and a final error of at most 0.77%
       (ff_hot) on the calibrate bench's codes. Logic bench
       ``pass_dip``: the starting code is back and cal_en low while vdd_ok is
       low, at every corner's parameters.
   * - 37
     - The plan asked ready to stay at least vdd/2 through a 1.0 V dip during
       a pass, while the locked dip row needs ready low while vdd_ok is low.
     - medium
     - One rule: after the first result ready falls only while vdd_ok is low,
       after a failed pass, or when a stopped loop starts a new search.
     - Sign-off ``pass_ready_held``: ready's lowest level over vdd wherever
       vdd_ok is high after the first ready, at least 0.999 (ss_hot).
       ``dip_ready_low`` unchanged at 0.15 mV worst (ff_hot, 1.45 V). Every new logic bench case checks that ready
       follows vdd_ok alone from the first ready on.
   * - 38
     - A pass of many steps was shown only on the model.
     - medium
     - A transistor run that moves the target by a known amount.
     - Sign-off ``recal_walk``: vref to 0.45 V and recal, then back, at every
       corner. Steps 8, 7, 8, 9 and 9 at tt, ss_cold, ss_hot, ff_cold and
       ff_hot, at most 0.44% from vref / 50 kohm after the walk (ff_cold) and
       0.77% from 10 uA after the walk back (ff_hot), on the calibrated codes,
       with ready at least 0.9999 of vdd.
   * - 39
     - Three schematics were typed out by scripts, which an edit in xschem
       would silently lose at the next run of the writer.
     - medium
     - mirror_bank, trim_array, supply_monitor and drivers are kept in xschem
       with the reason for each size beside the device, and the writers are
       gone.
     - Each block's netlist from the Makefile's rule (xschem with the kit's
       xschemrc) before and after, compared as whole files and as sorted
       device lines: mirror_bank (20 devices), trim_array (67),
       supply_monitor (170) and drivers (60) are the same byte for byte,
       device names, nodes, models and parameters included. The planted faults
       ``inverted_code_msb`` and ``monitor_divider_top`` were refreshed against
       the new sheets and change the netlists exactly as before.
   * - 40
     - The current drifts by 0.35%/C to 0.43%/C at a held code over the
       corners, so a part trimmed at power-up and warmed by 10 C is up to
       4.2% off with ready high, with no way to ask for a new trim.
     - high
     - A ``recal`` input whose rising edge after ready starts a pass. The
       README and the datasheet tell the integrator to raise it after warm-up
       and whenever the die has moved by more than about 5 C. No pass runs on
       a timer.
     - Logic bench temperature case (finding 33). Sign-off ``recal_walk``.
   * - 41
     - vref rising with a 100 us time constant after the supply ends 7.7% low
       at tt with ready high.
     - medium
     - The sequencing rule stays, with recal as the remedy once the reference
       has settled.
     - Sign-off ``recal_walk``, its first part (recal at 560 us, once vref
       is within 0.5%): the search found codes 63, 85, 63, 52 and 27, 3.9% to
       12.1% low, and the first pass ended on 69, 91, 72, 55 and 31, at most
       0.77% from 10 uA (ff_hot). At ss_cold and ss_hot the settling reference
       moved vdd_high's band and started that pass at 480 and 510 us, before
       recal, which fell inside it and was ignored.

Review of the tracking pass
---------------------------

The landed design was run on the extracted loop with the outputs read as 1 us
means at the edges of cal_en.

.. list-table::
   :header-rows: 1
   :widths: 4 26 6 26 38

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - 42
     - cal_en edges pulled pg and pc: outputs 36% low over 1 us, ready high.
     - high
     - Gates stay on pg and pc, and ical and preamp switch on slow ramps.
     - ``pass_edge_error`` at 8650de6: at most 2.47% at tt and the slow corners.
   * - 43
     - A pass's steps across a carry put the trim switches' charge on rs:
       7.41% at ff_hot, ready high.
     - high
     - 40/0.15 dummies on each switch terminal, gated by the inverted bit.
     - ``pass_edge_error`` at 8650de6: 2.46% at ff_hot, 2.89% at ff_cold.

Open after this build
---------------------

The supply monitor and the comparator are not drawn, so their rows run on the
schematic, and the monitor's area goal stands open. The whole circuit has not
been run from Verilator's random initial state, because ngspice's Verilator
shim for d_cosim passes no run-time options to the model, so the power-up
states are shown by the Icarus reset test only. Output noise is not measured
yet.

Design review
=============

The plan went through two reviews, each of which worked concrete cases through
it from the requirements and the plan alone. Each finding below came with a
failing case. The table gives the fix that is in the design now and the test or run
that covers it, with its result. All results are from schematic netlists
(no block is drawn yet). "Sign-off" means ``signoff run signoff/bamboo_bias.toml``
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
       saturation (listed in signoff/pending, no corner calibrates above 97).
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
       equal the DC codes. A SAR-bench case with the latch's real delay waits
       for the SAR bench (signoff/pending).
   * - 4
     - A detector on pg, the node the injector drives, stops the injector early
       and lets run pulse, resetting the SAR.
     - high
     - The injector drives ng and nc only. The detector's copy on pg is enabled
       only once ng is up. The SAR needs run high for two samples.
     - Sign-off ``startup``: core_us 13.8 to 20.5 us, one run edge at every
       corner. Design runs ``startup_ncpg`` and ``startup_pcng`` (partial
       states) give one run edge at the nine corners. Injector leakage after
       start about 4.5 fA. ``startup_pcng`` at ss_cold_hv creeps for 300 us
       (signoff/pending).
   * - 5
     - On a 1 ms ramp calibration ends before the supply has headroom.
     - high
     - run needs a supply check with hysteresis, engaged only after run has
       held for about 15 us. The SAR restarts at once while run is low before
       ready.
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
     - The model will be a power law in R(code).
     - Not built yet (signoff/pending).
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
     - The sign-off ``calibrate`` bench steps the supply to 1.98 V, to 1.62 V
       in 1 us and back after ready, and the own row
       ``trim_held_through_supply_step`` (ready_dips at most 0) holds at the
       five corners. Design run ``supply_check`` with 10 mismatch samples at
       tt gives rising thresholds of 1.546 to 1.570 V and falling ones of
       1.424 to 1.456 V (a run made before the hysteresis delay was added,
       which moved the thresholds at code 64 by 3 mV or less).

Open after this build
---------------------

The supply check still follows the loop current. It holds 1.44 to 1.57 V at
the reset code 64 at every corner and crossing, and the SAR holds code 64 from
power-up, but at codes 0 and 127 the rising threshold leaves the window of
1.40 to 1.62 V. This stands in signoff/pending with the other open items.

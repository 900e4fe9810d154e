Model records
=============

The real-number model ``model/bias_model.sv`` stands in for the bias loop in
logic simulations. It gives the output current from the trim code, cal_en and
the supply, raises run once the loop has started, and gives the supply
monitor's por_n, vdd_ok and vdd_high from its thresholds. Each corner has its own parameter file, written by ``make
model-params`` from the loop with its drawn blocks extracted:
``model/params/tt.txt``, ``ss_cold.txt``, ``ss_hot.txt``, ``ff_cold.txt`` and
``ff_hot.txt``. Every figure on this page comes from the model with those files
and from no transistor run.

The trim law and the yield take too long for CI, so they are run by hand with

::

    make records

which calls ``tclsh scripts/model_records.tcl``. It leaves the law of each
corner in ``build/records/trim_law_CORNER.csv`` and the two tables below in
``build/records/records.txt``. A corner whose parameter file is missing is
listed at the end of that file, and the command then fails.

Trim law
--------

The trim string gets shorter as the code rises, so the current rises with the
code. The steps are binary weighted in resistance, which makes the step in
current grow towards the high codes, where R_S is small. The calibrated code
here is the largest code whose calibration copy (cal_en high, so with the
half-LSB segment) drops less than 0.5 V across 50 kohm, with no comparator
offset. The step is the change in output current (cal_en low) from one code
to the next.

The calibrated codes agree with the whole-circuit runs (69, 91, 72, 55 and 31).
The law is monotonic at every corner, for the outputs and for the calibration
copy. The largest steps are at the top codes, where the string is shortest and one
LSB of resistance is the largest share of it. Near the calibrated codes a step
is 1.0% to 1.7%, so the output lands within about half of that from 10 uA.

=======  ====  ===========  =========  ==============  =============  ====================  ======================  =========
corner   code  output (uA)  error (%)  least step (%)  most step (%)  most, codes 21 to 97  below / above code (%)  monotonic
=======  ====  ===========  =========  ==============  =============  ====================  ======================  =========
tt       69    10.035       0.35       0.78            2.51           2.32                  1.25 / 1.36             yes
ss_cold  91    10.013       0.13       0.73            2.42           2.25                  1.45 / 1.73             yes
ss_hot   72    10.022       0.22       0.76            2.66           2.62                  1.72 / 1.37             yes
ff_cold  55    9.952        -0.48      0.80            2.39           2.16                  1.12 / 1.37             yes
ff_hot   31    9.934        -0.66      0.84            2.79           2.69                  1.02 / 1.64             yes
=======  ====  ===========  =========  ==============  =============  ====================  ======================  =========

Calibration yield
-----------------

Each draw takes a comparator offset with a sigma of 0.918 mV, from an earlier
sign-off comparator run (30 samples at tt; the run at 8650de6 gives 1.10 mV),
and a gain error for the calibration copy and for each of the eight outputs
with a sigma of 0.48% per copy, the worst sample of the sign-off mirror run at
f48fdd6 (0.58% at 8650de6, whose mismatch draws differ). The search is the
SAR's own, MSB first, on the calibration copy with its drawn gain error. A
search that ends at code 0 or 127 counts as failed and leaves code 64. A draw is within 4% when all eight
outputs are within 4% of 10 uA. The resistor is exactly 50 kohm and the supply
is the corner's own. Each corner runs 10,000 draws from a fixed seed of
``$dist_normal``.

Every draw at every corner is within 4%, and no search fails. The 2% share is
lowest at ss_hot, where code 72 sits between steps of 1.72% and 1.37%, so a
draw that lands one code off is already 1.5% to 1.6% out before the output's
own mismatch. The worst draw at each corner is one or two codes from the
corner's nominal code, and its worst output adds its own mismatch to that.

=======  ====  ======  ==============  ==============  =============  ===============  ========
corner   seed  draws   within 4% (%)   within 2% (%)   worst (%)      failed searches  codes
=======  ====  ======  ==============  ==============  =============  ===============  ========
tt       1     10,000  100.00          95.57           -3.48          0                67 to 70
ss_cold  2     10,000  100.00          92.34           3.42           0                90 to 92
ss_hot   3     10,000  100.00          81.94           -3.36          0                71 to 73
ff_cold  4     10,000  100.00          95.36           3.22           0                54 to 57
ff_hot   5     10,000  100.00          94.63           -3.52          0                30 to 33
=======  ====  ======  ==============  ==============  =============  ===============  ========

Logic bench
-----------

``tclsh scripts/sar_bench.tcl`` runs the SAR RTL around the model in Icarus,
with a comparator model and the calibration pin, and prints ``failures = N``
for the ``logic_bench`` row. Each case is a fresh power-up, with the model's
supply ramping from 0 V to the corner's supply in 10 us unless the case says
otherwise, and every case is run at every corner. The comparator decides on
the rising edge of clk and holds its decision, and while the model's supply is
under ok_fall it reads high, as a starved comparator may. The pin is the
resistor with the pad's 10 pF.

The expected code comes from the model alone: the largest code whose
calibration copy gives a pin voltage below vref plus the comparator offset, at
the supply and vref present when the bits are decided. If that is code 0 or
127, the bench expects a failed search (ready low, code 64, cal_en low). Every
case checks the final code, ready and cal_en against that.

=================================================  =========================================================
case                                               checked besides the final code, ready and cal_en
=================================================  =========================================================
offset -7.5, 0, +7.5 mV with 49.5, 50, 50.5 kohm   ready on the 14th falling edge, counting the first that samples run and vdd_ok high
pin open (the copy pulls the pad to vdd)           ready never high
pin shorted through 10 ohm                         ready never high
latch delay 4 us                                   ready on the 14th falling edge
clk stopped low, then high, for 50 us mid-search   ready on the 14th falling edge
loop stops during the search                       code 64 and ready low while run is low
loop stops for 4 us after ready                    ready and code held through it
loop stops for 40 us after ready                   ready falls, then a new search
three hostile power-up states, ten clock phases    ready rises once, on the 14th falling edge
clk starting 50 us after the supply                ready once the clock runs, nothing unknown before
dips to 1.45 V and 1.0 V during the search         ready low while vdd_ok is low, no decision kept from a starved comparator
dips to 1.45 V and 1.0 V after ready               ready low while vdd_ok is low, the code held, ready back after
dip to 1.45 V over the last decision               no ready on that decision, then a new search
soft start to 1.65 V over 10 ms                    the code at the supply where the bits were decided, and at 1.65 V
vref rising with a 1 ms time constant              idle, code 64, while vref is under vref_low
targets at codes 4, 12, ... 116 and 123            every one calibrates at 1.62 V, ready high
=================================================  =========================================================

The hostile states are every flop unknown, calibrated on a random code, and a
search half done, each put in while por_n is low. The model's loop keeps
conducting through a dip even to 1.0 V, so run stays high in the dip cases; the
cases where the loop stops force run low in the bench instead. That is the
model's simplification, and the whole-circuit ``supply_dip`` bench covers the
transistors.

The bench prints ``failures = 0`` over 355 runs, 71 cases at each corner
(``tclsh scripts/sar_bench.tcl`` on the committed parameter files):

==========  ===========================  ======  ======
corner      code at 50 kohm, no offset   checks  failed
==========  ===========================  ======  ======
tt          69                           460     0
ss_cold     91                           460     0
ss_hot      72                           460     0
ff_cold     55                           460     0
ff_hot      31                           460     0
==========  ===========================  ======  ======

On the soft start the search decides between 1.572 and 1.586 V at every corner,
where the model gives the same code as at 1.65 V, and ready rises 9.60 to 9.62 ms
into the ramp. With vref rising after vdd, the search starts once vref passes
vref_low (0.357 V at ss_hot to 0.431 V at ff_cold) and ends on codes 52, 71, 49,
43 and 17 at tt, ss_cold, ss_hot, ff_cold and ff_hot, 12 to 23 codes below the
settled codes, with ready high, because the search weighs ical against the vref
of the moment (0.36 to 0.44 V). The bench checks only that the
controller waited for vref_low and took the code that the model gives for the
vref it saw, because the datasheet requires vref to be settled before the
supply passes the monitor's trip.

The first run of the bench on the new controller found no failure in the
controller. Two of the bench's own watchers raised false failures, from races
with zero-delay assignments, and were mended (see the design failure notes).

Model records
=============

The real-number model ``model/bias_model.sv`` stands in for the bias loop in
logic simulations. It gives the output current from the trim code, cal_en and
the supply, and raises run once the loop has started and the supply check
passes. Each corner has its own parameter file, written by ``make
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
tt       69    10.035       0.35       0.77            2.53           2.33                  1.24 / 1.36             yes
ss_cold  91    10.014       0.14       0.73            2.41           2.24                  1.45 / 1.73             yes
ss_hot   72    10.021       0.21       0.76            2.67           2.62                  1.73 / 1.36             yes
ff_cold  55    9.952        -0.48      0.80            2.39           2.15                  1.13 / 1.37             yes
ff_hot   31    9.933        -0.67      0.84            2.80           2.70                  1.01 / 1.65             yes
=======  ====  ===========  =========  ==============  =============  ====================  ======================  =========

Calibration yield
-----------------

Each draw takes a comparator offset with a sigma of 0.918 mV, which is the
sign-off comparator run (30 samples at tt), and a gain error for the
calibration copy and for each of the eight outputs with a sigma of 0.48% per
copy, which is the worst sample of the sign-off mirror run. The search is the
SAR's own, MSB first, on the calibration copy with its drawn gain error. A
search that ends at code 0 or 127 counts as failed and leaves code 64. A draw is within 4% when all eight
outputs are within 4% of 10 uA. The resistor is exactly 50 kohm and the supply
is the corner's own. Each corner runs 10,000 draws from a fixed seed of
``$dist_normal``.

Every draw at every corner is within 4%, and no search fails. The 2% share is
lowest at ss_hot, where code 72 sits between steps of 1.73% and 1.36%, so a
draw that lands one code off is already 1.5% to 1.6% out before the output's
own mismatch. The worst draw at each corner is one or two codes from the
corner's nominal code, and its worst output adds its own mismatch to that.

=======  ====  ======  ==============  ==============  =============  ===============  ========
corner   seed  draws   within 4% (%)   within 2% (%)   worst (%)      failed searches  codes
=======  ====  ======  ==============  ==============  =============  ===============  ========
tt       1     10,000  100.00          95.57           -3.48          0                67 to 70
ss_cold  2     10,000  100.00          92.35           3.42           0                90 to 92
ss_hot   3     10,000  100.00          81.83           -3.38          0                71 to 73
ff_cold  4     10,000  100.00          95.34           3.22           0                54 to 57
ff_hot   5     10,000  100.00          94.66           -3.53          0                30 to 33
=======  ====  ======  ==============  ==============  =============  ===============  ========

Logic bench
-----------

``tclsh scripts/sar_bench.tcl`` runs the SAR RTL around the model in Icarus,
with a comparator model and the calibration pin, and prints ``failures = N``
for the ``logic_bench`` row. Each case is a fresh power-up, with the model's
supply ramping from 0 V to the corner's supply in 10 us, and every case is run
at every corner. clk starts high with the ramp, so its first falling edge comes
5 us in. The comparator decides on the rising edge of clk and holds its
decision. The pin is the resistor with the pad's 10 pF, whose 0.5 us time
constant leaves about 5e-5 of a step after the 5 us half period.

The expected code comes from the model alone: the largest code whose
calibration copy gives a pin voltage below 0.5 V plus the comparator offset. If
that is code 0 or 127, the bench expects a failed search (ready low, code 64,
cal_en low). Every case checks the final code, ready and cal_en against that.

=================================================  =========================================================
case                                               checked besides the final code, ready and cal_en
=================================================  =========================================================
offset -7.5, 0, +7.5 mV with 49.5, 50, 50.5 kohm   ready on the 14th falling edge, counting the first that samples run high
pin open (the copy pulls the pad to vdd)           ready never high
pin shorted through 10 ohm                         ready never high
latch delay 4 us                                   ready on the 14th falling edge
clk stopped low, then high, for 50 us mid-search   ready on the 14th falling edge
run dip of 25 us during the search                 code 64 and ready low during the dip
run dip of 4 us across one falling edge            ready and code held through it
run dip of 40 us after ready                       ready falls, then a new search
two searches cut at trial 112, then a 40 us dip    the controller gives up (code 64, ready and cal_en low)
supply ramp of 20 ms, answer at code 118           the search ends once the supply clears the highest trial
=================================================  =========================================================

The offsets are 3 sigma of the specification's 2.5 mV bound, and the latch
delay is 4 us against at most 0.0013 us in the sign-off comparator run. The
supply dips take the model's supply 0.1 V below the lowest falling threshold
of its supply check.

The model's supply check follows the loop current, as the start-up block's
does, with its thresholds taken at codes 72 and 120 by the model bench. At
ss_cold the falling threshold is 1.625 V at trial 112 with cal_en high and 1.67 V
at code 120, so a search for a code of 112 or more is cut off there whatever
the ramp, and
after a dip the check comes back at the held code 91 only above 1.65 V. The
bench works out from the model alone whether the check holds through the
highest trial of the search at the full supply, and where it does not, it
expects ready never to rise. Likewise a short dip after ready is expected to
restart the search where the held code's rising threshold lies above the
supply.

In the last two cases the resistor is chosen so that the model's code is 118.
In the first, each cut is a 4 us dip seen by one falling edge, as the start-up
block's supply check gives with the pin shorted at 1.62 V, and after giving up
the 40 us dip clears the count and the next search must reach code 118. At
ss_cold the model's own check cuts the search at trial 112, and the bench adds
no dips of its own. In the second, the supply ramps to its full value over
20 ms. The check cuts the high trials off while the supply is still low, the
controller gives up after two cuts at 112 or more and tries again 256 periods
later, and the search must end at code 118 once the supply clears the highest
trial (17.9 ms at tt, 18.5 ms at ss_hot, 19.1 ms at ff_cold and 15.2 ms at
ff_hot). At ss_cold it never does.

==========  ===========================  ======  ======
corner      code at 50 kohm, no offset   checks  failed
==========  ===========================  ======  ======
tt          69                           84      0
ss_cold     91                           81      0
ss_hot      72                           84      0
ff_cold     55                           84      0
ff_hot      31                           84      0
==========  ===========================  ======  ======

The bench prints ``failures = 0``. Its first run found 126 failures, every one
at ff_cold and ff_hot with the same cause in the RTL. The model's loop starts
14.4 us (ff_cold) and 14.0 us (ff_hot) after the supply passes 0.1 V, so run
rose before the second falling edge of clk at 15 us, and only one falling edge
saw run low. ready gated the controller's reset and was cleared only by two
low samples at falling edges, so it kept its unknown power-up value and the
controller was never reset. Code, ready and cal_en then stayed unknown in every
case. In silicon the flops power up at random, and with ready high the
controller could hold a random code and report it as calibrated (a scratch run
at ff_hot with the flops starting at ready high, state DONE and code 100 ended
with ready high at code 100). The controller now also samples run on the rising
edge, and a low run seen at two edges in a row, of either order, clears ready,
the cut count and the search. A dip that only one edge sees still leaves a
calibrated trim alone. With that change every case passes at every corner.

Design failures
===============

Each failure met while the first circuit was built, with its cause and the fix
that is now in the design or the benches. Every figure here is from a schematic
netlist unless it says extracted, and the run that made it is named beside it. "Scratch run" means a
deck that was run once while designing and is not kept.

Supply sensitivity from the trim switches
-----------------------------------------

The first trim array had each switch sized at a tenth of its segment, and the
held-code S came out at 0.084 at tt. The switch gates are driven at vdd, so
their on-resistance, which is part of R_S, moves with the supply. Every switch
is now 100/0.15 (about 10 ohm at tt), and S at code 64 dropped to about 0.005
(scratch run at tt). The supply bench now gives 0.0084 to 0.0125 over the five
corners at their trim codes.

False zero-current state at ff_hot
----------------------------------

With pg low and pc high the PMOS cascodes were off, no current flowed, and the
start-up detector still read the loop as running because its copy on pg
conducted. The detector copy is now enabled only once ng is up, so pg pulled
low with the cascodes off reads as no current.

Several run edges at power-up
-----------------------------

run rose more than once during the supply ramp. The supply check reads "ok"
while the loop is still off, and the detector tripped on leakage at a low
supply. A slow hold-off now lets runb fall only when both agree, through two
0.5/20 NMOS biased from ng against a 10/10 PMOS capacitor to vdd, which gives
one edge at every corner and crossing that was run.

Long NMOS gates in the fast model load
--------------------------------------

nfet_01v8 gates longer than 20 um failed to load with the sign-off tool's
model set, and 0.42 um wide stacks at the ss corner gave NaN. The start-up
block uses 0.5/20 devices in series where a longer gate was wanted.

Operating points that fell back to transient
--------------------------------------------

Repeated operating points in the design decks fell back to a transient
operating point and landed in the loop's off state. The decks that sweep codes
set ``.option rshunt=1e12``, which leaves a 1 Tohm path on every node and lets
the operating point converge.

Preamp tail against the real core
---------------------------------

The first whole-circuit run (calibrate bench, tt) stopped at code 109 with
14.8 uA on every output. The preamp tail was an 80/1 copy on pg, while the core's mirror device
is 240/3, so the shorter tail carried about 15 uA and drove its input pair into
triode. Both preamp outputs then sat near 1.73 V, and at code 96 a 196 mV input
gave a 4 mV output that the latch resolved the wrong way. The tail is now 240/3
like the core's mirror, and the comparator bench biases pg from a 240/3 diode.
The calibrated error at tt dropped to 0.50% in the same bench.

Latch hysteresis from a NAND set-reset latch
--------------------------------------------

The first latch fed a NAND set-reset latch straight from set_bar and reset_bar,
whose load changed with the stored state and gave a large hysteresis. Inverter
buffers now feed a NOR set-reset latch, and the hysteresis at tt is 0.31 mV
(comparator bench, searched from both sides).

Regeneration stepped over
-------------------------

At the default trtol, ngspice took steps of more than 1 ns across the latch's
regeneration and decided a 70 mV input the wrong way. The comparator bench sets
``.options trtol=1``, and its offset then agrees with a run held to 5 ps steps.

Preamp gain below ten
---------------------

With four load units a side the preamp gain was 10.3 at tt, because the input
pair sat in moderate inversion. Six units a side raised the output common mode
to about 1.0 V and the gain to 14 to 19 over corners (design run
``cmp_headroom``).

Comparisons read as redirection in ngspice
------------------------------------------

In a ``let`` line of a control section, ngspice reads ``<`` and ``>`` as
redirection and stops with "ambiguous output redirect". The benches use ``lt``
and ``gt`` there. Conditions of ``if`` and ``while`` are not affected.

Vectors lost after a new analysis
---------------------------------

A trim search that made its vectors after the first ``op`` lost them at the
next analysis, because each analysis opens a new plot. The search now makes its
vectors before any analysis, and the supply bench switches to the constants
plot before it makes its loop vectors.

Library name from vlnggen
-------------------------

vlnggen names its library after the first argument ending in ``.v``, so with
SystemVerilog sources it wrote a bare ``.so``. The make rule renames it to
``build/sar/sar_wrap.so``.

Missing d_cosim library passes silently
---------------------------------------

With no library, ngspice printed "d_cosim failed to load" and still exited 0,
with every logic output at 0. The co-simulation test checks for the library
and searches the log for that message.

Supply check threshold followed the untrimmed current
-----------------------------------------------------

The first supply check compared vdd/2 with a tenth of the loop current, so its
threshold moved with R and code. At ss with low R and 85 C it rose at 1.641 V,
above the lowest legal supply, and at ff with high R and 0 C at 1.398 V. A
second check, a PMOS and NMOS diode stack against a fortieth of the loop
current, now votes with the divider check, and the supply counts as good when
either trips. Each one's error falls at the other's good corners, and at code
64 the rising threshold is 1.44 to 1.57 V over the five corners and the
crossings (design run ``supply_check``). At codes 0 and 127 it still leaves
that window (scratch runs).

N3 out of saturation
--------------------

N3, which feeds the pc diode, sat 19 to 61 mV out of saturation at the
calibrated codes (design run ``headroom`` at 1.62 V). The pc diode went from
2/2 to 6/2, which raises pc by about 100 mV. N3 now keeps 55 to 124 mV, and P1,
P2 and the copies keep 78 to 95 mV of margin in the same run.

Stalled supply latched run
--------------------------

With the supply stopped at 1.4 V, ready rose at ff_hot (stalled_ramp bench). The supply check read
"ok" while the loop current was still rising, run rose, and the run-switched
hysteresis then lowered the thresholds enough to hold run once the current
arrived. The hysteresis switches are now driven by a delayed copy of run, about
13 to 27 us late (scratch run of the startup bench), so the check reads "not ok" and run falls before the
hysteresis can latch it. A first delay used an NMOS capacitor to vss, which
sits depleted and gave only 1 to 3 us, so the delay uses a 10/10 PMOS gate to
vdd.

A whole-circuit run that depended on its folder
-----------------------------------------------

An intermediate start-up block (a longer hold-off and sixteen 0.5/20 devices on
ng) failed the calibrate bench at tt and ff_cold in two run folders, ending at
code 67 with ready low, while identical decks in other folders passed with
code 69. That version was dropped and the final block adds nothing on ng. The
cause was not found, so some decision of the search may sit close to a
knife edge. Finding 17 of the design review records the runs that closed it.

Creep of the partial-state start-up
-----------------------------------

The start-up from pc high and ng high at ss_cold with a 1.98 V supply seemed
to creep from 6.63 to 6.76 uA over 300 us, so the output never stayed within
10% and core_us read 100 us. The node voltages had settled within a few
microseconds. The creep was in the ammeter currents only, where trapezoidal
integration left an undamped error of about 2% after the .ic nodes were
released. The bench now runs with Gear integration, and the sign-off row
``startup_from_partial_state`` gives core_us = 1.98 us at that corner and
supply.

Via enclosure in the trim array
-------------------------------

The layout helper ``via`` paints only the cut and lets Magic grow the metals.
Magic's full rules then flagged the metal enclosure of via1 and via2 on the
trim array's switch stripes, where the grown metal met only the one-edge
minimum. The trim array places its vias with ``trim_via``, which grows both
metals to the two-edge enclosure (0.085 um beyond the cut for via1).

Latch-up spacing in the wide mirrors
------------------------------------

The 240/3 mirror devices drawn as 30 um fingers broke the kit's latch-up rule
(LU.3), because the middle of each finger lay more than 15 um from the
guard ring's taps. Every copy is now 16 fingers of 15/3, and LVS merges them
back into one device.

A body joined only through the substrate
----------------------------------------

The trim array's inverter NMOS (M10) sits in a guard ring of its own, which
reached vss only through the p-substrate, and LVS read it as a separate net.
That ring is now strapped in metal1 to the ring of the top resistor row.

A bench that read device currents by name
-----------------------------------------

The partial-state start-up bench printed the injector's leakage from the
currents of M18 and M19, addressed by their schematic names. The extracted
start-up block names its devices differently, so the first sign-off run on the
layout gave no value for either of its rows. The bench now reads only node
voltages and its own ammeters, and gives core_us = 2.02 us on the extracted
block. The leakage is still printed by the design run ``startup_ncpg``, which
runs on the schematic.

Endless restart with the calibration pin shorted
------------------------------------------------

With the pin shorted at ss_cold (1.62 V) the first sign-off run of
``pin_shorted`` ended with cal_en high. The search kept every bit, and at the
trial of code 112 the loop current raised the start-up block's supply check
above the supply, so run dropped for about 1 us. Before ready a low run
restarts the search at once, so the search began again every 90 us and never
reached code 127. The SAR now counts searches cut off at a trial of 112 or
more, and the second one in a row ends like a failed search. cal_en then falls
240 us after the start of the ramp (the extracted ``pin_shorted`` deck at
ss_cold, rerun with run saved).

A start-up bench that passed a dead loop
----------------------------------------

The start-up bench takes the time at which each output first reaches 90% of
its current at 99 us. While the planted start-up fault was being built, a loop
that never left its zero state (about 60 pA an output) met that level at once,
and the bench printed core_us = 0, which met the row. The bench now prints the
window's end, 100 us, when any output ends below 1 uA, and so does the
partial-state bench. With the start-up block's nc pin wired to ng the loop stays
off and core_startup fails at tt (scratch copy of the project, ``startup`` at
tt and ss_cold).

A power law that missed code 127 at low supply
-----------------------------------------------

The model's first law joined eight knots taken at the corner's own supply, each
segment a power law, and extended the end segments to codes 0 and 127. At
ss_hot (1.62 V) code 127 came out 2.1% above the transistors (27.47 uA against
26.90 uA), because the loop's devices leave saturation there and the current
bends over within the last seven codes. The knots are now taken at 1.98 V, where
the loop has headroom, and a soft limit fitted from the two top knots at the
corner's supply carries the compression down to code 127. The error at ss_hot
is now 0.23% (model bench, ss_hot).

Reset that left ready unknown
-----------------------------

The reset test in Icarus found all nine outputs unknown after run had been low
for two falling edges. ready had no reset of its own, and it gates the
asynchronous restart (run or ready), so an unknown ready kept the whole
controller unknown. The logic bench then showed that two falling edges are more
than the fast corners give: the model's loop starts 14.0 us (ff_hot) into the
supply ramp, so run rises before the second falling edge, and a controller that
powers up with ready high is never reset. In silicon it would hold a random
code as calibrated. run is now also sampled on the rising edge, and a low run
seen at two edges in a row, of either order, clears ready, the cut count and
the search. The reset test then finds no unknown output, and the logic bench
passes at every corner (``sar_reset`` and ``sar_bench``).

A trim search that left the bench one code off
-----------------------------------------------

The trim search ended by weighing its code against the next code up, and its
last operating point was the one at code + 1. The code sources stayed there, so
the mirror, compliance and loop-gain benches ran one code above the trim_code
that they printed (trim_code 90, sources at 91 at ss_cold), and a result of 127
set code 128, which the seven bits wrap to 0. The search now runs every step
through one loop whose last step puts the chosen code back on the sources, the
next code up is only tried below 127, and each bench that uses the search reads
the code back from its sources and prints the difference, which a row holds at
0 (supply bench at ss_cold: trim_code 91, read back 91).

Outputs measured into one name
------------------------------

The calibrate bench measured the eight outputs in a loop into one measure name,
and a failed measure keeps its old value in ngspice, so a missing output would
have reported the previous output's current. Each output is now measured under
its own name (iout0 to iout7) by ``benches/include/output_currents.spice``,
which every whole-circuit bench shares, so a failed measure leaves its name
undefined and the run fails.

A model bench that accepted a loop that never started
-----------------------------------------------------

With the planted start-up fault the start-up bench prints the end of its
100 us window, and the model bench took that as the model's start-up time and
went on to an error of 0.33% and exit 0. The model bench now fits no model and
writes no parameter file when the start-up bench reports the window's end, and
prints only that start-up time, which the row ``model_startup`` holds under
50 us. A first version stopped with an error instead, and signoff's check of the
planted start-up fault could not count a run with no value as a row that went
from pass to fail.

A usable-range walk too slow for sign-off
-----------------------------------------

The supply bench's first walk over the codes at 1.62 V visited every code from
4 to 123, 119 operating points of the extracted loop at about 2 s each, and took
four minutes at ss_cold. It now steps 8 codes at a time and ends on codes 4 and
123, which took the bench to about one minute at ss_cold with the same range
(4 to 123, supply bench).

A supply check that collapsed with the loop
-------------------------------------------

The start-up block's supply check took its reference currents from copies of
pg. In a supply dip to 1.0 V the reference collapsed with the loop, so run
stayed high and a search went on with a starved comparator (ss_cold: code 64
held with ready high, 30.8% low). Its thresholds also followed the trial code,
so every search that visited trial 112 was cut off at ss_cold and 1.62 V. The
check is gone from the start-up block, whose run now only says that the loop
conducts, and the supply monitor gates the controller instead, with thresholds
from vref and a res_high_po divider.

A partial-state start-up with run already high
----------------------------------------------

Once the supply check was gone, the partial-state bench (pc and ng held at vdd,
ss_cold, 1.98 V) counted no edge of run. pg sits at 0 V in that state, so the
detector's uncascoded copy reads full current while the loop's cascodes carry
none, and run was high from the operating point on. A 1/1.8 copy on pg against
a 0.5/20 sink now holds the detector's output low while pg is pulled far below
its working level, which gives one edge and 2.60 us (startup_partial, extracted
start-up block). Moving the ng sense to nc was tried first and left the
operating point mid-rail, because the nc injector closes a loop around the
detector.

A cut count and a retry that the monitor made needless
------------------------------------------------------

The controller counted searches that a dip of run cut off at trial 112 and
tried a failed search again after 256 periods. Both existed only because the
supply check followed the trial code and dropped run at the high trials, on
slow ramps and with the pin shorted. vdd_ok follows neither the loop current
nor the code, and por_n resets the controller without a clock, so a search now
waits for vdd_ok and starts again when it falls. The count, the retry and the
sampling of run on both clock edges are gone, and a failed search now stays
failed until run falls or por_n.

Power-on detector set by a fast ramp
------------------------------------

On a 10 us ramp at ff and 85 C the monitor's power-on detector node was pulled
up through its PMOS drain junctions and gate capacitance, latched at 0.5 V of
supply, and por_n rose with no delay. A 4/4 MOS capacitor now holds the node to
vss, and the release capacitor sits on a node that is held at vss until the
detector sets.

Tap coupling on a fast ramp
---------------------------

The vdd_ok pair's gate capacitance, seen through the divider's 0.87 Mohm source
resistance, lifted the tap by about 55 mV on a 10 us ramp, so vdd_ok rose at
1.51 V instead of 1.59 V at ff and 85 C. A matching 0.9 Mohm in series with the
pair's vref gate makes that coupling common mode.

Monitor outputs at a low supply
-------------------------------

Below about 0.5 V of supply at the slow corners no PMOS pull-up beats NMOS
leakage, and vdd_ok read up to 0.45 V with 0.45 V of supply. Every output now
has a long-channel PMOS, an NMOS clamp driven by the power-on detector and a
pull-down from the self-bias, and each comparator's first stage has a
self-bias pull-down too. The taps allow for the small offset that it adds.

Monitor current at ff and 85 C
------------------------------

The PMOS pair's output only reaches its common source, about 1.3 V, so the
inverter behind it stayed half on and drew up to 0.65 uA at ff and 85 C. A
current-limited NMOS gain stage with a PMOS load from the bias now follows each
pair. Off 0.15 um PMOS devices also leaked tens of nA there, so every gate of
the monitor's logic is 0.5 um long, and a 0.5/1 PMOS mirrored from an 8/1
reference carried 54 nA instead of about 7 nA from the narrow-width threshold
shift, so the mirror ratios are set with equal 2 um fingers.

A power-on reset that never came back at ss and 85 C
----------------------------------------------------

A strong hold device kept the power-on detector set down to 0.4 V of supply,
where no logic works, and the release capacitor, tied to vdd, was pulled below
ground. The hold device is now 0.42/4, so por_n falls again between 0.51 V
(ss_hot) and 0.76 V (ff_cold) on the monitor bench, and the reset path is driven
by an NMOS with its capacitor to vss. nfet_01v8 at 0.42/20 also gave a NaN at
the zero-supply operating point at ss and 0 C, so the long devices are 0.5 wide.

A preamp that saturated at the top codes
----------------------------------------

With a 34 kohm calibration resistor at ss_cold the search ended at code 117
with the outputs 7.6% above 0.5 V over the resistor (calibrate at ss_cold, 34
kohm), although ical matched the outputs to 0.02% at every top code (scratch
DC run). The preamp's tail copies the loop current, so it carried 14.7 uA near
the answer. Across six load units of 33 kohm each side then dropped about 1.5 V,
which put the input pair's drains at its common source, and the gain fell from
16.7 at code 91 to 0.21 at code 113 (scratch DC sweep at ss_cold). With five
units the gain is 14.6 at code 91 and 16.8 at code 113, the search ends at code
113 within 0.23%, and the offset sigma over 30 samples is 0.88 mV at tt
(comparator).

A second transient that the controller did not follow
-----------------------------------------------------

The first at_trip deck found vdd_ok's trip in one transient and calibrated in a
second. The controller in d_cosim did not follow time back to zero, so in the
second run cal_en stayed low with por_n still low and no search ran. The deck
is now one transient, in which a copy of the monitor finds the trip while a
track-and-hold of the bench keeps it, and the whole circuit is powered from
240 us on.

Measure names and races in the logic benches
--------------------------------------------

ngspice prints a measure name padded to 20 characters, so a longer name ran
into the "=" and the SAR co-simulation test found no figure. Those measures now
have short names. In the logic bench, a watcher that compared ready with vdd_ok
at the same instant counted a false "ready while vdd_ok low", because ready
follows vdd_ok through a zero-delay assignment, and a check made when ready rose
ran before the falling edge's own bookkeeping. Both now sample a nanosecond or
two later.

vdd_ok latched by a fast ramp
-----------------------------

A soft-start design run at ss_cold, with the supply ramped to 1.50 V in 10 us,
showed vdd_ok high at 17 us with the supply 70 mV under the rising trip. A
monitor-only scratch run found the cause. The ramp couples tap_ok above its
reference, the comparator went high while por_n was still low, and its own
output then switched the divider to the falling tap. At 1.50 V that released
vdd_ok again after about 2.7 us, but a supply held at 1.55 V, inside the
hysteresis band, kept vdd_ok high for good (ss_cold, tt and ff_hot). The
hysteresis switches of vdd_ok and vdd_high now take the gated outputs, so the
rising tap stays in use through the power-on reset, and por_n is released about
9 to 14 us after the detector, which gives the taps time to settle. The monitor
bench now also holds the supply at 1.54 V after a 10 us ramp, where vdd_ok stays
under 0.12 V at every corner.

vdd_ok too slow on a shallow dip
--------------------------------

The first clean-clone sign-off failed ``dip_ready_low`` at ss_cold and ss_hot
with the 1.45 V dip: ready was still high (1.49 V) 2 us after the start of the
1 us edge, because vdd_ok fell only 2.16 us after it. A dip to 1.45 V crosses
the falling trip 0.64 us into the edge and leaves the comparator only about 60
mV of overdrive, while the monitor bench had timed its delay on an edge to 1.30
V (1.6 us). Scratch runs of the monitor alone at ss_cold timed the stages. A
wider gain-stage load alone gained 0.12 us, and a doubled tail 0.34 us, while the
divider's 0.87 Mohm into the pair's 40 um2 of gate still lagged the tap. The
vdd_ok comparator now has a 32/1 tail, a 20/1 pair and an 8/1 gain-stage load,
which gives 1.6 us on the shallow edge at ss_cold and ss_hot (monitor bench), for
about 0.17 uA more at tt. The monitor bench now times both edges and reports the
slower.

cal_en glitches as the pass's state moves
-----------------------------------------

The first tracking pass decoded cal_en from the state (high while not held or
in any of the pass's states). In Icarus the state's bits changed one after the
other at the falling edge, and cal_en showed zero-time glitches as the pass
moved from its settling periods to its first decision. In the whole circuit
such a glitch would put ical, the preamp's tail and the half-LSB segment in
and out of the loop for the length of the bridge's edge. cal_en now comes from
flops only (not held, or the tracking flag), which the logic bench and the
reset test run clean.

Output moves measured against the wrong step
--------------------------------------------

The first supply_change deck measured one trim step as twice the move that the
half-LSB segment makes when a pass raises cal_en. The segment is half an LSB of
the string's resistance, but at a major carry one code step is larger than an
LSB: at ff_hot the passes step between codes 31 and 32, where bits 0 to 4 give
way to bit 5, and the move of 1.71% read as 1.74 steps against a limit of 1.5
(scratch ``signoff sim`` at ff_hot). The deck now measures the step at each
code where a pass takes a single step with cal_en high, and counts every move
in those steps, so the same run reads 1.05 steps. A move across two codes still
reads as about two.

A soft limit on the current that could not follow the supply
------------------------------------------------------------

The model's soft limit was fitted only at 1.62 V, and only at the slow
corners, and it applied at every supply. At ss_hot the model then fell 3.0%
under its own transistor knot at code 120 and 1.98 V. A knee in current that
rises linearly with the supply still left code 127 at ff_hot and 1.62 V about
2.5% low in scratch fits, because the loop runs out of headroom on the
string's drop: at ff_hot and 1.62 V, V(rs) levels off near 0.31 V while the
current keeps rising as R_S falls. The limit now acts on I·R_S with a knee that
rises linearly with the supply, fitted by least squares to the knots at 1.62,
1.71 and 1.80 V at every corner. The 1.98 V knots already carried 0.2% to 0.4%
of compression at code 120 (ff_hot), which the old limit counted twice, so the
knots are now stored with the limit taken out. The model bench gives at most
0.70% at codes 0, 64 and 127 at the corners' own supplies and 0.55% at the
other ends (``make model-params`` runs at the five corners).

A unit-test runner that lost failures
-------------------------------------

``tests/run.tcl`` kept its pass and fail counts in global variables, and
``tests/test_sar_cosim.tcl`` sets a global ``failed`` of its own. A failure in
any test file run before it was wiped out, and the runner printed "0 failed"
and exited 0. A mutation of the new model fit showed it. The runner now keeps
its counts in a namespace of its own.

A late reference's first code read during a pass
------------------------------------------------

The first late-reference deck read the code that the search had found at 555
us, once vref had settled, and its outputs from 540 us. At the slow corners the
supply of 1.62 V sits under vdd_high's falling edge only once vref is close to
0.5 V. While vref was still low the search latched the high band, so the
settling reference itself moved the band and started a pass at 480 us
(ss_cold) and 510 us (ss_hot), and the deck read a code part way through it
with the half-LSB segment in the string: 89 and 4.46% at ss_cold, 64 and 11.8%
at ss_hot (clean-clone run of ``.ci/run`` at 76240ca, whole circuit with the four
drawn blocks extracted). recal at 560 us then fell inside that pass and was ignored, which
the deck did not show. recal_walk now reads the first code from 5 to 20 us
after ready and prints when the first pass started, which at ss_cold gives code
85, 8.50% low, and a pass from 480 us (scratch ``signoff sim`` at ss_cold, and the
clean-clone run at 84a7687).

make calibrate judged rows at the wrong corner
----------------------------------------------

``make calibrate`` ran the calibrate bench with ``--corner tt``, which puts
every row of the bench at tt. The rows for a 34 kohm and a 65 kohm resistor
hold only at ss_cold and ff_hot, where the top and bottom codes are hardest to
reach, and at tt they read codes 94 and 48, so ``signoff sim`` exited 1 after
printing the currents and make failed, ever since those rows came in. The
target now runs the bench at its rows' own corners and prints tt's figures.

Outputs that dipped at every edge of cal_en
-------------------------------------------

cal_en used to pull two nodes to vdd while it was low: the preamp's tail gate
and pcal, the gate of ical's cascode. At each rising edge they were joined to
pg and pc, and their charge lifted both bias nets, so all eight outputs fell by
about half within 10 ns and were still 36% low as a 1 us mean, with ready high.
At each falling edge the outputs dipped again by 5 to 10%. The row
``pass_edge_error`` came in to show it, as a 1 us running mean in
``supply_change`` from the first ready through every pass (36.0% at tt, 52.3%
at the worst time step, ``signoff sim`` at tt with the four drawn blocks
extracted).

Three fixes were tried on the extracted loop in scratch runs, with recal
raised once after the first ready:

1. Every gate left on pg or pc, with ical cut by an NMOS switch at its
   cascode's drain and the tail by a PMOS switch at its drain, both driven by
   cal_en. The 240/3 tail and ical's copy then went from saturation to zero
   V_DS within nanoseconds, and their channel charge (about 0.15 pC each,
   measured at the gates) still reached pg at once: 9.4% low as a 1 us mean at
   the end of the search (tt). An 80/1 tail has a ninth of that charge, but
   with it the search at ss_hot ended at code 85, 20% high, because the
   comparator read low with rext above vref. Why was not looked into.
2. The same switches driven by ramps of several microseconds from the new
   ``cal_ramp`` cell, a PMOS switch in the tail's drain on a falling ramp and
   ical's switch on a rising one. At tt the edges then read 2.2% as a 1 us
   mean, which is what the half-LSB segment's own switch gives when ical and
   the preamp never switch at all. At ff_hot that switch alone gave 4.1% at the
   end of the search, and a pass that stepped from code 31 to 32 and back gave
   6.8% and 7.8%, because six trim switches change at once across that carry.
3. The half-LSB segment on the ramp as well. Its edges then read 1.3% at
   ff_hot, and the carry still gave 6.8%. But the segment now switched about
   9.5 us after cal_en, where ``supply_change`` samples each period, so in
   ``signoff sim`` at tt ``pass_output_move`` read 2.14 steps against its 1.5.

The design keeps the second fix in a form with one ramp polarity: the
preamp's loads end in NMOS switches on cal_soft, which turn its tail off as
gently as ical's switch, and the half-LSB segment stays on cal_en. The ramp
falls at half the rate it rises, because at ss_hot its first form put the
switches' opening where ``supply_change`` samples a period and
``pass_output_move`` read 1.49 steps (``signoff sim`` at ss_hot). In the
clean-clone run at f48fdd6 the row reads 2.34%, 2.48%, 2.14%, 4.94% and 7.41%
at tt, ss_cold, ss_hot, ff_cold and ff_hot, and stays open: at the fast
corners a pass's last step crosses a carry (codes 56 to 55, 32 to 31), and the
charge of four or six trim switches reaches rs on the same edge as the half-LSB
segment's switch. The ramps themselves still leave a dip of 1.3% to 2.5% as a
1 us mean, 16 to 52 us after cal_en falls, as ical and the preamp switch off.

Trim switches that kicked the string at a carry
-----------------------------------------------

Every code switch in trim_array is 100/0.15 with its gate driven rail to rail,
so it holds about 0.2 pC of channel charge. A code step gives that charge to
the string from each switch that turns off and takes it from each one that
turns on, and the net of several switches reached pg through N2 within
nanoseconds. At the fast corners a pass's two steps cross a carry (31 to 32
and back at ff_hot, 55 to 56 and back at ff_cold), and the step back falls on
cal_en's edge, where the half-LSB segment's switch adds its own charge. None
of the three fixes above touched these switches.

The design run ``code_kick`` holds the loop behind its drivers at code A with
cal_en high, steps to A + 1, steps back on cal_en's fall and raises cal_en
again, and gives each event's worst 1 us mean of the outputs against the
current that the event settles to. On the extracted loop of 8b12eb2 at ff_hot,
with the switches alone, it read, for the step up, the step back and cal_en's
rise:

=====  ======  =========  ==========
code   up (%)  back (%)   rise (%)
=====  ======  =========  ==========
31     6.28    7.03       3.55
55     2.06    4.15       2.66
63     1.49    4.84       2.35
69     0.69    1.37       2.11
91     0.22    1.23       1.28
=====  ======  =========  ==========

Each switch now has a dummy on each of its string terminals, drain and source
tied to that terminal, gated by the inverted bit from an inverter in
trim_array, and the half-LSB switch has two 80/0.15 dummies gated by cal_en
itself. A dummy turns on as its switch turns off and takes back the charge that
the switch gives, so a step puts little net charge on the string. Bit 6 has no
dummy on its vss side. Dummies of half the switch (50/0.15) took back too
much: in ``code_kick`` on the schematic at the five corners the worst step
read 3.57% (63 to 64 at ff_cold), against 2.45% with 40/0.15 and 1.98% with
35/0.15, but 35/0.15 read up to 1.91% on the steps at code 31, where 40/0.15
read at most 1.02%. The design keeps 40/0.15. For the half-LSB switch's
dummies, 60/0.15 did worse than 80/0.15 at ff_hot and ss_cold and 100/0.15
came within 0.04% of it at worst, and with none at all cal_en's rise read 3.4%
and 3.5% there. The same run on the redrawn, extracted loop at ff_hot read:

=====  ======  =========  ==========
code   up (%)  back (%)   rise (%)
=====  ======  =========  ==========
31     0.32    0.69       0.79
55     0.34    0.45       0.66
63     1.31    0.75       0.61
69     0.70    0.39       0.57
91     0.72    0.18       0.29
=====  ======  =========  ==========

A step now leaves each switch's small residue, so a step that changes bits both
ways no longer cancels in part as it did: 91 to 92 reads 0.72% against 0.22%.
The step from 63 to 64 stays the largest, because bit 6's switch has one
terminal on vss, where most of its charge goes while it conducts; without bit
6's dummy the step back from 64 read more (2.6% against 2.0%, schematic, half-size
dummies). The held currents moved by 0.01%.

In the whole circuit, the clean-clone sign-off at 8650de6 reads
``pass_edge_error`` 2.35%, 2.47%, 1.86%, 2.89% and 2.46% at tt, ss_cold,
ss_hot, ff_cold and ff_hot, so the row is met and off the pending list. The
loop's settling after the 1.62/1.98 V steps (``loop_stability``) went from
1.04 to 2.03 us at ss_cold, against 10 us. The dummies' gates follow vdd as the
switches' do, so a supply step now moves the gate charge of every bit, set or
not, which is the likely cause; no run has separated it. The extra devices
also lengthen the extracted runs: ``supply_change`` at ff_hot took 6.6 minutes
against 4.2 before, each run alone on this machine, and a clean-clone
``.ci/run`` 3576 s at 8650de6 against 2431 s at 8b12eb2, both over the 30
minutes that the plan allows.

The first drawing of the dummies put their guard rings edge to edge with the
switch's, which left the two taps 0.26 um apart against the 0.27 um rule;
each ring now shares its outer tap with the next device's. The bit inverters'
nfet sources met vss only through the substrate, which LVS refuses, so a
metal3 rail on each side joins them to the vss line and to the top row's vss
pad.

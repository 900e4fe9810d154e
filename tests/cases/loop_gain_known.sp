* loop_gain_known: a two-pole loop with a known gain, opened by the probe of the loop-gain bench
* gm sets the transconductance (positive for negative feedback) and loop names the probe that is asked for

* amplifier, 33.3 kohm and 1 pF at its output
g1 out 0 known_load 0 1m
ro out 0 100k
r2 out 0 50k
co out 0 1p

* buffered RC back to the input, whose 50 kohm loads the probe
e1 buffer 0 out 0 1
r3 buffer known_drive 10k
c3 known_drive 0 1p
rin known_load 0 50k

* probe
vknown known_load known_drive dc 0 ac 0
iknown 0 known_drive dc 0 ac 0

.control
alter g1 gain = $gm
set loops = ( $loop )
.endc
.include $ROOT/benches/include/loop_gain.spice
.end

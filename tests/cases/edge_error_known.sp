* edge_error_known: eight 10 uA outputs, two rectangular excursions, a ready pulse and two windows
* The test sets the excursions, ready's low stretch and the windows with -D, times in seconds, and
* leaves the windows out with -D no_windows=1.

vvdd vdd 0 dc 1.8
vready ready 0 pwl(0 1.8 1 1.8)

* each output: 10 uA, a first and a second excursion, and its ammeter
i0 0 n0 dc 10u
i1 0 n1 dc 10u
i2 0 n2 dc 10u
i3 0 n3 dc 10u
i4 0 n4 dc 10u
i5 0 n5 dc 10u
i6 0 n6 dc 10u
i7 0 n7 dc 10u
ia0 0 n0 pwl(0 0 1 0)
ia1 0 n1 pwl(0 0 1 0)
ia2 0 n2 pwl(0 0 1 0)
ia3 0 n3 pwl(0 0 1 0)
ia4 0 n4 pwl(0 0 1 0)
ia5 0 n5 pwl(0 0 1 0)
ia6 0 n6 pwl(0 0 1 0)
ia7 0 n7 pwl(0 0 1 0)
ib0 0 n0 pwl(0 0 1 0)
ib1 0 n1 pwl(0 0 1 0)
ib2 0 n2 pwl(0 0 1 0)
ib3 0 n3 pwl(0 0 1 0)
ib4 0 n4 pwl(0 0 1 0)
ib5 0 n5 pwl(0 0 1 0)
ib6 0 n6 pwl(0 0 1 0)
ib7 0 n7 pwl(0 0 1 0)
vm0 n0 0 0
vm1 n1 0 0
vm2 n2 0 0
vm3 n3 0 0
vm4 n4 0 0
vm5 n5 0 0
vm6 n6 0 0
vm7 n7 0 0

.control
* excursion a on output a_output from a_from to a_to by a_step amperes, likewise b; 1 ns edges
let a_from_edge = $a_from + 1n
let a_to_edge = $a_to + 1n
let b_from_edge = $b_from + 1n
let b_to_edge = $b_to + 1n
alter ia$a_output pwl = [ 0 0 $a_from 0 $&a_from_edge $a_step $a_to $a_step $&a_to_edge 0 20u 0 ]
alter ib$b_output pwl = [ 0 0 $b_from 0 $&b_from_edge $b_step $b_to $b_step $&b_to_edge 0 20u 0 ]
let low_from_edge = $low_from + 1n
let low_to_edge = $low_to + 1n
alter @vready[pwl] = [ 0 1.8 $low_from 1.8 $&low_from_edge 0 $low_to 0 $&low_to_edge 1.8 20u 1.8 ]
tran 10n 20u 0 10n

let window_target = 10u
if $?no_windows eq 0
  let edge_from = vector(2)
  let edge_to = vector(2)
  let edge_from[0] = $w0_from
  let edge_to[0] = $w0_to
  let edge_from[1] = $w1_from
  let edge_to[1] = $w1_to
end
.endc
.include $ROOT/benches/include/edge_error.spice
.control
if $edge_judged_value gt 0
  echo "edge_error_pct = $edge_error_value"
  echo "edge_peak_pct = $edge_peak_value"
end
echo "edge_judged = $edge_judged_value"
.endc
.end

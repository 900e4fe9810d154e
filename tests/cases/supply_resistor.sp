Resistors from the swept supply into fixed sources, for the supply sensitivity script

* Each branch carries about 10 uA at 1.8 V. With I = (VDD - V0)/R the sensitivity is
* S = 1.8/(1.8 - V0): 1.74588 for V0 = 0.769 V, 1 for the plain resistor (V0 = 0) and
* -2.57143 for V0 = 2.5 V, where the current falls as the supply rises.
vsupply vdd 0 1.8
rfixed vdd fixed 100k
vfixed fixed 0 0.769
rplain vdd plain 180k
vplain plain 0 0
rhigh high vdd 70k
vhigh high 0 2.5

* Sweeps
* outdir is given on the command line (ngspice -D outdir=...), and its folders must exist.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

dc vsupply 1.62 1.98 0.01
wrdata $outdir/sweeps/supply_code10.txt i(vfixed)
wrdata $outdir/sweeps/supply_code12.txt i(vplain)
wrdata $outdir/sweeps/supply_code13.txt i(vhigh) i(vfixed) i(vplain)
wrdata $outdir/sweeps/supply_code16.txt i(vhigh)
wrdata $outdir/pair/supply_code10.txt i(vfixed)
wrdata $outdir/pair/supply_code12.txt i(vplain)

dc vsupply 1.98 1.62 -0.01
wrdata $outdir/sweeps/supply_code11.txt i(vfixed)
wrdata $outdir/sweeps/supply_code14.txt i(vplain) i(vfixed) i(vhigh)

dc vsupply 1.62 1.8 0.01
wrdata $outdir/stops/supply_code15.txt i(vfixed)
.endc

.end

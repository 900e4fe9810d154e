* pin_open: whole circuit calibrating with the calibration pin open, pad capacitance only

vsup vdd 0 pwl(0 0 10u {vdd})
.include $ROOT/benches/include/whole_fixture.spice

.control
alter rext 1e12
.endc

.include $ROOT/benches/include/failed_search.spice
.end

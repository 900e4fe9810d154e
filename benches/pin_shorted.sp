* pin_shorted: whole circuit calibrating with the calibration pin shorted to ground through 10 ohm

vsup vdd 0 pwl(0 0 10u {vdd})
.include $ROOT/benches/include/whole_fixture.spice

.control
alter rext 10
.endc

.include $ROOT/benches/include/failed_search.spice
.end

* Litaf bench fixture: the filter with its control pins set from the deck's parameters
* The deck sets ftone and amplitude (tone), supply_start and ramp_time (the supply steps
* from supply_start to vdd over ramp_time), trim_code and calibrate before including this file.
* The half step is off unless the deck alters half_step (0 or 1).

.include $ROOT/benches/filter.inc
.include $ROOT/benches/pins.inc

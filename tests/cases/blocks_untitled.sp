vsupply supply 0 {vdd}
xdiv supply tap 0 divider
.end

* Litaf runner test: a divider reached through $ROOT
vsupply supply 0 {vdd}
xdiv supply tap 0 divider

* Litaf runner test: a cell that the netlist does not hold
vsupply supply 0 {vdd}
xdiv supply tap 0 attenuator
.control
op
let ratio = v(tap) / v(supply)
echo "divider_ratio = $&ratio"
.endc
.end

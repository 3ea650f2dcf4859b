* Litaf runner test: a divider of known ratio
vsupply supply 0 {vdd}
xdiv supply tap 0 divider
.control
op
let ratio = v(tap) / v(supply)
let supply_v = v(supply)
echo "divider_ratio = $&ratio"
echo "divider_supply = $&supply_v"
.endc
.end

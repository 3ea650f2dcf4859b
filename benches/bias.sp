* Litaf bias operating point: gate lines, ladder taps and the reference current

* supply and the 10 uA reference into the iref pin
vdd vdd 0 {vdd}
viref vdd iref_src 0
iref iref_src iref 10u

* device under test
xbias iref vbn vcn vbp vcp vcmr vcmo vcmi vtrh vtrl vdd 0 bias

.control
op
let iref_ua = 1e6 * i(viref)
let supply_ua = -1e6 * i(vdd)
echo "vbn = $&v(vbn)"
echo "vcn = $&v(vcn)"
echo "vbp = $&v(vbp)"
echo "vcp = $&v(vcp)"
echo "vcmr = $&v(vcmr)"
echo "vcmo = $&v(vcmo)"
echo "vcmi = $&v(vcmi)"
echo "vtrh = $&v(vtrh)"
echo "vtrl = $&v(vtrl)"
echo "iref_ua = $&iref_ua"
echo "supply_ua = $&supply_ua"
.endc
.end

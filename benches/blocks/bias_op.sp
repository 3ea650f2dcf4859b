* bias block operating point
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* include
.include ip/bias.spice

* options
.option num_threads=1

* parameters
.param vdd=1.8
.temp 27

* sources
vdd vdd 0 {vdd}
iref vdd iref 10u
vtest vtest 0 {vdd}

* device under test
xdut iref vbn vcn vbp vcp vcmo vcmi vtrh vtrl vdd 0 bias

* reference definitions as the users build them
xnb nsrc vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnc nout vcn nsrc 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
vnout nout 0 {vdd/2}
xpb psrc vbp vtest vtest sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpc pout vcp psrc vtest sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
vpout pout 0 {vdd/2}

* saved nodes
.save vdd vbn vcn vbp vcp vcmo vcmi vtrh vtrl nsrc psrc iref i(vdd) i(vnout) i(vpout)

* control
.control
op
let vddv = v(vdd)
echo "vbn = $&v(vbn)"
echo "vcn = $&v(vcn)"
echo "vbp = $&v(vbp)"
echo "vcp = $&v(vcp)"
let in_ua = -1e6*i(vnout)
let ip_ua = 1e6*i(vpout)
let nsrc_v = v(nsrc)
let psrc_v = vddv - v(psrc)
echo "ncopy_ua = $&in_ua"
echo "ncasc_drain_v = $&nsrc_v"
echo "pcopy_ua = $&ip_ua"
echo "pcasc_drop_v = $&psrc_v"
let vcmo_frac = v(vcmo)/vddv
let vcmi_frac = v(vcmi)/vddv
let vtrh_frac = v(vtrh)/vddv
let vtrl_frac = v(vtrl)/vddv
echo "vcmo = $&v(vcmo)"
echo "vcmi = $&v(vcmi)"
echo "vtrh = $&v(vtrh)"
echo "vtrl = $&v(vtrl)"
echo "vcmo_frac = $&vcmo_frac"
echo "vcmi_frac = $&vcmi_frac"
echo "vtrh_frac = $&vtrh_frac"
echo "vtrl_frac = $&vtrl_frac"
let idd_ua = -1e6*i(vdd)
let iref_v = v(iref)
echo "idd_ua = $&idd_ua"
echo "iref_pin_v = $&iref_v"
.endc
.end

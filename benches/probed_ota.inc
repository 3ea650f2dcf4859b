* Probed OTA wrappers for the static-phase benches (stability, noise)
*
* Floating nodes get bench-only DC paths, each with its pole far below crossover:
* 1 Gohm from each output to its summing node and 100 Mohm from the summing node to
* vcmi, so the summing nodes sit at vcmi as in transient; 10 Mohm on the CMFB control
* node from out_cm - vcmo + vcmr, the voltage the switched-capacitor CMFB holds it at.
* The bench resistors are noiseless, so that .noise sees only the IP.

.global vcmi_dc vcmo_dc
vvcmi vcmi_dc 0 {5 * vdd / 9}
vvcmo vcmo_dc 0 {vdd / 2}

.subckt ota_probe inp inn outp outn cmc vbn vbp vcn vcp vdd vss vcmr
xamp inp inn ap an cmc vbn vbp vcn vcp vdd vss ota
vp outp ap dc 0 ac 0
vn outn an dc 0 ac 0
ip 0 ap dc 0 ac 0
in 0 an dc 0 ac 0
rfp outp inn 1g noisy=0
rfn outn inp 1g noisy=0
rgp inn vcmi_dc 100meg noisy=0
rgn inp vcmi_dc 100meg noisy=0
bcm cmx vss v = (v(outp) + v(outn))/2 - v(vcmo_dc) + v(vcmr)
rcm cmx cmc 10meg noisy=0
.ends ota_probe

.subckt ota_sum_probe inp inn outp outn cmc vbn vbp vcn vcp vdd vss vcmr
xamp inp inn ap an cmc vbn vbp vcn vcp vdd vss ota_sum
vp outp ap dc 0 ac 0
vn outn an dc 0 ac 0
ip 0 ap dc 0 ac 0
in 0 an dc 0 ac 0
rfp outp inn 1g noisy=0
rfn outn inp 1g noisy=0
rgp inn vcmi_dc 100meg noisy=0
rgn inp vcmi_dc 100meg noisy=0
bcm cmx vss v = (v(outp) + v(outn))/2 - v(vcmo_dc) + v(vcmr)
rcm cmx cmc 10meg noisy=0
.ends ota_sum_probe


* Litaf OTA stages of gain -1, each with its CMFB cell held static and a DC path on its control node

.subckt ota_stage srcp srcn outp outn vbn vbp vcn vcp vcmr vcmo ph1 ph1b ph2 ph2b vdd vss
rip srcp inn 1e12
rin srcn inp 1e12
rfp outp inn 1e12
rfn outn inp 1e12
xamp inp inn outp outn cmc vbn vbp vcn vcp vdd vss ota
xcmfb outp outn cmc vcmo vcmr ph1 ph1b ph2 ph2b vdd vss cmfb
bcm cmx vss v = (v(outp) + v(outn)) / 2 - v(vcmo) + v(vcmr)
rcm cmx cmc 10meg
.ends ota_stage

.subckt ota_sum_stage srcp srcn outp outn vbn vbp vcn vcp vcmr vcmo ph1 ph1b ph2 ph2b vdd vss
rip srcp inn 1e12
rin srcn inp 1e12
rfp outp inn 1e12
rfn outn inp 1e12
xamp inp inn outp outn cmc vbn vbp vcn vcp vdd vss ota_sum
xcmfb outp outn cmc vcmo vcmr ph1 ph1b ph2 ph2b vdd vss cmfb_sum
bcm cmx vss v = (v(outp) + v(outn)) / 2 - v(vcmo) + v(vcmr)
rcm cmx cmc 10meg
.ends ota_sum_stage

* Litaf draw of the comparator's decision noise: .noise of the filter held in ph2 and of the preamplifier tracking in ph1

* ngspice has no periodic noise analysis, so the figures are an estimate that
* tools/calibration.tcl completes. The filter is held in its ph2 state, as at the fall of
* ph2e when w is sampled, and .noise integrates w's noise from every device in that state.
* The preamplifier is held tracking in ph1 with calibration on, its input at vcmo from a
* noiseless source, and its output noise over its whole band is referred to its input by its
* gain at 10 kHz. kT for the kT/C terms comes from the temperature of a bench resistor,
* which is the corner's. The OTAs and their floating nodes get the bench-only DC paths of
* benches/probed_ota.inc. Noise below 10 kHz stays the same over a vote and acts as offset,
* so the sweeps start there.
*
* The accumulators carry from cycle to cycle the noise charge that is left on each summing
* node when its switched capacitors open. A noiseless 0 V source in series with the switches
* that join them to the node drives a current-controlled source into a 1 pF bench capacitor,
* which gives that charge (p side less n side) at 1 V a pC: q1 for Ca on OTA1 and q3 for Cb2
* and Cs on OTA3, both in ph2. Cb1 is held in its ph1 position, so q2 is what it leaves on
* OTA2 while OTA2 integrates. OTA2 then drives Cs at its ph1 noise gain, a little above the
* one it holds s at in ph2, so q3 reads slightly high.
*
* Switches that are open in this state are left out, and so are the accumulators' CMFB
* cells, whose common mode the probes hold. Both change q1 to q3 by less than 0.5 %. The
* trim DAC is left out of the summer. At tt it added 2 % to w's noise and a second to each
* draw.
.include $ROOT/benches/probed_ota.inc

* supply, reference and bias
vdd vdd 0 {vdd}
iref vdd iref 10u
xbias iref vbn vcn vbp vcp vcmr vcmo vcmi vtrh vtrl vdd 0 bias

* static ph2 levels
vhigh high 0 {vdd}
vlow low 0 0

* filter in ph2 with the input shorted to vcmo, and the array extracted
xcap g1p f1p rap lap g2p sp rb1p lb1p g3p f2p rb2p lb2p rsp lsp g4p outp r4ap l4ap r4bp
+ l4bp r4cp l4cp r4dp l4dp r4rp l4rp g1n f1n ran lan g2n sn rb1n lb1n g3n f2n rb2n lb2n rsn lsn g4n
+ outn r4an l4an r4bn l4bn r4cn l4cn r4dn l4dn r4rn l4rn 0 caparray
xota1 g1n g1p f1p f1n cm1 vbn vbp vcn vcp vdd 0 vcmr ota_probe
xota2 g2n g2p sp sn cm2 vbn vbp vcn vcp vdd 0 vcmr ota_probe
xota3 g3n g3p f2p f2n cm3 vbn vbp vcn vcp vdd 0 vcmr ota_probe
xota4 g4n g4p outp outn cm4 vbn vbp vcn vcp vdd 0 vcmr ota_sum_probe
xcmfb4 outp outn cm4 vcmo vcmr low high high low vdd 0 cmfb_sum

* OTA1: Ca across CF1
xsa3p lap f1p high low vdd 0 tgate_wide
xsa5p rap q1p high low vdd 0 tgate_wide
xsa3n lan f1n high low vdd 0 tgate_wide
xsa5n ran q1n high low vdd 0 tgate_wide
vq1p q1p g1p 0
vq1n q1n g1n 0

* OTA2: Cb1 dumping on ph1
xsb2p lb1p vcmo high low vdd 0 tgate
xsb4p rb1p q2p high low vdd 0 tgate
xsb2n lb1n vcmo high low vdd 0 tgate
xsb4n rb1n q2n high low vdd 0 tgate
vq2p q2p g2p 0
vq2n q2n g2n 0

* OTA3: Cb2 across CF3, Cs from -s
xsc3p lb2p f2p high low vdd 0 tgate_wide
xsc5p rb2p q3p high low vdd 0 tgate_wide
xsc3n lb2n f2n high low vdd 0 tgate_wide
xsc5n rb2n q3n high low vdd 0 tgate_wide
xsd2p lsp sn high low vdd 0 tgate_wide
xsd4p rsp q3p high low vdd 0 tgate_wide
xsd2n lsn sp high low vdd 0 tgate_wide
xsd4n rsn q3n high low vdd 0 tgate_wide
vq3p q3p g3p 0
vq3n q3n g3n 0

* summer: C4a to C4d, CF4'
xse2p l4ap vcmo high low vdd 0 tgate
xse4p r4ap g4p high low vdd 0 tgate
xse2n l4an vcmo high low vdd 0 tgate
xse4n r4an g4n high low vdd 0 tgate
xsf2p l4bp vcmo high low vdd 0 tgate
xsf4p r4bp g4p high low vdd 0 tgate
xsf2n l4bn vcmo high low vdd 0 tgate
xsf4n r4bn g4n high low vdd 0 tgate
xsg2p l4cp f1n high low vdd 0 tgate
xsg4p r4cp g4p high low vdd 0 tgate
xsg2n l4cn f1p high low vdd 0 tgate
xsg4n r4cn g4n high low vdd 0 tgate
xsh2p l4dp f2n high low vdd 0 tgate
xsh4p r4dp g4p high low vdd 0 tgate
xsh2n l4dn f2p high low vdd 0 tgate
xsh4n r4dn g4n high low vdd 0 tgate
xsr2p l4rp vcmo high low vdd 0 tgate_wide
xsr4p r4rp g4p high low vdd 0 tgate_wide
xsr2n l4rn vcmo high low vdd 0 tgate_wide
xsr4n r4rn g4n high low vdd 0 tgate_wide
cadcp outp 0 1p
cadcn outn 0 1p

* summing-node charges, 1 V a pC
fq1p 0 q1 vq1p 1
fq1n q1 0 vq1n 1
cq1 q1 0 1p
rq1 q1 0 1g noisy=0
fq2p 0 q2 vq2p 1
fq2n q2 0 vq2n 1
cq2 q2 0 1p
rq2 q2 0 1g noisy=0
fq3p 0 q3 vq3p 1
fq3n q3 0 vq3n 1
cq3 q3 0 1p
rq3 q3 0 1g noisy=0

* preamplifier tracking in ph1 with calibration on, and the latch in reset as its load
vpin pin vcmo_dc dc 0 ac 1
xpre pin vcmo_dc cpp cpn high low high high low vbn vcmo vdd 0 preamp
xlatch cpp cpn low cmp cmpb vdd 0 latch
rcpp_dc cpp vcmo_dc 1t noisy=0
rcpn_dc cpn vcmo_dc 1t noisy=0

* temperature reference
rref ref 0 1k noisy=0

* Every operating point here ends in gmin stepping, so the first plain Newton attempt is
* skipped. KLU breaks .noise.
.option sparse noopiter

.control
* integrated noise of each run in plots noise2 to noise10
noise v(outp, outn) vpin dec 10 10k 10g
noise v(q1) vpin dec 10 10k 10g
noise v(q2) vpin dec 10 10k 10g
noise v(q3) vpin dec 10 10k 10g
noise v(xpre.op, xpre.on) vpin dec 10 10k 10g
let noise_summer_mv = noise2.onoise_total * 1e3
let noise_q1_fc = noise4.onoise_total * 1e3
let noise_q2_fc = noise6.onoise_total * 1e3
let noise_q3_fc = noise8.onoise_total * 1e3
let noise_preamp_out_mv = noise10.onoise_total * 1e3
let noise_kt_j = 1.380649e-23 * (@rref[temp] + 273.15)
let preamp_gain = noise9.onoise_spectrum[0] / noise9.inoise_spectrum[0]
echo "noise_summer_mv = $&noise_summer_mv"
echo "noise_q1_fc = $&noise_q1_fc"
echo "noise_q2_fc = $&noise_q2_fc"
echo "noise_q3_fc = $&noise_q3_fc"
echo "noise_preamp_out_mv = $&noise_preamp_out_mv"
echo "preamp_gain = $&preamp_gain"
echo "noise_kt_j = $&noise_kt_j"
.endc
.end

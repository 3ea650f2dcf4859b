* Litaf draw of the comparator's decision noise: .noise of the summer held in ph2 and of the preamplifier tracking in ph1

* ngspice has no periodic noise analysis, so the figures are an estimate that
* tools/calibration.tcl completes. The summer is held in its ph2 state, as at the fall of
* ph2e when w is sampled, and .noise integrates w's noise from OTA4 with its noise gain, the
* ph2 switches and the references. The preamplifier is held tracking in ph1 with calibration
* on, its input at vcmo from a noiseless source, and its output noise over its whole band
* is referred to its input by its gain at 10 kHz. A 1 pF bench reference gives kT at the
* corner for the kT/C of the capacitors sampled on ph1. The OTA and its floating nodes get
* the bench-only DC paths of benches/probed_ota.inc. Noise below 10 kHz stays the same over
* a vote and acts as offset, so the sweeps start there.
*
* The trim DAC is left out of the summer. At tt it added 2 % to w's noise (0.328 against
* 0.322 mV) and a second to each draw.
.include $ROOT/benches/probed_ota.inc

* supply, reference and bias
vdd vdd 0 {vdd}
iref vdd iref 10u
xbias iref vbn vcn vbp vcp vcmr vcmo vcmi vtrh vtrl vdd 0 bias

* static ph2 levels
vhigh high 0 {vdd}
vlow low 0 0

* summer in ph2: OTA4, its CMFB, the extracted array and the switches
xota4 g4n g4p outp outn cm4 vbn vbp vcn vcp vdd 0 vcmr ota_sum_probe
xcmfb4 outp outn cm4 vcmo vcmr low high high low vdd 0 cmfb_sum
xcap vcmo vcmo vcmo vcmo vcmo vcmo vcmo vcmo vcmo vcmo vcmo vcmo vcmo vcmo g4p outp r4ap vcmo r4bp
+ vcmo r4cp vcmo r4dp vcmo r4rp l4rp vcmo vcmo vcmo vcmo vcmo vcmo vcmo vcmo vcmo vcmo vcmo vcmo vcmo vcmo g4n
+ outn r4an vcmo r4bn vcmo r4cn vcmo r4dn vcmo r4rn l4rn 0 caparray
xsr1p l4rp outn low high vdd 0 tgate_wide
xsr2p l4rp vcmo high low vdd 0 tgate_wide
xsr3p r4rp vcmi low high vdd 0 tgate_wide
xsr4p r4rp g4p high low vdd 0 tgate_wide
xsr1n l4rn outp low high vdd 0 tgate_wide
xsr2n l4rn vcmo high low vdd 0 tgate_wide
xsr3n r4rn vcmi low high vdd 0 tgate_wide
xsr4n r4rn g4n high low vdd 0 tgate_wide
xs4ap1 r4ap vcmi low high vdd 0 tgate
xs4ap2 r4ap g4p high low vdd 0 tgate
xs4an1 r4an vcmi low high vdd 0 tgate
xs4an2 r4an g4n high low vdd 0 tgate
xs4bp1 r4bp vcmi low high vdd 0 tgate
xs4bp2 r4bp g4p high low vdd 0 tgate
xs4bn1 r4bn vcmi low high vdd 0 tgate
xs4bn2 r4bn g4n high low vdd 0 tgate
xs4cp1 r4cp vcmi low high vdd 0 tgate
xs4cp2 r4cp g4p high low vdd 0 tgate
xs4cn1 r4cn vcmi low high vdd 0 tgate
xs4cn2 r4cn g4n high low vdd 0 tgate
xs4dp1 r4dp vcmi low high vdd 0 tgate
xs4dp2 r4dp g4p high low vdd 0 tgate
xs4dn1 r4dn vcmi low high vdd 0 tgate
xs4dn2 r4dn g4n high low vdd 0 tgate
cadcp outp 0 1p
cadcn outn 0 1p

* preamplifier tracking in ph1 with calibration on, and the latch in reset as its load
vpin pin vcmo_dc dc 0 ac 1
xpre pin vcmo_dc cpp cpn high low high high low vbn vcmo vdd 0 preamp
xlatch cpp cpn low cmp cmpb vdd 0 latch
rcpp_dc cpp vcmo_dc 1t noisy=0
rcpn_dc cpn vcmo_dc 1t noisy=0

* kT reference
vref ref_src 0 dc 0 ac 1
rref ref_src ref 1k
cref ref 0 1p

* KLU breaks .noise
.option sparse

.control
* integrated noise of each run in plots noise2, noise4 and noise6
noise v(outp, outn) vpin dec 10 10k 10g
noise v(xpre.op, xpre.on) vpin dec 10 10k 10g
noise v(ref) vref dec 10 1k 1t
ac lin 1 10k 10k
let noise_summer_mv = noise2.onoise_total * 1e3
let noise_preamp_out_mv = noise4.onoise_total * 1e3
let noise_kt_j = noise6.onoise_total^2 * 1e-12
let preamp_gain = mag(v(xpre.op) - v(xpre.on))
let summer_cm = (v(outp) + v(outn)) / 2
echo "noise_summer_mv = $&noise_summer_mv"
echo "noise_preamp_out_mv = $&noise_preamp_out_mv"
echo "preamp_gain = $&preamp_gain"
echo "noise_kt_j = $&noise_kt_j"
.endc
.end

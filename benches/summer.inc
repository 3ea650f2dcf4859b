* Litaf summer in calibration: OTA4 with its CMFB, the extracted coefficient array, its switches, the trim DAC and the ADC load

* OTA4 and its common-mode feedback
xota4 g4n g4p outp outn cm4 vbn vbp vcn vcp vdd 0 ota_sum
xcmfb4 outp outn cm4 vcmo vcmr p1 p1b p2 p2b vdd 0 cmfb_sum

* the coefficient array, extracted in a sign-off run, so the trim step sees the drawn CF4 and
* its wiring; the accumulator groups are tied to vcmo as they hold still in calibration, and
* the summer inputs have their input plates at vcmo
xcap vcmo vcmo vcmo vcmo vcmo vcmo vcmo vcmo vcmo vcmo vcmo vcmo vcmo vcmo g4p outp r4ap vcmo r4bp
+ vcmo r4cp vcmo r4dp vcmo r4rp l4rp vcmo vcmo vcmo vcmo vcmo vcmo vcmo vcmo vcmo vcmo vcmo vcmo vcmo vcmo g4n
+ outn r4an vcmo r4bn vcmo r4cn vcmo r4dn vcmo r4rn l4rn 0 caparray

* CF4' samples -w on ph1 and takes it away on ph2
xsr1p l4rp outn p1 p1b vdd 0 tgate_wide
xsr2p l4rp vcmo p2 p2b vdd 0 tgate_wide
xsr3p r4rp vcmi p1e p1eb vdd 0 tgate_wide
xsr4p r4rp g4p p2e p2eb vdd 0 tgate_wide
xsr1n l4rn outp p1 p1b vdd 0 tgate_wide
xsr2n l4rn vcmo p2 p2b vdd 0 tgate_wide
xsr3n r4rn vcmi p1e p1eb vdd 0 tgate_wide
xsr4n r4rn g4n p2e p2eb vdd 0 tgate_wide

* the four summer inputs, their switches
xs4ap1 r4ap vcmi p1e p1eb vdd 0 tgate
xs4ap2 r4ap g4p p2e p2eb vdd 0 tgate
xs4an1 r4an vcmi p1e p1eb vdd 0 tgate
xs4an2 r4an g4n p2e p2eb vdd 0 tgate
xs4bp1 r4bp vcmi p1e p1eb vdd 0 tgate
xs4bp2 r4bp g4p p2e p2eb vdd 0 tgate
xs4bn1 r4bn vcmi p1e p1eb vdd 0 tgate
xs4bn2 r4bn g4n p2e p2eb vdd 0 tgate
xs4cp1 r4cp vcmi p1e p1eb vdd 0 tgate
xs4cp2 r4cp g4p p2e p2eb vdd 0 tgate
xs4cn1 r4cn vcmi p1e p1eb vdd 0 tgate
xs4cn2 r4cn g4n p2e p2eb vdd 0 tgate
xs4dp1 r4dp vcmi p1e p1eb vdd 0 tgate
xs4dp2 r4dp g4p p2e p2eb vdd 0 tgate
xs4dn1 r4dn vcmi p1e p1eb vdd 0 tgate
xs4dn2 r4dn g4n p2e p2eb vdd 0 tgate

* trim DAC: the p array feeds the summing node of outn
xtrim trim0 trim1 trim2 trim3 trim4 trim5 half g4n g4p p1 p1b p1e p1eb p2 p2b p2e p2eb vcmo vcmi vtrh vtrl vdd 0 trimdac

* ADC sampling capacitors
cadcp outp 0 1p
cadcn outn 0 1p

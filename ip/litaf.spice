* Litaf third-order elliptic switched-capacitor low-pass, top level

.subckt litaf vdd vss inp inn outp outn iref ph1 ph2 ph1e ph2e cal trim5 trim4 trim3 trim2 trim1 trim0 half cmp

* clocks and bias
xclk ph1 ph2 ph1e ph2e cal p1 p1b p2 p2b p1e p1eb p2e p2eb p1n p1nb p1c p1cb calp calb lclk vdd vss clkdrv
xbias iref vbn vcn vbp vcp vcmr vcmo vcmi vtrh vtrl vdd vss bias

* coefficient capacitors
xcap g1p f1p rap lap g2p sp rb1p lb1p g3p f2p rb2p lb2p rsp lsp g4p outp r4ap l4ap r4bp
+ l4bp r4cp l4cp r4dp l4dp r4rp l4rp g1n f1n ran lan g2n sn rb1n lb1n g3n f2n rb2n lb2n rsn lsn g4n
+ outn r4an l4an r4bn l4bn r4cn l4cn r4dn l4dn r4rn l4rn vss caparray

* amplifiers
xota1 g1n g1p f1p f1n cm1 vbn vbp vcn vcp vdd vss ota
xota2 g2n g2p sp sn cm2 vbn vbp vcn vcp vdd vss ota
xota3 g3n g3p f2p f2n cm3 vbn vbp vcn vcp vdd vss ota
xota4 g4n g4p outp outn cm4 vbn vbp vcn vcp vdd vss ota_sum
xcmfb1 f1p f1n cm1 vcmo vcmr p1 p1b p2 p2b vdd vss cmfb
xcmfb2 sp sn cm2 vcmo vcmr p1 p1b p2 p2b vdd vss cmfb
xcmfb3 f2p f2n cm3 vcmo vcmr p1 p1b p2 p2b vdd vss cmfb
xcmfb4 outp outn cm4 vcmo vcmr p1 p1b p2 p2b vdd vss cmfb_sum

* OTA1: Ca takes x on ph1 (vcmo in calibration) and f1 on ph2
xsa1p lap inp p1n p1nb vdd vss tgate_wide
xsa2p lap vcmo p1c p1cb vdd vss tgate_wide
xsa3p lap f1p p2 p2b vdd vss tgate_wide
xsa4p rap vcmi p1e p1eb vdd vss tgate_wide
xsa5p rap g1p p2e p2eb vdd vss tgate_wide
xsa1n lan inn p1n p1nb vdd vss tgate_wide
xsa2n lan vcmo p1c p1cb vdd vss tgate_wide
xsa3n lan f1n p2 p2b vdd vss tgate_wide
xsa4n ran vcmi p1e p1eb vdd vss tgate_wide
xsa5n ran g1n p2e p2eb vdd vss tgate_wide

* OTA2: Cb1 samples -f2 on ph2 and dumps on ph1
xsb1p lb1p f2n p2 p2b vdd vss tgate
xsb2p lb1p vcmo p1 p1b vdd vss tgate
xsb3p rb1p vcmi p2e p2eb vdd vss tgate
xsb4p rb1p g2p p1e p1eb vdd vss tgate
xsb1n lb1n f2p p2 p2b vdd vss tgate
xsb2n lb1n vcmo p1 p1b vdd vss tgate
xsb3n rb1n vcmi p2e p2eb vdd vss tgate
xsb4n rb1n g2n p1e p1eb vdd vss tgate

* OTA3: Cb2 takes -x on ph1 and f2 on ph2. Its input and ph1 right-plate switches are
* narrower than Ca's, so both branches sample the input at the same instant.
xsc1p lb2p inn p1n p1nb vdd vss tgate_cb2
xsc2p lb2p vcmo p1c p1cb vdd vss tgate_wide
xsc3p lb2p f2p p2 p2b vdd vss tgate_wide
xsc4p rb2p vcmi p1e p1eb vdd vss tgate_cb2_plate
xsc5p rb2p g3p p2e p2eb vdd vss tgate_wide
xsc1n lb2n inp p1n p1nb vdd vss tgate_cb2
xsc2n lb2n vcmo p1c p1cb vdd vss tgate_wide
xsc3n lb2n f2n p2 p2b vdd vss tgate_wide
xsc4n rb2n vcmi p1e p1eb vdd vss tgate_cb2_plate
xsc5n rb2n g3n p2e p2eb vdd vss tgate_wide

* OTA3: Cs takes -s delay-free on ph2
xsd1p lsp vcmo p1 p1b vdd vss tgate_wide
xsd2p lsp sn p2 p2b vdd vss tgate_wide
xsd3p rsp vcmi p1e p1eb vdd vss tgate_wide
xsd4p rsp g3p p2e p2eb vdd vss tgate_wide
xsd1n lsn vcmo p1 p1b vdd vss tgate_wide
xsd2n lsn sp p2 p2b vdd vss tgate_wide
xsd3n rsn vcmi p1e p1eb vdd vss tgate_wide
xsd4n rsn g3n p2e p2eb vdd vss tgate_wide

* summer: f1 and f2 held through ph1, dumped on ph2
xse1p l4ap f1p p1 p1b vdd vss tgate
xse2p l4ap vcmo p2 p2b vdd vss tgate
xse3p r4ap vcmi p1e p1eb vdd vss tgate
xse4p r4ap g4p p2e p2eb vdd vss tgate
xse1n l4an f1n p1 p1b vdd vss tgate
xse2n l4an vcmo p2 p2b vdd vss tgate
xse3n r4an vcmi p1e p1eb vdd vss tgate
xse4n r4an g4n p2e p2eb vdd vss tgate
xsf1p l4bp f2p p1 p1b vdd vss tgate
xsf2p l4bp vcmo p2 p2b vdd vss tgate
xsf3p r4bp vcmi p1e p1eb vdd vss tgate
xsf4p r4bp g4p p2e p2eb vdd vss tgate
xsf1n l4bn f2n p1 p1b vdd vss tgate
xsf2n l4bn vcmo p2 p2b vdd vss tgate
xsf3n r4bn vcmi p1e p1eb vdd vss tgate
xsf4n r4bn g4n p2e p2eb vdd vss tgate

* summer: f1 and f2 delay-free on ph2, crossed
xsg1p l4cp vcmo p1 p1b vdd vss tgate
xsg2p l4cp f1n p2 p2b vdd vss tgate
xsg3p r4cp vcmi p1e p1eb vdd vss tgate
xsg4p r4cp g4p p2e p2eb vdd vss tgate
xsg1n l4cn vcmo p1 p1b vdd vss tgate
xsg2n l4cn f1p p2 p2b vdd vss tgate
xsg3n r4cn vcmi p1e p1eb vdd vss tgate
xsg4n r4cn g4n p2e p2eb vdd vss tgate
xsh1p l4dp vcmo p1 p1b vdd vss tgate
xsh2p l4dp f2n p2 p2b vdd vss tgate
xsh3p r4dp vcmi p1e p1eb vdd vss tgate
xsh4p r4dp g4p p2e p2eb vdd vss tgate
xsh1n l4dn vcmo p1 p1b vdd vss tgate
xsh2n l4dn f2p p2 p2b vdd vss tgate
xsh3n r4dn vcmi p1e p1eb vdd vss tgate
xsh4n r4dn g4n p2e p2eb vdd vss tgate

* summer: CF4' samples -w on ph1 and takes it away on ph2, so OTA4 is never reset
xsr1p l4rp outn p1 p1b vdd vss tgate_wide
xsr2p l4rp vcmo p2 p2b vdd vss tgate_wide
xsr3p r4rp vcmi p1e p1eb vdd vss tgate_wide
xsr4p r4rp g4p p2e p2eb vdd vss tgate_wide
xsr1n l4rn outp p1 p1b vdd vss tgate_wide
xsr2n l4rn vcmo p2 p2b vdd vss tgate_wide
xsr3n r4rn vcmi p1e p1eb vdd vss tgate_wide
xsr4n r4rn g4n p2e p2eb vdd vss tgate_wide

* trim: the p array feeds the summing node of outn, so a higher code raises outp - outn
xtrim trim0 trim1 trim2 trim3 trim4 trim5 half g4n g4p p1 p1b p1e p1eb p2 p2b p2e p2eb vcmo vcmi vtrh vtrl vdd vss trimdac

* comparator
xpre outp outn cpp cpn p1 p2 p2b calp calb vbn vcmo vdd vss preamp
xlatch cpp cpn lclk cmp cmpb vdd vss latch
.ends litaf

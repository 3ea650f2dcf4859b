* Litaf bench clock: four non-overlapping phases at 4 MHz, 1 ns edges through 100 ohm
* The early phases fall 3 ns before ph1 and ph2.

.param period=250n
vph1 ph1_src 0 pulse(0 {vdd} 0 1n 1n 116n {period})
vph1e ph1e_src 0 pulse(0 {vdd} 0 1n 1n 113n {period})
vph2 ph2_src 0 pulse(0 {vdd} 125n 1n 1n 116n {period})
vph2e ph2e_src 0 pulse(0 {vdd} 125n 1n 1n 113n {period})
rph1 ph1_src ph1 100
rph1e ph1e_src ph1e 100
rph2 ph2_src ph2 100
rph2e ph2e_src ph2e 100

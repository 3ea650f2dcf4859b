* bias block vcmo noise
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* include
.include ip/bias.spice

* options
* KLU gives wrong .noise results, so use the sparse solver
.option num_threads=1 sparse

* parameters
.param vdd=1.8
.temp 27

* sources
vdd vdd 0 {vdd} ac 0
iref vdd iref 10u

* device under test
xdut iref vbn vcn vbp vcp vcmo vcmi vtrh vtrl vdd 0 bias

* saved nodes
* noise vectors are kept only without a .save list

* control
* ladder_thermal_nv is 4kTR of the ladder seen from vcmo at 27 C, as a check
* that the poly resistors are noisy in .noise.
.control
op
let vddv = v(vdd)
let ladder_ua = -1e6*i(vdd) - 20
let rthev = 0.25*vddv/(ladder_ua*1e-6)
let kt = 1.380649e-23*(273.15 + 27)
let thermal_nv = 1e9*sqrt(4*kt*rthev)
noise v(vcmo) vdd lin 1 100k 100k
setplot noise1
let vcmo_noise_nv = 1e9*onoise_spectrum
echo "vcmo_noise_nv = $&vcmo_noise_nv"
echo "ladder_thermal_nv = $&op1.thermal_nv"
.endc
.end

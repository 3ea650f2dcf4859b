* Litaf stability bench: differential and common-mode loop gain of every OTA in each phase

* The whole filter is held in one phase by static clocks (one copy per phase), with its
* real switches, capacitor array and trim DAC. Each OTA is replaced by a wrapper that
* breaks both loops at the amplifier's output pins with a Tian probe (series voltage and
* shunt current injection), so every loop is measured in place. The bench-only DC
* paths of the floating nodes are described in probed_ota.inc.

* parameters
.param vcm={vdd/2}
.csparam supply={vdd}

.include $ROOT/benches/probed_ota.inc
.include $ROOT/benches/stability_network.inc

* supply, reference and static clocks
vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0
iref1 vdd iref1 10u
iref2 vdd iref2 10u

* input pins at the common mode behind the prefilter
vsig sig 0 {vcm}
rpre1 sig in1 1k
rpre2 sig in2 1k
cpre1 in1 0 200p
cpre2 in2 0 200p

* phase 1 held (ph1, ph1e high) and phase 2 held (ph2, ph2e high), trim at code 32
xph1 vdd 0 in1 in1 out1p out1n iref1 high low high low low high low low low low low low cmp1 litaf_probed
xph2 vdd 0 in2 in2 out2p out2n iref2 low high low high low high low low low low low low cmp2 litaf_probed
cadc1p out1p 0 1p
cadc1n out1n 0 1p
cadc2p out2p 0 1p
cadc2n out2n 0 1p

.control
op

* operating point of OTA1 while it integrates (phase 2)
echo "OTA1 in phase 2, operating point:"
print v(xph2.g1p) v(xph2.g1n) v(xph2.f1p) v(xph2.f1n)
print v(xph2.xota1.xamp.tail) v(xph2.xota1.xamp.f1) v(xph2.xota1.xamp.f2)
print v(xph2.xota1.xamp.s1) v(xph2.xota1.xamp.s2) v(xph2.cm1)
print v(xph2.vbn) v(xph2.vcn) v(xph2.vbp) v(xph2.vcp) v(xph2.vcmo) v(xph2.vcmi)

* each loop: voltage injection, then current injection, written as one record
foreach copy xph1 xph2
  foreach amp xota1 xota2 xota3 xota4
    foreach mode dm cm
      strcmp differential $mode dm
      if $differential = 0
        set half = -0.5
      else
        set half = 0.5
      end
      alter @v.{$copy}.{$amp}.vp[acmag] = 0.5
      alter @v.{$copy}.{$amp}.vn[acmag] = $half
      ac dec 20 10k 2g
      set voltage_run = $curplot
      alter @v.{$copy}.{$amp}.vp[acmag] = 0
      alter @v.{$copy}.{$amp}.vn[acmag] = 0
      alter @i.{$copy}.{$amp}.ip[acmag] = 0.5
      alter @i.{$copy}.{$amp}.in[acmag] = $half
      ac dec 20 10k 2g
      alter @i.{$copy}.{$amp}.ip[acmag] = 0
      alter @i.{$copy}.{$amp}.in[acmag] = 0
      let va = {$voltage_run}.v({$copy}.{$amp}.ap) + $half * 2 * {$voltage_run}.v({$copy}.{$amp}.an)
      let vb = va + 1
      let iprobe = i(v.{$copy}.{$amp}.vp) + $half * 2 * i(v.{$copy}.{$amp}.vn)
      let va_re = real(va)
      let va_im = imag(va)
      let vb_re = real(vb)
      let vb_im = imag(vb)
      let ip_re = real(iprobe)
      let ip_im = imag(iprobe)
      set wr_singlescale
      set wr_vecnames
      wrdata loop_{$mode}_{$amp}_{$copy}.txt va_re va_im vb_re vb_im ip_re ip_im
    end
  end
end
.endc
.end

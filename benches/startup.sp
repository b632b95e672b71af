* asscyc10 bias, ota and cmfb start-up from a supply ramp

vdd vdd 0 pwl(0 0 2u {vdd})
* the bench reference runs from the same supply: its 1 uA rises with the ramp and needs
* 50 mV of compliance, so the bias must start from a reference that is still coming up
biref vdd iref i='1u*min(1, v(vdd)/{vdd})*min(1, max(0, v(vdd, iref))/0.05)'
vcm vcm 0 0.6
vrefp vrefp 0 1.0
vrefn vrefn 0 0.2

xbias iref vbp vbpc vbnc vbn vcmi vcmc vdd 0 bias
xota sp sn outp outn cmc vbp vbpc vbnc vdd 0 ota
xcmfb outp outn vcm vbn cmc p1 p2 vdd 0 cmfb

* cmfb clocks as the logic drives them: both phases on while the reset is asserted, which
* ties the outputs to vcm and cmc to vbn, then a refresh every four cycles of 0.5 us from the
* second and fourth clock edges after the reset is released at 3 us
vhold hold 0 pwl(0 {vdd} 3u {vdd} 3.002u 0)
vp1 p1pulse 0 pulse(0 {vdd} 4.5u 2n 2n 0.498u 2u)
vp2 p2pulse 0 pulse(0 {vdd} 3.5u 2n 2n 0.498u 2u)
bp1 p1in 0 v=max(v(hold), v(p1pulse))
bp2 p2in 0 v=max(v(hold), v(p2pulse))
rp1 p1in p1a 1k
rp2 p2in p2a 1k
xbuf1 p1 p1a vdd 0 sg13g2_buf_1
xbuf2 p2 p2a vdd 0 sg13g2_buf_1

* summing nodes held at vcmi as in the sample phase
vrst rstin 0 pwl(0 0 2u {vdd})
rrst rstin rsta 1k
xbuf3 rst rsta vdd 0 sg13g2_buf_1
xrp sp rst vcmi 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xrn sn rst vcmi 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* holding bank, summing node p
xdp1 sp vrefp cap_cmim w=10u l=10u m=1
xdp2 sp vrefn cap_cmim w=10u l=10u m=1
xdp3 sp vrefp cap_cmim w=10u l=10u m=1
xdp4 sp vrefn cap_cmim w=10u l=10u m=1
xdp5 sp vrefp cap_cmim w=10u l=10u m=1
xdp6 sp vrefn cap_cmim w=10u l=10u m=1
xdp7 sp vrefp cap_cmim w=10u l=10u m=1
xdp8 sp vrefn cap_cmim w=10u l=10u m=1
xfp1 sp outn cap_cmim w=10u l=10u m=1
xfp2 sp outn cap_cmim w=10u l=10u m=1
cwsp sp 0 80f

* holding bank, summing node n
xdn1 sn vrefn cap_cmim w=10u l=10u m=1
xdn2 sn vrefp cap_cmim w=10u l=10u m=1
xdn3 sn vrefn cap_cmim w=10u l=10u m=1
xdn4 sn vrefp cap_cmim w=10u l=10u m=1
xdn5 sn vrefn cap_cmim w=10u l=10u m=1
xdn6 sn vrefp cap_cmim w=10u l=10u m=1
xdn7 sn vrefn cap_cmim w=10u l=10u m=1
xdn8 sn vrefp cap_cmim w=10u l=10u m=1
xfn1 sn outp cap_cmim w=10u l=10u m=1
xfn2 sn outp cap_cmim w=10u l=10u m=1
cwsn sn 0 80f

* sampling bank and comparators, lumped per output
xlp1 vcmi outp cap_cmim w=28.28u l=28.28u m=1
xkp1 vcmc outp cap_cmim w=28.28u l=28.28u m=1
xkp2 outp 0 cap_cmim w=11.55u l=11.55u m=1
cwop outp 0 100f
xln1 vcmi outn cap_cmim w=28.28u l=28.28u m=1
xkn1 vcmc outn cap_cmim w=28.28u l=28.28u m=1
xkn2 outn 0 cap_cmim w=11.55u l=11.55u m=1
cwon outn 0 100f

.control
set num_threads=1
save outp outn cmc vbp vbpc vbnc vbn vcmi vcmc vdd
+ @n.xota.xmt.nsg13_lv_pmos[ids] @n.xota.xm3.nsg13_lv_pmos[ids] @n.xota.xm4.nsg13_lv_pmos[ids]
+ @n.xota.xm9.nsg13_lv_nmos[ids] @n.xota.xm10.nsg13_lv_nmos[ids] @n.xbias.xmn1.nsg13_lv_nmos[ids]
+ @n.xbias.xmn2.nsg13_lv_nmos[ids] @n.xbias.xmp3.nsg13_lv_pmos[ids] @n.xbias.xmp4.nsg13_lv_pmos[ids]
+ @n.xbias.xmp6.nsg13_lv_pmos[ids]
tran 5n 40u 0 20n

linearize

* every branch current and every bias voltage, sampled once a refresh period
* the switched cmfb leaves a ripple of a few per cent on the sinks, so each quantity is
* sampled 50 ns before p1 rises and compared with its last sample
let tail = @n.xota.xmt.nsg13_lv_pmos[ids]
let srcp = @n.xota.xm3.nsg13_lv_pmos[ids]
let srcn = @n.xota.xm4.nsg13_lv_pmos[ids]
let sinkp = @n.xota.xm9.nsg13_lv_nmos[ids]
let sinkn = @n.xota.xm10.nsg13_lv_nmos[ids]
let bvbp = @n.xbias.xmn1.nsg13_lv_nmos[ids]
let bvbpc = @n.xbias.xmn2.nsg13_lv_nmos[ids]
let bvbnc = @n.xbias.xmp3.nsg13_lv_pmos[ids]
let bvbn = @n.xbias.xmp4.nsg13_lv_pmos[ids]
let bstr = @n.xbias.xmp6.nsg13_lv_pmos[ids]
let outcm = (v(outp)+v(outn))/2
let headp = v(vdd)-v(vbp)
let headpc = v(vdd)-v(vbpc)
let bvbnc_v = v(vbnc)
let bvbn_v = v(vbn)
let vcmi_v = v(vcmi)
let vcmc_v = v(vcmc)
let points = 400
let time_us = 0
let ripple_pct = 0
let dead = 0

* currents settle to 1 %, and each must reach half its design value
let designs = vector(10)
let designs[0] = 5.4e-6
let designs[1] = 1.3e-6
let designs[2] = 1.3e-6
let designs[3] = 4e-6
let designs[4] = 4e-6
let designs[5] = 0.4e-6
let designs[6] = 0.2e-6
let designs[7] = 0.2e-6
let designs[8] = 0.4e-6
let designs[9] = 0.4e-6
let k = 0
foreach current tail srcp srcn sinkp sinkn bvbp bvbpc bvbnc bvbn bstr
  let present = abs($current)
  let final = present[points*19+90]
  if final < 0.5*designs[k]
    echo "$current ends at $&final A, under half its design current"
    let dead = dead+1
  end
  let period = 1
  while period < 19
    let sample = present[points*period+90]
    if abs(sample-final) > 0.01*final
      if 2*period+2.45 > time_us
        let time_us = 2*period+2.45
      end
    end
    let period = period+1
  end
  let last = present[points*19,points*20-1]
  if 100*(vecmax(last)-vecmin(last))/final > ripple_pct
    let ripple_pct = 100*(vecmax(last)-vecmin(last))/final
  end
  let k = k+1
end

* voltages settle to 1 % like the currents, the output common mode to 2 mV, its own
* tolerance, and each must end inside its window: the common mode within 20 mV of vcm,
* vcmi and vcmc near their targets, and every bias gate at least 0.1 V from its rail
let lows = vector(7)
let highs = vector(7)
let lows[0] = 0.58
let highs[0] = 0.62
let lows[1] = 0.1
let highs[1] = {vdd}
let lows[2] = 0.1
let highs[2] = {vdd}
let lows[3] = 0.1
let highs[3] = {vdd}
let lows[4] = 0.1
let highs[4] = {vdd}
let lows[5] = 0.2
let highs[5] = 0.45
let lows[6] = 0.45
let highs[6] = 0.85
let k = 0
foreach voltage outcm headp headpc bvbnc_v bvbn_v vcmi_v vcmc_v
  let present = $voltage
  let final = present[points*19+90]
  let tolerance = 0.01*abs(final)
  if k = 0
    let tolerance = 2e-3
  end
  if final < lows[k] | final > highs[k]
    echo "$voltage ends at $&final V, outside its window"
    let dead = dead+1
  end
  let period = 1
  while period < 19
    let sample = present[points*period+90]
    if abs(sample-final) > tolerance
      if 2*period+2.45 > time_us
        let time_us = 2*period+2.45
      end
    end
    let period = period+1
  end
  let k = k+1
end

if dead = 0
  print time_us ripple_pct
else
  echo "bias did not start: $&dead quantities outside their windows, so time_us is not printed"
end
.endc
.end

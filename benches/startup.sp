* asscyc10 bias, ota and cmfb start-up from a supply ramp

vdd vdd 0 pwl(0 0 2u {vdd})
iref vdd iref 1u
vcm vcm 0 0.6
vrefp vrefp 0 1.0
vrefn vrefn 0 0.2

xbias iref vbp vbpc vbnc vbn vcmi vcmc vdd 0 bias
xota sp sn outp outn cmc vbp vbpc vbnc vdd 0 ota
xcmfb outp outn vcm vbn cmc p1 p2 vdd 0 cmfb

* cmfb clocks, four cycles of 0.5 us
vp1 p1in 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 2u)
vp2 p2in 0 pulse(0 {vdd} 1.5u 2n 2n 0.498u 2u)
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
save outp outn cmc vcmi vcmc @n.xota.xmt.nsg13_lv_pmos[ids] @n.xota.xm3.nsg13_lv_pmos[ids] @n.xota.xm4.nsg13_lv_pmos[ids]
+ @n.xota.xm9.nsg13_lv_nmos[ids] @n.xota.xm10.nsg13_lv_nmos[ids] @n.xbias.xmn1.nsg13_lv_nmos[ids]
+ @n.xbias.xmn2.nsg13_lv_nmos[ids] @n.xbias.xmp3.nsg13_lv_pmos[ids] @n.xbias.xmp4.nsg13_lv_pmos[ids]
+ @n.xbias.xmp6.nsg13_lv_pmos[ids]
tran 5n 40u 0 20n

linearize

* settling of every branch current
* the switched cmfb leaves a ripple of a few per cent on the sinks, so every current is
* sampled once a refresh period, 50 ns before p1 rises, and compared with its last sample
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
let points = 400
let time_us = 0
let ripple_pct = 0
foreach current tail srcp srcn sinkp sinkn bvbp bvbpc bvbnc bvbn bstr
  let present = $current
  let final = present[points*19+90]
  let period = 1
  while period < 19
    let sample = present[points*period+90]
    if abs(sample-final) > 0.01*abs(final)
      if 2*period+2.45 > time_us
        let time_us = 2*period+2.45
      end
    end
    let period = period+1
  end
  let last = present[points*19,points*20-1]
  if 100*(vecmax(last)-vecmin(last))/abs(final) > ripple_pct
    let ripple_pct = 100*(vecmax(last)-vecmin(last))/abs(final)
  end
end
print time_us ripple_pct
.endc
.end

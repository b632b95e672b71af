* asscyc10 bias outputs and block supply currents

vdd vdd 0 pwl(0 0 2u {vdd})
vdda vdda 0 pwl(0 0 2u {vdd})
vddb vddb 0 pwl(0 0 2u {vdd})
vddc vddc 0 pwl(0 0 2u {vdd})
iref vdd iref 1u
vcm vcm 0 0.6
vrefp vrefp 0 1.0
vrefn vrefn 0 0.2

xbias iref vbp vbpc vbnc vbn vcmi vcmc vddb 0 bias
xota sp sn outp outn cmc vbp vbpc vbnc vdda 0 ota
xcmfb outp outn vcm vbn cmc p1 p2 vddc 0 cmfb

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
xkp1 vcmc outp cap_cmim w=16.33u l=16.33u m=1
cwop outp 0 100f
xln1 vcmi outn cap_cmim w=28.28u l=28.28u m=1
xkn1 vcmc outn cap_cmim w=16.33u l=16.33u m=1
cwon outn 0 100f

.control
set num_threads=1
save vcmi vcmc vbn outp outn vdda#branch vddb#branch vddc#branch
tran 5n 40u 0 20n
meas tran vcmi_v avg v(vcmi) from=38u to=40u
meas tran vcmc_v avg v(vcmc) from=38u to=40u
meas tran vbn_v avg v(vbn) from=38u to=40u
meas tran iota avg i(vdda) from=38u to=40u
meas tran ibias avg i(vddb) from=38u to=40u
meas tran icmfb avg i(vddc) from=38u to=40u
let ota_ua = -iota*1e6
let bias_ua = -ibias*1e6
let cmfb_ua = -icmfb*1e6
print ota_ua bias_ua cmfb_ua
.endc
.end

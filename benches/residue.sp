* asscyc10 first-step residue with forced step codes

.include $ROOT/spice/ra_core.spice

* integration chosen by measurement against gear at reltol 1e-4 with 50 ns steps.
* each enable ramp places two breakpoints, and ngspice restarts from a tenth of its
* step after each, so an edge costs about 18 time points at 1 ns and 22 at 0.2 ns.
* with trtol 20, ramps of 2 ns stepped coarsely over the drivers' switching and moved
* two fast_hot residues by 36 and 47 uV. the longest step may reach 1 us in the quiet
* part of a cycle, and the charge tolerance is ten times the default
.option method=gear reltol=5e-4 chgtol=1e-13 trtol=20

.param cycle=0.5u
.param edge=1n
.param period=20u
.csparam points=41
.csparam cycle=0.5u
.csparam period=20u

vdd vdd 0 {vdd}
iref vdd iref 1u
vcm vcm 0 0.6
vrefp vrefp 0 1.0
vrefn vrefn 0 0.2

xbias iref vbp vbpc vbnc vbn vcmi vcmc vdd 0 bias

xcore
+ botpa0 botpa1 botpa2 botpa3 botpa4 botpa5 botpa6 botpa7
+ botna0 botna1 botna2 botna3 botna4 botna5 botna6 botna7
+ botpb0 botpb1 botpb2 botpb3 botpb4 botpb5 botpb6 botpb7
+ botnb0 botnb1 botnb2 botnb3 botnb4 botnb5 botnb6 botnb7
+ outp outn outp outn vcmi vcm vbn vbp vbpc vbnc
+ a_top a_sum a_fb a_rst b_top b_sum b_fb b_rst cmfb_p1 cmfb_p2 vdd 0 ra_core

xswitchesa vinp vinn outp outn vrefp vrefn a_in off
+ a_dacp0 a_dacp1 a_dacp2 a_dacp3 a_dacp4 a_dacp5 a_dacp6 a_dacp7
+ a_dacn0 a_dacn1 a_dacn2 a_dacn3 a_dacn4 a_dacn5 a_dacn6 a_dacn7
+ botpa0 botpa1 botpa2 botpa3 botpa4 botpa5 botpa6 botpa7
+ botna0 botna1 botna2 botna3 botna4 botna5 botna6 botna7 vdd 0 bottom_switches
xswitchesb vinp vinn outp outn vrefp vrefn off b_out
+ off off off off b_dacp4 b_dacp5 b_dacp6 b_dacp7
+ b_dacn0 b_dacn1 b_dacn2 b_dacn3 off off off off
+ botpb0 botpb1 botpb2 botpb3 botpb4 botpb5 botpb6 botpb7
+ botnb0 botnb1 botnb2 botnb3 botnb4 botnb5 botnb6 botnb7 vdd 0 bottom_switches

* the flash is left out to keep the run short, so each output carries the eight
* 150 fF comparator input capacitors and their 25 fF plate capacitors throughout
xloadp vcmc outp cap_cmim w=10u l=10u m=8
xloadn vcmc outn cap_cmim w=10u l=10u m=8
xplatep outp 0 cap_cmim w=4.08u l=4.08u m=8
xplaten outn 0 cap_cmim w=4.08u l=4.08u m=8

* wiring estimates of asscyc10_analog and flash
cwire_vinp vinp 0 120f
cwire_vinn vinn 0 120f
cwire_vrefp vrefp 0 100f
cwire_vrefn vrefn 0 100f
cwire_outp outp 0 120f
cwire_outn outn 0 120f
cwire_vcmc vcmc 0 40f

* differential input staircase, changed on the edges of cycle 38, while the input
* switches are open
* the end segments span half the output range, so they keep three points
vstair stair 0 pwl(0 -0.8
+ 19u -0.8 {19u+edge} -0.75
+ 39u -0.75 {39u+edge} -0.7
+ 79u -0.7 {79u+edge} -0.65
+ 99u -0.65 {99u+edge} -0.6
+ 119u -0.6 {119u+edge} -0.55
+ 139u -0.55 {139u+edge} -0.5
+ 179u -0.5 {179u+edge} -0.45
+ 199u -0.45 {199u+edge} -0.4
+ 219u -0.4 {219u+edge} -0.35
+ 239u -0.35 {239u+edge} -0.3
+ 279u -0.3 {279u+edge} -0.25
+ 299u -0.25 {299u+edge} -0.2
+ 319u -0.2 {319u+edge} -0.15
+ 339u -0.15 {339u+edge} -0.1
+ 379u -0.1 {379u+edge} -0.05
+ 399u -0.05 {399u+edge} 0
+ 419u 0 {419u+edge} 0.05
+ 439u 0.05 {439u+edge} 0.1
+ 479u 0.1 {479u+edge} 0.15
+ 499u 0.15 {499u+edge} 0.2
+ 519u 0.2 {519u+edge} 0.25
+ 539u 0.25 {539u+edge} 0.3
+ 579u 0.3 {579u+edge} 0.35
+ 599u 0.35 {599u+edge} 0.4
+ 619u 0.4 {619u+edge} 0.45
+ 639u 0.45 {639u+edge} 0.5
+ 679u 0.5 {679u+edge} 0.55
+ 699u 0.55 {699u+edge} 0.6
+ 719u 0.6 {719u+edge} 0.65
+ 739u 0.65 {739u+edge} 0.7
+ 779u 0.7 {779u+edge} 0.75
+ 799u 0.75 {799u+edge} 0.8)

* input sources, 1 kOhm a side
evinp sourcep vcm stair 0 0.5
evinn sourcen vcm stair 0 -0.5
rinp sourcep vinp 1k
rinn sourcen vinn 1k

* one point takes 40 cycles and the sources start in cycle 0, the state that the
* operating point solves. bank a samples in cycles 0 to 11 and its bottom plates
* open after 12. bank b is cleared in 1 to 3 and holds the ota at k = 0 in 5 to 14.
* bank a amplifies in 16 to 38, while bank b tracks the output in 16 to 36 with its
* bottom plates on the output in 17 to 37.
va_top a_top_in 0 pulse({vdd} 0 {12*cycle} {edge} {edge} {28*cycle-edge} {period})
va_in a_in_in 0 pulse({vdd} 0 {13*cycle} {edge} {edge} {27*cycle-edge} {period})
va_amp a_amp_in 0 pulse(0 {vdd} {16*cycle} {edge} {edge} {23*cycle-edge} {period})
vb_clear b_top_in b_track_in pulse(0 {vdd} {cycle} {edge} {edge} {3*cycle-edge} {period})
vb_track b_track_in 0 pulse(0 {vdd} {16*cycle} {edge} {edge} {21*cycle-edge} {period})
vb_out b_out_in 0 pulse(0 {vdd} {17*cycle} {edge} {edge} {21*cycle-edge} {period})
vb_hold b_hold_in 0 pulse(0 {vdd} {5*cycle} {edge} {edge} {10*cycle-edge} {period})
vb_idle b_idle_in 0 pulse({vdd} 0 {15*cycle} {edge} {edge} {25*cycle-edge} {period})
voff off_in 0 0

* cmfb refresh of the sequencer: p1 in every fourth cycle from 0, p2 two cycles
* later but never in the four cycles before a top-plate opening, so not in 10 or 34
vcmfb_p1 cmfb_p1_in 0 pulse({vdd} 0 {cycle} {edge} {edge} {3*cycle-edge} {4*cycle})
vcmfb_p2 cmfb_p2_in 0 pwl(0 0
+ {2*cycle} 0 {2*cycle+edge} {vdd} {3*cycle} {vdd} {3*cycle+edge} 0
+ {6*cycle} 0 {6*cycle+edge} {vdd} {7*cycle} {vdd} {7*cycle+edge} 0
+ {14*cycle} 0 {14*cycle+edge} {vdd} {15*cycle} {vdd} {15*cycle+edge} 0
+ {18*cycle} 0 {18*cycle+edge} {vdd} {19*cycle} {vdd} {19*cycle+edge} 0
+ {22*cycle} 0 {22*cycle+edge} {vdd} {23*cycle} {vdd} {23*cycle+edge} 0
+ {26*cycle} 0 {26*cycle+edge} {vdd} {27*cycle} {vdd} {27*cycle+edge} 0
+ {30*cycle} 0 {30*cycle+edge} {vdd} {31*cycle} {vdd} {31*cycle+edge} 0
+ {38*cycle} 0 {38*cycle+edge} {vdd} {39*cycle} {vdd} {39*cycle+edge} 0
+ {period} 0) r=0

* forced step code, segments k = -4 to 4 in turn, five points each and three at the ends
* unit j is on vrefp from point 5 j + 3 on and on vrefn before
va_dacp0 a_dacp0_in 0 pulse(0 {vdd} {3*period+16*cycle} {edge} {edge} {23*cycle-edge} {period})
va_dacp1 a_dacp1_in 0 pulse(0 {vdd} {8*period+16*cycle} {edge} {edge} {23*cycle-edge} {period})
va_dacp2 a_dacp2_in 0 pulse(0 {vdd} {13*period+16*cycle} {edge} {edge} {23*cycle-edge} {period})
va_dacp3 a_dacp3_in 0 pulse(0 {vdd} {18*period+16*cycle} {edge} {edge} {23*cycle-edge} {period})
va_dacp4 a_dacp4_in 0 pulse(0 {vdd} {23*period+16*cycle} {edge} {edge} {23*cycle-edge} {period})
va_dacp5 a_dacp5_in 0 pulse(0 {vdd} {28*period+16*cycle} {edge} {edge} {23*cycle-edge} {period})
va_dacp6 a_dacp6_in 0 pulse(0 {vdd} {33*period+16*cycle} {edge} {edge} {23*cycle-edge} {period})
va_dacp7 a_dacp7_in 0 pulse(0 {vdd} {38*period+16*cycle} {edge} {edge} {23*cycle-edge} {period})
va_dacn0 a_dacn0_in 0 pulse(0 {vdd} {16*cycle} {edge} {edge} {23*cycle-edge} {period} 3)
va_dacn1 a_dacn1_in 0 pulse(0 {vdd} {16*cycle} {edge} {edge} {23*cycle-edge} {period} 8)
va_dacn2 a_dacn2_in 0 pulse(0 {vdd} {16*cycle} {edge} {edge} {23*cycle-edge} {period} 13)
va_dacn3 a_dacn3_in 0 pulse(0 {vdd} {16*cycle} {edge} {edge} {23*cycle-edge} {period} 18)
va_dacn4 a_dacn4_in 0 pulse(0 {vdd} {16*cycle} {edge} {edge} {23*cycle-edge} {period} 23)
va_dacn5 a_dacn5_in 0 pulse(0 {vdd} {16*cycle} {edge} {edge} {23*cycle-edge} {period} 28)
va_dacn6 a_dacn6_in 0 pulse(0 {vdd} {16*cycle} {edge} {edge} {23*cycle-edge} {period} 33)
va_dacn7 a_dacn7_in 0 pulse(0 {vdd} {16*cycle} {edge} {edge} {23*cycle-edge} {period} 38)

* enable drivers
ra_top a_top_in a_top_a 1k
ra_rst a_top_in a_rst_a 1k
ra_in a_in_in a_in_a 1k
ra_sum a_amp_in a_sum_a 1k
ra_fb a_amp_in a_fb_a 1k
rb_top b_top_in b_top_a 1k
rb_rst b_top_in b_rst_a 1k
rb_out b_out_in b_out_a 1k
rb_sum b_hold_in b_sum_a 1k
rb_fb b_hold_in b_fb_a 1k
roff off_in off_a 1k
rcmfb_p1 cmfb_p1_in cmfb_p1_a 1k
rcmfb_p2 cmfb_p2_in cmfb_p2_a 1k
xbuf_a_top a_top a_top_a vdd 0 sg13g2_buf_1
xbuf_a_rst a_rst a_rst_a vdd 0 sg13g2_buf_1
xbuf_a_in a_in a_in_a vdd 0 sg13g2_buf_1
xbuf_a_sum a_sum a_sum_a vdd 0 sg13g2_buf_1
xbuf_a_fb a_fb a_fb_a vdd 0 sg13g2_buf_1
xbuf_b_top b_top b_top_a vdd 0 sg13g2_buf_1
xbuf_b_rst b_rst b_rst_a vdd 0 sg13g2_buf_1
xbuf_b_out b_out b_out_a vdd 0 sg13g2_buf_1
xbuf_b_sum b_sum b_sum_a vdd 0 sg13g2_buf_1
xbuf_b_fb b_fb b_fb_a vdd 0 sg13g2_buf_1
xbuf_off off off_a vdd 0 sg13g2_buf_1
xbuf_cmfb_p1 cmfb_p1 cmfb_p1_a vdd 0 sg13g2_buf_1
xbuf_cmfb_p2 cmfb_p2 cmfb_p2_a vdd 0 sg13g2_buf_1

ra_dacp0 a_dacp0_in a_dacp0_a 1k
ra_dacp1 a_dacp1_in a_dacp1_a 1k
ra_dacp2 a_dacp2_in a_dacp2_a 1k
ra_dacp3 a_dacp3_in a_dacp3_a 1k
ra_dacp4 a_dacp4_in a_dacp4_a 1k
ra_dacp5 a_dacp5_in a_dacp5_a 1k
ra_dacp6 a_dacp6_in a_dacp6_a 1k
ra_dacp7 a_dacp7_in a_dacp7_a 1k
ra_dacn0 a_dacn0_in a_dacn0_a 1k
ra_dacn1 a_dacn1_in a_dacn1_a 1k
ra_dacn2 a_dacn2_in a_dacn2_a 1k
ra_dacn3 a_dacn3_in a_dacn3_a 1k
ra_dacn4 a_dacn4_in a_dacn4_a 1k
ra_dacn5 a_dacn5_in a_dacn5_a 1k
ra_dacn6 a_dacn6_in a_dacn6_a 1k
ra_dacn7 a_dacn7_in a_dacn7_a 1k
xbuf_a_dacp0 a_dacp0 a_dacp0_a vdd 0 sg13g2_buf_1
xbuf_a_dacp1 a_dacp1 a_dacp1_a vdd 0 sg13g2_buf_1
xbuf_a_dacp2 a_dacp2 a_dacp2_a vdd 0 sg13g2_buf_1
xbuf_a_dacp3 a_dacp3 a_dacp3_a vdd 0 sg13g2_buf_1
xbuf_a_dacp4 a_dacp4 a_dacp4_a vdd 0 sg13g2_buf_1
xbuf_a_dacp5 a_dacp5 a_dacp5_a vdd 0 sg13g2_buf_1
xbuf_a_dacp6 a_dacp6 a_dacp6_a vdd 0 sg13g2_buf_1
xbuf_a_dacp7 a_dacp7 a_dacp7_a vdd 0 sg13g2_buf_1
xbuf_a_dacn0 a_dacn0 a_dacn0_a vdd 0 sg13g2_buf_1
xbuf_a_dacn1 a_dacn1 a_dacn1_a vdd 0 sg13g2_buf_1
xbuf_a_dacn2 a_dacn2 a_dacn2_a vdd 0 sg13g2_buf_1
xbuf_a_dacn3 a_dacn3 a_dacn3_a vdd 0 sg13g2_buf_1
xbuf_a_dacn4 a_dacn4 a_dacn4_a vdd 0 sg13g2_buf_1
xbuf_a_dacn5 a_dacn5 a_dacn5_a vdd 0 sg13g2_buf_1
xbuf_a_dacn6 a_dacn6 a_dacn6_a vdd 0 sg13g2_buf_1
xbuf_a_dacn7 a_dacn7 a_dacn7_a vdd 0 sg13g2_buf_1

rb_dacp4 b_idle_in b_dacp4_a 1k
rb_dacp5 b_idle_in b_dacp5_a 1k
rb_dacp6 b_idle_in b_dacp6_a 1k
rb_dacp7 b_idle_in b_dacp7_a 1k
rb_dacn0 b_idle_in b_dacn0_a 1k
rb_dacn1 b_idle_in b_dacn1_a 1k
rb_dacn2 b_idle_in b_dacn2_a 1k
rb_dacn3 b_idle_in b_dacn3_a 1k
xbuf_b_dacp4 b_dacp4 b_dacp4_a vdd 0 sg13g2_buf_1
xbuf_b_dacp5 b_dacp5 b_dacp5_a vdd 0 sg13g2_buf_1
xbuf_b_dacp6 b_dacp6 b_dacp6_a vdd 0 sg13g2_buf_1
xbuf_b_dacp7 b_dacp7 b_dacp7_a vdd 0 sg13g2_buf_1
xbuf_b_dacn0 b_dacn0 b_dacn0_a vdd 0 sg13g2_buf_1
xbuf_b_dacn1 b_dacn1 b_dacn1_a vdd 0 sg13g2_buf_1
xbuf_b_dacn2 b_dacn2 b_dacn2_a vdd 0 sg13g2_buf_1
xbuf_b_dacn3 b_dacn3 b_dacn3_a vdd 0 sg13g2_buf_1

* operating point ties, which carry current only while time is zero. every node
* that the cycle-0 switches leave floating starts where the idle converter keeps it,
* so the operating point needs no transient start and no node starts unsettled.
* bank b as cleared
bop_btopp xcore.xbankb.topp 0 i = time > 0 ? 0 : 1u*(v(xcore.xbankb.topp)-v(vcmi))
bop_btopn xcore.xbankb.topn 0 i = time > 0 ? 0 : 1u*(v(xcore.xbankb.topn)-v(vcmi))
bop_bfbp xcore.xbankb.fbp 0 i = time > 0 ? 0 : 1u*(v(xcore.xbankb.fbp)-v(vcm))
bop_bfbn xcore.xbankb.fbn 0 i = time > 0 ? 0 : 1u*(v(xcore.xbankb.fbn)-v(vcm))

* summing nodes as bank b holds them in idle, a feedback factor of 0.2
bop_sump xcore.sump 0 i = time > 0 ? 0 : 1u*(v(xcore.sump)-v(vcmi)-0.2*(v(outp)-v(vcm)))
bop_sumn xcore.sumn 0 i = time > 0 ? 0 : 1u*(v(xcore.sumn)-v(vcmi)-0.2*(v(outn)-v(vcm)))

* cmfb sense capacitors at the charge that a refresh no longer changes
bop_cmc xcore.cmc 0 i = time > 0 ? 0 : 1u*(v(xcore.cmc)-v(vbn)-(v(outp)+v(outn))/2+v(vcm))

.control
set num_threads=1
save outp outn stair a_dacp0 a_dacp1 a_dacp2 a_dacp3 a_dacp4 a_dacp5 a_dacp6 a_dacp7
let finish = points*period
tran 50n $&finish 0 1u

* time points, newton iterations and cpu time for the log
rusage all
let output = v(outp)-v(outn)

* residue at the edge that starts cycle 37, where bank b's top plates open.
* a transient that stopped early leaves no table, because a failed measure
* would repeat the last residue.
shell rm -f residue.txt
let reached = time[length(time)-1]
if reached < finish - cycle
  echo "residue: transient stopped at $&reached s"
  let point = points
else
  let point = 0
end
while point < points
  let moment = point*period + 37*cycle
  meas tran input find v(stair) at=$&moment
  meas tran residue find output at=$&moment
  let code = -4
  foreach unit 0 1 2 3 4 5 6 7
    meas tran level find v(a_dacp$unit) at=$&moment
    if level > 0.5
      let code = code + 1
    end
  end
  echo "$&code $&input $&residue" >> residue.txt
  let point = point + 1
end
.endc
.end

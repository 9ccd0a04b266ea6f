* baize-clock behavioural loop, N = 16, 200 ps reference step
.include ../spice/pll.sp
.include blocks/pfd.sp
.include blocks/lockwin.sp
.include blocks/pump.sp
.include blocks/c1.sp
.include blocks/bias.sp
.include blocks/ring.sp
.include blocks/outbuf.sp
.include blocks/div2.sp
.include blocks/divm.sp

* loop sizing for zeta 0.95 and fn 7.0 MHz with code 1 (x = 0.075, x*y = 0.42)
.param c1_farad=21.6p

* ref_align cancels the divider's latency against the reference inverter, so the step is exactly ref_step.
.param ref_step=200p
.param ref_align=56.2p
.param vctrl_start=0.225

* supply and reference
Vdd vdd 0 {vdd}
Vref_source ref_source 0 pulse({vdd} 0 {2.5n-10p+ref_align+ref_step} 20p 20p {1.25n-20p} 2.5n)
xref_inverter 0 vdd ref_source ref INVx2_ASAP7_75t_R

* N = 16 (ratio 4), band 0, pump code 1
Vband0 band0 0 0
Vband1 band1 0 0
Vband2 band2 0 0
Vratio0 ratio0 0 0
Vratio1 ratio1 0 0
Vratio2 ratio2 0 {vdd}
Vcode0 code0 0 {vdd}
Vcode1 code1 0 0
Vpreset preset 0 0
Visolate isolate 0 0
Vrun run 0 {vdd}

* The ring starts at phase 0, so its rising edges fall on multiples of 156.25 ps. The divider
* is released between edges 17 and 18, which puts its first fb edge on edge 32 at 5.0 ns.
* hold is released after the stepped reference edge near 2.76 ns, so the PFD first compares at 5.0 ns.
Vdivrst divrst 0 pwl(0 {vdd} 2.734n {vdd} 2.754n 0)
Vhold hold 0 pwl(0 {vdd} 3.75n {vdd} 3.77n 0)

xpll ref out fb early band0 band1 band2 ratio0 ratio1 ratio2 code0 code1 preset isolate run hold divrst vdd 0 pll
Cout_load out 0 5f

.ic v(xpll.vctrl)={vctrl_start}
.options method=trap minbreak=1f
.save v(ref) v(fb) v(xpll.vctrl)
.tran 0.5p 150n 0 0.5p

* phase error of each comparison, fb minus ref
.meas tran error00 trig v(ref) val={vdd/2} td=3.75n rise=1 targ v(fb) val={vdd/2} td=3.75n rise=1
.meas tran error01 trig v(ref) val={vdd/2} td=6.25n rise=1 targ v(fb) val={vdd/2} td=6.25n rise=1
.meas tran error02 trig v(ref) val={vdd/2} td=8.75n rise=1 targ v(fb) val={vdd/2} td=8.75n rise=1
.meas tran error03 trig v(ref) val={vdd/2} td=11.25n rise=1 targ v(fb) val={vdd/2} td=11.25n rise=1
.meas tran error04 trig v(ref) val={vdd/2} td=13.75n rise=1 targ v(fb) val={vdd/2} td=13.75n rise=1
.meas tran error05 trig v(ref) val={vdd/2} td=16.25n rise=1 targ v(fb) val={vdd/2} td=16.25n rise=1
.meas tran error06 trig v(ref) val={vdd/2} td=18.75n rise=1 targ v(fb) val={vdd/2} td=18.75n rise=1
.meas tran error07 trig v(ref) val={vdd/2} td=21.25n rise=1 targ v(fb) val={vdd/2} td=21.25n rise=1
.meas tran error08 trig v(ref) val={vdd/2} td=23.75n rise=1 targ v(fb) val={vdd/2} td=23.75n rise=1
.meas tran error09 trig v(ref) val={vdd/2} td=26.25n rise=1 targ v(fb) val={vdd/2} td=26.25n rise=1
.meas tran error10 trig v(ref) val={vdd/2} td=28.75n rise=1 targ v(fb) val={vdd/2} td=28.75n rise=1
.meas tran error11 trig v(ref) val={vdd/2} td=31.25n rise=1 targ v(fb) val={vdd/2} td=31.25n rise=1
.meas tran error12 trig v(ref) val={vdd/2} td=33.75n rise=1 targ v(fb) val={vdd/2} td=33.75n rise=1
.meas tran error13 trig v(ref) val={vdd/2} td=36.25n rise=1 targ v(fb) val={vdd/2} td=36.25n rise=1
.meas tran error14 trig v(ref) val={vdd/2} td=38.75n rise=1 targ v(fb) val={vdd/2} td=38.75n rise=1
.meas tran error15 trig v(ref) val={vdd/2} td=41.25n rise=1 targ v(fb) val={vdd/2} td=41.25n rise=1
.meas tran error16 trig v(ref) val={vdd/2} td=43.75n rise=1 targ v(fb) val={vdd/2} td=43.75n rise=1
.meas tran error17 trig v(ref) val={vdd/2} td=46.25n rise=1 targ v(fb) val={vdd/2} td=46.25n rise=1
.meas tran error18 trig v(ref) val={vdd/2} td=48.75n rise=1 targ v(fb) val={vdd/2} td=48.75n rise=1
.meas tran error19 trig v(ref) val={vdd/2} td=51.25n rise=1 targ v(fb) val={vdd/2} td=51.25n rise=1
.meas tran error20 trig v(ref) val={vdd/2} td=53.75n rise=1 targ v(fb) val={vdd/2} td=53.75n rise=1
.meas tran error21 trig v(ref) val={vdd/2} td=56.25n rise=1 targ v(fb) val={vdd/2} td=56.25n rise=1
.meas tran error22 trig v(ref) val={vdd/2} td=58.75n rise=1 targ v(fb) val={vdd/2} td=58.75n rise=1
.meas tran error23 trig v(ref) val={vdd/2} td=61.25n rise=1 targ v(fb) val={vdd/2} td=61.25n rise=1
.meas tran error24 trig v(ref) val={vdd/2} td=63.75n rise=1 targ v(fb) val={vdd/2} td=63.75n rise=1
.meas tran error25 trig v(ref) val={vdd/2} td=66.25n rise=1 targ v(fb) val={vdd/2} td=66.25n rise=1
.meas tran error26 trig v(ref) val={vdd/2} td=68.75n rise=1 targ v(fb) val={vdd/2} td=68.75n rise=1
.meas tran error27 trig v(ref) val={vdd/2} td=71.25n rise=1 targ v(fb) val={vdd/2} td=71.25n rise=1
.meas tran error28 trig v(ref) val={vdd/2} td=73.75n rise=1 targ v(fb) val={vdd/2} td=73.75n rise=1
.meas tran error29 trig v(ref) val={vdd/2} td=76.25n rise=1 targ v(fb) val={vdd/2} td=76.25n rise=1
.meas tran error30 trig v(ref) val={vdd/2} td=78.75n rise=1 targ v(fb) val={vdd/2} td=78.75n rise=1
.meas tran error31 trig v(ref) val={vdd/2} td=81.25n rise=1 targ v(fb) val={vdd/2} td=81.25n rise=1
.meas tran error32 trig v(ref) val={vdd/2} td=83.75n rise=1 targ v(fb) val={vdd/2} td=83.75n rise=1
.meas tran error33 trig v(ref) val={vdd/2} td=86.25n rise=1 targ v(fb) val={vdd/2} td=86.25n rise=1
.meas tran error34 trig v(ref) val={vdd/2} td=88.75n rise=1 targ v(fb) val={vdd/2} td=88.75n rise=1
.meas tran error35 trig v(ref) val={vdd/2} td=91.25n rise=1 targ v(fb) val={vdd/2} td=91.25n rise=1
.meas tran error36 trig v(ref) val={vdd/2} td=93.75n rise=1 targ v(fb) val={vdd/2} td=93.75n rise=1
.meas tran error37 trig v(ref) val={vdd/2} td=96.25n rise=1 targ v(fb) val={vdd/2} td=96.25n rise=1
.meas tran error38 trig v(ref) val={vdd/2} td=98.75n rise=1 targ v(fb) val={vdd/2} td=98.75n rise=1
.meas tran error39 trig v(ref) val={vdd/2} td=101.25n rise=1 targ v(fb) val={vdd/2} td=101.25n rise=1
.meas tran error40 trig v(ref) val={vdd/2} td=103.75n rise=1 targ v(fb) val={vdd/2} td=103.75n rise=1
.meas tran error41 trig v(ref) val={vdd/2} td=106.25n rise=1 targ v(fb) val={vdd/2} td=106.25n rise=1
.meas tran error42 trig v(ref) val={vdd/2} td=108.75n rise=1 targ v(fb) val={vdd/2} td=108.75n rise=1
.meas tran error43 trig v(ref) val={vdd/2} td=111.25n rise=1 targ v(fb) val={vdd/2} td=111.25n rise=1
.meas tran error44 trig v(ref) val={vdd/2} td=113.75n rise=1 targ v(fb) val={vdd/2} td=113.75n rise=1
.meas tran error45 trig v(ref) val={vdd/2} td=116.25n rise=1 targ v(fb) val={vdd/2} td=116.25n rise=1
.meas tran error46 trig v(ref) val={vdd/2} td=118.75n rise=1 targ v(fb) val={vdd/2} td=118.75n rise=1
.meas tran error47 trig v(ref) val={vdd/2} td=121.25n rise=1 targ v(fb) val={vdd/2} td=121.25n rise=1
.meas tran error48 trig v(ref) val={vdd/2} td=123.75n rise=1 targ v(fb) val={vdd/2} td=123.75n rise=1
.meas tran error49 trig v(ref) val={vdd/2} td=126.25n rise=1 targ v(fb) val={vdd/2} td=126.25n rise=1
.meas tran error50 trig v(ref) val={vdd/2} td=128.75n rise=1 targ v(fb) val={vdd/2} td=128.75n rise=1
.meas tran error51 trig v(ref) val={vdd/2} td=131.25n rise=1 targ v(fb) val={vdd/2} td=131.25n rise=1
.meas tran error52 trig v(ref) val={vdd/2} td=133.75n rise=1 targ v(fb) val={vdd/2} td=133.75n rise=1
.meas tran error53 trig v(ref) val={vdd/2} td=136.25n rise=1 targ v(fb) val={vdd/2} td=136.25n rise=1
.meas tran error54 trig v(ref) val={vdd/2} td=138.75n rise=1 targ v(fb) val={vdd/2} td=138.75n rise=1
.meas tran error55 trig v(ref) val={vdd/2} td=141.25n rise=1 targ v(fb) val={vdd/2} td=141.25n rise=1
.meas tran error56 trig v(ref) val={vdd/2} td=143.75n rise=1 targ v(fb) val={vdd/2} td=143.75n rise=1
.meas tran error57 trig v(ref) val={vdd/2} td=146.25n rise=1 targ v(fb) val={vdd/2} td=146.25n rise=1

* last 10 comparisons
.meas tran final_error_ps param='1e12*max(max(max(max(max(max(max(max(max(abs(error48),abs(error49)),abs(error50)),abs(error51)),abs(error52)),abs(error53)),abs(error54)),abs(error55)),abs(error56)),abs(error57))'

* settling: the comparison after the last one at 20 ps or more
.meas tran late00 param='max(0,1*(abs(error00) >= 20p))'
.meas tran late01 param='max(late00,2*(abs(error01) >= 20p))'
.meas tran late02 param='max(late01,3*(abs(error02) >= 20p))'
.meas tran late03 param='max(late02,4*(abs(error03) >= 20p))'
.meas tran late04 param='max(late03,5*(abs(error04) >= 20p))'
.meas tran late05 param='max(late04,6*(abs(error05) >= 20p))'
.meas tran late06 param='max(late05,7*(abs(error06) >= 20p))'
.meas tran late07 param='max(late06,8*(abs(error07) >= 20p))'
.meas tran late08 param='max(late07,9*(abs(error08) >= 20p))'
.meas tran late09 param='max(late08,10*(abs(error09) >= 20p))'
.meas tran late10 param='max(late09,11*(abs(error10) >= 20p))'
.meas tran late11 param='max(late10,12*(abs(error11) >= 20p))'
.meas tran late12 param='max(late11,13*(abs(error12) >= 20p))'
.meas tran late13 param='max(late12,14*(abs(error13) >= 20p))'
.meas tran late14 param='max(late13,15*(abs(error14) >= 20p))'
.meas tran late15 param='max(late14,16*(abs(error15) >= 20p))'
.meas tran late16 param='max(late15,17*(abs(error16) >= 20p))'
.meas tran late17 param='max(late16,18*(abs(error17) >= 20p))'
.meas tran late18 param='max(late17,19*(abs(error18) >= 20p))'
.meas tran late19 param='max(late18,20*(abs(error19) >= 20p))'
.meas tran late20 param='max(late19,21*(abs(error20) >= 20p))'
.meas tran late21 param='max(late20,22*(abs(error21) >= 20p))'
.meas tran late22 param='max(late21,23*(abs(error22) >= 20p))'
.meas tran late23 param='max(late22,24*(abs(error23) >= 20p))'
.meas tran late24 param='max(late23,25*(abs(error24) >= 20p))'
.meas tran late25 param='max(late24,26*(abs(error25) >= 20p))'
.meas tran late26 param='max(late25,27*(abs(error26) >= 20p))'
.meas tran late27 param='max(late26,28*(abs(error27) >= 20p))'
.meas tran late28 param='max(late27,29*(abs(error28) >= 20p))'
.meas tran late29 param='max(late28,30*(abs(error29) >= 20p))'
.meas tran late30 param='max(late29,31*(abs(error30) >= 20p))'
.meas tran late31 param='max(late30,32*(abs(error31) >= 20p))'
.meas tran late32 param='max(late31,33*(abs(error32) >= 20p))'
.meas tran late33 param='max(late32,34*(abs(error33) >= 20p))'
.meas tran late34 param='max(late33,35*(abs(error34) >= 20p))'
.meas tran late35 param='max(late34,36*(abs(error35) >= 20p))'
.meas tran late36 param='max(late35,37*(abs(error36) >= 20p))'
.meas tran late37 param='max(late36,38*(abs(error37) >= 20p))'
.meas tran late38 param='max(late37,39*(abs(error38) >= 20p))'
.meas tran late39 param='max(late38,40*(abs(error39) >= 20p))'
.meas tran late40 param='max(late39,41*(abs(error40) >= 20p))'
.meas tran late41 param='max(late40,42*(abs(error41) >= 20p))'
.meas tran late42 param='max(late41,43*(abs(error42) >= 20p))'
.meas tran late43 param='max(late42,44*(abs(error43) >= 20p))'
.meas tran late44 param='max(late43,45*(abs(error44) >= 20p))'
.meas tran late45 param='max(late44,46*(abs(error45) >= 20p))'
.meas tran late46 param='max(late45,47*(abs(error46) >= 20p))'
.meas tran late47 param='max(late46,48*(abs(error47) >= 20p))'
.meas tran late48 param='max(late47,49*(abs(error48) >= 20p))'
.meas tran late49 param='max(late48,50*(abs(error49) >= 20p))'
.meas tran late50 param='max(late49,51*(abs(error50) >= 20p))'
.meas tran late51 param='max(late50,52*(abs(error51) >= 20p))'
.meas tran late52 param='max(late51,53*(abs(error52) >= 20p))'
.meas tran late53 param='max(late52,54*(abs(error53) >= 20p))'
.meas tran late54 param='max(late53,55*(abs(error54) >= 20p))'
.meas tran late55 param='max(late54,56*(abs(error55) >= 20p))'
.meas tran late56 param='max(late55,57*(abs(error56) >= 20p))'
.meas tran late57 param='max(late56,58*(abs(error57) >= 20p))'
.meas tran settle_cycles param='late57'
.meas tran initial_error_ps param='1e12*error00'
.meas tran vctrl_final_v find v(xpll.vctrl) at=150n
.end

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tail_filter  Low-pass from the tail reference to the tail gate} -200 -700 0 0 0.4 0.4 {}
T {R1 and C1 keep the reference chain's noise off the tail gate ngate. At wake a boost from iref
charges C1 through nbias into a copy of XM10 and through the wide switch, so the copy clamps
nbias near the diode voltage. The wide switch stays on a little longer, and the small switch
trims ngate to nbias until done. Both timers are cleared as en falls, so a short low pulse
on en gives a full boost again. In sleep ngate is held at vss and nothing draws current.} -200 -660 0 0 0.25 0.25 {}
T {Ports} -200 -520 0 0 0.3 0.3 {}
C {iopin.sym} -160 -460 0 0 {name=p1 lab=nbias}
C {opin.sym} -160 -420 0 0 {name=p2 lab=ngate}
C {ipin.sym} -160 -380 0 0 {name=p3 lab=iref}
C {ipin.sym} -160 -340 0 0 {name=p4 lab=en}
C {ipin.sym} -160 -300 0 0 {name=p5 lab=enb}
C {ipin.sym} -160 -260 0 0 {name=p6 lab=hold}
C {iopin.sym} 40 -460 0 0 {name=p7 lab=vdd}
C {iopin.sym} 40 -420 0 0 {name=p8 lab=vss}

T {Filter} 400 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 400 -400 0 0 {name=R1 w=0.5u l=990u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -430 0 0 {name=l1 lab=nbias}
C {lab_pin.sym} 400 -370 0 0 {name=l2 lab=ngate}
T {L 990u: 3.2 Mohm at tt, 2.1 at fast, so its noise stays
under 45 pA/rtHz of tail current at 1 MHz and the gate
leakage drop under 1 % of the tail} 430 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -400 0 0 {name=C1 model=cap_cmim w=30u l=30u m=10 spiceprefix=X}
C {lab_pin.sym} 800 -430 0 0 {name=l3 lab=ngate}
C {lab_pin.sym} 800 -370 0 0 {name=l4 lab=vss}
T {10 x 1.35 pF: corner near 3.7 kHz with R1} 830 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -400 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 -430 0 1 {name=l5d lab=ngate}
C {lab_pin.sym} 1180 -400 0 0 {name=l5g lab=enb}
C {lab_pin.sym} 1220 -370 0 1 {name=l5s lab=clamp_stack}
C {lab_pin.sym} 1220 -400 0 1 {name=l5b lab=vss}
T {W 0.5u: sleep clamp, stacked, because one device
leaks nanoamperes at fast, several % of the tail through R1} 1260 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 -230 0 1 {name=l5e lab=clamp_stack}
C {lab_pin.sym} 1180 -200 0 0 {name=l5f lab=enb}
C {lab_pin.sym} 1220 -170 0 1 {name=l5h lab=vss}
C {lab_pin.sym} 1220 -200 0 1 {name=l5i lab=vss}
T {W 0.5u: matches M1} 1260 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 -400 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1600 -430 0 0 {name=l6 lab=ngate}
C {lab_pin.sym} 1600 -370 0 0 {name=l7 lab=vss}
T {wire: 200 um to the tail} 1630 -400 0 0 0.2 0.2 {}

T {Boost timer} -200 -200 0 0 0.3 0.3 {}
T {boost = en and not dly. M2 charges C2 slowly and M3 empties it as soon as en falls.} -200 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M2 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 30 0 1 {name=l8d lab=delay}
C {lab_pin.sym} -20 0 0 0 {name=l8g lab=enb}
C {lab_pin.sym} 20 -30 0 1 {name=l8s lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l8b lab=vdd}
T {L 4u: boost of 7.5 ns at fast to 12 ns at slow} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 170 0 1 {name=l9d lab=delay}
C {lab_pin.sym} -20 200 0 0 {name=l9g lab=enb}
C {lab_pin.sym} 20 230 0 1 {name=l9s lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l9b lab=vss}
T {W 2u: clears the timer in under 1 ns} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=C2 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l10 lab=delay}
C {lab_pin.sym} 0 430 0 0 {name=l11 lab=vss}
T {38 fF timing} 30 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 420 30 0 1 {name=l12d lab=delay_n}
C {lab_pin.sym} 380 0 0 0 {name=l12g lab=delay}
C {lab_pin.sym} 420 -30 0 1 {name=l12s lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l12b lab=vdd}
T {W 1u: logic} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 420 170 0 1 {name=l13d lab=delay_n}
C {lab_pin.sym} 380 200 0 0 {name=l13g lab=delay}
C {lab_pin.sym} 420 230 0 1 {name=l13s lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l13b lab=vss}
T {W 0.5u: logic} 460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 820 30 0 1 {name=l14d lab=boost_n}
C {lab_pin.sym} 780 0 0 0 {name=l14g lab=en}
C {lab_pin.sym} 820 -30 0 1 {name=l14s lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l14b lab=vdd}
T {W 2u: NAND} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 820 230 0 1 {name=l15d lab=boost_n}
C {lab_pin.sym} 780 200 0 0 {name=l15g lab=delay_n}
C {lab_pin.sym} 820 170 0 1 {name=l15s lab=vdd}
C {lab_pin.sym} 820 200 0 1 {name=l15b lab=vdd}
T {W 2u: NAND} 860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=M8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 820 370 0 1 {name=l16d lab=boost_n}
C {lab_pin.sym} 780 400 0 0 {name=l16g lab=en}
C {lab_pin.sym} 820 430 0 1 {name=l16s lab=boost_stack}
C {lab_pin.sym} 820 400 0 1 {name=l16b lab=vss}
T {W 4u: two-high NMOS stack} 860 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 820 570 0 1 {name=l17d lab=boost_stack}
C {lab_pin.sym} 780 600 0 0 {name=l17g lab=delay_n}
C {lab_pin.sym} 820 630 0 1 {name=l17s lab=vss}
C {lab_pin.sym} 820 600 0 1 {name=l17b lab=vss}
T {W 4u: matches M8} 860 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M10 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 1220 30 0 1 {name=l18d lab=boost}
C {lab_pin.sym} 1180 0 0 0 {name=l18g lab=boost_n}
C {lab_pin.sym} 1220 -30 0 1 {name=l18s lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l18b lab=vdd}
T {W 8u: drives M28's 40u gate} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M11 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1220 170 0 1 {name=l19d lab=boost}
C {lab_pin.sym} 1180 200 0 0 {name=l19g lab=boost_n}
C {lab_pin.sym} 1220 230 0 1 {name=l19s lab=vss}
C {lab_pin.sym} 1220 200 0 1 {name=l19b lab=vss}
T {W 4u: fast end of the boost} 1260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 200 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1600 170 0 0 {name=l20 lab=boost}
C {lab_pin.sym} 1600 230 0 0 {name=l21 lab=vss}
T {wire: 100 um} 1630 200 0 0 0.2 0.2 {}

T {Wide-switch timer} -200 800 0 0 0.3 0.3 {}
T {wide = en and not delay_wide, about three times the boost} -200 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M12 l=12u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 1030 0 1 {name=l22d lab=delay_wide}
C {lab_pin.sym} -20 1000 0 0 {name=l22g lab=enb}
C {lab_pin.sym} 20 970 0 1 {name=l22s lab=vdd}
C {lab_pin.sym} 20 1000 0 1 {name=l22b lab=vdd}
T {L 12u: wide switch held 20 to 35 ns} 60 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 1170 0 1 {name=l23d lab=delay_wide}
C {lab_pin.sym} -20 1200 0 0 {name=l23g lab=enb}
C {lab_pin.sym} 20 1230 0 1 {name=l23s lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l23b lab=vss}
T {W 2u: clears the timer as en falls} 60 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1400 0 0 {name=C3 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 0 {name=l24 lab=delay_wide}
C {lab_pin.sym} 0 1430 0 0 {name=l25 lab=vss}
T {38 fF timing} 30 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 420 1030 0 1 {name=l26d lab=delay_wide_n}
C {lab_pin.sym} 380 1000 0 0 {name=l26g lab=delay_wide}
C {lab_pin.sym} 420 970 0 1 {name=l26s lab=vdd}
C {lab_pin.sym} 420 1000 0 1 {name=l26b lab=vdd}
T {W 1u: logic} 460 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 420 1170 0 1 {name=l27d lab=delay_wide_n}
C {lab_pin.sym} 380 1200 0 0 {name=l27g lab=delay_wide}
C {lab_pin.sym} 420 1230 0 1 {name=l27s lab=vss}
C {lab_pin.sym} 420 1200 0 1 {name=l27b lab=vss}
T {W 0.5u: logic} 460 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 820 1030 0 1 {name=l28d lab=wide_n}
C {lab_pin.sym} 780 1000 0 0 {name=l28g lab=en}
C {lab_pin.sym} 820 970 0 1 {name=l28s lab=vdd}
C {lab_pin.sym} 820 1000 0 1 {name=l28b lab=vdd}
T {W 2u: NAND} 860 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 820 1230 0 1 {name=l29d lab=wide_n}
C {lab_pin.sym} 780 1200 0 0 {name=l29g lab=delay_wide_n}
C {lab_pin.sym} 820 1170 0 1 {name=l29s lab=vdd}
C {lab_pin.sym} 820 1200 0 1 {name=l29b lab=vdd}
T {W 2u: NAND} 860 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1400 0 0 {name=M18 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 820 1370 0 1 {name=l30d lab=wide_n}
C {lab_pin.sym} 780 1400 0 0 {name=l30g lab=en}
C {lab_pin.sym} 820 1430 0 1 {name=l30s lab=wide_stack}
C {lab_pin.sym} 820 1400 0 1 {name=l30b lab=vss}
T {W 4u: two-high NMOS stack} 860 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1600 0 0 {name=M19 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 820 1570 0 1 {name=l31d lab=wide_stack}
C {lab_pin.sym} 780 1600 0 0 {name=l31g lab=delay_wide_n}
C {lab_pin.sym} 820 1630 0 1 {name=l31s lab=vss}
C {lab_pin.sym} 820 1600 0 1 {name=l31b lab=vss}
T {W 4u: matches M18} 860 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=M20 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 1220 1030 0 1 {name=l32d lab=wide}
C {lab_pin.sym} 1180 1000 0 0 {name=l32g lab=wide_n}
C {lab_pin.sym} 1220 970 0 1 {name=l32s lab=vdd}
C {lab_pin.sym} 1220 1000 0 1 {name=l32b lab=vdd}
T {W 8u: drives M29's 80u gate} 1260 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=M21 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1220 1170 0 1 {name=l33d lab=wide}
C {lab_pin.sym} 1180 1200 0 0 {name=l33g lab=wide_n}
C {lab_pin.sym} 1220 1230 0 1 {name=l33s lab=vss}
C {lab_pin.sym} 1220 1200 0 1 {name=l33b lab=vss}
T {W 4u: logic} 1260 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1200 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1600 1170 0 0 {name=l34 lab=wide}
C {lab_pin.sym} 1600 1230 0 0 {name=l35 lab=vss}
T {wire: 100 um} 1630 1200 0 0 0.2 0.2 {}

T {Boost current and clamp} 2000 -200 0 0 0.3 0.3 {}
T {M22 copies tail_bias's iref diode M3 at twice its current, and M26 gives 20 times that into
nbias. M27, ten copies of XM10 on nbias beside the replica pair, takes most of it, so nbias
and C1 settle near the diode voltage whatever the boost's spread. The boost is sized so that
nbias stays under the diode voltage at the fast corner, where the tail has least margin.} 2000 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=M22 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {lab_pin.sym} 2020 170 0 1 {name=l36d lab=boost_ref}
C {lab_pin.sym} 1980 200 0 0 {name=l36g lab=iref}
C {lab_pin.sym} 2020 230 0 1 {name=l36s lab=copy_source}
C {lab_pin.sym} 2020 200 0 1 {name=l36b lab=vss}
T {W 20u L 1u: two of M3, 100 uA} 2060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 400 0 0 {name=R2 w=0.5u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 370 0 0 {name=l37p lab=copy_source}
C {lab_pin.sym} 2000 430 0 0 {name=l37m lab=copy_switch}
T {L 4u: half of M3's R1} 2030 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=M23 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2020 570 0 1 {name=l38d lab=copy_switch}
C {lab_pin.sym} 1980 600 0 0 {name=l38g lab=boost}
C {lab_pin.sym} 2020 630 0 1 {name=l38s lab=vss}
C {lab_pin.sym} 2020 600 0 1 {name=l38b lab=vss}
T {W 4u: under 10 mV at 100 uA} 2060 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=M24 l=0.18u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 2420 30 0 1 {name=l39d lab=boost_ref}
C {lab_pin.sym} 2380 0 0 0 {name=l39g lab=boost_ref}
C {lab_pin.sym} 2420 -30 0 1 {name=l39s lab=vdd}
C {lab_pin.sym} 2420 0 0 1 {name=l39b lab=vdd}
T {W 6u: low overdrive keeps M22 saturated at slow} 2460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 200 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2420 230 0 1 {name=l40d lab=boost_ref}
C {lab_pin.sym} 2380 200 0 0 {name=l40g lab=boost}
C {lab_pin.sym} 2420 170 0 1 {name=l40s lab=vdd}
C {lab_pin.sym} 2420 200 0 1 {name=l40b lab=vdd}
T {W 1u: holds M26 off outside the boost} 2460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=M26 l=0.18u w=120u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=27.3p ad=22.8p ps=153.6u pd=123u}
C {lab_pin.sym} 2820 30 0 1 {name=l41d lab=nbias}
C {lab_pin.sym} 2780 0 0 0 {name=l41g lab=boost_ref}
C {lab_pin.sym} 2820 -30 0 1 {name=l41s lab=vdd}
C {lab_pin.sym} 2820 0 0 1 {name=l41b lab=vdd}
T {W 120u: 20 x M24, about 2 mA} 2860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 200 0 0 {name=M27 l=0.36u w=400u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=79p ad=76p ps=435.8u pd=415.2u}
C {lab_pin.sym} 3220 170 0 1 {name=l42d lab=clamp}
C {lab_pin.sym} 3180 200 0 0 {name=l42g lab=nbias}
C {lab_pin.sym} 3220 230 0 1 {name=l42s lab=vss}
C {lab_pin.sym} 3220 200 0 1 {name=l42b lab=vss}
T {W 400u L 0.36u: ten of XM10, sets the boost's share} 3260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=M28 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.1p ad=7.6p ps=53.64u pd=43.04u}
C {lab_pin.sym} 3220 -30 0 1 {name=l43d lab=nbias}
C {lab_pin.sym} 3180 0 0 0 {name=l43g lab=boost}
C {lab_pin.sym} 3220 30 0 1 {name=l43s lab=clamp}
C {lab_pin.sym} 3220 0 0 1 {name=l43b lab=vss}
T {W 40u: drain switch, so its drop does not move the clamp} 3260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 400 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2800 370 0 0 {name=l44 lab=boost_ref}
C {lab_pin.sym} 2800 430 0 0 {name=l45 lab=vss}
T {wire: 50 um} 2830 400 0 0 0.2 0.2 {}

T {Switches across R1} 2000 800 0 0 0.3 0.3 {}
T {The dummies take half of M32's channel charge from each side as hold falls, so the step
of the tail at done stays under 0.1 %.} 2000 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1000 0 0 {name=M29 l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=16.7p ad=15.2p ps=96.68u pd=86.08u}
C {lab_pin.sym} 2020 970 0 1 {name=l46d lab=nbias}
C {lab_pin.sym} 1980 1000 0 0 {name=l46g lab=wide}
C {lab_pin.sym} 2020 1030 0 1 {name=l46s lab=ngate}
C {lab_pin.sym} 2020 1000 0 1 {name=l46b lab=vss}
T {W 80u: about 120 ohm at slow, where it passes 0.47 V} 2060 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1000 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2420 1030 0 1 {name=l47d lab=hold_n}
C {lab_pin.sym} 2380 1000 0 0 {name=l47g lab=hold}
C {lab_pin.sym} 2420 970 0 1 {name=l47s lab=vdd}
C {lab_pin.sym} 2420 1000 0 1 {name=l47b lab=vdd}
T {W 1u: logic} 2460 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1200 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2420 1170 0 1 {name=l48d lab=hold_n}
C {lab_pin.sym} 2380 1200 0 0 {name=l48g lab=hold}
C {lab_pin.sym} 2420 1230 0 1 {name=l48s lab=vss}
C {lab_pin.sym} 2420 1200 0 1 {name=l48b lab=vss}
T {W 0.5u: logic} 2460 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1000 0 0 {name=M32 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.24p ad=3.04p ps=26.12u pd=17.52u}
C {lab_pin.sym} 2820 970 0 1 {name=l49d lab=nbias}
C {lab_pin.sym} 2780 1000 0 0 {name=l49g lab=hold}
C {lab_pin.sym} 2820 1030 0 1 {name=l49s lab=ngate}
C {lab_pin.sym} 2820 1000 0 1 {name=l49b lab=vss}
T {W 16u: about 2 kohm at slow, trims ngate with a 30 ns time constant} 2860 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1000 0 0 {name=M33 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 3220 970 0 1 {name=l50d lab=ngate}
C {lab_pin.sym} 3180 1000 0 0 {name=l50g lab=hold_n}
C {lab_pin.sym} 3220 1030 0 1 {name=l50s lab=ngate}
C {lab_pin.sym} 3220 1000 0 1 {name=l50b lab=vss}
T {W 8u: half-size dummy on ngate. Its gate current\nafter done is counted in the leakage row} 3260 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1200 0 0 {name=M34 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 3220 1170 0 1 {name=l51d lab=nbias}
C {lab_pin.sym} 3180 1200 0 0 {name=l51g lab=hold_n}
C {lab_pin.sym} 3220 1230 0 1 {name=l51s lab=nbias}
C {lab_pin.sym} 3220 1200 0 1 {name=l51b lab=vss}
T {W 8u: half-size dummy on nbias} 3260 1240 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tune_hold.sch  Varactor tuning hold at half supply} 0 -640 0 0 0.4 0.4 {}
T {Ports} 0 -560 0 0 0.3 0.3 {}
C {ipin.sym} 40 -500 0 0 {name=p1 lab=vtune}
C {ipin.sym} 40 -460 0 0 {name=p2 lab=hold}
C {ipin.sym} 40 -420 0 0 {name=p3 lab=en}
C {ipin.sym} 40 -380 0 0 {name=p4 lab=enb}
C {iopin.sym} 240 -500 0 0 {name=p5 lab=vctrl}
C {iopin.sym} 240 -460 0 0 {name=p6 lab=vdd}
C {iopin.sym} 240 -420 0 0 {name=p7 lab=vss}
T {Hold decode} 0 -280 0 0 0.3 0.3 {}
T {active = en and hold. The divider draws current only while vctrl is held,
and its bottom switch follows hold alone, so a held vctrl sits at vss in sleep.} 0 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 30 0 1 {name=l1d lab=holdb}
C {lab_pin.sym} -20 0 0 0 {name=l1g lab=hold}
C {lab_pin.sym} 20 -30 0 1 {name=l1s lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l1b lab=vdd}
T {W 1u: logic, 2x NMOS} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 170 0 1 {name=l2d lab=holdb}
C {lab_pin.sym} -20 200 0 0 {name=l2g lab=hold}
C {lab_pin.sym} 20 230 0 1 {name=l2s lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l2b lab=vss}
T {W 0.5u: logic} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420 30 0 1 {name=l3d lab=nor_stack}
C {lab_pin.sym} 380 0 0 0 {name=l3g lab=enb}
C {lab_pin.sym} 420 -30 0 1 {name=l3s lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l3b lab=vdd}
T {W 2u: two-high PMOS stack} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420 230 0 1 {name=l4d lab=active}
C {lab_pin.sym} 380 200 0 0 {name=l4g lab=holdb}
C {lab_pin.sym} 420 170 0 1 {name=l4s lab=nor_stack}
C {lab_pin.sym} 420 200 0 1 {name=l4b lab=vdd}
T {W 2u: matches MP2} 460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 420 370 0 1 {name=l5d lab=active}
C {lab_pin.sym} 380 400 0 0 {name=l5g lab=enb}
C {lab_pin.sym} 420 430 0 1 {name=l5s lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=l5b lab=vss}
T {W 0.5u: logic} 460 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 420 570 0 1 {name=l6d lab=active}
C {lab_pin.sym} 380 600 0 0 {name=l6g lab=holdb}
C {lab_pin.sym} 420 630 0 1 {name=l6s lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l6b lab=vss}
T {W 0.5u: logic} 460 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 820 30 0 1 {name=l7d lab=topb}
C {lab_pin.sym} 780 0 0 0 {name=l7g lab=active}
C {lab_pin.sym} 820 -30 0 1 {name=l7s lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l7b lab=vdd}
T {W 1u: drives MP5 gate} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 820 170 0 1 {name=l8d lab=topb}
C {lab_pin.sym} 780 200 0 0 {name=l8g lab=active}
C {lab_pin.sym} 820 230 0 1 {name=l8s lab=vss}
C {lab_pin.sym} 820 200 0 1 {name=l8b lab=vss}
T {W 0.5u: logic} 860 240 0 0 0.2 0.2 {}
T {Divider} 1200 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP5 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 1220 30 0 1 {name=l9d lab=top}
C {lab_pin.sym} 1180 0 0 0 {name=l9g lab=topb}
C {lab_pin.sym} 1220 -30 0 1 {name=l9s lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l9b lab=vdd}
T {W 8u: about MN5's resistance, under 1 mV ratio error} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=R1 w=1e-6 l=76e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 170 0 0 {name=l10p lab=top}
C {lab_pin.sym} 1200 230 0 0 {name=l10m lab=vctrl}
T {L 76u: 20 kohm, 30 uA in the pair} 1260 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=R2 w=1e-6 l=76e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 0 {name=l11p lab=vctrl}
C {lab_pin.sym} 1200 430 0 0 {name=l11m lab=bot}
T {L 76u: matches R1} 1260 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MN5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 1220 570 0 1 {name=l12d lab=bot}
C {lab_pin.sym} 1180 600 0 0 {name=l12g lab=hold}
C {lab_pin.sym} 1220 630 0 1 {name=l12s lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l12b lab=vss}
T {W 3u: about 150 ohm at full gate drive} 1260 640 0 0 0.2 0.2 {}
T {Boost pulse} 1600 -280 0 0 0.3 0.3 {}
T {The 20 kohm divider alone settles in about 17 ns into 0.3 pF, so two extra
resistor pairs are switched onto vctrl for about 5 ns after active rises.} 1600 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R3 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l13p lab=active}
C {lab_pin.sym} 1600 30 0 0 {name=l13m lab=late}
T {L 96u: 50 kohm, with C1 a 5 ns pulse} 1660 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 200 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 170 0 0 {name=l14a lab=late}
C {lab_pin.sym} 1600 230 0 0 {name=l14b lab=vss}
T {10 x 10 um: about 0.15 pF} 1660 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=MP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1620 430 0 1 {name=l15d lab=earlyb}
C {lab_pin.sym} 1580 400 0 0 {name=l15g lab=late}
C {lab_pin.sym} 1620 370 0 1 {name=l15s lab=vdd}
C {lab_pin.sym} 1620 400 0 1 {name=l15b lab=vdd}
T {W 1u: threshold near half supply} 1660 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1620 570 0 1 {name=l16d lab=earlyb}
C {lab_pin.sym} 1580 600 0 0 {name=l16g lab=late}
C {lab_pin.sym} 1620 630 0 1 {name=l16s lab=vss}
C {lab_pin.sym} 1620 600 0 1 {name=l16b lab=vss}
T {W 0.5u: logic} 1660 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 30 0 1 {name=l17d lab=boostb}
C {lab_pin.sym} 1980 0 0 0 {name=l17g lab=active}
C {lab_pin.sym} 2020 -30 0 1 {name=l17s lab=vdd}
C {lab_pin.sym} 2020 0 0 1 {name=l17b lab=vdd}
T {W 1u: logic} 2060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MP8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 230 0 1 {name=l18d lab=boostb}
C {lab_pin.sym} 1980 200 0 0 {name=l18g lab=earlyb}
C {lab_pin.sym} 2020 170 0 1 {name=l18s lab=vdd}
C {lab_pin.sym} 2020 200 0 1 {name=l18b lab=vdd}
T {W 1u: logic} 2060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MN7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 370 0 1 {name=l19d lab=boostb}
C {lab_pin.sym} 1980 400 0 0 {name=l19g lab=active}
C {lab_pin.sym} 2020 430 0 1 {name=l19s lab=nand_stack}
C {lab_pin.sym} 2020 400 0 1 {name=l19b lab=vss}
T {W 1u: two-high stack} 2060 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MN8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 570 0 1 {name=l20d lab=nand_stack}
C {lab_pin.sym} 1980 600 0 0 {name=l20g lab=earlyb}
C {lab_pin.sym} 2020 630 0 1 {name=l20s lab=vss}
C {lab_pin.sym} 2020 600 0 1 {name=l20b lab=vss}
T {W 1u: matches MN7} 2060 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MP9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2420 30 0 1 {name=l21d lab=boost}
C {lab_pin.sym} 2380 0 0 0 {name=l21g lab=boostb}
C {lab_pin.sym} 2420 -30 0 1 {name=l21s lab=vdd}
C {lab_pin.sym} 2420 0 0 1 {name=l21b lab=vdd}
T {W 2u: same delay as the boostc stage} 2460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=MN9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2420 170 0 1 {name=l22d lab=boost}
C {lab_pin.sym} 2380 200 0 0 {name=l22g lab=boostb}
C {lab_pin.sym} 2420 230 0 1 {name=l22s lab=vss}
C {lab_pin.sym} 2420 200 0 1 {name=l22b lab=vss}
T {W 1u: half of MP9} 2460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 400 0 0 {name=MP10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2420 430 0 1 {name=l23d lab=boostc}
C {lab_pin.sym} 2380 400 0 0 {name=l23g lab=boost}
C {lab_pin.sym} 2420 370 0 1 {name=l23s lab=vdd}
C {lab_pin.sym} 2420 400 0 1 {name=l23b lab=vdd}
T {W 2u: same delay as the boost stage} 2460 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=MN10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2420 570 0 1 {name=l24d lab=boostc}
C {lab_pin.sym} 2380 600 0 0 {name=l24g lab=boost}
C {lab_pin.sym} 2420 630 0 1 {name=l24s lab=vss}
C {lab_pin.sym} 2420 600 0 1 {name=l24b lab=vss}
T {W 1u: half of MP10} 2460 640 0 0 0.2 0.2 {}
T {Boost pairs} 2800 -280 0 0 0.3 0.3 {}
T {Pair a opens its PMOS first and pair b its NMOS first, each one gate delay
ahead, so the charge each pair leaves on vctrl at the end of the pulse cancels.} 2800 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MP11 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 2820 30 0 1 {name=l25d lab=atop}
C {lab_pin.sym} 2780 0 0 0 {name=l25g lab=boostb}
C {lab_pin.sym} 2820 -30 0 1 {name=l25s lab=vdd}
C {lab_pin.sym} 2820 0 0 1 {name=l25b lab=vdd}
T {W 3u: resistance near MN11, small injection} 2860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 200 0 0 {name=R4 w=1e-6 l=58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 170 0 0 {name=l26p lab=atop}
C {lab_pin.sym} 2800 230 0 0 {name=l26m lab=vctrl}
T {L 58u: 15 kohm, pulse settles in about 4 ns} 2860 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 400 0 0 {name=R5 w=1e-6 l=58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 370 0 0 {name=l27p lab=vctrl}
C {lab_pin.sym} 2800 430 0 0 {name=l27m lab=abot}
T {L 58u: matches R4} 2860 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 600 0 0 {name=MN11 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 2820 570 0 1 {name=l28d lab=abot}
C {lab_pin.sym} 2780 600 0 0 {name=l28g lab=boost}
C {lab_pin.sym} 2820 630 0 1 {name=l28s lab=vss}
C {lab_pin.sym} 2820 600 0 1 {name=l28b lab=vss}
T {W 1.2u: small injection} 2860 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=MP12 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 3220 30 0 1 {name=l29d lab=btop}
C {lab_pin.sym} 3180 0 0 0 {name=l29g lab=boostc}
C {lab_pin.sym} 3220 -30 0 1 {name=l29s lab=vdd}
C {lab_pin.sym} 3220 0 0 1 {name=l29b lab=vdd}
T {W 3u: matches MP11} 3260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3200 200 0 0 {name=R6 w=1e-6 l=58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 170 0 0 {name=l30p lab=btop}
C {lab_pin.sym} 3200 230 0 0 {name=l30m lab=vctrl}
T {L 58u: matches R4} 3260 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3200 400 0 0 {name=R7 w=1e-6 l=58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 370 0 0 {name=l31p lab=vctrl}
C {lab_pin.sym} 3200 430 0 0 {name=l31m lab=bbot}
T {L 58u: matches R4} 3260 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 600 0 0 {name=MN12 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 3220 570 0 1 {name=l32d lab=bbot}
C {lab_pin.sym} 3180 600 0 0 {name=l32g lab=boost}
C {lab_pin.sym} 3220 630 0 1 {name=l32s lab=vss}
C {lab_pin.sym} 3220 600 0 1 {name=l32b lab=vss}
T {W 1.2u: matches MN11} 3260 640 0 0 0.2 0.2 {}
T {Junction dummies} 3600 -280 0 0 0.3 0.3 {}
T {Each leg end carries one PMOS and one NMOS drain, so the charge that the
leg ends return to vctrl as they settle to it after the pulse is balanced.} 3600 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 0 0 0 {name=MN13 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 3620 -30 0 1 {name=l33d lab=atop}
C {lab_pin.sym} 3580 0 0 0 {name=l33g lab=vss}
C {lab_pin.sym} 3620 30 0 1 {name=l33s lab=vss}
C {lab_pin.sym} 3620 0 0 1 {name=l33b lab=vss}
T {W 1.2u: copy of MN11 drain} 3660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 200 0 0 {name=MP13 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 3620 230 0 1 {name=l34d lab=abot}
C {lab_pin.sym} 3580 200 0 0 {name=l34g lab=vdd}
C {lab_pin.sym} 3620 170 0 1 {name=l34s lab=vdd}
C {lab_pin.sym} 3620 200 0 1 {name=l34b lab=vdd}
T {W 3u: copy of MP11 drain} 3660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 400 0 0 {name=MN14 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 3620 370 0 1 {name=l35d lab=btop}
C {lab_pin.sym} 3580 400 0 0 {name=l35g lab=vss}
C {lab_pin.sym} 3620 430 0 1 {name=l35s lab=vss}
C {lab_pin.sym} 3620 400 0 1 {name=l35b lab=vss}
T {W 1.2u: copy of MN12 drain} 3660 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 600 0 0 {name=MP14 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 3620 630 0 1 {name=l36d lab=bbot}
C {lab_pin.sym} 3580 600 0 0 {name=l36g lab=vdd}
C {lab_pin.sym} 3620 570 0 1 {name=l36s lab=vdd}
C {lab_pin.sym} 3620 600 0 1 {name=l36b lab=vdd}
T {W 3u: copy of MP12 drain} 3660 640 0 0 0.2 0.2 {}
T {Tracking switch} 4000 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 0 0 0 {name=MN15 l=0.13u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.36p ad=12.16p ps=78.68u pd=70.08u}
C {lab_pin.sym} 4020 -30 0 1 {name=l37d lab=vctrl}
C {lab_pin.sym} 3980 0 0 0 {name=l37g lab=holdb}
C {lab_pin.sym} 4020 30 0 1 {name=l37s lab=vtune}
C {lab_pin.sym} 4020 0 0 1 {name=l37b lab=vss}
T {W 64u: both devices pass mid-supply in weak inversion at ss, 1.08 V, -40 C,
and vctrl carries their thermal noise as FM on the tank. 16u with a 32u PMOS
gave up to 9.7 nV/rtHz at 1 MHz near 0.56 V, 64u with 64u gives 5.8} 4060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 200 0 0 {name=MP15 l=0.13u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.36p ad=12.16p ps=78.68u pd=70.08u}
C {lab_pin.sym} 4020 230 0 1 {name=l38d lab=vctrl}
C {lab_pin.sym} 3980 200 0 0 {name=l38g lab=hold}
C {lab_pin.sym} 4020 170 0 1 {name=l38s lab=vtune}
C {lab_pin.sym} 4020 200 0 1 {name=l38b lab=vdd}
T {W 64u: carries most of vctrl near 0.6 V at slow, where 32u left 6.6 nV/rtHz} 4060 240 0 0 0.2 0.2 {}
T {Wire loads} 4400 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 4400 0 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4400 -30 0 0 {name=l39a lab=vctrl}
C {lab_pin.sym} 4400 30 0 0 {name=l39b lab=vss}
T {50 um Metal2 over the divider and boost pairs} 4440 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4400 200 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4400 170 0 0 {name=l40a lab=late}
C {lab_pin.sym} 4400 230 0 0 {name=l40b lab=vss}
T {10 um Metal2} 4440 200 0 0 0.2 0.2 {}

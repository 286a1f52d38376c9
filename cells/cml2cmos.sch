v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml2cmos.sch  CML to full-swing CMOS clock converter} 0 -600 0 0 0.4 0.4 {}
T {Ports} 0 -520 0 0 0.3 0.3 {}
C {ipin.sym} 40 -460 0 0 {name=p1 lab=in_p}
C {ipin.sym} 40 -420 0 0 {name=p2 lab=in_n}
C {opin.sym} 240 -460 0 0 {name=p3 lab=out}
C {iopin.sym} 240 -420 0 0 {name=p4 lab=ibias}
C {ipin.sym} 40 -380 0 0 {name=p5 lab=en}
C {ipin.sym} 40 -340 0 0 {name=p6 lab=enb}
C {iopin.sym} 240 -380 0 0 {name=p7 lab=vdd}
C {iopin.sym} 240 -340 0 0 {name=p8 lab=vddd}
C {iopin.sym} 240 -300 0 0 {name=p9 lab=vss}
T {Bias and tail} 0 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 -30 0 1 {name=l1d lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l1g lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l1s lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l1b lab=vss}
T {W 2u L 0.5u: 25 uA diode, one sixteenth of the tail} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 170 0 1 {name=l2d lab=ibias}
C {lab_pin.sym} -20 200 0 0 {name=l2g lab=enb}
C {lab_pin.sym} 20 230 0 1 {name=l2s lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l2b lab=vss}
T {W 0.5u: gate clamp in sleep, carries no current} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MN3 l=0.5u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.28p ad=6.08p ps=43.64u pd=35.04u}
C {lab_pin.sym} 20 370 0 1 {name=l3d lab=tail}
C {lab_pin.sym} -20 400 0 0 {name=l3g lab=ibias}
C {lab_pin.sym} 20 430 0 1 {name=l3s lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l3b lab=vss}
T {W 32u L 0.5u: 400 uA tail, slews amp at ss, 85 C} 60 440 0 0 0.2 0.2 {}
T {Input pair and mirror load} 400 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MN4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 420 370 0 1 {name=l4d lab=mirror}
C {lab_pin.sym} 380 400 0 0 {name=l4g lab=in_p}
C {lab_pin.sym} 420 430 0 1 {name=l4s lab=tail}
C {lab_pin.sym} 420 400 0 1 {name=l4b lab=vss}
T {W 4u: about 10 fF input per side} 460 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MN5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 820 370 0 1 {name=l5d lab=amp}
C {lab_pin.sym} 780 400 0 0 {name=l5g lab=in_n}
C {lab_pin.sym} 820 430 0 1 {name=l5s lab=tail}
C {lab_pin.sym} 820 400 0 1 {name=l5b lab=vss}
T {W 4u: matches MN4} 860 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.12p ad=1.52p ps=14.12u pd=9.52u}
C {lab_pin.sym} 420 30 0 1 {name=l6d lab=mirror}
C {lab_pin.sym} 380 0 0 0 {name=l6g lab=mirror}
C {lab_pin.sym} 420 -30 0 1 {name=l6s lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l6b lab=vdd}
T {W 8u: sets amp near mid-supply at 200 uA} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.12p ad=1.52p ps=14.12u pd=9.52u}
C {lab_pin.sym} 820 30 0 1 {name=l7d lab=amp}
C {lab_pin.sym} 780 0 0 0 {name=l7g lab=mirror}
C {lab_pin.sym} 820 -30 0 1 {name=l7s lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l7b lab=vdd}
T {W 8u: matches MP1} 860 40 0 0 0.2 0.2 {}
T {Sleep pull-ups} 400 -200 0 0 0.3 0.3 {}
T {Both load nodes go to vdd in sleep, so no current path reaches the off tail
and the gate below sees a rail.} 400 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 420 230 0 1 {name=l8d lab=mirror}
C {lab_pin.sym} 380 200 0 0 {name=l8g lab=en}
C {lab_pin.sym} 420 170 0 1 {name=l8s lab=vdd}
C {lab_pin.sym} 420 200 0 1 {name=l8b lab=vdd}
T {W 0.5u: least load on mirror} 460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MP4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 820 230 0 1 {name=l9d lab=amp}
C {lab_pin.sym} 780 200 0 0 {name=l9g lab=en}
C {lab_pin.sym} 820 170 0 1 {name=l9s lab=vdd}
C {lab_pin.sym} 820 200 0 1 {name=l9b lab=vdd}
T {W 0.5u: least load on amp} 860 240 0 0 0.2 0.2 {}
T {Gated first stage} 1200 -240 0 0 0.3 0.3 {}
T {A NAND with en rather than an inverter, so out is held low in sleep.} 1200 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1220 30 0 1 {name=l10d lab=drive}
C {lab_pin.sym} 1180 0 0 0 {name=l10g lab=amp}
C {lab_pin.sym} 1220 -30 0 1 {name=l10s lab=vddd}
C {lab_pin.sym} 1220 0 0 1 {name=l10b lab=vddd}
T {W 2u: equal edges with the NMOS stack} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1620 30 0 1 {name=l11d lab=drive}
C {lab_pin.sym} 1580 0 0 0 {name=l11g lab=en}
C {lab_pin.sym} 1620 -30 0 1 {name=l11s lab=vddd}
C {lab_pin.sym} 1620 0 0 1 {name=l11b lab=vddd}
T {W 0.5u: static, switches only at en} 1660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MN6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1220 170 0 1 {name=l12d lab=drive}
C {lab_pin.sym} 1180 200 0 0 {name=l12g lab=amp}
C {lab_pin.sym} 1220 230 0 1 {name=l12s lab=stack}
C {lab_pin.sym} 1220 200 0 1 {name=l12b lab=vss}
T {W 2u: two-high stack} 1260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MN7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1220 370 0 1 {name=l13d lab=stack}
C {lab_pin.sym} 1180 400 0 0 {name=l13g lab=en}
C {lab_pin.sym} 1220 430 0 1 {name=l13s lab=vss}
C {lab_pin.sym} 1220 400 0 1 {name=l13b lab=vss}
T {W 2u: matches MN6} 1260 440 0 0 0.2 0.2 {}
T {Output inverter} 2000 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MP7 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 2020 30 0 1 {name=l14d lab=out}
C {lab_pin.sym} 1980 0 0 0 {name=l14g lab=drive}
C {lab_pin.sym} 2020 -30 0 1 {name=l14s lab=vddd}
C {lab_pin.sym} 2020 0 0 1 {name=l14b lab=vddd}
T {W 3u: full swing into div_tspc clock at ss} 2060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=MN8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 2020 170 0 1 {name=l15d lab=out}
C {lab_pin.sym} 1980 200 0 0 {name=l15g lab=drive}
C {lab_pin.sym} 2020 230 0 1 {name=l15s lab=vss}
C {lab_pin.sym} 2020 200 0 1 {name=l15b lab=vss}
T {W 1.5u: half of MP7} 2060 240 0 0 0.2 0.2 {}
T {Wire loads} 2400 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 2400 0 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l16a lab=tail}
C {lab_pin.sym} 2400 30 0 0 {name=l16b lab=vss}
T {20 um Metal2} 2440 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 0 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 0 {name=l17a lab=mirror}
C {lab_pin.sym} 2600 30 0 0 {name=l17b lab=vss}
T {20 um Metal2} 2640 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 200 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2400 170 0 0 {name=l18a lab=amp}
C {lab_pin.sym} 2400 230 0 0 {name=l18b lab=vss}
T {20 um Metal2} 2440 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 200 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2600 170 0 0 {name=l19a lab=drive}
C {lab_pin.sym} 2600 230 0 0 {name=l19b lab=vss}
T {20 um Metal2} 2640 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 400 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2400 370 0 0 {name=l20a lab=out}
C {lab_pin.sym} 2400 430 0 0 {name=l20b lab=vss}
T {30 um Metal2 to div_tspc} 2440 400 0 0 0.2 0.2 {}

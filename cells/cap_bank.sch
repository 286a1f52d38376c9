v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cap_bank  Four binary MIM bits with NMOS switches and a fixed trim} -200 -700 0 0 0.4 0.4 {}
T {Each bit is MIM - NMOS switch - MIM across the tank. The switch nodes are biased through rppd
from the inverted control, so an open bit sits at vdd with its junctions reverse biased and a
closed bit at vss. A new bit conducts only after its nodes discharge (about 3 ns), so the code
drivers must close a new bit before opening an old one (DR-12).} -200 -640 0 0 0.25 0.25 {}

C {iopin.sym} -150 -500 0 0 {name=p1 lab=tank_p}
C {iopin.sym} -150 -470 0 0 {name=p2 lab=tank_n}
C {ipin.sym} -150 -440 0 0 {name=p3 lab=b0}
C {ipin.sym} -150 -410 0 0 {name=p4 lab=b1}
C {ipin.sym} -150 -380 0 0 {name=p5 lab=b2}
C {ipin.sym} -150 -350 0 0 {name=p6 lab=b3}
C {ipin.sym} -150 -320 0 0 {name=p7 lab=b0n}
C {ipin.sym} -150 -290 0 0 {name=p8 lab=b1n}
C {ipin.sym} -150 -260 0 0 {name=p9 lab=b2n}
C {ipin.sym} -150 -230 0 0 {name=p10 lab=b3n}
C {iopin.sym} -150 -200 0 0 {name=p11 lab=vss}

C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CA0 model=cap_cmim w=6.9u l=6.9u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=tank_p}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=sp0}
T {1 x 73 fF: bit 0, 27 fF differential closed} 30 0 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CB0 model=cap_cmim w=6.9u l=6.9u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l3 lab=tank_n}
C {lab_pin.sym} 600 30 0 0 {name=l4 lab=sn0}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MS0 l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd rfmode=1"
as=7.2p ad=5.7p ps=42.9u pd=32.3u}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=sp0}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=b0}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=sn0}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {30u: Q 40 at 5.3 GHz, 5 um fingers} 350 40 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=RA0 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l9 lab=sp0}
C {lab_pin.sym} 900 30 0 0 {name=l10 lab=b0n}
T {10.5 kohm: no Q loss, 3 ns settling} 930 0 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RB0 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l11 lab=sn0}
C {lab_pin.sym} 1200 30 0 0 {name=l12 lab=b0n}

C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CA1 model=cap_cmim w=6.9u l=6.9u m=2 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l17 lab=tank_p}
C {lab_pin.sym} 0 430 0 0 {name=l18 lab=sp1}
T {2 x 73 fF: bit 1, 54 fF differential closed} 30 400 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=CB1 model=cap_cmim w=6.9u l=6.9u m=2 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l19 lab=tank_n}
C {lab_pin.sym} 600 430 0 0 {name=l20 lab=sn1}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MS1 l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd rfmode=1"
as=12.9p ad=11.4p ps=75.2u pd=64.6u}
C {lab_pin.sym} 320 370 0 1 {name=l21 lab=sp1}
C {lab_pin.sym} 280 400 0 0 {name=l22 lab=b1}
C {lab_pin.sym} 320 430 0 1 {name=l23 lab=sn1}
C {lab_pin.sym} 320 400 0 1 {name=l24 lab=vss}
T {60u: Q 40 at 5.3 GHz, 5 um fingers} 350 440 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 900 400 0 0 {name=RA1 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 370 0 0 {name=l25 lab=sp1}
C {lab_pin.sym} 900 430 0 0 {name=l26 lab=b1n}
T {10.5 kohm: no Q loss, 3 ns settling} 930 400 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=RB1 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 0 {name=l27 lab=sn1}
C {lab_pin.sym} 1200 430 0 0 {name=l28 lab=b1n}

C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=CA2 model=cap_cmim w=6.9u l=6.9u m=4 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l33 lab=tank_p}
C {lab_pin.sym} 0 830 0 0 {name=l34 lab=sp2}
T {4 x 73 fF: bit 2, 108 fF differential closed} 30 800 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 600 800 0 0 {name=CB2 model=cap_cmim w=6.9u l=6.9u m=4 spiceprefix=X}
C {lab_pin.sym} 600 770 0 0 {name=l35 lab=tank_n}
C {lab_pin.sym} 600 830 0 0 {name=l36 lab=sn2}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MS2 l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd rfmode=1"
as=24.3p ad=22.8p ps=140u pd=129u}
C {lab_pin.sym} 320 770 0 1 {name=l37 lab=sp2}
C {lab_pin.sym} 280 800 0 0 {name=l38 lab=b2}
C {lab_pin.sym} 320 830 0 1 {name=l39 lab=sn2}
C {lab_pin.sym} 320 800 0 1 {name=l40 lab=vss}
T {120u: Q 40 at 5.3 GHz, 5 um fingers} 350 840 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 900 800 0 0 {name=RA2 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 770 0 0 {name=l41 lab=sp2}
C {lab_pin.sym} 900 830 0 0 {name=l42 lab=b2n}
T {10.5 kohm: no Q loss, 3 ns settling} 930 800 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 1200 800 0 0 {name=RB2 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 770 0 0 {name=l43 lab=sn2}
C {lab_pin.sym} 1200 830 0 0 {name=l44 lab=b2n}

C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CA3 model=cap_cmim w=6.9u l=6.9u m=8 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l49 lab=tank_p}
C {lab_pin.sym} 0 1230 0 0 {name=l50 lab=sp3}
T {8 x 73 fF: bit 3, 216 fF differential closed} 30 1200 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 600 1200 0 0 {name=CB3 model=cap_cmim w=6.9u l=6.9u m=8 spiceprefix=X}
C {lab_pin.sym} 600 1170 0 0 {name=l51 lab=tank_n}
C {lab_pin.sym} 600 1230 0 0 {name=l52 lab=sn3}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=MS3 l=0.13u w=240u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd rfmode=1"
as=47.1p ad=45.6p ps=269u pd=258u}
C {lab_pin.sym} 320 1170 0 1 {name=l53 lab=sp3}
C {lab_pin.sym} 280 1200 0 0 {name=l54 lab=b3}
C {lab_pin.sym} 320 1230 0 1 {name=l55 lab=sn3}
C {lab_pin.sym} 320 1200 0 1 {name=l56 lab=vss}
T {240u: Q 40 at 5.3 GHz, 5 um fingers} 350 1240 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 900 1200 0 0 {name=RA3 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1170 0 0 {name=l57 lab=sp3}
C {lab_pin.sym} 900 1230 0 0 {name=l58 lab=b3n}
T {10.5 kohm: no Q loss, 3 ns settling} 930 1200 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 1200 1200 0 0 {name=RB3 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l59 lab=sn3}
C {lab_pin.sym} 1200 1230 0 0 {name=l60 lab=b3n}

C {sg13g2_pr/cap_cmim.sym} 0 1700 0 0 {name=CF0 model=cap_cmim w=9.6u l=9.6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1670 0 0 {name=l100 lab=tank_p}
C {lab_pin.sym} 0 1730 0 0 {name=l101 lab=vss}
T {140 fF trim: code 1 under 6.0 GHz at fast as an oscillation} 30 1700 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 600 1700 0 0 {name=CF1 model=cap_cmim w=9.6u l=9.6u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1670 0 0 {name=l102 lab=tank_n}
C {lab_pin.sym} 600 1730 0 0 {name=l103 lab=vss}
v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lo_buffer.sch  CML LO buffer, AC-coupled from the tank} -400 -500 0 0 0.4 0.4 {}
T {----------------------------------------------------------------} -400 -460 0 0 0.4 0.4 {}
T {Ports} -400 -380 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=in_p}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=in_n}
C {opin.sym} -100 -300 0 0 {name=p3 lab=out_p}
C {opin.sym} -100 -260 0 0 {name=p4 lab=out_n}
C {ipin.sym} -300 -220 0 0 {name=p5 lab=ibias}
C {ipin.sym} -300 -180 0 0 {name=p6 lab=en}
C {ipin.sym} -300 -140 0 0 {name=p7 lab=enb}
C {iopin.sym} -100 -220 0 0 {name=p8 lab=vdd}
C {iopin.sym} -100 -180 0 0 {name=p9 lab=vss}
T {Loads} -400 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=2e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=out_n}
T {500 ohm: the pair's gm limits the swing, so a larger
load gains more than the 4.5 GHz output pole loses} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R2 w=2e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 300 30 0 1 {name=l4 lab=out_p}
T {500 ohm: matches R1} 340 -50 0 0 0.2 0.2 {}
T {Differential pair} -400 140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M1 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd rfmode=1"
as=2.2p ad=2.2p ps=14.2u pd=14.2u}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=out_n}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=gp}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {W 10u: 10 fF differential seen by the tank} 60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M2 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd rfmode=1"
as=2.2p ad=2.2p ps=14.2u pd=14.2u}
C {lab_pin.sym} 320 170 0 1 {name=l9 lab=out_p}
C {lab_pin.sym} 280 200 0 0 {name=l10 lab=gn}
C {lab_pin.sym} 320 230 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 320 200 0 1 {name=l12 lab=vss}
T {W 10u: matches M1} 360 150 0 0 0.2 0.2 {}
T {Tail mirror} -400 340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M3 l=0.5u w=138u ng=46 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=27.12p ad=26.22p ps=162.08u pd=155.48u}
C {lab_pin.sym} 20 370 0 1 {name=l13 lab=tail}
C {lab_pin.sym} -20 400 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 20 430 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l16 lab=vss}
T {46 x M4: 2.5 mA at tt when switching} 60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=M4 l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 320 370 0 1 {name=l17 lab=reference}
C {lab_pin.sym} 280 400 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 320 430 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 320 400 0 1 {name=l20 lab=vss}
T {unit finger of M3} 360 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 620 370 0 1 {name=l21 lab=ibias}
C {lab_pin.sym} 580 400 0 0 {name=l22 lab=enb}
C {lab_pin.sym} 620 430 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 400 0 1 {name=l24 lab=vss}
T {sleep clamp, only leakage to hold} 660 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=M7 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 920 370 0 1 {name=l55 lab=ibias}
C {lab_pin.sym} 880 400 0 0 {name=l56 lab=vb}
C {lab_pin.sym} 920 430 0 1 {name=l57 lab=reference}
C {lab_pin.sym} 920 400 0 1 {name=l58 lab=vss}
T {W 0.4u: 1/25 of M1 at 50 uA, so M4 sits at the
tail voltage at every corner} 960 350 0 0 0.2 0.2 {}
T {Input coupling} -400 540 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l25 lab=in_p}
C {lab_pin.sym} 0 630 0 1 {name=l26 lab=gp}
T {97 fF: 4x the gate, loses 20 %} 40 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 600 0 0 {name=C2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 570 0 1 {name=l27 lab=in_n}
C {lab_pin.sym} 300 630 0 1 {name=l28 lab=gn}
T {97 fF: matches C1} 340 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=R3 w=0.5e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 570 0 1 {name=l29 lab=vb}
C {lab_pin.sym} 600 630 0 1 {name=l30 lab=gp}
T {7.8 kohm: corner 170 MHz with C1} 640 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 600 0 0 {name=R4 w=0.5e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 570 0 1 {name=l31 lab=vb}
C {lab_pin.sym} 900 630 0 1 {name=l32 lab=gn}
T {7.8 kohm: matches R3} 940 550 0 0 0.2 0.2 {}
T {Gate bias replica} -400 740 0 0 0.3 0.3 {}
T {vb is the pair's own Vgs over about 0.1 V, not a fixed part of vdd, so the pair keeps
out of triode at ff and 1.08 V and the gate bias does not climb with the supply.} -400 860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=R5 w=0.5e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 1 {name=l33 lab=divider}
C {lab_pin.sym} 0 830 0 1 {name=l34 lab=vb}
T {4.2 kohm: about 45 uA into the replica at tt} 40 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=M8 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 320 770 0 1 {name=l59 lab=vb}
C {lab_pin.sym} 280 800 0 0 {name=l60 lab=vb}
C {lab_pin.sym} 320 830 0 1 {name=l61 lab=replica}
C {lab_pin.sym} 320 800 0 1 {name=l62 lab=vss}
T {W 0.4u: 1/25 of M1 near the pair's current density} 360 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=M6 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.4u pd=8.76u}
C {lab_pin.sym} 620 830 0 1 {name=l37 lab=divider}
C {lab_pin.sym} 580 800 0 0 {name=l38 lab=enb}
C {lab_pin.sym} 620 770 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 620 800 0 1 {name=l40 lab=vdd}
T {top switch, 120 ohm} 660 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 920 770 0 1 {name=l63 lab=vb}
C {lab_pin.sym} 880 800 0 0 {name=l64 lab=enb}
C {lab_pin.sym} 920 830 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 920 800 0 1 {name=l66 lab=vss}
T {sleep clamp: the replica alone would leave vb near a threshold,
so vb is pulled to vss and the pair and tail stay off} 960 750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 800 0 0 {name=R6 w=0.5e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 770 0 1 {name=l35 lab=replica}
C {lab_pin.sym} 1200 830 0 1 {name=l36 lab=vss}
T {2.7 kohm: replica source near 0.1 V, where the tail sits} 1240 750 0 0 0.2 0.2 {}
T {Wire loads} -400 940 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1000 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 970 0 1 {name=l41 lab=gp}
C {lab_pin.sym} 0 1030 0 1 {name=l42 lab=vss}
T {20 um gate route} 40 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1000 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 970 0 1 {name=l43 lab=gn}
C {lab_pin.sym} 300 1030 0 1 {name=l44 lab=vss}
T {20 um gate route} 340 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1000 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 970 0 1 {name=l45 lab=out_p}
C {lab_pin.sym} 600 1030 0 1 {name=l46 lab=vss}
T {50 um to div_cml} 640 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1000 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 970 0 1 {name=l47 lab=out_n}
C {lab_pin.sym} 900 1030 0 1 {name=l48 lab=vss}
T {50 um to div_cml} 940 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1000 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 970 0 1 {name=l49 lab=tail}
C {lab_pin.sym} 1200 1030 0 1 {name=l50 lab=vss}
T {20 um pair to tail} 1240 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1000 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 970 0 1 {name=l51 lab=in_p}
C {lab_pin.sym} 1500 1030 0 1 {name=l52 lab=vss}
T {10 um tank tap} 1540 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1000 0 0 {name=C9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1800 970 0 1 {name=l53 lab=in_n}
C {lab_pin.sym} 1800 1030 0 1 {name=l54 lab=vss}
T {10 um tank tap} 1840 950 0 0 0.2 0.2 {}

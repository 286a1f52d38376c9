v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_core  Complementary cross-coupled core with AC-coupled PMOS pair} -200 -700 0 0 0.4 0.4 {}
T {NMOS pair DC cross-coupled over the tail. PMOS gates AC-coupled and biased from the sensed
tank common mode less a shift, because both gate drops and a 150 mV tail do not fit 1.08 V at
the slow corner (DR-7). The shift is a fraction of the Vsg of a wide PMOS diode (M13), so it
follows the PMOS threshold and the pair stays saturated from ss at -40 C to ff at 85 C and
1.08 V (DR-16). The tail's reference transistor sits under a replica of the pair (M11, M12),
so it works at the tail's own Vds (DR-17). Both bias loops leave the cell, gbias to gset and
nbias to ngate, and are closed one level up, so that a bench can break them.} -200 -660 0 0 0.25 0.25 {}

C {iopin.sym} -150 -450 0 0 {name=p1 lab=tank_p}
C {iopin.sym} -150 -420 0 0 {name=p2 lab=tank_n}
C {ipin.sym} -150 -390 0 0 {name=p3 lab=nbias}
C {ipin.sym} -150 -382 0 0 {name=p8 lab=ngate}
C {ipin.sym} -150 -375 0 0 {name=p6 lab=nref}
C {opin.sym} -150 -372 0 0 {name=p9 lab=gbias}
C {ipin.sym} -150 -370 0 0 {name=p10 lab=gset}
C {ipin.sym} -150 -368 0 0 {name=p7 lab=en}
C {iopin.sym} -150 -360 0 0 {name=p4 lab=vdd}
C {iopin.sym} -150 -330 0 0 {name=p5 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=80u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd rfmode=1"
as=17.6p ad=15.2p ps=100u pd=83.8u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=tank_p}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=tank_n}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {80u/0.13: gm/Id 12 at 1.5 mA, slow} 50 40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.13u w=80u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd rfmode=1"
as=17.6p ad=15.2p ps=100u pd=83.8u}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=tank_n}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=tank_p}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {matched to M1} 350 40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=M3 l=0.13u w=120u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd rfmode=1"
as=24.6p ad=22.8p ps=140u pd=128u}
C {lab_pin.sym} 20 -220 0 1 {name=l9 lab=tank_p}
C {lab_pin.sym} -20 -250 0 0 {name=l10 lab=gate_p}
C {lab_pin.sym} 20 -280 0 1 {name=l11 lab=vcore}
C {lab_pin.sym} 20 -250 0 1 {name=l12 lab=vdd}
T {120u/0.13: gm near NMOS pair with 0.2 V Vsd} 50 -210 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 -250 0 0 {name=M4 l=0.13u w=120u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd rfmode=1"
as=24.6p ad=22.8p ps=140u pd=128u}
C {lab_pin.sym} 320 -220 0 1 {name=l13 lab=tank_n}
C {lab_pin.sym} 280 -250 0 0 {name=l14 lab=gate_n}
C {lab_pin.sym} 320 -280 0 1 {name=l15 lab=vcore}
C {lab_pin.sym} 320 -250 0 1 {name=l16 lab=vdd}
T {matched to M3} 350 -210 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 150 250 0 0 {name=M5 l=0.36u w=480u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=94.2p ad=91.2p ps=519u pd=498u}
C {lab_pin.sym} 170 220 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 130 250 0 0 {name=l18 lab=ngate}
C {lab_pin.sym} 170 280 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 170 250 0 1 {name=l20 lab=vss}
T {tail 3 mA, 10x the bias diode; Vdsat 0.13 V at slow} 200 290 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=M6 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 620 220 0 1 {name=l21 lab=shift}
C {lab_pin.sym} 580 250 0 0 {name=l22 lab=nref}
C {lab_pin.sym} 620 280 0 1 {name=l23 lab=src6}
C {lab_pin.sym} 620 250 0 1 {name=l24 lab=vss}
T {0.4x the iref diode with matched source resistor: 20 uA} 650 290 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 600 -300 0 0 {name=C1 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -330 0 0 {name=l25 lab=tank_n}
C {lab_pin.sym} 600 -270 0 0 {name=l26 lab=gate_p}
T {300 fF: 0.7 of the swing on the PMOS gate} 630 -300 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 800 -300 0 0 {name=C2 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -330 0 0 {name=l27 lab=tank_p}
C {lab_pin.sym} 800 -270 0 0 {name=l28 lab=gate_n}

C {sg13g2_pr/rppd.sym} 600 -100 0 0 {name=R1 w=0.5u l=3.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -130 0 0 {name=l29 lab=gate_p}
C {lab_pin.sym} 600 -70 0 0 {name=l30 lab=gset}
T {2.1 kohm: gate settles in 1 ns, 4 % tank Q loss} 630 -100 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 800 -100 0 0 {name=R2 w=0.5u l=3.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -130 0 0 {name=l31 lab=gate_n}
C {lab_pin.sym} 800 -70 0 0 {name=l32 lab=gset}

C {sg13g2_pr/rppd.sym} 1000 -100 0 0 {name=R3 w=0.5u l=9.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -130 0 0 {name=l33 lab=tank_p}
C {lab_pin.sym} 1000 -70 0 0 {name=l34 lab=cm}
T {5.1 kohm: common-mode sense, 10 kohm differential load} 1030 -100 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 1200 -100 0 0 {name=R4 w=0.5u l=9.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -130 0 0 {name=l35 lab=tank_n}
C {lab_pin.sym} 1200 -70 0 0 {name=l36 lab=cm}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 -500 0 0 {name=M7 l=0.13u w=400u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=77.2p ad=76p ps=440u pd=430u}
C {lab_pin.sym} 320 -470 0 1 {name=l47 lab=vcore}
C {lab_pin.sym} 280 -500 0 0 {name=l48 lab=en_n}
C {lab_pin.sym} 320 -530 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 320 -500 0 1 {name=l50 lab=vdd}
T {header, 400u: 12 mV at 4 mA. Off in sleep, so the
pair and tail stack has no path to vdd (sleep current)} 350 -560 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 700 -500 0 0 {name=M8 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 720 -470 0 1 {name=l51 lab=en_n}
C {lab_pin.sym} 680 -500 0 0 {name=l52 lab=en}
C {lab_pin.sym} 720 -530 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 720 -500 0 1 {name=l54 lab=vdd}
T {header driver, 4u: 0.5 pF gate in 0.3 ns} 750 -460 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -500 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1020 -530 0 1 {name=l55 lab=en_n}
C {lab_pin.sym} 980 -500 0 0 {name=l56 lab=en}
C {lab_pin.sym} 1020 -470 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1020 -500 0 1 {name=l58 lab=vss}
T {inverter pull-down, half the pull-up} 1050 -460 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=R6 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 570 0 0 {name=l60 lab=src6}
C {lab_pin.sym} 800 630 0 0 {name=l61 lab=vss}
T {10.3 kohm: 2.5x the iref diode's source resistor for 0.4x its current} 830 600 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=M13 l=0.13u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=16.7p ad=15.2p ps=96.68u pd=86.08u}
C {lab_pin.sym} 1020 570 0 1 {name=l62 lab=cm}
C {lab_pin.sym} 980 600 0 0 {name=l63 lab=shift}
C {lab_pin.sym} 1020 630 0 1 {name=l64 lab=shift}
C {lab_pin.sym} 1020 600 0 1 {name=l65 lab=cm}
T {80u/0.13 in its own well: Vsg near threshold at 10 uA, so the shift tracks the PMOS pair} 1050 640 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 1300 600 0 0 {name=R5 w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 570 0 0 {name=l66 lab=cm}
C {lab_pin.sym} 1300 630 0 0 {name=l67 lab=gbias}
T {41 kohm over 5.2 kohm: shift is 0.89 of the diode Vsg} 1330 600 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 1500 600 0 0 {name=R7 w=0.5u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 570 0 0 {name=l68 lab=gbias}
C {lab_pin.sym} 1500 630 0 0 {name=l69 lab=shift}
T {5.2 kohm: lower divider leg} 1530 600 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M10 l=0.36u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.6p ad=7.6p ps=62.12u pd=41.52u}
C {lab_pin.sym} 20 570 0 1 {name=l70 lab=rtail}
C {lab_pin.sym} -20 600 0 0 {name=l71 lab=nbias}
C {lab_pin.sym} 20 630 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l73 lab=vss}
T {tail reference 40u: 1:12 of the tail at 250 uA, same finger.
A plain diode on nbias, so the filter to ngate sits outside its loop} 50 640 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=M11 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 320 570 0 1 {name=l74 lab=nbias}
C {lab_pin.sym} 280 600 0 0 {name=l75 lab=tank_p}
C {lab_pin.sym} 320 630 0 1 {name=l76 lab=rtail}
C {lab_pin.sym} 320 600 0 1 {name=l77 lab=vss}
T {replica of M1 at 1:10: holds rtail at the tail's Vds} 350 640 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=M12 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 620 870 0 1 {name=l78 lab=nbias}
C {lab_pin.sym} 580 900 0 0 {name=l79 lab=tank_n}
C {lab_pin.sym} 620 930 0 1 {name=l80 lab=rtail}
C {lab_pin.sym} 620 900 0 1 {name=l81 lab=vss}
T {replica of M2} 650 940 0 0 0.2 0.2 {}

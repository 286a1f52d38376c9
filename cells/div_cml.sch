v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div_cml.sch  CML divide-by-2 with AC-coupled clocks} -400 -500 0 0 0.4 0.4 {}
T {----------------------------------------------------------------} -400 -460 0 0 0.4 0.4 {}
T {Ports} -400 -380 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=clk_p}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=clk_n}
C {opin.sym} -100 -300 0 0 {name=p3 lab=out_p}
C {opin.sym} -100 -260 0 0 {name=p4 lab=out_n}
C {ipin.sym} -300 -220 0 0 {name=p5 lab=ibias}
C {ipin.sym} -300 -180 0 0 {name=p6 lab=en}
C {ipin.sym} -300 -140 0 0 {name=p7 lab=enb}
C {iopin.sym} -100 -220 0 0 {name=p8 lab=vdd}
C {iopin.sym} -100 -180 0 0 {name=p9 lab=vss}
T {Master latch, transparent on clk_p} -400 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=2e-6 l=4.85e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=master_p}
T {1 % above R2: a noiseless transient never leaves the balanced state} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R2 w=2e-6 l=4.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 300 30 0 1 {name=l4 lab=master_n}
T {655 ohm: latch gain to leave the balanced state at ff, 1.08 V} 340 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=1.14p ps=13.36u pd=6.76u}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=master_n}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=out_n}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=master_track}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {W 6u: track gain near 2} 60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=1.14p ps=13.36u pd=6.76u}
C {lab_pin.sym} 320 170 0 1 {name=l9 lab=master_p}
C {lab_pin.sym} 280 200 0 0 {name=l10 lab=out_p}
C {lab_pin.sym} 320 230 0 1 {name=l11 lab=master_track}
C {lab_pin.sym} 320 200 0 1 {name=l12 lab=vss}
T {W 6u: matches M1} 360 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M3 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.24p ad=3.04p ps=26.12u pd=17.52u}
C {lab_pin.sym} 620 170 0 1 {name=l13 lab=master_n}
C {lab_pin.sym} 580 200 0 0 {name=l14 lab=master_p}
C {lab_pin.sym} 620 230 0 1 {name=l15 lab=master_hold}
C {lab_pin.sym} 620 200 0 1 {name=l16 lab=vss}
T {W 16u: holds at ff 85 C, 4.5 GHz} 660 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=M4 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.24p ad=3.04p ps=26.12u pd=17.52u}
C {lab_pin.sym} 920 170 0 1 {name=l17 lab=master_p}
C {lab_pin.sym} 880 200 0 0 {name=l18 lab=master_n}
C {lab_pin.sym} 920 230 0 1 {name=l19 lab=master_hold}
C {lab_pin.sym} 920 200 0 1 {name=l20 lab=vss}
T {W 16u: matches M3} 960 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M5 l=0.13u w=9u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.86p ad=1.86p ps=13.72u pd=13.72u}
C {lab_pin.sym} 20 370 0 1 {name=l21 lab=master_track}
C {lab_pin.sym} -20 400 0 0 {name=l22 lab=clock_p}
C {lab_pin.sym} 20 430 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l24 lab=vss}
T {9 x M15: 0.45 mA at rest, more when clocked} 60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=M6 l=0.13u w=9u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.86p ad=1.86p ps=13.72u pd=13.72u}
C {lab_pin.sym} 320 370 0 1 {name=l25 lab=master_hold}
C {lab_pin.sym} 280 400 0 0 {name=l26 lab=clock_n}
C {lab_pin.sym} 320 430 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 320 400 0 1 {name=l28 lab=vss}
T {9 x M15: matches M5} 360 350 0 0 0.2 0.2 {}
T {Slave latch, transparent on clk_n} -400 540 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R3 w=2e-6 l=4.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 0 630 0 1 {name=l34 lab=out_p}
T {655 ohm: matches R2} 40 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 600 0 0 {name=R4 w=2e-6 l=4.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 570 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 300 630 0 1 {name=l36 lab=out_n}
T {655 ohm: matches R2} 340 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M8 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=1.14p ps=13.36u pd=6.76u}
C {lab_pin.sym} 20 770 0 1 {name=l37 lab=out_n}
C {lab_pin.sym} -20 800 0 0 {name=l38 lab=master_p}
C {lab_pin.sym} 20 830 0 1 {name=l39 lab=slave_track}
C {lab_pin.sym} 20 800 0 1 {name=l40 lab=vss}
T {W 6u: matches M1} 60 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=M9 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=1.14p ps=13.36u pd=6.76u}
C {lab_pin.sym} 320 770 0 1 {name=l41 lab=out_p}
C {lab_pin.sym} 280 800 0 0 {name=l42 lab=master_n}
C {lab_pin.sym} 320 830 0 1 {name=l43 lab=slave_track}
C {lab_pin.sym} 320 800 0 1 {name=l44 lab=vss}
T {W 6u: matches M1} 360 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=M10 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.24p ad=3.04p ps=26.12u pd=17.52u}
C {lab_pin.sym} 620 770 0 1 {name=l45 lab=out_n}
C {lab_pin.sym} 580 800 0 0 {name=l46 lab=out_p}
C {lab_pin.sym} 620 830 0 1 {name=l47 lab=slave_hold}
C {lab_pin.sym} 620 800 0 1 {name=l48 lab=vss}
T {W 16u: matches M3} 660 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=M11 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.24p ad=3.04p ps=26.12u pd=17.52u}
C {lab_pin.sym} 920 770 0 1 {name=l49 lab=out_p}
C {lab_pin.sym} 880 800 0 0 {name=l50 lab=out_n}
C {lab_pin.sym} 920 830 0 1 {name=l51 lab=slave_hold}
C {lab_pin.sym} 920 800 0 1 {name=l52 lab=vss}
T {W 16u: matches M3} 960 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M12 l=0.13u w=9u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.86p ad=1.86p ps=13.72u pd=13.72u}
C {lab_pin.sym} 20 970 0 1 {name=l53 lab=slave_track}
C {lab_pin.sym} -20 1000 0 0 {name=l54 lab=clock_n}
C {lab_pin.sym} 20 1030 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l56 lab=vss}
T {9 x M15: matches M5} 60 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=M13 l=0.13u w=9u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.86p ad=1.86p ps=13.72u pd=13.72u}
C {lab_pin.sym} 320 970 0 1 {name=l57 lab=slave_hold}
C {lab_pin.sym} 280 1000 0 0 {name=l58 lab=clock_p}
C {lab_pin.sym} 320 1030 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 320 1000 0 1 {name=l60 lab=vss}
T {9 x M15: matches M5} 360 950 0 0 0.2 0.2 {}
T {Clock coupling and bias} -400 1140 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 600 1200 0 0 {name=C11 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1170 0 1 {name=l93 lab=clk_p}
C {lab_pin.sym} 600 1230 0 1 {name=l94 lab=clock_p}
T {38 fF: 2x the clock gates} 640 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 1200 0 0 {name=C12 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 1170 0 1 {name=l95 lab=clk_n}
C {lab_pin.sym} 900 1230 0 1 {name=l96 lab=clock_n}
T {38 fF: matches C11} 940 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1200 0 0 {name=R11 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1170 0 1 {name=l97 lab=ibias}
C {lab_pin.sym} 1200 1230 0 1 {name=l98 lab=clock_p}
T {10 kohm: corner 400 MHz with C11} 1240 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1200 0 0 {name=R12 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1170 0 1 {name=l99 lab=ibias}
C {lab_pin.sym} 1500 1230 0 1 {name=l100 lab=clock_n}
T {10 kohm: matches R11} 1540 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 1170 0 1 {name=l65 lab=ibias}
C {lab_pin.sym} -20 1200 0 0 {name=l66 lab=ibias}
C {lab_pin.sym} 20 1230 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l68 lab=vss}
T {unit finger of the clock devices} 60 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 320 1170 0 1 {name=l69 lab=ibias}
C {lab_pin.sym} 280 1200 0 0 {name=l70 lab=enb}
C {lab_pin.sym} 320 1230 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 320 1200 0 1 {name=l72 lab=vss}
T {sleep clamp, only leakage to hold} 360 1150 0 0 0.2 0.2 {}
T {Wire loads} -400 1340 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1400 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 1370 0 1 {name=l73 lab=master_p}
C {lab_pin.sym} 0 1430 0 1 {name=l74 lab=vss}
T {30 um master to slave} 40 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1400 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 1370 0 1 {name=l75 lab=master_n}
C {lab_pin.sym} 300 1430 0 1 {name=l76 lab=vss}
T {30 um master to slave} 340 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1400 0 0 {name=C3 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 600 1370 0 1 {name=l77 lab=out_p}
C {lab_pin.sym} 600 1430 0 1 {name=l78 lab=vss}
T {40 um feedback and cml2cmos} 640 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1400 0 0 {name=C4 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 900 1370 0 1 {name=l79 lab=out_n}
C {lab_pin.sym} 900 1430 0 1 {name=l80 lab=vss}
T {40 um feedback and cml2cmos} 940 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1400 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 1370 0 1 {name=l81 lab=clock_p}
C {lab_pin.sym} 1200 1430 0 1 {name=l82 lab=vss}
T {20 um to four gates} 1240 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1400 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 1370 0 1 {name=l83 lab=clock_n}
C {lab_pin.sym} 1500 1430 0 1 {name=l84 lab=vss}
T {20 um to four gates} 1540 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1400 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1800 1370 0 1 {name=l85 lab=master_track}
C {lab_pin.sym} 1800 1430 0 1 {name=l86 lab=vss}
T {10 um} 1840 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1400 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2100 1370 0 1 {name=l87 lab=master_hold}
C {lab_pin.sym} 2100 1430 0 1 {name=l88 lab=vss}
T {10 um} 2140 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 1400 0 0 {name=C9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2400 1370 0 1 {name=l89 lab=slave_track}
C {lab_pin.sym} 2400 1430 0 1 {name=l90 lab=vss}
T {10 um} 2440 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2700 1400 0 0 {name=C10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2700 1370 0 1 {name=l91 lab=slave_hold}
C {lab_pin.sym} 2700 1430 0 1 {name=l92 lab=vss}
T {10 um} 2740 1350 0 0 0.2 0.2 {}

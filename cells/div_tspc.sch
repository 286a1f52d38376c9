v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div_tspc.sch  TSPC divide-by-2 with sleep clamps} 0 -560 0 0 0.4 0.4 {}
T {Ports} 0 -480 0 0 0.3 0.3 {}
C {ipin.sym} 40 -420 0 0 {name=p1 lab=clk}
C {opin.sym} 240 -420 0 0 {name=p2 lab=out}
C {ipin.sym} 40 -380 0 0 {name=p3 lab=en}
C {ipin.sym} 40 -340 0 0 {name=p4 lab=enb}
C {iopin.sym} 240 -380 0 0 {name=p5 lab=vddd}
C {iopin.sym} 240 -340 0 0 {name=p6 lab=vss}
T {Input latch} 0 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 30 0 1 {name=l1d lab=upper}
C {lab_pin.sym} -20 0 0 0 {name=l1g lab=feedback}
C {lab_pin.sym} 20 -30 0 1 {name=l1s lab=vddd}
C {lab_pin.sym} 20 0 0 1 {name=l1b lab=vddd}
T {W 2u: stacked pull-up, 2x NMOS} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 230 0 1 {name=l2d lab=first}
C {lab_pin.sym} -20 200 0 0 {name=l2g lab=clk}
C {lab_pin.sym} 20 170 0 1 {name=l2s lab=upper}
C {lab_pin.sym} 20 200 0 1 {name=l2b lab=vddd}
T {W 2u: matches MP1} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 370 0 1 {name=l3d lab=first}
C {lab_pin.sym} -20 400 0 0 {name=l3g lab=feedback}
C {lab_pin.sym} 20 430 0 1 {name=l3s lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l3b lab=vss}
T {W 1u: single device, light feedback load} 60 440 0 0 0.2 0.2 {}
T {Precharge stage} 400 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420 30 0 1 {name=l4d lab=second}
C {lab_pin.sym} 380 0 0 0 {name=l4g lab=clk}
C {lab_pin.sym} 420 -30 0 1 {name=l4s lab=vddd}
C {lab_pin.sym} 420 0 0 1 {name=l4b lab=vddd}
T {W 2u: precharge within half a period} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MN2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 420 170 0 1 {name=l5d lab=second}
C {lab_pin.sym} 380 200 0 0 {name=l5g lab=first}
C {lab_pin.sym} 420 230 0 1 {name=l5s lab=middle}
C {lab_pin.sym} 420 200 0 1 {name=l5b lab=vss}
T {W 1.5u: two-high stack, evaluate at ss} 460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MN3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 420 370 0 1 {name=l6d lab=middle}
C {lab_pin.sym} 380 400 0 0 {name=l6g lab=clk}
C {lab_pin.sym} 420 430 0 1 {name=l6s lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=l6b lab=vss}
T {W 1.5u: matches MN2} 460 440 0 0 0.2 0.2 {}
T {Output latch} 800 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 820 30 0 1 {name=l7d lab=feedback}
C {lab_pin.sym} 780 0 0 0 {name=l7g lab=second}
C {lab_pin.sym} 820 -30 0 1 {name=l7s lab=vddd}
C {lab_pin.sym} 820 0 0 1 {name=l7b lab=vddd}
T {W 2u: drives feedback and output inverter} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MN4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 820 170 0 1 {name=l8d lab=feedback}
C {lab_pin.sym} 780 200 0 0 {name=l8g lab=clk}
C {lab_pin.sym} 820 230 0 1 {name=l8s lab=lower}
C {lab_pin.sym} 820 200 0 1 {name=l8b lab=vss}
T {W 1.5u: two-high stack} 860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MN5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 820 370 0 1 {name=l9d lab=lower}
C {lab_pin.sym} 780 400 0 0 {name=l9g lab=second}
C {lab_pin.sym} 820 430 0 1 {name=l9s lab=vss}
C {lab_pin.sym} 820 400 0 1 {name=l9b lab=vss}
T {W 1.5u: matches MN4} 860 440 0 0 0.2 0.2 {}
T {Sleep clamps} 1200 -240 0 0 0.3 0.3 {}
T {With clk held low in sleep, feedback is the one node left dynamic.
MP6 holds it at vddd, which forces first low and second high, so out is low.} 1200 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1220 30 0 1 {name=l10d lab=feedback}
C {lab_pin.sym} 1180 0 0 0 {name=l10g lab=en}
C {lab_pin.sym} 1220 -30 0 1 {name=l10s lab=vddd}
C {lab_pin.sym} 1220 0 0 1 {name=l10b lab=vddd}
T {W 0.3u: least load on feedback} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MN6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1220 170 0 1 {name=l11d lab=middle}
C {lab_pin.sym} 1180 200 0 0 {name=l11g lab=enb}
C {lab_pin.sym} 1220 230 0 1 {name=l11s lab=vss}
C {lab_pin.sym} 1220 200 0 1 {name=l11b lab=vss}
T {W 0.3u: grounds the stack node between two off devices} 1260 240 0 0 0.2 0.2 {}
T {Output inverter} 1600 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1620 30 0 1 {name=l12d lab=out}
C {lab_pin.sym} 1580 0 0 0 {name=l12g lab=feedback}
C {lab_pin.sym} 1620 -30 0 1 {name=l12s lab=vddd}
C {lab_pin.sym} 1620 0 0 1 {name=l12b lab=vddd}
T {W 2u: next stage clock or 10 fF} 1660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MN7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1620 170 0 1 {name=l13d lab=out}
C {lab_pin.sym} 1580 200 0 0 {name=l13g lab=feedback}
C {lab_pin.sym} 1620 230 0 1 {name=l13s lab=vss}
C {lab_pin.sym} 1620 200 0 1 {name=l13b lab=vss}
T {W 1u: half of MP7} 1660 240 0 0 0.2 0.2 {}
T {Wire loads} 2000 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 2000 0 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l14a lab=first}
C {lab_pin.sym} 2000 30 0 0 {name=l14b lab=vss}
T {10 um Metal2} 2040 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 0 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2200 -30 0 0 {name=l15a lab=second}
C {lab_pin.sym} 2200 30 0 0 {name=l15b lab=vss}
T {10 um Metal2} 2240 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 200 0 0 {name=C3 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 2000 170 0 0 {name=l16a lab=feedback}
C {lab_pin.sym} 2000 230 0 0 {name=l16b lab=vss}
T {15 um Metal2, back to MP1} 2040 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 200 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2200 170 0 0 {name=l17a lab=out}
C {lab_pin.sym} 2200 230 0 0 {name=l17b lab=vss}
T {20 um Metal2 to next stage} 2240 200 0 0 0.2 0.2 {}

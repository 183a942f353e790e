v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {potbuf 2-to-4 predecoder} -400 -360 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=A1}
C {devices/ipin.sym} -400 -270 0 0 {name=p2 lab=A0}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=EN}
C {devices/opin.sym} -400 -210 0 0 {name=p4 lab=Y0}
C {devices/opin.sym} -400 -180 0 0 {name=p5 lab=Y1}
C {devices/opin.sym} -400 -150 0 0 {name=p6 lab=Y2}
C {devices/opin.sym} -400 -120 0 0 {name=p7 lab=Y3}
C {devices/iopin.sym} -400 -90 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -400 -60 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP_A0B
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.1020p ad=0.1020p ps=1.280u pd=1.280u
}
T {address complement, light load} 60 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=A0}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=A0B}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN_A0B
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.0510p ad=0.0510p ps=0.980u pd=0.980u
}
T {address complement, light load} 60 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 lab=A0B}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=A0}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP_A1B
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.1020p ad=0.1020p ps=1.280u pd=1.280u
}
T {address complement, light load} 460 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=A1}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=A1B}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MN_A1B
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.0510p ad=0.0510p ps=0.980u pd=0.980u
}
T {address complement, light load} 460 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 170 0 1 {name=l13 lab=A1B}
C {devices/lab_pin.sym} 380 200 0 0 {name=l14 lab=A1}
C {devices/lab_pin.sym} 420 230 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 420 200 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP0E
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.1020p ad=0.1020p ps=1.280u pd=1.280u
}
T {NAND3 pull-up} 860 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=EN}
C {devices/lab_pin.sym} 820 30 0 1 {name=l19 lab=Y0B}
C {devices/lab_pin.sym} 820 0 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MP0H
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.1020p ad=0.1020p ps=1.280u pd=1.280u
}
T {NAND3 pull-up} 860 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 170 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 780 200 0 0 {name=l22 lab=A1B}
C {devices/lab_pin.sym} 820 230 0 1 {name=l23 lab=Y0B}
C {devices/lab_pin.sym} 820 200 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MP0L
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.1020p ad=0.1020p ps=1.280u pd=1.280u
}
T {NAND3 pull-up} 860 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 370 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 780 400 0 0 {name=l26 lab=A0B}
C {devices/lab_pin.sym} 820 430 0 1 {name=l27 lab=Y0B}
C {devices/lab_pin.sym} 820 400 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MN0E
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.1800p ad=0.3060p ps=2.200u pd=2.480u
}
T {NAND3 stack, late EN on top} 860 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 570 0 1 {name=l29 lab=Y0B}
C {devices/lab_pin.sym} 780 600 0 0 {name=l30 lab=EN}
C {devices/lab_pin.sym} 820 630 0 1 {name=l31 lab=Y0S1}
C {devices/lab_pin.sym} 820 600 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MN0H
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.1800p ad=0.1800p ps=2.200u pd=2.200u
}
T {NAND3 stack} 860 780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 770 0 1 {name=l33 lab=Y0S1}
C {devices/lab_pin.sym} 780 800 0 0 {name=l34 lab=A1B}
C {devices/lab_pin.sym} 820 830 0 1 {name=l35 lab=Y0S2}
C {devices/lab_pin.sym} 820 800 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MN0L
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3060p ad=0.1800p ps=2.480u pd=2.200u
}
T {NAND3 stack} 860 980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 970 0 1 {name=l37 lab=Y0S2}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l38 lab=A0B}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 820 1000 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPY0
l=0.25u
w=1.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.4420p ad=0.4420p ps=3.280u pd=3.280u
}
T {line driver, long L for standby leakage} 1260 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l42 lab=Y0B}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l43 lab=Y0}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MNY0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.1020p ad=0.1020p ps=1.280u pd=1.280u
}
T {line driver} 1260 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l45 lab=Y0}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l46 lab=Y0B}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP1E
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.1020p ad=0.1020p ps=1.280u pd=1.280u
}
T {NAND3 pull-up} 1660 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l50 lab=EN}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l51 lab=Y1B}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MP1H
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.1020p ad=0.1020p ps=1.280u pd=1.280u
}
T {NAND3 pull-up} 1660 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l54 lab=A1B}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l55 lab=Y1B}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=MP1L
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.1020p ad=0.1020p ps=1.280u pd=1.280u
}
T {NAND3 pull-up} 1660 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l58 lab=A0}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l59 lab=Y1B}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MN1E
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.1800p ad=0.3060p ps=2.200u pd=2.480u
}
T {NAND3 stack, late EN on top} 1660 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l61 lab=Y1B}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l62 lab=EN}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l63 lab=Y1S1}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=MN1H
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.1800p ad=0.1800p ps=2.200u pd=2.200u
}
T {NAND3 stack} 1660 780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l65 lab=Y1S1}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l66 lab=A1B}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l67 lab=Y1S2}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=MN1L
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3060p ad=0.1800p ps=2.480u pd=2.200u
}
T {NAND3 stack} 1660 980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 970 0 1 {name=l69 lab=Y1S2}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l70 lab=A0}
C {devices/lab_pin.sym} 1620 1030 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1620 1000 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MPY1
l=0.25u
w=1.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.4420p ad=0.4420p ps=3.280u pd=3.280u
}
T {line driver, long L for standby leakage} 2060 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l74 lab=Y1B}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l75 lab=Y1}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=MNY1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.1020p ad=0.1020p ps=1.280u pd=1.280u
}
T {line driver} 2060 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l77 lab=Y1}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l78 lab=Y1B}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MP2E
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.1020p ad=0.1020p ps=1.280u pd=1.280u
}
T {NAND3 pull-up} 2460 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l82 lab=EN}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l83 lab=Y2B}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 200 0 0 {name=MP2H
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.1020p ad=0.1020p ps=1.280u pd=1.280u
}
T {NAND3 pull-up} 2460 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 170 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l86 lab=A1}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l87 lab=Y2B}
C {devices/lab_pin.sym} 2420 200 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 400 0 0 {name=MP2L
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.1020p ad=0.1020p ps=1.280u pd=1.280u
}
T {NAND3 pull-up} 2460 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 370 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l90 lab=A0B}
C {devices/lab_pin.sym} 2420 430 0 1 {name=l91 lab=Y2B}
C {devices/lab_pin.sym} 2420 400 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=MN2E
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.1800p ad=0.3060p ps=2.200u pd=2.480u
}
T {NAND3 stack, late EN on top} 2460 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 570 0 1 {name=l93 lab=Y2B}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l94 lab=EN}
C {devices/lab_pin.sym} 2420 630 0 1 {name=l95 lab=Y2S1}
C {devices/lab_pin.sym} 2420 600 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 800 0 0 {name=MN2H
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.1800p ad=0.1800p ps=2.200u pd=2.200u
}
T {NAND3 stack} 2460 780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 770 0 1 {name=l97 lab=Y2S1}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l98 lab=A1}
C {devices/lab_pin.sym} 2420 830 0 1 {name=l99 lab=Y2S2}
C {devices/lab_pin.sym} 2420 800 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1000 0 0 {name=MN2L
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3060p ad=0.1800p ps=2.480u pd=2.200u
}
T {NAND3 stack} 2460 980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 970 0 1 {name=l101 lab=Y2S2}
C {devices/lab_pin.sym} 2380 1000 0 0 {name=l102 lab=A0B}
C {devices/lab_pin.sym} 2420 1030 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 2420 1000 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MPY2
l=0.25u
w=1.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.4420p ad=0.4420p ps=3.280u pd=3.280u
}
T {line driver, long L for standby leakage} 2860 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l106 lab=Y2B}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l107 lab=Y2}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 200 0 0 {name=MNY2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.1020p ad=0.1020p ps=1.280u pd=1.280u
}
T {line driver} 2860 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2820 170 0 1 {name=l109 lab=Y2}
C {devices/lab_pin.sym} 2780 200 0 0 {name=l110 lab=Y2B}
C {devices/lab_pin.sym} 2820 230 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 2820 200 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=MP3E
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.1020p ad=0.1020p ps=1.280u pd=1.280u
}
T {NAND3 pull-up} 3260 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3220 -30 0 1 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l114 lab=EN}
C {devices/lab_pin.sym} 3220 30 0 1 {name=l115 lab=Y3B}
C {devices/lab_pin.sym} 3220 0 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 200 0 0 {name=MP3H
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.1020p ad=0.1020p ps=1.280u pd=1.280u
}
T {NAND3 pull-up} 3260 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3220 170 0 1 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 3180 200 0 0 {name=l118 lab=A1}
C {devices/lab_pin.sym} 3220 230 0 1 {name=l119 lab=Y3B}
C {devices/lab_pin.sym} 3220 200 0 1 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 400 0 0 {name=MP3L
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.1020p ad=0.1020p ps=1.280u pd=1.280u
}
T {NAND3 pull-up} 3260 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3220 370 0 1 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 3180 400 0 0 {name=l122 lab=A0}
C {devices/lab_pin.sym} 3220 430 0 1 {name=l123 lab=Y3B}
C {devices/lab_pin.sym} 3220 400 0 1 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 600 0 0 {name=MN3E
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.1800p ad=0.3060p ps=2.200u pd=2.480u
}
T {NAND3 stack, late EN on top} 3260 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3220 570 0 1 {name=l125 lab=Y3B}
C {devices/lab_pin.sym} 3180 600 0 0 {name=l126 lab=EN}
C {devices/lab_pin.sym} 3220 630 0 1 {name=l127 lab=Y3S1}
C {devices/lab_pin.sym} 3220 600 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 800 0 0 {name=MN3H
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.1800p ad=0.1800p ps=2.200u pd=2.200u
}
T {NAND3 stack} 3260 780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3220 770 0 1 {name=l129 lab=Y3S1}
C {devices/lab_pin.sym} 3180 800 0 0 {name=l130 lab=A1}
C {devices/lab_pin.sym} 3220 830 0 1 {name=l131 lab=Y3S2}
C {devices/lab_pin.sym} 3220 800 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1000 0 0 {name=MN3L
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3060p ad=0.1800p ps=2.480u pd=2.200u
}
T {NAND3 stack} 3260 980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3220 970 0 1 {name=l133 lab=Y3S2}
C {devices/lab_pin.sym} 3180 1000 0 0 {name=l134 lab=A0}
C {devices/lab_pin.sym} 3220 1030 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 3220 1000 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=MPY3
l=0.25u
w=1.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.4420p ad=0.4420p ps=3.280u pd=3.280u
}
T {line driver, long L for standby leakage} 3660 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3620 -30 0 1 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l138 lab=Y3B}
C {devices/lab_pin.sym} 3620 30 0 1 {name=l139 lab=Y3}
C {devices/lab_pin.sym} 3620 0 0 1 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 200 0 0 {name=MNY3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.1020p ad=0.1020p ps=1.280u pd=1.280u
}
T {line driver} 3660 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3620 170 0 1 {name=l141 lab=Y3}
C {devices/lab_pin.sym} 3580 200 0 0 {name=l142 lab=Y3B}
C {devices/lab_pin.sym} 3620 230 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 3620 200 0 1 {name=l144 lab=VSS}

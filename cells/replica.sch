v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {potbuf replica timer} -400 -360 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=RWL_EN}
C {devices/ipin.sym} -400 -270 0 0 {name=p2 lab=PRE_B}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=SPEED_L}
C {devices/opin.sym} -400 -210 0 0 {name=p4 lab=DONE}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPNA
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u
}
T {row driver RWL NAND2 copy} 60 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=RWL_EN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=RN}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPNB
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u
}
T {select input held off} 60 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 lab=RN}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNNA
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.2p ad=0.34p ps=2.4u pd=2.68u
}
T {row driver RWL NAND2 copy} 60 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 370 0 1 {name=l9 lab=RN}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 lab=RWL_EN}
C {devices/lab_pin.sym} 20 430 0 1 {name=l11 lab=NN}
C {devices/lab_pin.sym} 20 400 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNNB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.2p ps=2.68u pd=2.4u
}
T {select input held on} 60 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 570 0 1 {name=l13 lab=NN}
C {devices/lab_pin.sym} -20 600 0 0 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 20 630 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPWL
l=0.25u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u
}
T {same as the row driver RWL stage} 60 780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 770 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -20 800 0 0 {name=l18 lab=RN}
C {devices/lab_pin.sym} 20 830 0 1 {name=l19 lab=RWL}
C {devices/lab_pin.sym} 20 800 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MNWL
l=0.13u
w=0.75u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.255p ad=0.255p ps=2.18u pd=2.18u
}
T {same as the row driver RWL stage} 60 980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 970 0 1 {name=l21 lab=RWL}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l22 lab=RN}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MNWLD
l=0.13u
w=0.2u
ng=1
m=12
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.048p ad=0.048p ps=0.68u pd=0.68u
}
T {gates of the 12 other cells of a row} 560 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 480 0 0 0 {name=l26 lab=RWL}
C {devices/lab_pin.sym} 520 30 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 520 0 0 1 {name=l28 lab=VSS}
C {devices/capa.sym} 500 200 0 0 {name=CWL
m=1
value=3f}
T {word-line wire, estimate} 540 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 170 0 1 {name=l29 lab=RWL}
C {devices/lab_pin.sym} 500 230 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=MRA0
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.048p ad=0.048p ps=0.68u pd=0.68u
}
T {bit cell read access copy} 560 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 370 0 1 {name=l31 lab=RBL}
C {devices/lab_pin.sym} 480 400 0 0 {name=l32 lab=RWL}
C {devices/lab_pin.sym} 520 430 0 1 {name=l33 lab=NR0}
C {devices/lab_pin.sym} 520 400 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=MRD0
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.036p ad=0.036p ps=0.63u pd=0.63u
}
T {bit cell read driver copy, on} 560 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 570 0 1 {name=l35 lab=NR0}
C {devices/lab_pin.sym} 480 600 0 0 {name=l36 lab=VDD}
C {devices/lab_pin.sym} 520 630 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 520 600 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 800 0 0 {name=MRA1
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.048p ad=0.048p ps=0.68u pd=0.68u
}
T {bit cell read access copy} 560 780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 770 0 1 {name=l39 lab=RBL}
C {devices/lab_pin.sym} 480 800 0 0 {name=l40 lab=RWL}
C {devices/lab_pin.sym} 520 830 0 1 {name=l41 lab=NR1}
C {devices/lab_pin.sym} 520 800 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1000 0 0 {name=MRD1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.036p ad=0.036p ps=0.63u pd=0.63u
}
T {bit cell read driver copy, on} 560 980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 970 0 1 {name=l43 lab=NR1}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l44 lab=VDD}
C {devices/lab_pin.sym} 520 1030 0 1 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 520 1000 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MRA2
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.048p ad=0.048p ps=0.68u pd=0.68u
}
T {bit cell read access copy} 1060 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l47 lab=RBL}
C {devices/lab_pin.sym} 980 0 0 0 {name=l48 lab=RWL}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l49 lab=NR2}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MRD2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.036p ad=0.036p ps=0.63u pd=0.63u
}
T {bit cell read driver copy, on} 1060 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l51 lab=NR2}
C {devices/lab_pin.sym} 980 200 0 0 {name=l52 lab=VDD}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MRA3
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.048p ad=0.048p ps=0.68u pd=0.68u
}
T {bit cell read access copy} 1060 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l55 lab=RBL}
C {devices/lab_pin.sym} 980 400 0 0 {name=l56 lab=RWL}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l57 lab=NR3}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MRD3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.036p ad=0.036p ps=0.63u pd=0.63u
}
T {bit cell read driver copy, on} 1060 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l59 lab=NR3}
C {devices/lab_pin.sym} 980 600 0 0 {name=l60 lab=VDD}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=MDRA
l=0.13u
w=0.2u
ng=1
m=60
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.024p ad=0.024p ps=0.34u pd=0.34u
}
T {60 read-access drains, half area each side} 1060 780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l63 lab=RBL}
C {devices/lab_pin.sym} 980 800 0 0 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l65 lab=RBL}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=MDAX
l=0.2u
w=0.45u
ng=1
m=64
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.054p ad=0.054p ps=0.465u pd=0.465u
}
T {64 write-access drains, half area each side} 1060 980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 970 0 1 {name=l67 lab=RBL}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 1020 1030 0 1 {name=l69 lab=RBL}
C {devices/lab_pin.sym} 1020 1000 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MDWN
l=0.13u
w=1.8u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.18p ad=0.18p ps=3.8u pd=3.8u
}
T {4 write driver pull-down drains} 1560 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l71 lab=RBL}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l72 lab=VSS}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l73 lab=RBL}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=MDWP
l=0.13u
w=4u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.4p ad=0.4p ps=8.2u pd=8.2u
}
T {4 write driver pull-up drains} 1560 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l75 lab=RBL}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l76 lab=VDD}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l77 lab=RBL}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l78 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=MDSP
l=0.2u
w=1.5u
ng=1
m=3
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u
}
T {3 more sense input gates} 1560 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l80 lab=RBL}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l82 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MDSN
l=1u
w=0.15u
ng=1
m=3
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u
}
T {3 more sense input gates} 1560 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l84 lab=RBL}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l86 lab=VSS}
C {devices/capa.sym} 1500 800 0 0 {name=CBL
m=1
value=59.6f}
T {wiring of four bitlines, 14.9 fF each in the drawn column's extraction} 1540 780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1500 770 0 1 {name=l87 lab=RBL}
C {devices/lab_pin.sym} 1500 830 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1000 0 0 {name=MPRE
l=0.25u
w=16u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=32.68u pd=32.68u
}
T {four column precharges} 1560 980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 970 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l90 lab=PRE_B}
C {devices/lab_pin.sym} 1520 1030 0 1 {name=l91 lab=RBL}
C {devices/lab_pin.sym} 1520 1000 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MPSE
l=0.25u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.8p ad=0.8p ps=8.4u pd=8.4u
}
T {copy of the sense idle cut, on} 2060 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l95 lab=RSP}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MPS
l=0.2u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.51p ps=3.4u pd=3.68u
}
T {strong pull-up: high trip point} 2060 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l97 lab=RSP}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l98 lab=RBL}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l99 lab=RSB}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MNS
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u
}
T {weak long pull-down: high trip point} 2060 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 370 0 1 {name=l101 lab=RSB}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l102 lab=RBL}
C {devices/lab_pin.sym} 2020 430 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 2020 400 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MNSR
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u
}
T {copy of the sense idle hold, off} 2060 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l105 lab=RSB}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 800 0 0 {name=MPKE
l=0.25u
w=0.3u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.06p ad=0.06p ps=1u pd=1u
}
T {four keeper cuts, on} 2060 780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 770 0 1 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 2020 830 0 1 {name=l111 lab=RKP}
C {devices/lab_pin.sym} 2020 800 0 1 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1000 0 0 {name=MPK
l=1u
w=0.15u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.03p ad=0.051p ps=0.7u pd=0.98u
}
T {four half-keepers} 2060 980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 970 0 1 {name=l113 lab=RKP}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l114 lab=RSB}
C {devices/lab_pin.sym} 2020 1030 0 1 {name=l115 lab=RBL}
C {devices/lab_pin.sym} 2020 1000 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 0 0 0 {name=MPB1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u
}
T {DONE buffer} 2560 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2520 -30 0 1 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l118 lab=RSB}
C {devices/lab_pin.sym} 2520 30 0 1 {name=l119 lab=RS}
C {devices/lab_pin.sym} 2520 0 0 1 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 200 0 0 {name=MNB1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u
}
T {DONE buffer} 2560 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2520 170 0 1 {name=l121 lab=RS}
C {devices/lab_pin.sym} 2480 200 0 0 {name=l122 lab=RSB}
C {devices/lab_pin.sym} 2520 230 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 2520 200 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 400 0 0 {name=MPB2
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u
}
T {DONE buffer, drives a kit cell input} 2560 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2520 370 0 1 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 2480 400 0 0 {name=l126 lab=RS}
C {devices/lab_pin.sym} 2520 430 0 1 {name=l127 lab=DONE}
C {devices/lab_pin.sym} 2520 400 0 1 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 600 0 0 {name=MNB2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u
}
T {DONE buffer, drives a kit cell input} 2560 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2520 570 0 1 {name=l129 lab=DONE}
C {devices/lab_pin.sym} 2480 600 0 0 {name=l130 lab=RS}
C {devices/lab_pin.sym} 2520 630 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 2520 600 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 800 0 0 {name=MPSI
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u
}
T {tap select inverter} 2560 780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2520 770 0 1 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 2480 800 0 0 {name=l134 lab=SPEED_L}
C {devices/lab_pin.sym} 2520 830 0 1 {name=l135 lab=ECO}
C {devices/lab_pin.sym} 2520 800 0 1 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1000 0 0 {name=MNSI
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u
}
T {tap select inverter} 2560 980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2520 970 0 1 {name=l137 lab=ECO}
C {devices/lab_pin.sym} 2480 1000 0 0 {name=l138 lab=SPEED_L}
C {devices/lab_pin.sym} 2520 1030 0 1 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 2520 1000 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=MNTS
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u
}
T {tap switch, on in economy mode} 3060 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l141 lab=RBL}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l142 lab=ECO}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l143 lab=TAP}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 200 0 0 {name=MPTS
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u
}
T {tap switch, on in economy mode} 3060 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 170 0 1 {name=l145 lab=TAP}
C {devices/lab_pin.sym} 2980 200 0 0 {name=l146 lab=SPEED_L}
C {devices/lab_pin.sym} 3020 230 0 1 {name=l147 lab=RBL}
C {devices/lab_pin.sym} 3020 200 0 1 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 400 0 0 {name=MTAP
l=0.13u
w=1u
ng=1
m=195
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u
}
T {economy tap: source on drain, no leakage} 3060 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 370 0 1 {name=l149 lab=TAP}
C {devices/lab_pin.sym} 2980 400 0 0 {name=l150 lab=VSS}
C {devices/lab_pin.sym} 3020 430 0 1 {name=l151 lab=TAP}
C {devices/lab_pin.sym} 3020 400 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 600 0 0 {name=MPRT
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u
}
T {tap precharge, also in fast mode} 3060 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 570 0 1 {name=l153 lab=VDD}
C {devices/lab_pin.sym} 2980 600 0 0 {name=l154 lab=PRE_B}
C {devices/lab_pin.sym} 3020 630 0 1 {name=l155 lab=TAP}
C {devices/lab_pin.sym} 3020 600 0 1 {name=l156 lab=VDD}

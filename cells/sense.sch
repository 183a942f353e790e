v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {potbuf sense stage} -400 -360 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=BL}
C {devices/ipin.sym} -400 -270 0 0 {name=p2 lab=STROBE}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=SEN_B}
C {devices/opin.sym} -400 -210 0 0 {name=p4 lab=Q}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPSE
l=0.25u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.8p ad=0.8p ps=8.4u pd=8.4u
}
T {idle cut, wide: it is in the rising edge} 60 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=SEN_B}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=SP}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPS
l=0.2u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.51p ps=3.4u pd=3.68u
}
T {strong pull-up: high trip point} 60 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 lab=SP}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=BL}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 lab=SB}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNS
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u
}
T {weak long pull-down: high trip point} 60 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 370 0 1 {name=l9 lab=SB}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 lab=BL}
C {devices/lab_pin.sym} 20 430 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNSR
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u
}
T {holds the output low while idle} 60 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 570 0 1 {name=l13 lab=SB}
C {devices/lab_pin.sym} -20 600 0 0 {name=l14 lab=SEN_B}
C {devices/lab_pin.sym} 20 630 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPKE
l=0.25u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.06p ad=0.06p ps=1u pd=1u
}
T {keeper idle cut, L 0.25 for leakage} 60 780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 770 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -20 800 0 0 {name=l18 lab=SEN_B}
C {devices/lab_pin.sym} 20 830 0 1 {name=l19 lab=KP}
C {devices/lab_pin.sym} 20 800 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPK
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.03p ad=0.051p ps=0.7u pd=0.98u
}
T {half-keeper: weak, long channel} 60 980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 970 0 1 {name=l21 lab=KP}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l22 lab=SB}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l23 lab=BL}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MPT
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u
}
T {strobe inverter} 560 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 480 0 0 0 {name=l26 lab=STROBE}
C {devices/lab_pin.sym} 520 30 0 1 {name=l27 lab=STB}
C {devices/lab_pin.sym} 520 0 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MNT
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u
}
T {strobe inverter} 560 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 170 0 1 {name=l29 lab=STB}
C {devices/lab_pin.sym} 480 200 0 0 {name=l30 lab=STROBE}
C {devices/lab_pin.sym} 520 230 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 520 200 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 400 0 0 {name=MP1A
l=0.2u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.09p ad=0.09p ps=1.3u pd=1.3u
}
T {input clocked inverter, L 0.2 for leakage} 560 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 370 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 480 400 0 0 {name=l34 lab=SB}
C {devices/lab_pin.sym} 520 430 0 1 {name=l35 lab=P1}
C {devices/lab_pin.sym} 520 400 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=MP1B
l=0.2u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.09p ad=0.153p ps=1.3u pd=1.58u
}
T {open while STROBE is high} 560 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 570 0 1 {name=l37 lab=P1}
C {devices/lab_pin.sym} 480 600 0 0 {name=l38 lab=STB}
C {devices/lab_pin.sym} 520 630 0 1 {name=l39 lab=X}
C {devices/lab_pin.sym} 520 600 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 800 0 0 {name=MN1B
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.06p ad=0.102p ps=1u pd=1.28u
}
T {open while STROBE is high} 560 780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 770 0 1 {name=l41 lab=X}
C {devices/lab_pin.sym} 480 800 0 0 {name=l42 lab=STROBE}
C {devices/lab_pin.sym} 520 830 0 1 {name=l43 lab=N1}
C {devices/lab_pin.sym} 520 800 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1000 0 0 {name=MN1A
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.06p ad=0.06p ps=1u pd=1u
}
T {input clocked inverter} 560 980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 970 0 1 {name=l45 lab=N1}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l46 lab=SB}
C {devices/lab_pin.sym} 520 1030 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 520 1000 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPF
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u
}
T {latch inverter} 1060 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 980 0 0 0 {name=l50 lab=X}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l51 lab=XB}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MNF
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u
}
T {latch inverter} 1060 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l53 lab=XB}
C {devices/lab_pin.sym} 980 200 0 0 {name=l54 lab=X}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=MP2A
l=0.2u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.03p ad=0.03p ps=0.7u pd=0.7u
}
T {feedback, L 0.2 for leakage} 1060 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 980 400 0 0 {name=l58 lab=XB}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l59 lab=P2}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MP2B
l=0.2u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.03p ad=0.051p ps=0.7u pd=0.98u
}
T {holds while STROBE is low} 1060 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l61 lab=P2}
C {devices/lab_pin.sym} 980 600 0 0 {name=l62 lab=STROBE}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l63 lab=X}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=MN2B
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.03p ad=0.051p ps=0.7u pd=0.98u
}
T {holds while STROBE is low} 1060 780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l65 lab=X}
C {devices/lab_pin.sym} 980 800 0 0 {name=l66 lab=STB}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l67 lab=N2}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=MN2A
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.03p ad=0.03p ps=0.7u pd=0.7u
}
T {feedback, minimum} 1060 980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 970 0 1 {name=l69 lab=N2}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l70 lab=XB}
C {devices/lab_pin.sym} 1020 1030 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1020 1000 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MPO
l=0.2u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u
}
T {output: buffer input and 10 fF, L 0.2 for leakage} 1560 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l74 lab=XB}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l75 lab=Q}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MNO
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u
}
T {output: buffer input and 10 fF} 1560 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l77 lab=Q}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l78 lab=XB}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l80 lab=VSS}

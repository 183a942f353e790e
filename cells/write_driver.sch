v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {potbuf write driver} -400 -360 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=BL}
C {devices/ipin.sym} -400 -270 0 0 {name=p2 lab=D}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=WE}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPW
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u
}
T {enable inverter, release edge only} 60 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=WE}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=WEB}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNW
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u
}
T {enable inverter, turns the pull-up on fast} 60 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 lab=WEB}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=WE}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPGD
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u
}
T {pull-up gate NAND, release edge only} 60 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 370 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 lab=D}
C {devices/lab_pin.sym} 20 430 0 1 {name=l11 lab=PG}
C {devices/lab_pin.sym} 20 400 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPGW
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u
}
T {pull-up gate NAND, release edge only} 60 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 570 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} -20 600 0 0 {name=l14 lab=WE}
C {devices/lab_pin.sym} 20 630 0 1 {name=l15 lab=PG}
C {devices/lab_pin.sym} 20 600 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNGW
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.12p ad=0.204p ps=1.6u pd=1.88u
}
T {pull-up gate NAND, turns the pull-up on} 60 780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 770 0 1 {name=l17 lab=PG}
C {devices/lab_pin.sym} -20 800 0 0 {name=l18 lab=WE}
C {devices/lab_pin.sym} 20 830 0 1 {name=l19 lab=NG1}
C {devices/lab_pin.sym} 20 800 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MNGD
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.12p ad=0.12p ps=1.6u pd=1.6u
}
T {pull-up gate NAND, turns the pull-up on} 60 980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 970 0 1 {name=l21 lab=NG1}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l22 lab=D}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MPI
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u
}
T {data inverter for the pull-down} 560 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 480 0 0 0 {name=l26 lab=D}
C {devices/lab_pin.sym} 520 30 0 1 {name=l27 lab=DB}
C {devices/lab_pin.sym} 520 0 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MNI
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u
}
T {data inverter for the pull-down} 560 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 170 0 1 {name=l29 lab=DB}
C {devices/lab_pin.sym} 480 200 0 0 {name=l30 lab=D}
C {devices/lab_pin.sym} 520 230 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 520 200 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 400 0 0 {name=MPD
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.8p ps=8.68u pd=8.4u
}
T {pull-up: 1 within 10% in 0.5 ns} 560 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 370 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 480 400 0 0 {name=l34 lab=PG}
C {devices/lab_pin.sym} 520 430 0 1 {name=l35 lab=PS}
C {devices/lab_pin.sym} 520 400 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=MPE
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.8p ad=1.36p ps=8.4u pd=8.68u
}
T {pull-up enable, off in idle with MPD} 560 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 570 0 1 {name=l37 lab=PS}
C {devices/lab_pin.sym} 480 600 0 0 {name=l38 lab=WEB}
C {devices/lab_pin.sym} 520 630 0 1 {name=l39 lab=BL}
C {devices/lab_pin.sym} 520 600 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 800 0 0 {name=MNE
l=0.13u
w=1.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.36p ad=0.612p ps=4u pd=4.28u
}
T {pull-down enable, stacked for low leakage} 560 780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 770 0 1 {name=l41 lab=BL}
C {devices/lab_pin.sym} 480 800 0 0 {name=l42 lab=WE}
C {devices/lab_pin.sym} 520 830 0 1 {name=l43 lab=NS}
C {devices/lab_pin.sym} 520 800 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1000 0 0 {name=MND
l=0.13u
w=1.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.36p ad=0.36p ps=4u pd=4u
}
T {pull-down: 0 within 10% in 0.5 ns} 560 980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 970 0 1 {name=l45 lab=NS}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l46 lab=DB}
C {devices/lab_pin.sym} 520 1030 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 520 1000 0 1 {name=l48 lab=VSS}

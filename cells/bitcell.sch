v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {potbuf 8T bit cell} -400 -360 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=BL}
C {devices/ipin.sym} -400 -270 0 0 {name=p2 lab=WWL}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=WWLB}
C {devices/ipin.sym} -400 -210 0 0 {name=p4 lab=RWL}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.036p ad=0.036p ps=0.63u pd=0.63u
}
T {INV1 pull-up: minimum, a longer L only loads Q} 60 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=QB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=Q}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN1
l=0.18u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.072p ad=0.072p ps=0.78u pd=0.78u
}
T {INV1 pull-down: L 0.18 for a low Vth, W for write-1 speed} 60 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 lab=QB}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=Q}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP2
l=0.4u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.036p ad=0.036p ps=0.63u pd=0.63u
}
T {INV2 pull-up: L 0.4 for leakage, short enough to regenerate Q} 460 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 30 0 1 {name=l9 lab=Q}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=QB}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MN2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.036p ad=0.036p ps=0.63u pd=0.63u
}
T {INV2 pull-down: minimum, light load on QB} 460 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 170 0 1 {name=l13 lab=Q}
C {devices/lab_pin.sym} 380 200 0 0 {name=l14 lab=QB}
C {devices/lab_pin.sym} 420 230 0 1 {name=l15 lab=NC}
C {devices/lab_pin.sym} 420 200 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MCUT
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.072p ad=0.072p ps=0.78u pd=0.78u
}
T {cuts INV2 pull-down while WWLB is low} 460 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 370 0 1 {name=l17 lab=NC}
C {devices/lab_pin.sym} 380 400 0 0 {name=l18 lab=WWLB}
C {devices/lab_pin.sym} 420 430 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 420 400 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MAX
l=0.2u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.108p ad=0.108p ps=0.93u pd=0.93u
}
T {write access: L 0.2 lowers Vth, so Q rises higher} 860 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l21 lab=BL}
C {devices/lab_pin.sym} 780 0 0 0 {name=l22 lab=WWL}
C {devices/lab_pin.sym} 820 30 0 1 {name=l23 lab=Q}
C {devices/lab_pin.sym} 820 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MRA
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.048p ad=0.048p ps=0.68u pd=0.68u
}
T {read access: 0.2 um leaks least} 860 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 170 0 1 {name=l25 lab=BL}
C {devices/lab_pin.sym} 780 200 0 0 {name=l26 lab=RWL}
C {devices/lab_pin.sym} 820 230 0 1 {name=l27 lab=NR}
C {devices/lab_pin.sym} 820 200 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MRD
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.036p ad=0.036p ps=0.63u pd=0.63u
}
T {read driver: minimum, light load on QB} 860 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 370 0 1 {name=l29 lab=NR}
C {devices/lab_pin.sym} 780 400 0 0 {name=l30 lab=QB}
C {devices/lab_pin.sym} 820 430 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 820 400 0 1 {name=l32 lab=VSS}

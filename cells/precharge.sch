v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {potbuf bitline precharge} -400 -360 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=BL}
C {devices/ipin.sym} -400 -270 0 0 {name=p2 lab=PRE_B}
C {devices/iopin.sym} -400 -240 0 0 {name=p3 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPRE
l=0.25u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u
}
T {40 fF to 95% in 0.35 ns at ss 1.08 V, L 0.25 for idle leakage} 60 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=PRE_B}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=BL}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}

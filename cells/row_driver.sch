v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {potbuf row driver} -400 -360 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=PLO}
C {devices/ipin.sym} -400 -270 0 0 {name=p2 lab=PHI}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=RWL_EN}
C {devices/ipin.sym} -400 -210 0 0 {name=p4 lab=WWL_EN}
C {devices/ipin.sym} -400 -180 0 0 {name=p5 lab=CUT_EN}
C {devices/opin.sym} -400 -150 0 0 {name=p6 lab=RWL}
C {devices/opin.sym} -400 -120 0 0 {name=p7 lab=WWL}
C {devices/opin.sym} -400 -90 0 0 {name=p8 lab=WWLB}
C {devices/iopin.sym} -400 -60 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -400 -30 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPS1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.1020p ad=0.1020p ps=1.280u pd=1.280u
}
T {select NAND2 pull-up} 60 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l145 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l146 lab=PLO}
C {devices/lab_pin.sym} 20 30 0 1 {name=l147 lab=SELB}
C {devices/lab_pin.sym} 20 0 0 1 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPS2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.1020p ad=0.1020p ps=1.280u pd=1.280u
}
T {select NAND2 pull-up} 60 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 170 0 1 {name=l149 lab=VDD}
C {devices/lab_pin.sym} -20 200 0 0 {name=l150 lab=PHI}
C {devices/lab_pin.sym} 20 230 0 1 {name=l151 lab=SELB}
C {devices/lab_pin.sym} 20 200 0 1 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNS1
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.1600p ad=0.2720p ps=2.000u pd=2.280u
}
T {select NAND2 stack} 60 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 370 0 1 {name=l153 lab=SELB}
C {devices/lab_pin.sym} -20 400 0 0 {name=l154 lab=PHI}
C {devices/lab_pin.sym} 20 430 0 1 {name=l155 lab=SN}
C {devices/lab_pin.sym} 20 400 0 1 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNS2
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.2720p ad=0.1600p ps=2.280u pd=2.000u
}
T {select NAND2 stack} 60 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 570 0 1 {name=l157 lab=SN}
C {devices/lab_pin.sym} -20 600 0 0 {name=l158 lab=PLO}
C {devices/lab_pin.sym} 20 630 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPSEL
l=0.25u
w=1.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.4420p ad=0.4420p ps=3.280u pd=3.280u
}
T {select buffer, long L for standby leakage} 460 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l161 lab=VDD}
C {devices/lab_pin.sym} 380 0 0 0 {name=l162 lab=SELB}
C {devices/lab_pin.sym} 420 30 0 1 {name=l163 lab=SEL}
C {devices/lab_pin.sym} 420 0 0 1 {name=l164 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MNSEL
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.1020p ad=0.1020p ps=1.280u pd=1.280u
}
T {select buffer} 460 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 170 0 1 {name=l165 lab=SEL}
C {devices/lab_pin.sym} 380 200 0 0 {name=l166 lab=SELB}
C {devices/lab_pin.sym} 420 230 0 1 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 420 200 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPRWL1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.2040p ad=0.2040p ps=1.880u pd=1.880u
}
T {gate NAND2 pull-up} 860 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l169 lab=VDD}
C {devices/lab_pin.sym} 780 0 0 0 {name=l170 lab=SEL}
C {devices/lab_pin.sym} 820 30 0 1 {name=l171 lab=RWLB_N}
C {devices/lab_pin.sym} 820 0 0 1 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MPRWL2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.2040p ad=0.2040p ps=1.880u pd=1.880u
}
T {gate NAND2 pull-up} 860 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 170 0 1 {name=l173 lab=VDD}
C {devices/lab_pin.sym} 780 200 0 0 {name=l174 lab=RWL_EN}
C {devices/lab_pin.sym} 820 230 0 1 {name=l175 lab=RWLB_N}
C {devices/lab_pin.sym} 820 200 0 1 {name=l176 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MNRWL1
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.2000p ad=0.3400p ps=2.400u pd=2.680u
}
T {gate NAND2 stack} 860 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 370 0 1 {name=l177 lab=RWLB_N}
C {devices/lab_pin.sym} 780 400 0 0 {name=l178 lab=RWL_EN}
C {devices/lab_pin.sym} 820 430 0 1 {name=l179 lab=RWLN}
C {devices/lab_pin.sym} 820 400 0 1 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MNRWL2
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3400p ad=0.2000p ps=2.680u pd=2.400u
}
T {gate NAND2 stack} 860 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 570 0 1 {name=l181 lab=RWLN}
C {devices/lab_pin.sym} 780 600 0 0 {name=l182 lab=SEL}
C {devices/lab_pin.sym} 820 630 0 1 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 820 600 0 1 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPRWL
l=0.25u
w=2.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6800p ad=0.6800p ps=4.680u pd=4.680u
}
T {RWL driver, copied by the replica, long L for leakage} 1260 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l185 lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l186 lab=RWLB_N}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l187 lab=RWL}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l188 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MNRWL
l=0.13u
w=0.75u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.2550p ad=0.2550p ps=2.180u pd=2.180u
}
T {RWL driver, copied by the replica} 1260 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l189 lab=RWL}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l190 lab=RWLB_N}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l191 lab=VSS}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPWWL1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.2040p ad=0.2040p ps=1.880u pd=1.880u
}
T {gate NAND2 pull-up} 1660 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l193 lab=VDD}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l194 lab=SEL}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l195 lab=WWLB_N}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l196 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MPWWL2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.2040p ad=0.2040p ps=1.880u pd=1.880u
}
T {gate NAND2 pull-up} 1660 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l197 lab=VDD}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l198 lab=WWL_EN}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l199 lab=WWLB_N}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l200 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MNWWL1
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.2000p ad=0.3400p ps=2.400u pd=2.680u
}
T {gate NAND2 stack} 1660 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l201 lab=WWLB_N}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l202 lab=WWL_EN}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l203 lab=WWLN}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MNWWL2
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3400p ad=0.2000p ps=2.680u pd=2.400u
}
T {gate NAND2 stack} 1660 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l205 lab=WWLN}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l206 lab=SEL}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l207 lab=VSS}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MPWWL
l=0.25u
w=2.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6800p ad=0.6800p ps=4.680u pd=4.680u
}
T {WWL driver, 16 AX gates and 8 fF, long L for leakage} 2060 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l209 lab=VDD}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l210 lab=WWLB_N}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l211 lab=WWL}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l212 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=MNWWL
l=0.13u
w=0.75u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.2550p ad=0.2550p ps=2.180u pd=2.180u
}
T {WWL driver, 16 AX gates and 8 fF} 2060 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l213 lab=WWL}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l214 lab=WWLB_N}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l215 lab=VSS}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MPCUT1
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.4080p ad=0.4080p ps=3.080u pd=3.080u
}
T {WWLB pull-up, on in standby} 2460 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l217 lab=VDD}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l218 lab=SEL}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l219 lab=WWLB}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l220 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 200 0 0 {name=MPCUT2
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.4080p ad=0.4080p ps=3.080u pd=3.080u
}
T {WWLB pull-up, on in standby} 2460 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 170 0 1 {name=l221 lab=VDD}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l222 lab=CUT_EN}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l223 lab=WWLB}
C {devices/lab_pin.sym} 2420 200 0 1 {name=l224 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=MNCUT1
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.2400p ad=0.4080p ps=2.800u pd=3.080u
}
T {WWLB pull-down stack, drives 16 CUT gates} 2460 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 370 0 1 {name=l225 lab=WWLB}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l226 lab=CUT_EN}
C {devices/lab_pin.sym} 2420 430 0 1 {name=l227 lab=CN}
C {devices/lab_pin.sym} 2420 400 0 1 {name=l228 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=MNCUT2
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.4080p ad=0.2400p ps=3.080u pd=2.800u
}
T {WWLB pull-down stack} 2460 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 570 0 1 {name=l229 lab=CN}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l230 lab=SEL}
C {devices/lab_pin.sym} 2420 630 0 1 {name=l231 lab=VSS}
C {devices/lab_pin.sym} 2420 600 0 1 {name=l232 lab=VSS}

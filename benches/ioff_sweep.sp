* off-current against channel length, and bit-cell standby leakage
* Development deck for plain ngspice at ff, 85 C, 1.05 V, run with ROOT set to the project root.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.include $ROOT/build/netlist/bitcell.spice
.temp 85
.option method=gear reltol=1e-4
.param vsup=1.05
.param len=0.13u

* single devices, off under full drain bias
vdn dn 0 {vsup}
vdp dp 0 0
vsp sp 0 {vsup}
xmn dn 0 0 0 sg13_lv_nmos w=0.15u l={len} ng=1 m=1 as=0.036p ad=0.036p ps=0.63u pd=0.63u
xmp dp sp sp sp sg13_lv_pmos w=0.15u l={len} ng=1 m=1 as=0.036p ad=0.036p ps=0.63u pd=0.63u

* one cell holding 0 and one holding 1, each on its own supplies, in hold
vzero_vdd zero_vdd 0 {vsup}
vzero_bl zero_bl 0 {vsup}
vzero_wwlb zero_wwlb 0 {vsup}
vone_vdd one_vdd 0 {vsup}
vone_bl one_bl 0 {vsup}
vone_wwlb one_wwlb 0 {vsup}
vwwl wwl 0 0
vrwl rwl 0 0
xzero zero_bl wwl zero_wwlb rwl zero_vdd 0 bitcell
xone one_bl wwl one_wwlb rwl one_vdd 0 bitcell
.ic v(xzero.q)=0 v(xzero.qb)={vsup} v(xone.q)={vsup} v(xone.qb)=0

.control
set num_threads=1

* sweep the channel length
echo "l_um  ioff_n_pa  ioff_p_pa"
foreach l 0.13 0.16 0.18 0.20 0.25 0.30 0.40 0.50 0.70 1.0
  alterparam len = {$l}u
  reset
  op
  let in = -i(vdn)*1e12
  let ip = i(vdp)*1e12
  echo "$l $&in $&ip"
end

* settle the cells, then average the current from every high terminal
tran 20p 30n
let zero_total = -(i(vzero_vdd) + i(vzero_bl) + i(vzero_wwlb))
let one_total = -(i(vone_vdd) + i(vone_bl) + i(vone_wwlb))
meas tran leak_zero avg zero_total from=20n to=30n
meas tran leak_one avg one_total from=20n to=30n
meas tran q_zero find v(xzero.q) at=30n
meas tran q_one find v(xone.q) at=30n
let zero_na = leak_zero * 1e9
let one_na = leak_one * 1e9
echo "cell leakage holding 0: $&zero_na nA, holding 1: $&one_na nA"
.endc
.end

* write trip of one bit cell by a slow word-line ramp
* Development deck for plain ngspice, run with ROOT set to the project root.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_sf
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/netlist/bitcell.spice
.temp 0
.option method=gear reltol=1e-4
.param vdd=1.08
.param value=1
.param start={vdd*(1-value)}

* word line follows its buffer's supply, which ramps at 1 V/us
vsupply vdd 0 {vdd}
vramp wwl_supply 0 pwl(0 0 10n 0 {10n+vdd*1u} {vdd})
xwrite_buffer wwl wwl_supply wwl_supply 0 sg13g2_buf_1

* feedback cut for the whole ramp, bitline at the value
vcut_in wwlb_in 0 0
vdata_in data_in 0 {value*vdd}
vread_in rwl_in 0 0
xcut_buffer wwlb wwlb_in vdd 0 sg13g2_buf_1
xdata_buffer bl data_in vdd 0 sg13g2_buf_1
xread_buffer rwl rwl_in vdd 0 sg13g2_buf_1

* wire loads, estimates as in the pulsed bench
cwwl wwl 0 3f
cwwlb wwlb 0 3f
crwl rwl 0 3f
cbl bl 0 25f

xcell bl wwl wwlb rwl vdd 0 bitcell
.ic v(xcell.q)={start} v(xcell.qb)={vdd-start}

.control
set num_threads=1
foreach value 0 1
  alterparam value = $value
  reset
  tran 100p 1.2u 0 1n

  * take the word-line level where QB crosses half the supply
  if $value = 1
    meas tran trip find v(wwl) when v(xcell.qb)=0.54 fall=1
  else
    meas tran trip find v(wwl) when v(xcell.qb)=0.54 rise=1
  end
  let margin = (1.08 - trip) * 1000
  echo "ramp write $value: trip at $&trip V, margin $&margin mV"
end
.endc
.end

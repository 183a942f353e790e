* write margin of one bit cell by word-line pulse amplitude

* searched word-line level, value to write and the state held before it
.param level={vdd}
.param value=1
.param start={vdd*(1-value)}

* shortest word-line window: fast mode from 1.07 V up, economy mode below
.param window={vdd >= 1.07 ? 2.5n : 8n}
.param edge=100p
.param lead=150p
.param wordline_at=1n

* supplies
vsupply vdd 0 {vdd}
vlevel wwl_supply 0 {level}

* stimulus, each behind a kit buffer
vwrite_in wwl_in 0 pulse(0 {level} {wordline_at} {edge} {edge} {window-edge} 1)
vcut_in wwlb_in 0 pulse({vdd} 0 {wordline_at-lead} {edge} {edge} {window-edge+2*lead} 1)
vdata_in data_in 0 {value*vdd}
vread_in rwl_in 0 0
xwrite_buffer wwl wwl_in wwl_supply 0 sg13g2_buf_1
xcut_buffer wwlb wwlb_in vdd 0 sg13g2_buf_1
xdata_buffer bl data_in vdd 0 sg13g2_buf_1
xread_buffer rwl rwl_in vdd 0 sg13g2_buf_1

* wire loads, estimates: 16 cells on a word line, bitline as in the column
cwwl wwl 0 3f
cwwlb wwlb 0 3f
crwl rwl 0 3f
cbl bl 0 25f

xcell bl wwl wwlb rwl vdd 0 bitcell

* start from the opposite value; the operating point holds Q and QB, then releases them
.ic v(xcell.q)={start} v(xcell.qb)={vdd-start}

.save v(xcell.q) v(xcell.qb) v(vdd)

.control
set num_threads=1
* Stop the search once the bracket is 5 mV wide. The margin comes from the lowest level
* that wrote, so a wider bracket can only lower it.
set resolution = 0.005
set log = write_trials.log

* read the supply and pick the run length from the mode
op
let supply = v(vdd)
set supply = "$&supply"
let half = supply / 2
set half = "$&half"
let high = supply + 0.3
set top = "$&high"
if supply ge 1.07
  set stop = 7n
else
  set stop = 13n
end
let finish = $stop - 1p
set finish = "$&finish"
echo "supply $supply" > $log
echo "write margin search at $supply V to $resolution V"

* Search the harder value, 1, first. The margin is that of the worse value, so the search
* for 0 stops once 0 has written at a level no higher than the lowest that wrote 1.
set limit = -1
foreach value 1 0
  alterparam value = $value
  set low = 0
  set high = $top
  set index = 0

  * probe both bounds, then bisect until the bracket is within the resolution
  while ($index lt 2) or (($high - $low gt $resolution) and ($high gt $limit))
    if $index = 0
      set probe = $low
    else
      if $index = 1
        set probe = $high
      else
        let middle = ($low + $high) / 2
        set probe = "$&middle"
      end
    end
    alterparam level = $probe
    reset
    destroy all
    tran 5p $stop 0 20p

    * a trial that stops short of its end fails the run
    let last = length(time) - 1
    if time[last] lt $finish
      echo "trial $value $probe failed" >> $log
      echo "value $value level $probe: transient stopped early"
      quit 1
    end

    * written when both nodes end on the side of the new value
    let q_end = v(xcell.q)[last]
    let qb_end = v(xcell.qb)[last]
    if $value = 1
      let wrote = (q_end gt $half) * (qb_end lt $half)
    else
      let wrote = (q_end lt $half) * (qb_end gt $half)
    end
    set wrote = "$&wrote"
    echo "trial $value $probe $wrote" >> $log
    echo "value $value level $probe wrote $wrote"

    if $index gt 1
      if $wrote = 1
        set high = $probe
      else
        set low = $probe
      end
    end
    let next = $index + 1
    set index = "$&next"
  end
  set limit = $high
end
.endc
.end

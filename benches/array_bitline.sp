* Drawn array, bitline capacitance
.include ../cells/sram_array.spice
.include stimulus/array_state.spice

* slot of each half and the current
.param slot=0.4n
.param sink=20u
.csparam slot={slot}
.csparam sink={sink}

* supplies and idle rows
vdda vdda 0 {vdd}
vpre pre_b 0 {vdd}
vwl wl_off 0 0
vbyp byp_off 0 0

* bitline holds
* Even columns are measured in the first slot and odd columns in the second, while the
* others sit on vdda. A bitline then never moves together with its neighbour, whose
* coupling would otherwise drop out of the figure.
vhold bl_hold 0 {vdd}
vodd hold_odd 0 pwl(0 1 {slot} 1 {slot+10p} 0)
veven hold_even 0 pwl(0 0 {slot} 0 {slot+10p} 1)
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
s0 bl0 bl_hold hold_even 0 hold_switch
s1 bl1 bl_hold hold_odd 0 hold_switch
s2 bl2 bl_hold hold_even 0 hold_switch
s3 bl3 bl_hold hold_odd 0 hold_switch
s4 bl4 bl_hold hold_even 0 hold_switch
s5 bl5 bl_hold hold_odd 0 hold_switch
s6 bl6 bl_hold hold_even 0 hold_switch
s7 bl7 bl_hold hold_odd 0 hold_switch
s8 bl8 bl_hold hold_even 0 hold_switch
s9 bl9 bl_hold hold_odd 0 hold_switch
s10 bl10 bl_hold hold_even 0 hold_switch
s11 bl11 bl_hold hold_odd 0 hold_switch
s12 bl12 bl_hold hold_even 0 hold_switch
s13 bl13 bl_hold hold_odd 0 hold_switch
s14 bl14 bl_hold hold_even 0 hold_switch
s15 bl15 bl_hold hold_odd 0 hold_switch

* known current out of every bitline
* 20 uA takes 0.2 V off the 15 fF of a bitline in 150 ps, and is more than 1000 times
* the bitline leakage at ff, 85 C.
ibl0 bl0 0 {sink}
ibl1 bl1 0 {sink}
ibl2 bl2 0 {sink}
ibl3 bl3 0 {sink}
ibl4 bl4 0 {sink}
ibl5 bl5 0 {sink}
ibl6 bl6 0 {sink}
ibl7 bl7 0 {sink}
ibl8 bl8 0 {sink}
ibl9 bl9 0 {sink}
ibl10 bl10 0 {sink}
ibl11 bl11 0 {sink}
ibl12 bl12 0 {sink}
ibl13 bl13 0 {sink}
ibl14 bl14 0 {sink}
ibl15 bl15 0 {sink}
.ic v(bl0)={vdd} v(bl1)={vdd} v(bl2)={vdd} v(bl3)={vdd} v(bl4)={vdd} v(bl5)={vdd}
+ v(bl6)={vdd} v(bl7)={vdd} v(bl8)={vdd} v(bl9)={vdd} v(bl10)={vdd} v(bl11)={vdd}
+ v(bl12)={vdd} v(bl13)={vdd} v(bl14)={vdd} v(bl15)={vdd}

* array with every word line and bypass low and the precharge off
xdut bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ byp_off byp_off byp_off byp_off byp_off byp_off byp_off byp_off
+ byp_off byp_off byp_off byp_off byp_off byp_off byp_off byp_off
+ vl1_0 vl1_1 vl1_2 vl1_3 vl1_4 vl1_5 vl1_6 vl1_7 vl1_8 vl1_9 vl1_10 vl1_11 vl1_12 vl1_13 vl1_14 vl1_15
+ pre_b vdda 0 sram_array

.control
save vdda pre_b wl_off bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
let stop = 2 * slot
tran 1p $&stop
let supply = v(vdda)[0]
let top = supply - 0.05
let bottom = supply - 0.25

* state the figures assume
let pre_b_min_v = -999
let wl_max_v = -999
meas tran pre_b_min_v min v(pre_b)
meas tran wl_max_v max v(wl_off)
print pre_b_min_v wl_max_v
let state_ok = 0
if pre_b_min_v > supply - 0.001 & wl_max_v > -999 & wl_max_v < 0.001
  let state_ok = 1
else
  echo "precharge not off or a word line not low"
end

* capacitance of each bitline from its slew in its own slot, and the worst drop of
* each bitline while it is held
let found = 0
let cap_min = 1
let cap_max = 0
let cap_sum = 0
let held_drop = 0
foreach col 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let start = (($col % 2) * slot) + 20e-12
  let end = start + slot - 40e-12
  let held_from = (1 - ($col % 2)) * slot + 20e-12
  let held_to = held_from + slot - 40e-12
  let at_top = -999
  let at_bottom = -999
  let held_low = -999
  meas tran at_top when v(bl$col)=$&top fall=1 from=$&start to=$&end
  meas tran at_bottom when v(bl$col)=$&bottom fall=1 from=$&start to=$&end
  meas tran held_low min v(bl$col) from=$&held_from to=$&held_to
  if at_top > -999 & at_bottom > at_top & held_low > -999
    let found = found + 1
    let cap = sink * (at_bottom - at_top) / (top - bottom)
    let bl_cap_ff = cap * 1e15
    echo "bl$col: $&bl_cap_ff fF"
    let cap_sum = cap_sum + cap
    if cap < cap_min
      let cap_min = cap
    end
    if cap > cap_max
      let cap_max = cap
    end
    if supply - held_low > held_drop
      let held_drop = supply - held_low
    end
  else
    echo "bl$col: no crossing of both marks in its slot"
  end
end

* spread when every bitline gave its figure and the holds stayed on vdda
let held_drop_mv = held_drop * 1e3
print held_drop_mv
if found = 16 & state_ok = 1 & held_drop < 0.001
  let bl_cap_ff_min = cap_min * 1e15
  let bl_cap_ff_max = cap_max * 1e15
  let bl_spread_pct = 100 * (cap_max - cap_min) / (cap_sum / 16)
  print bl_cap_ff_min bl_cap_ff_max bl_spread_pct
else
  echo "only $&found of 16 bitlines measured, or a hold left vdda"
end
.endc
.end

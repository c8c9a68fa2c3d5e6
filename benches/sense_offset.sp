* Sense amplifier offset and delay
.include ../cells/sense_amp.spice

* supply and reference
vsup vdd 0 {vdd}
vrefsrc refsrc 0 {vdd-0.1}
rref refsrc vref 1k
cref vref 0 100f

* bitline level around vref
* Cycles 0 to 2 put bl about 100 mV below, above and below vref for the delay figures. The steps
* are set 5 mV and 22 mV low because the bitline switch lifts bl as it opens. From
* 6 ns bl ramps from 150 mV below vref to 150 mV above and back, 2 mV per 2 ns cycle.
* A 1 mV step gave the same sigma at twice the run time (9.1 against 8.9 mV over 20 samples
* at tt). The range covers six sigmas at ff 85 C, the widest corner (11 mV over 100 samples).
* Read the input that each delay figure saw in input_one_mv and input_zero_mv, because the
* read-0 step comes out near 80 mV at ss 85 C.
vblbase blbase 0 {vdd-0.1}
vblstep blsrc blbase pwl(0 -0.122 2.0n -0.122 2.05n 0.095 4.0n 0.095 4.05n -0.122 6.0n -0.15 306n 0.15 606n -0.15)
rbl blsrc blfeed 1k

* bitline, floating while sae is high
* The switch opens 0.2 ns before sae rises, as the precharge does in the macro, so the kickback
* stays on the 20 fF of bitline. It is a transmission gate so that its own charge injection
* mostly cancels.
xblswp bl bl_hold blfeed vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xblswn bl hold_b blfeed 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
cbl bl 0 20f

* bitline hold and sense enable through real inverter pairs
* sae stays low for 1.25 ns of each 2 ns cycle, which is short of a full reset of the latch
* at 1.14 V (the low output node takes about 1 ns at ss 85 C). The hysteresis printed there
* (-4 mV at ss -40 C, 15 to 20 mV at ss and fs 85 C) comes from this short cycle. With a 4 ns
* cycle it is 0.6 mV and the offset moves by up to 4 mV. The macro gives the amplifier most of
* its 10 ns cycle to reset.
vholdsrc holdsrc 0 pulse(0 {vdd} 0.75n 50p 50p 1.15n 2n)
xhp1 hold_b holdsrc vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhn1 hold_b holdsrc 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhp2 bl_hold hold_b vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhn2 bl_hold hold_b 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
vsaesrc saesrc 0 pulse(0 {vdd} 0.95n 50p 50p 0.75n 2n)
xsp1 sae_b saesrc vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsn1 sae_b saesrc 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsp2 sae sae_b vdd vdd sg13_lv_pmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsn2 sae sae_b 0 0 sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* device under test with its output pin load
xdut bl vref sae dout vdd 0 sense_amp
cout dout 0 20f

.control
set num_threads=1
save v(vdd) v(bl) v(vref) v(sae) v(dout) v(xdut.out_bl) v(xdut.out_ref)
tran 5p 610n

let period = 2n
let half = v(vdd)[0]/2
let input = v(bl) - v(vref)
let split = v(xdut.out_ref) - v(xdut.out_bl)
let found = 1

* find the first sense edge
let t_sae = -1
meas tran t_sae when v(sae)=$&half rise=1
if t_sae < 0
  echo "sense_offset: no sae edge"
  let found = 0
end

* time both outputs at 100 mV of input
let t_rise = -1
let t_fall = -1
let t_resolve_rise = -1
let t_resolve_fall = -1
let minus_half = -half
meas tran t_rise trig v(sae) val=$&half rise=2 targ v(dout) val=$&half rise=1 td=2.5n
meas tran t_fall trig v(sae) val=$&half rise=3 targ v(dout) val=$&half fall=1 td=4.5n
meas tran t_resolve_rise trig v(sae) val=$&half rise=2 targ split val=$&half rise=1 td=2.5n
meas tran t_resolve_fall trig v(sae) val=$&half rise=3 targ split val=$&minus_half fall=1 td=4.5n
if t_rise < 0
  echo "sense_offset: dout did not rise with bl 100 mV above vref"
  let found = 0
end
if t_fall < 0
  echo "sense_offset: dout did not fall with bl 100 mV below vref"
  let found = 0
end
if t_resolve_rise < 0
  echo "sense_offset: the latch did not resolve with bl 100 mV above vref"
  let found = 0
end
if t_resolve_fall < 0
  echo "sense_offset: the latch did not resolve with bl 100 mV below vref"
  let found = 0
end

* measure the kickback on a floating bitline at vdd, and the dip as sae falls
let before_kick = t_sae + period - 0.05n
let kick_start = t_sae + period
let kick_stop = t_sae + period + 0.6n
let dip_stop = t_sae + period + 0.85n
meas tran bl_before find v(bl) at=$&before_kick
meas tran bl_lowest min v(bl) from=$&kick_start to=$&kick_stop
meas tran bl_highest max v(bl) from=$&kick_start to=$&kick_stop
meas tran bl_dip min v(bl) from=$&kick_stop to=$&dip_stop

* record the input actually present at the two delay edges
let before_one = t_sae + period - 0.05n
let before_zero = t_sae + 2*period - 0.05n
meas tran input_one find input at=$&before_one
meas tran input_zero find input at=$&before_zero

* find where dout flips on each ramp
let t_up = -1
let t_down = -1
meas tran t_up when v(dout)=$&half rise=1 td=6.5n
meas tran t_down when v(dout)=$&half fall=1 td=306.5n
if t_up < 0
  echo "sense_offset: dout did not rise on the upward ramp"
  let found = 0
end
if t_down < 0
  echo "sense_offset: dout did not fall on the downward ramp"
  let found = 0
end

if found = 1
  * sample the input just before the deciding sense edge and the one before it
  let edge_up = t_sae + period*floor((t_up - t_sae)/period)
  let edge_down = t_sae + period*floor((t_down - t_sae)/period)
  let at_up = edge_up - 0.05n
  let at_up_before = at_up - period
  let at_down = edge_down - 0.05n
  let at_down_before = at_down - period
  meas tran in_up find input at=$&at_up
  meas tran in_up_before find input at=$&at_up_before
  meas tran in_down find input at=$&at_down
  meas tran in_down_before find input at=$&at_down_before

  let threshold_up = (in_up + in_up_before)/2
  let threshold_down = (in_down + in_down_before)/2
  let offset_mv = 500*(threshold_up + threshold_down)
  let hysteresis_mv = 1000*(threshold_up - threshold_down)
  let t_sense_ns = 1e9*t_rise
  if t_fall > t_rise
    let t_sense_ns = 1e9*t_fall
  end
  let t_resolve_ns = 1e9*t_resolve_rise
  if t_resolve_fall > t_resolve_rise
    let t_resolve_ns = 1e9*t_resolve_fall
  end
  let kick_mv = 1000*(bl_before - bl_lowest)
  if bl_highest - bl_before > bl_before - bl_lowest
    let kick_mv = 1000*(bl_highest - bl_before)
  end
  let dip_mv = 1000*(bl_before - bl_dip)
  let input_one_mv = 1000*input_one
  let input_zero_mv = 1000*input_zero
  print offset_mv
  print hysteresis_mv
  print t_sense_ns
  print t_resolve_ns
  print kick_mv
  print dip_mv
  print input_one_mv
  print input_zero_mv
end
.endc

.end

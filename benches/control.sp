* Control, decoder and sense timing
.include ../cells/control.spice
.include ../cells/row_decoder.spice
.include ../cells/wl_boost.spice
.include ../cells/sense_delay.spice
.include ../cells/wl_replica.spice

* supply the blocks
vdd vdd 0 {vdd}

* clock at 10 ns with the shortest high phase, 4 ns
vclk clk_source 0 pulse(0 {vdd} 2n 100p 100p 3.9n 10n)
rclk clk_source clk 100

* drive the inputs
* Each input changes 0.3 ns after a rising edge. In the read at 22 ns and the write at 32 ns
* the address passes through another row and we toggles while clk is high.
vce ce_source 0 pwl(0 0 12.3n 0 12.4n {vdd} 42.3n {vdd} 42.4n 0)
vwe we_source 0 pwl(0 0 22.3n 0 22.4n {vdd} 23.5n {vdd} 23.6n 0 24.5n 0 24.6n {vdd} 32.3n {vdd} 32.4n 0
+ 33.5n 0 33.6n {vdd} 34.5n {vdd} 34.6n 0 42.3n 0 42.4n {vdd})
va0 a0_source 0 pwl(0 0 12.3n 0 12.4n {vdd} 22.3n {vdd} 22.4n 0 23.5n 0 23.6n {vdd} 24.5n {vdd} 24.6n 0
+ 33.5n 0 33.6n {vdd} 34.5n {vdd} 34.6n 0 42.3n 0 42.4n {vdd})
va1 a1_source 0 pwl(0 0 22.3n 0 22.4n {vdd} 33.5n {vdd} 33.6n 0 34.5n 0 34.6n {vdd})
va2 a2_source 0 pwl(0 0 12.3n 0 12.4n {vdd} 22.3n {vdd} 22.4n 0 32.3n 0 32.4n {vdd} 33.5n {vdd} 33.6n 0
+ 34.5n 0 34.6n {vdd})
va3 a3_source 0 pwl(0 0 22.3n 0 22.4n {vdd} 23.5n {vdd} 23.6n 0 24.5n 0 24.6n {vdd} 32.3n {vdd} 32.4n 0
+ 33.5n 0 33.6n {vdd} 34.5n {vdd} 34.6n 0 42.3n 0 42.4n {vdd})
rce ce_source ce 100
rwe we_source we 100
ra0 a0_source a0 100
ra1 a1_source a1 100
ra2 a2_source a2 100
ra3 a3_source a3 100

* place the blocks
xcontrol clk ce we a0 a1 a2 a3 sae wl_rep la0 la1 la2 la3 lat_open lat_close rd
+ pre_b wl_en byp_en wr_set wr_clr boost vdd 0 control
xboost boost vwl vdd 0 wl_boost
xdecoder la0 la1 la2 la3 wl_en byp_en vwl
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ byp0 byp1 byp2 byp3 byp4 byp5 byp6 byp7 byp8 byp9 byp10 byp11 byp12 byp13 byp14 byp15
+ wl_rep vdd 0 row_decoder
xsense_delay wl_rep rd sae vdd 0 sense_delay
xreplica wl_rep 0 wl_replica

* load each word line like the replica
xload0 wl0 0 wl_replica
xload1 wl1 0 wl_replica
xload2 wl2 0 wl_replica
xload3 wl3 0 wl_replica
xload4 wl4 0 wl_replica
xload5 wl5 0 wl_replica
xload6 wl6 0 wl_replica
xload7 wl7 0 wl_replica
xload8 wl8 0 wl_replica
xload9 wl9 0 wl_replica
xload10 wl10 0 wl_replica
xload11 wl11 0 wl_replica
xload12 wl12 0 wl_replica
xload13 wl13 0 wl_replica
xload14 wl14 0 wl_replica
xload15 wl15 0 wl_replica

* load the bypass lines with 16 bypass fingers and the wire, rounded up
cbyp0 byp0 0 52f
cbyp1 byp1 0 52f
cbyp2 byp2 0 52f
cbyp3 byp3 0 52f
cbyp4 byp4 0 52f
cbyp5 byp5 0 52f
cbyp6 byp6 0 52f
cbyp7 byp7 0 52f
cbyp8 byp8 0 52f
cbyp9 byp9 0 52f
cbyp10 byp10 0 52f
cbyp11 byp11 0 52f
cbyp12 byp12 0 52f
cbyp13 byp13 0 52f
cbyp14 byp14 0 52f
cbyp15 byp15 0 52f

* load the column signals of 16 columns
* Each value is the input capacitance of 16 precharge devices, write drivers or sense amplifiers
* with about 15 fF of wire.
cpre pre_b 0 55f
cset wr_set 0 35f
cclr wr_clr 0 90f
clat_open lat_open 0 20f
clat_close lat_close 0 20f
csae sae 0 370f

.control
set num_threads=1
echo "control bench: read row 5, write row 10, read row 6"
save clk vdd wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ byp5 byp6 byp10 byp_en wl_en pre_b wr_set wr_clr sae lat_open vwl
* cap the step at 20 ps
* ngspice otherwise caps it at the 5 ps print step. At ss the timing figures move by under 2%
* against 5 ps steps and the level figures by microvolts, for a quarter of the CPU time.
tran 5p 58n 0 20p
echo "control bench: measuring"

* set the thresholds
let supply = v(vdd)[0]
let half = supply/2
let low10 = supply*0.1
let high90 = supply*0.9

* mark every event time so that a missed event shows
let clk_read1 = -1
let clk_write = -1
let clk_read2 = -1
let clk_write_fall = -1
let wl_read1 = -1
let wl_write = -1
let wl_read2 = -1
let wl_write_fall = -1
let byp_read1 = -1
let byp_read2 = -1
let sae_read1 = -1
let sae_read2 = -1
let sae_fall1 = -1
let sae_fall2 = -1
let rise_read1 = -1
let rise_write = -1
let rise_read2 = -1
let pre_release1 = -1
let pre_release2 = -1
let pre_release3 = -1
let byp_release1 = -1
let byp_release2 = -1
let byp_release3 = -1
let clr_release = -1
let reopen = -1
let set_rise = -1
let clr_rise = -1
let boost_up = -1
let boost_down = -1
let en_read1 = -1
let en_write = -1
let en_read2 = -1

* find the edges
meas tran clk_read1 when v(clk)=$&half rise=3
meas tran clk_write when v(clk)=$&half rise=4
meas tran clk_read2 when v(clk)=$&half rise=5
meas tran clk_write_fall when v(clk)=$&half fall=4
meas tran wl_read1 when v(wl5)=$&half rise=1
meas tran wl_write when v(wl10)=$&half rise=1
meas tran wl_read2 when v(wl6)=$&half rise=1
meas tran wl_write_fall when v(wl10)=$&half fall=1
meas tran en_read1 when v(wl_en)=$&half rise=1 from=21.9n
meas tran en_write when v(wl_en)=$&half rise=1 from=31.9n
meas tran en_read2 when v(wl_en)=$&half rise=1 from=41.9n
meas tran byp_read1 when v(byp5)=$&high90 rise=1
meas tran byp_read2 when v(byp6)=$&high90 rise=1
meas tran sae_read1 when v(sae)=$&half rise=1
meas tran sae_read2 when v(sae)=$&half rise=2
meas tran sae_fall1 when v(sae)=$&half fall=1
meas tran sae_fall2 when v(sae)=$&half fall=2
meas tran rise_read1 trig v(wl5) val=$&low10 rise=1 targ v(wl5) val=$&high90 rise=1
meas tran rise_write trig v(wl10) val=$&low10 rise=1 targ v(wl10) val=$&high90 rise=1
meas tran rise_read2 trig v(wl6) val=$&low10 rise=1 targ v(wl6) val=$&high90 rise=1
meas tran pre_release1 when v(pre_b)=$&high90 fall=1
meas tran pre_release2 when v(pre_b)=$&high90 fall=2
meas tran pre_release3 when v(pre_b)=$&high90 fall=3
meas tran byp_release1 when v(byp_en)=$&high90 fall=1
meas tran byp_release2 when v(byp_en)=$&high90 fall=2
meas tran byp_release3 when v(byp_en)=$&high90 fall=3
meas tran clr_release when v(wr_clr)=$&high90 fall=1
meas tran reopen when v(lat_open)=$&half rise=1 from=36n
meas tran set_rise when v(wr_set)=$&half rise=1
meas tran clr_rise when v(wr_clr)=$&half rise=1
let boost_mark = supply + 0.05
meas tran boost_up when v(vwl)=$&boost_mark rise=1
meas tran boost_down when v(vwl)=$&boost_mark fall=1

* check that every event was found
let found = (clk_read1 gt 0) * (clk_write gt 0) * (clk_read2 gt 0) * (clk_write_fall gt 0)
let found = found * (wl_read1 gt 0) * (wl_write gt 0) * (wl_read2 gt 0) * (wl_write_fall gt 0)
let found = found * (byp_read1 gt 0) * (byp_read2 gt 0) * (sae_read1 gt 0) * (sae_read2 gt 0)
let found = found * (sae_fall1 gt 0) * (sae_fall2 gt 0)
let found = found * (rise_read1 gt 0) * (rise_write gt 0) * (rise_read2 gt 0)
let found = found * (pre_release1 gt 0) * (pre_release2 gt 0) * (pre_release3 gt 0)
let found = found * (byp_release1 gt 0) * (byp_release2 gt 0) * (byp_release3 gt 0) * (clr_release gt 0)
let found = found * (reopen gt 0) * (set_rise gt 0) * (clr_rise gt 0)
let found = found * (boost_up gt 0) * (boost_down gt boost_up)
let found = found * (en_read1 gt 0) * (en_write gt 0) * (en_read2 gt 0)

* take the highest word line at every instant
let wl_top = v(wl0)
let wl_top = wl_top + (v(wl1) - wl_top) * (v(wl1) gt wl_top)
let wl_top = wl_top + (v(wl2) - wl_top) * (v(wl2) gt wl_top)
let wl_top = wl_top + (v(wl3) - wl_top) * (v(wl3) gt wl_top)
let wl_top = wl_top + (v(wl4) - wl_top) * (v(wl4) gt wl_top)
let wl_top = wl_top + (v(wl5) - wl_top) * (v(wl5) gt wl_top)
let wl_top = wl_top + (v(wl6) - wl_top) * (v(wl6) gt wl_top)
let wl_top = wl_top + (v(wl7) - wl_top) * (v(wl7) gt wl_top)
let wl_top = wl_top + (v(wl8) - wl_top) * (v(wl8) gt wl_top)
let wl_top = wl_top + (v(wl9) - wl_top) * (v(wl9) gt wl_top)
let wl_top = wl_top + (v(wl10) - wl_top) * (v(wl10) gt wl_top)
let wl_top = wl_top + (v(wl11) - wl_top) * (v(wl11) gt wl_top)
let wl_top = wl_top + (v(wl12) - wl_top) * (v(wl12) gt wl_top)
let wl_top = wl_top + (v(wl13) - wl_top) * (v(wl13) gt wl_top)
let wl_top = wl_top + (v(wl14) - wl_top) * (v(wl14) gt wl_top)
let wl_top = wl_top + (v(wl15) - wl_top) * (v(wl15) gt wl_top)

* sample the word lines at each release of the precharge, the bypass and the drivers
let release_worst = 0
foreach release $&pre_release1 $&pre_release2 $&pre_release3 $&byp_release1 $&byp_release2 $&byp_release3 $&clr_release
  meas tran level find wl_top at=$release
  let release_worst = release_worst + (level - release_worst) * (level gt release_worst)
end

* measure the boost
* The boost is vwl above the supply 1 ns into the kick, and the peak includes the overshoot.
* The bypass of the written row must stay off from wr_set rising to the falling clk edge,
* where the clear phase starts.
meas tran wl_write_peak max v(wl10) from=32n to=42n
meas tran vwl_peak max v(vwl) from=32n to=42n
meas tran wl_any_peak max wl_top from=0 to=58n
meas tran vwl_any_peak max v(vwl) from=0 to=58n
meas tran vwl_read1 max v(vwl) from=0 to=31.9n
meas tran vwl_read2 max v(vwl) from=42n to=58n
meas tran byp_set_peak max v(byp10) from=$&set_rise to=$&clk_write_fall
let boost_settled = boost_up + 1n
meas tran vwl_boosted find v(vwl) at=$&boost_settled

* check the other word lines while vwl is boosted
let idle_worst = 0
foreach row 0 1 2 3 4 5 6 7 8 9 11 12 13 14 15
  meas tran idle_peak max v(wl$row) from=$&boost_up to=$&boost_down
  let idle_worst = idle_worst + (idle_peak - idle_worst) * (idle_peak gt idle_worst)
end

* check the rows that are not addressed
let stray_worst = 0
foreach row 0 1 2 3 4 7 8 9 11 12 13 14 15
  meas tran peak max v(wl$row) from=0 to=58n
  let stray_worst = stray_worst + (peak - stray_worst) * (peak gt stray_worst)
end

* check the addressed rows outside their own access
meas tran peak max v(wl5) from=0 to=21.9n
let stray_worst = stray_worst + (peak - stray_worst) * (peak gt stray_worst)
meas tran peak max v(wl5) from=32n to=58n
let stray_worst = stray_worst + (peak - stray_worst) * (peak gt stray_worst)
meas tran peak max v(wl10) from=0 to=31.9n
let stray_worst = stray_worst + (peak - stray_worst) * (peak gt stray_worst)
meas tran peak max v(wl10) from=42n to=58n
let stray_worst = stray_worst + (peak - stray_worst) * (peak gt stray_worst)
meas tran peak max v(wl6) from=0 to=41.9n
let stray_worst = stray_worst + (peak - stray_worst) * (peak gt stray_worst)
meas tran peak max v(wl6) from=52n to=58n
let stray_worst = stray_worst + (peak - stray_worst) * (peak gt stray_worst)

* check that sae fires only in reads and is low before the next edge
meas tran sae_write max v(sae) from=32n to=42n
meas tran sae_standby max v(sae) from=0 to=22n
meas tran sae_late max v(sae) from=51.9n to=58n
let stray_sae = (sae_write gt half) + (sae_standby gt half) + (sae_late gt half)

* print the figures
let stray_wl = stray_worst gt 0.3
if found = 0
  echo "control bench: an edge was not found, so no timing figure is printed"
else
  let t_clk_wl_ns = 1e9 * (wl_read1 - clk_read1)
  let other = 1e9 * (wl_read2 - clk_read2)
  let t_clk_wl_ns = t_clk_wl_ns + (other - t_clk_wl_ns) * (other gt t_clk_wl_ns)
  let t_wl_sae_ns = 1e9 * (sae_read1 - wl_read1)
  let other = 1e9 * (sae_read2 - wl_read2)
  let t_wl_sae_ns = t_wl_sae_ns + (other - t_wl_sae_ns) * (other lt t_wl_sae_ns)
  let t_clk_wl_en_ns = 1e9 * (en_read1 - clk_read1)
  let other = 1e9 * (en_read2 - clk_read2)
  let t_clk_wl_en_ns = t_clk_wl_en_ns + (other - t_clk_wl_en_ns) * (other gt t_clk_wl_en_ns)
  let t_clk_wl_en_write_ns = 1e9 * (en_write - clk_write)
  * The set phase runs from the written word line at 50% to the falling clk edge. The clear
  * window runs from wr_clr at 50% to the word-line fall, the span that the cell bench's write-0
  * time must fit in.
  let t_set_ns = 1e9 * (clk_write_fall - wl_write)
  let t_clear_window_ns = 1e9 * (wl_write_fall - clr_rise)
  let t_byp_before_wl_ns = 1e9 * (byp_read1 - wl_read1)
  let other = 1e9 * (byp_read2 - wl_read2)
  let t_byp_before_wl_ns = t_byp_before_wl_ns + (other - t_byp_before_wl_ns) * (other gt t_byp_before_wl_ns)
  let wl_rise_ns = 1e9 * rise_read1
  let other = 1e9 * rise_write
  let wl_rise_ns = wl_rise_ns + (other - wl_rise_ns) * (other gt wl_rise_ns)
  let other = 1e9 * rise_read2
  let wl_rise_ns = wl_rise_ns + (other - wl_rise_ns) * (other gt wl_rise_ns)
  let sae_width_ns = 1e9 * (sae_fall1 - sae_read1)
  let other = 1e9 * (sae_fall2 - sae_read2)
  let sae_width_ns = sae_width_ns + (other - sae_width_ns) * (other lt sae_width_ns)
  let t_clear_ns = 1e9 * (wl_write_fall - clk_write_fall)
  let t_write_end_ns = 1e9 * (pre_release2 - clk_write_fall)
  let t_write_reopen_ns = 1e9 * (reopen - clk_write_fall)
  let wl_at_release_v = release_worst
  let wl_boost_v = vwl_boosted - supply
  let wl_write_peak_v = wl_write_peak
  let wl_peak_v = wl_any_peak + (vwl_any_peak - wl_any_peak) * (vwl_any_peak gt wl_any_peak)
  let read_boost_v = vwl_read1 + (vwl_read2 - vwl_read1) * (vwl_read2 gt vwl_read1) - supply
  let t_boost_after_set_ns = 1e9 * (boost_up - set_rise)
  let t_boost_release_ns = 1e9 * (boost_down - clr_rise)
  let byp_in_set_v = byp_set_peak
  let wl_idle_boost_v = idle_worst
  echo "t_clk_wl_ns = $&t_clk_wl_ns"
  echo "t_clk_wl_en_ns = $&t_clk_wl_en_ns"
  echo "t_clk_wl_en_write_ns = $&t_clk_wl_en_write_ns"
  echo "t_wl_sae_ns = $&t_wl_sae_ns"
  echo "t_byp_before_wl_ns = $&t_byp_before_wl_ns"
  echo "wl_rise_ns = $&wl_rise_ns"
  echo "wl_at_release_v = $&wl_at_release_v"
  echo "sae_width_ns = $&sae_width_ns"
  echo "t_set_ns = $&t_set_ns"
  echo "t_clear_ns = $&t_clear_ns"
  echo "t_clear_window_ns = $&t_clear_window_ns"
  echo "t_write_end_ns = $&t_write_end_ns"
  echo "t_write_reopen_ns = $&t_write_reopen_ns"
  echo "wl_boost_v = $&wl_boost_v"
  echo "wl_write_peak_v = $&wl_write_peak_v"
  echo "wl_peak_v = $&wl_peak_v"
  echo "read_boost_v = $&read_boost_v"
  echo "t_boost_after_set_ns = $&t_boost_after_set_ns"
  echo "t_boost_release_ns = $&t_boost_release_ns"
  echo "byp_in_set_v = $&byp_in_set_v"
  echo "wl_idle_boost_v = $&wl_idle_boost_v"
end
echo "stray_wl = $&stray_wl"
echo "stray_sae = $&stray_sae"
.endc
.end

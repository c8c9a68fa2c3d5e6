* Cell write and read-disturb bench
.include ../cells/sram_row.spice
.include ../cells/array_wires.spice
.include ../cells/write_driver.spice
.include ../cells/wl_driver.spice
.include ../cells/wl_boost.spice
.include ../cells/sense_amp.spice

* Stand-in for 15 idle cells on one bitline
.subckt column_load bl vss
xm13 bl vss vss vss sg13_lv_nmos w=6u l=0.2u as=2.04p ad=2.04p ps=22.2u pd=22.2u
.ends column_load

* supplies
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vref vref_src 0 {vdd-0.1}
rref vref_src vref 1k
* The sense amplifier is left in reset, as an input load only.
rsae sae 0 1k

* control inputs
* Each enters through 1 kohm to give the edge its own rise time.
vpre pre_src 0 pwl(0 0 0.3n 0 0.35n {vdd} 1.3n {vdd} 1.35n 0 2n 0 2.05n {vdd} 4.8n {vdd} 4.85n 0
+ 5.4n 0 5.45n {vdd} 6.4n {vdd} 6.45n 0 7.1n 0 7.15n {vdd})
vbyp byp_src 0 pwl(0 0 0.3n 0 0.35n {vdd} 1.3n {vdd} 1.35n 0 3.5n 0 3.55n {vdd} 4.8n {vdd} 4.85n 0
+ 5.4n 0 5.45n {vdd} 6.4n {vdd} 6.45n 0)
vsel sel_src 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 1.1n 0 1.15n {vdd} 2n {vdd} 2.05n 0 4.5n 0 4.55n {vdd}
+ 5.6n {vdd} 5.65n 0 6.2n 0 6.25n {vdd} 7.1n {vdd} 7.15n 0)
vset set_src 0 pwl(0 0 2n 0 2.05n {vdd} 3.5n {vdd} 3.55n 0 7.1n 0 7.15n {vdd})
vclr clr_src 0 pwl(0 0 3.5n 0 3.55n {vdd} 4.8n {vdd} 4.85n 0)
vlat lat_src 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 4.8n 0 4.85n {vdd} 7.1n {vdd} 7.15n 0)
vlatc latc_src 0 pwl(0 0 2n 0 2.05n {vdd} 4.8n {vdd} 4.85n 0 7.1n 0 7.15n {vdd})
vdin din_src 0 pwl(0 {vdd} 1.5n {vdd} 1.55n 0 6n 0 6.05n {vdd})
rpre pre_src pre_b 1k
rbyp byp_src byp_in 1k
rsel sel_src sel_b 1k
rset set_src wr_set 1k
rclr clr_src wr_clr 1k
rlat lat_src lat_open 1k
rlatc latc_src lat_close 1k
rdin din_src din0 1k

* bypass line through a driver like the decoder's
* The bypass channel charge lands on VL1 as byp falls, so the edge must be as
* steep as in the macro for write-1 to start from the VL1 level that the macro
* leaves after a read of the same row.
xbyp_bp byp_mid byp_in vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbyp_bn byp_mid byp_in 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbyp_dp byp byp_mid vdd vdd sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xbyp_dn byp byp_mid 0 0 sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* word line on the boosted rail
* boost rises 0.4 ns after wr_set, once the word line is up, and falls with
* the set phase, as the control drives it.
vboost boost_src 0 pwl(0 0 2.4n 0 2.45n {vdd} 3.45n {vdd} 3.5n 0 7.5n 0 7.55n {vdd})
rboost boost_src boost 1k
xboost boost vwl vdd 0 wl_boost
xwld sel_b wl vwl vdd 0 wl_driver

* selected row, cell under test in column 0
xrow bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 wl byp vl1 vdda 0 sram_row

* rest of column 0
* These rows stay idle, so their VL1 is simply tied to ground.
xcol1 bl0 0 0 vdda 0 sram_cell
xcol2 bl0 0 0 vdda 0 sram_cell
xcol3 bl0 0 0 vdda 0 sram_cell
xcol4 bl0 0 0 vdda 0 sram_cell
xcol5 bl0 0 0 vdda 0 sram_cell
xcol6 bl0 0 0 vdda 0 sram_cell
xcol7 bl0 0 0 vdda 0 sram_cell
xcol8 bl0 0 0 vdda 0 sram_cell
xcol9 bl0 0 0 vdda 0 sram_cell
xcol10 bl0 0 0 vdda 0 sram_cell
xcol11 bl0 0 0 vdda 0 sram_cell
xcol12 bl0 0 0 vdda 0 sram_cell
xcol13 bl0 0 0 vdda 0 sram_cell
xcol14 bl0 0 0 vdda 0 sram_cell
xcol15 bl0 0 0 vdda 0 sram_cell
xsense bl0 vref sae dout vdd 0 sense_amp

* lumped columns 1 to 15
xload1 bl1 0 column_load
xload2 bl2 0 column_load
xload3 bl3 0 column_load
xload4 bl4 0 column_load
xload5 bl5 0 column_load
xload6 bl6 0 column_load
xload7 bl7 0 column_load
xload8 bl8 0 column_load
xload9 bl9 0 column_load
xload10 bl10 0 column_load
xload11 bl11 0 column_load
xload12 bl12 0 column_load
xload13 bl13 0 column_load
xload14 bl14 0 column_load
xload15 bl15 0 column_load

* wiring, selected row and its bitlines only
xwires bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ wl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ byp 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 array_wires

* precharge and write drivers
xpre0 bl0 pre_b vdda vdda sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpre1 bl1 pre_b vdda vdda sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpre2 bl2 pre_b vdda vdda sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpre3 bl3 pre_b vdda vdda sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpre4 bl4 pre_b vdda vdda sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpre5 bl5 pre_b vdda vdda sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpre6 bl6 pre_b vdda vdda sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpre7 bl7 pre_b vdda vdda sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpre8 bl8 pre_b vdda vdda sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpre9 bl9 pre_b vdda vdda sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpre10 bl10 pre_b vdda vdda sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpre11 bl11 pre_b vdda vdda sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpre12 bl12 pre_b vdda vdda sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpre13 bl13 pre_b vdda vdda sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpre14 bl14 pre_b vdda vdda sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpre15 bl15 pre_b vdda vdda sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwrite0 din0 lat_open lat_close wr_set wr_clr bl0 vdd 0 write_driver
xwrite1 vdd lat_open lat_close wr_set wr_clr bl1 vdd 0 write_driver
xwrite2 vdd lat_open lat_close wr_set wr_clr bl2 vdd 0 write_driver
xwrite3 vdd lat_open lat_close wr_set wr_clr bl3 vdd 0 write_driver
xwrite4 vdd lat_open lat_close wr_set wr_clr bl4 vdd 0 write_driver
xwrite5 vdd lat_open lat_close wr_set wr_clr bl5 vdd 0 write_driver
xwrite6 vdd lat_open lat_close wr_set wr_clr bl6 vdd 0 write_driver
xwrite7 vdd lat_open lat_close wr_set wr_clr bl7 vdd 0 write_driver
xwrite8 vdd lat_open lat_close wr_set wr_clr bl8 vdd 0 write_driver
xwrite9 vdd lat_open lat_close wr_set wr_clr bl9 vdd 0 write_driver
xwrite10 vdd lat_open lat_close wr_set wr_clr bl10 vdd 0 write_driver
xwrite11 vdd lat_open lat_close wr_set wr_clr bl11 vdd 0 write_driver
xwrite12 vdd lat_open lat_close wr_set wr_clr bl12 vdd 0 write_driver
xwrite13 vdd lat_open lat_close wr_set wr_clr bl13 vdd 0 write_driver
xwrite14 vdd lat_open lat_close wr_set wr_clr bl14 vdd 0 write_driver
xwrite15 vdd lat_open lat_close wr_set wr_clr bl15 vdd 0 write_driver

* trip point of the node-A-driven inverter
* Its input is tied to its output, which settles exactly where a DC sweep
* would find the two equal, at no cost in run time.
xtrip inverter_trip inverter_trip vdda 0 cell_inverter

* all-zero row, alternating column
.ic v(xrow.xc0.a)=0 v(xrow.xc0.b)={vdd} v(xrow.xc1.a)=0 v(xrow.xc1.b)={vdd}
.ic v(xrow.xc2.a)=0 v(xrow.xc2.b)={vdd} v(xrow.xc3.a)=0 v(xrow.xc3.b)={vdd}
.ic v(xrow.xc4.a)=0 v(xrow.xc4.b)={vdd} v(xrow.xc5.a)=0 v(xrow.xc5.b)={vdd}
.ic v(xrow.xc6.a)=0 v(xrow.xc6.b)={vdd} v(xrow.xc7.a)=0 v(xrow.xc7.b)={vdd}
.ic v(xrow.xc8.a)=0 v(xrow.xc8.b)={vdd} v(xrow.xc9.a)=0 v(xrow.xc9.b)={vdd}
.ic v(xrow.xc10.a)=0 v(xrow.xc10.b)={vdd} v(xrow.xc11.a)=0 v(xrow.xc11.b)={vdd}
.ic v(xrow.xc12.a)=0 v(xrow.xc12.b)={vdd} v(xrow.xc13.a)=0 v(xrow.xc13.b)={vdd}
.ic v(xrow.xc14.a)=0 v(xrow.xc14.b)={vdd} v(xrow.xc15.a)=0 v(xrow.xc15.b)={vdd}
.ic v(xcol1.a)={vdd} v(xcol1.b)=0 v(xcol2.a)=0 v(xcol2.b)={vdd} v(xcol3.a)={vdd} v(xcol3.b)=0
.ic v(xcol4.a)=0 v(xcol4.b)={vdd} v(xcol5.a)={vdd} v(xcol5.b)=0 v(xcol6.a)=0 v(xcol6.b)={vdd}
.ic v(xcol7.a)={vdd} v(xcol7.b)=0 v(xcol8.a)=0 v(xcol8.b)={vdd} v(xcol9.a)={vdd} v(xcol9.b)=0
.ic v(xcol10.a)=0 v(xcol10.b)={vdd} v(xcol11.a)={vdd} v(xcol11.b)=0 v(xcol12.a)=0 v(xcol12.b)={vdd}
.ic v(xcol13.a)={vdd} v(xcol13.b)=0 v(xcol14.a)=0 v(xcol14.b)={vdd} v(xcol15.a)={vdd} v(xcol15.b)=0

.control
save vdd wl wr_clr vl1 xrow.xc0.a xrow.xc0.b inverter_trip
tran 20p 10.4n
let supply = v(vdd)[0]
let half = 0.5 * supply
let low = 0.1 * supply
let high = 0.9 * supply

* read-0 peak, all-zero row
let peak = -999
meas tran peak max v(xrow.xc0.a) from=0.3n to=1.3n

* write-0 in the clear phase of the single-0 write
let clear = -999
let a_low = -999
let b_high = -999
meas tran clear when v(wr_clr)=$&half rise=1 from=3.2n
meas tran a_low when v(xrow.xc0.a)=$&low fall=1 from=3.2n
meas tran b_high when v(xrow.xc0.b)=$&high rise=1 from=3.2n
let wl_down = -999
let rest = -999
meas tran wl_down when v(wl)=$&half fall=1 from=4.2n
meas tran rest max v(xrow.xc0.a) from=$&wl_down to=5.4n

* write-1 of the cell under test
* The run ends before the set phase does, so the word line is high for the
* whole 3 ns that a written 1 is given.
let wl_up = -999
let a_high = -999
meas tran wl_up when v(wl)=$&half rise=1 from=7n
meas tran a_high when v(xrow.xc0.a)=$&high rise=1 from=7n

let vl1_at_start = -999
if wl_up > 0
  meas tran vl1_at_start find v(vl1) at=$&wl_up
end

let wl_top = -999
meas tran wl_top max v(wl)

* report the figures whose events were found
if peak > -999
  let read0_peak_v = peak
  print read0_peak_v
end
if clear > 0 & a_low > clear & b_high > clear
  let t_write0_ns = (a_low - clear) * 1e9
  if b_high > a_low
    let t_write0_ns = (b_high - clear) * 1e9
  end
  print t_write0_ns
end
if wl_down > 0 & rest > -999
  let write0_rest_v = rest
  print write0_rest_v
end
if wl_up > 0 & a_high > wl_up & a_high < wl_up + 3e-9
  let t_write1_ns = (a_high - wl_up) * 1e9
  print t_write1_ns
end
if vl1_at_start > -999
  let vl1_start_v = vl1_at_start
  print vl1_start_v
end
if wl_top > -999
  let wl_peak_v = wl_top
  print wl_peak_v
end

let trip = -999
meas tran trip find v(inverter_trip) at=0.4n
if trip > -999
  let trip_v = trip
  print trip_v
end
.endc
.end

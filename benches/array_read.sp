* Drawn array, read of row 15 at the far column
.include ../cells/sram_array.spice
.include ../cells/wl_driver.spice
.include ../cells/write_driver.spice
.include ../cells/sense_amp.spice
.include stimulus/array_state.spice

* supplies
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vref vref_src 0 {vdd-0.15}
rref vref_src vref 200

* control inputs
* Each enters through 1 kohm to give the edge its own rise time.
vpre pre_src 0 pwl(0 0 0.3n 0 0.35n {vdd})
vbyp byp_src 0 pwl(0 0 0.3n 0 0.35n {vdd})
vsel sel_src 0 pwl(0 {vdd} 0.55n {vdd} 0.6n 0)
vsae sae_src 0 pwl(0 0 1.0n 0 1.05n {vdd})
rpre pre_src pre_b 1k
rbyp byp_src byp_in 1k
rsel sel_src sel_b 1k
rsae sae_src sae_in 1k

* bypass driver of row 15, as in the decoder
xbyp_bp byp_mid byp_in vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbyp_bn byp_mid byp_in 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbyp_dp byp15 byp_mid vdd vdd sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xbyp_dn byp15 byp_mid 0 0 sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sense enable buffer for 16 sense amplifiers
xsae_bp sae_mid sae_in vdd vdd sg13_lv_pmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsae_bn sae_mid sae_in 0 0 sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsae_dp sae sae_mid vdd vdd sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xsae_dn sae sae_mid 0 0 sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* word-line driver of row 15, unboosted for a read
xwld sel_b wl15 vdd vdd 0 wl_driver

* array; idle rows keep their word lines and bypass gates low
xdut bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 byp15
+ vl1_0 vl1_1 vl1_2 vl1_3 vl1_4 vl1_5 vl1_6 vl1_7 vl1_8 vl1_9 vl1_10 vl1_11 vl1_12 vl1_13 vl1_14 vl1_15
+ pre_b vdda 0 sram_array

* idle write drivers on every bitline
xwrite0 0 0 vdd 0 0 bl0 vdd 0 write_driver
xwrite1 0 0 vdd 0 0 bl1 vdd 0 write_driver
xwrite2 0 0 vdd 0 0 bl2 vdd 0 write_driver
xwrite3 0 0 vdd 0 0 bl3 vdd 0 write_driver
xwrite4 0 0 vdd 0 0 bl4 vdd 0 write_driver
xwrite5 0 0 vdd 0 0 bl5 vdd 0 write_driver
xwrite6 0 0 vdd 0 0 bl6 vdd 0 write_driver
xwrite7 0 0 vdd 0 0 bl7 vdd 0 write_driver
xwrite8 0 0 vdd 0 0 bl8 vdd 0 write_driver
xwrite9 0 0 vdd 0 0 bl9 vdd 0 write_driver
xwrite10 0 0 vdd 0 0 bl10 vdd 0 write_driver
xwrite11 0 0 vdd 0 0 bl11 vdd 0 write_driver
xwrite12 0 0 vdd 0 0 bl12 vdd 0 write_driver
xwrite13 0 0 vdd 0 0 bl13 vdd 0 write_driver
xwrite14 0 0 vdd 0 0 bl14 vdd 0 write_driver
xwrite15 0 0 vdd 0 0 bl15 vdd 0 write_driver

* sense amplifiers on every bitline
xsense0 bl0 vref sae dout0 vdd 0 sense_amp
xsense1 bl1 vref sae dout1 vdd 0 sense_amp
xsense2 bl2 vref sae dout2 vdd 0 sense_amp
xsense3 bl3 vref sae dout3 vdd 0 sense_amp
xsense4 bl4 vref sae dout4 vdd 0 sense_amp
xsense5 bl5 vref sae dout5 vdd 0 sense_amp
xsense6 bl6 vref sae dout6 vdd 0 sense_amp
xsense7 bl7 vref sae dout7 vdd 0 sense_amp
xsense8 bl8 vref sae dout8 vdd 0 sense_amp
xsense9 bl9 vref sae dout9 vdd 0 sense_amp
xsense10 bl10 vref sae dout10 vdd 0 sense_amp
xsense11 bl11 vref sae dout11 vdd 0 sense_amp
xsense12 bl12 vref sae dout12 vdd 0 sense_amp
xsense13 bl13 vref sae dout13 vdd 0 sense_amp
xsense14 bl14 vref sae dout14 vdd 0 sense_amp
xsense15 bl15 vref sae dout15 vdd 0 sense_amp

.control
save vdd wl15 sae vl1_15 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ xdut.xrow15.xc0.a xdut.xrow15.xc1.a xdut.xrow15.xc2.a xdut.xrow15.xc3.a
+ xdut.xrow15.xc4.a xdut.xrow15.xc5.a xdut.xrow15.xc6.a xdut.xrow15.xc7.a
+ xdut.xrow15.xc8.a xdut.xrow15.xc9.a xdut.xrow15.xc10.a xdut.xrow15.xc11.a
+ xdut.xrow15.xc12.a xdut.xrow15.xc13.a xdut.xrow15.xc14.a xdut.xrow15.xc15.a
tran 10p 2.2n
let supply = v(vdd)[0]
let half = 0.5 * supply

* word line and sense enable
let wl_up = -999
let sae_up = -999
meas tran wl_up when v(wl15)=$&half rise=1
meas tran sae_up when v(sae)=$&half rise=1

* node A of each cell of the read row
let a0 = v(xdut.xrow15.xc0.a)
let a1 = v(xdut.xrow15.xc1.a)
let a2 = v(xdut.xrow15.xc2.a)
let a3 = v(xdut.xrow15.xc3.a)
let a4 = v(xdut.xrow15.xc4.a)
let a5 = v(xdut.xrow15.xc5.a)
let a6 = v(xdut.xrow15.xc6.a)
let a7 = v(xdut.xrow15.xc7.a)
let a8 = v(xdut.xrow15.xc8.a)
let a9 = v(xdut.xrow15.xc9.a)
let a10 = v(xdut.xrow15.xc10.a)
let a11 = v(xdut.xrow15.xc11.a)
let a12 = v(xdut.xrow15.xc12.a)
let a13 = v(xdut.xrow15.xc13.a)
let a14 = v(xdut.xrow15.xc14.a)
let a15 = v(xdut.xrow15.xc15.a)

* compare every output with the state its cell held before the read
* A cell between the rails at the start counts as an error, so a lost initial state cannot pass.
* A 0-cell discharges its bitline, and the slowest to lose 200 mV sets the swing time.
let found = 0
let errors = 0
let swing_worst = 0
let keep_worst = 0
foreach col 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let stored = -999
  let out = -999
  let bl_top = -999
  let bl_sense = -999
  meas tran stored find a$col at=0.5n
  meas tran out find v(dout$col) at=2.1n
  meas tran bl_top find v(bl$col) at=$&wl_up
  meas tran bl_sense find v(bl$col) at=$&sae_up
  if stored > -999 & out > -999 & bl_top > -999 & bl_sense > -999
    let found = found + 1
    if stored > 0.1 * supply & stored < 0.9 * supply
      let errors = errors + 1
    end
    if stored > half
      if out < half
        let errors = errors + 1
      end
      if bl_top - bl_sense > keep_worst
        let keep_worst = bl_top - bl_sense
      end
    else
      if out > half
        let errors = errors + 1
      end
      let swing_at = -999
      let bl_mark = bl_top - 0.2
      meas tran swing_at when v(bl$col)=$&bl_mark fall=1 from=$&wl_up
      if swing_at > wl_up
        if swing_at - wl_up > swing_worst
          let swing_worst = swing_at - wl_up
        end
      else
        let found = found - 1
      end
    end
  end
end

* VL1 of the read row
let vl1_top = -999
meas tran vl1_top max v(vl1_15) from=$&wl_up to=$&sae_up

* report the figures when every event was found
if found = 16 & wl_up > 0 & sae_up > wl_up
  print errors
  let t_swing_ns = swing_worst * 1e9
  print t_swing_ns
  let bl1_droop_v = keep_worst
  print bl1_droop_v
else
  echo "only $&found of 16 columns gave every event"
end
if vl1_top > -999
  let vl1_read_v = vl1_top
  print vl1_read_v
end
.endc
.end

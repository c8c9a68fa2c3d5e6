* Cell write and read-disturb bench
.include ../cells/sram_row.spice
.include ../cells/array_wires.spice
.include ../cells/write_driver.spice
.include ../cells/wl_driver.spice
.include ../cells/wl_replica.spice
.include ../cells/wl_boost.spice
.include ../cells/sense_amp.spice
.include ../cells/control.spice
.include ../cells/sense_delay.spice
.include stimulus/cell.spice

* 15 idle cells on one bitline
* One device with a finger for each of the 15 access devices stands for their leakage and
* capacitance, with the junctions of 15 separate devices.
.subckt column_load bl vss
xm13 bl vss vss vss sg13_lv_nmos w=7.5u l=0.2u ng=15 as=2.55p ad=2.55p ps=25.2u pd=25.2u
.ends column_load

* supplies and reference
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vreference vref_source 0 {vdd-0.15}
rreference vref_source vref 200
creference vref 0 1p

* control and sense timing
* Every phase comes from the macro's own control, clocked by the stimulus at the 4 ns minimum
* high phase. The address outputs go nowhere, because the decoder below is fixed at row 0.
xcontrol clk ce we addr0 addr1 addr2 addr3 sae wl_rep la0 la1 la2 la3 lat_open lat_close rd
+ pre_b wl_en byp_en wr_set wr_clr boost vdd 0 control
xsense_delay wl_rep rd sae vdd 0 sense_delay
xboost boost vwl vdd 0 wl_boost

* sae load of the other 15 sense amplifiers and the wire
csae sae 0 350f
cdout dout 0 20f

* access flag idle at power-up
* The macro benches clear it with two cycles of ce low. Here it starts cleared.
.ic v(xcontrol.act)=0 v(xcontrol.act_b)={vdd} v(xcontrol.act_fast)=0

* row 0 of the decoder
* These are the devices of cells/row_decoder.spice that row 0 and the replica use, with the
* address fixed at row 0 so that the predecoded inputs sit at vdd. Of the 15 idle rows only
* the devices that load row_en, byp_en and the rail are kept. The full decoder would double
* the run time of a sample.
xwr_p1 wr_mid wl_en vdd vdd sg13_lv_pmos w=1.2u l=0.26u as=0.41p ad=0.41p ps=3.08u pd=3.08u
xwr_p2 rail_off byp_en wr_mid vdd sg13_lv_pmos w=1.2u l=0.26u as=0.41p ad=0.41p ps=3.08u pd=3.08u
xwr_n1 rail_off wl_en 0 0 sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwr_n2 rail_off byp_en 0 0 sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwr_head wl_rail rail_off vwl vwl sg13_lv_pmos w=24u l=0.2u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
xwg_p1 wl_en_n wl_en vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u
xwg_n1 wl_en_n wl_en 0 0 sg13_lv_nmos w=0.4u l=0.13u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xwg_p2 row_en wl_en_n vdd vdd sg13_lv_pmos w=2.0u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xwg_n2 row_en wl_en_n 0 0 sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

xw0_p1 wl_sel_b0 row_en vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xw0_p2 wl_sel_b0 vdd vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xw0_p3 wl_sel_b0 vdd vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xw0_n1 wl_sel_b0 row_en w0_s1 0 sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xw0_n2 w0_s1 vdd w0_s2 0 sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xw0_n3 w0_s2 vdd 0 0 sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xwl0 wl_sel_b0 wl wl_rail vdd 0 wl_driver

* Each idle row loads row_en with its gate and wl_rail with the output PMOS of its
* driver, whose gate sits at vdd and whose word line is held at 0.
xidle1_p1 vdd row_en vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xidle1_n1 vdd row_en idle1_s1 0 sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xidle1_n2 idle1_s1 0 0 0 sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xidle1_po 0 vdd wl_rail wl_rail sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.7u pd=6.7u
xidle2_p1 vdd row_en vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xidle2_n1 vdd row_en idle2_s1 0 sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xidle2_n2 idle2_s1 0 0 0 sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xidle2_po 0 vdd wl_rail wl_rail sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.7u pd=6.7u
xidle3_p1 vdd row_en vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xidle3_n1 vdd row_en idle3_s1 0 sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xidle3_n2 idle3_s1 0 0 0 sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xidle3_po 0 vdd wl_rail wl_rail sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.7u pd=6.7u
xidle4_p1 vdd row_en vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xidle4_n1 vdd row_en idle4_s1 0 sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xidle4_n2 idle4_s1 0 0 0 sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xidle4_po 0 vdd wl_rail wl_rail sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.7u pd=6.7u
xidle5_p1 vdd row_en vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xidle5_n1 vdd row_en idle5_s1 0 sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xidle5_n2 idle5_s1 0 0 0 sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xidle5_po 0 vdd wl_rail wl_rail sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.7u pd=6.7u
xidle6_p1 vdd row_en vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xidle6_n1 vdd row_en idle6_s1 0 sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xidle6_n2 idle6_s1 0 0 0 sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xidle6_po 0 vdd wl_rail wl_rail sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.7u pd=6.7u
xidle7_p1 vdd row_en vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xidle7_n1 vdd row_en idle7_s1 0 sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xidle7_n2 idle7_s1 0 0 0 sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xidle7_po 0 vdd wl_rail wl_rail sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.7u pd=6.7u
xidle8_p1 vdd row_en vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xidle8_n1 vdd row_en idle8_s1 0 sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xidle8_n2 idle8_s1 0 0 0 sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xidle8_po 0 vdd wl_rail wl_rail sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.7u pd=6.7u
xidle9_p1 vdd row_en vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xidle9_n1 vdd row_en idle9_s1 0 sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xidle9_n2 idle9_s1 0 0 0 sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xidle9_po 0 vdd wl_rail wl_rail sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.7u pd=6.7u
xidle10_p1 vdd row_en vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xidle10_n1 vdd row_en idle10_s1 0 sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xidle10_n2 idle10_s1 0 0 0 sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xidle10_po 0 vdd wl_rail wl_rail sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.7u pd=6.7u
xidle11_p1 vdd row_en vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xidle11_n1 vdd row_en idle11_s1 0 sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xidle11_n2 idle11_s1 0 0 0 sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xidle11_po 0 vdd wl_rail wl_rail sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.7u pd=6.7u
xidle12_p1 vdd row_en vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xidle12_n1 vdd row_en idle12_s1 0 sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xidle12_n2 idle12_s1 0 0 0 sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xidle12_po 0 vdd wl_rail wl_rail sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.7u pd=6.7u
xidle13_p1 vdd row_en vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xidle13_n1 vdd row_en idle13_s1 0 sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xidle13_n2 idle13_s1 0 0 0 sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xidle13_po 0 vdd wl_rail wl_rail sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.7u pd=6.7u
xidle14_p1 vdd row_en vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xidle14_n1 vdd row_en idle14_s1 0 sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xidle14_n2 idle14_s1 0 0 0 sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xidle14_po 0 vdd wl_rail wl_rail sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.7u pd=6.7u
xidle15_p1 vdd row_en vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xidle15_n1 vdd row_en idle15_s1 0 sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xidle15_n2 idle15_s1 0 0 0 sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xidle15_po 0 vdd wl_rail wl_rail sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.7u pd=6.7u

xrep_p1 rep_sel_b row_en vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xrep_p2 rep_sel_b vdd vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xrep_p3 rep_sel_b vdd vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xrep_n1 rep_sel_b row_en rep_s1 0 sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xrep_n2 rep_s1 vdd rep_s2 0 sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xrep_n3 rep_s2 vdd 0 0 sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xwl_rep rep_sel_b wl_rep wl_rail vdd 0 wl_driver
xreplica wl_rep 0 wl_replica

xbn_p byp_en_n byp_en vdd vdd sg13_lv_pmos w=1.0u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbn_n byp_en_n byp_en 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xb0_pd byp 0 byp_en vdd sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xb0_nd byp 0 0 0 sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb0_nh byp byp_en_n 0 0 sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xidle1_pd 0 vdd byp_en vdd sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xidle2_pd 0 vdd byp_en vdd sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xidle3_pd 0 vdd byp_en vdd sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xidle4_pd 0 vdd byp_en vdd sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xidle5_pd 0 vdd byp_en vdd sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xidle6_pd 0 vdd byp_en vdd sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xidle7_pd 0 vdd byp_en vdd sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xidle8_pd 0 vdd byp_en vdd sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xidle9_pd 0 vdd byp_en vdd sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xidle10_pd 0 vdd byp_en vdd sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xidle11_pd 0 vdd byp_en vdd sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xidle12_pd 0 vdd byp_en vdd sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xidle13_pd 0 vdd byp_en vdd sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xidle14_pd 0 vdd byp_en vdd sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xidle15_pd 0 vdd byp_en vdd sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* selected row, cell under test in column 0
* The row's vss returns through the 24 ohm that the RC extraction of the drawn array gives the
* bypass fingers' current. It lifts VL1 from 60 to 89 mV in an all-zero read at ff.
xrow bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 wl byp vl1 vdda row_vss sram_row
rvss_return row_vss 0 24

* rest of column 0
xload0 bl0 0 column_load
xsense bl0 vref sae dout vdd 0 sense_amp

* idle cells of columns 1 to 15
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
xwrite1 din1 lat_open lat_close wr_set wr_clr bl1 vdd 0 write_driver
xwrite2 din2 lat_open lat_close wr_set wr_clr bl2 vdd 0 write_driver
xwrite3 din3 lat_open lat_close wr_set wr_clr bl3 vdd 0 write_driver
xwrite4 din4 lat_open lat_close wr_set wr_clr bl4 vdd 0 write_driver
xwrite5 din5 lat_open lat_close wr_set wr_clr bl5 vdd 0 write_driver
xwrite6 din6 lat_open lat_close wr_set wr_clr bl6 vdd 0 write_driver
xwrite7 din7 lat_open lat_close wr_set wr_clr bl7 vdd 0 write_driver
xwrite8 din8 lat_open lat_close wr_set wr_clr bl8 vdd 0 write_driver
xwrite9 din9 lat_open lat_close wr_set wr_clr bl9 vdd 0 write_driver
xwrite10 din10 lat_open lat_close wr_set wr_clr bl10 vdd 0 write_driver
xwrite11 din11 lat_open lat_close wr_set wr_clr bl11 vdd 0 write_driver
xwrite12 din12 lat_open lat_close wr_set wr_clr bl12 vdd 0 write_driver
xwrite13 din13 lat_open lat_close wr_set wr_clr bl13 vdd 0 write_driver
xwrite14 din14 lat_open lat_close wr_set wr_clr bl14 vdd 0 write_driver
xwrite15 din15 lat_open lat_close wr_set wr_clr bl15 vdd 0 write_driver

* trip point of the node-A-driven inverter
* Its input is tied to its output, which settles exactly where a DC sweep
* would find the two equal, at no cost in run time.
xtrip inverter_trip inverter_trip vdda 0 cell_inverter


.control
save vdd clk wl vwl vl1 wr_clr inverter_trip
save xrow.xc0.a xrow.xc0.b xrow.xc1.a xrow.xc1.b xrow.xc2.a xrow.xc2.b xrow.xc3.a xrow.xc3.b
save xrow.xc4.a xrow.xc4.b xrow.xc5.a xrow.xc5.b xrow.xc6.a xrow.xc6.b xrow.xc7.a xrow.xc7.b
save xrow.xc8.a xrow.xc8.b xrow.xc9.a xrow.xc9.b xrow.xc10.a xrow.xc10.b xrow.xc11.a xrow.xc11.b
save xrow.xc12.a xrow.xc12.b xrow.xc13.a xrow.xc13.b xrow.xc14.a xrow.xc14.b xrow.xc15.a xrow.xc15.b

* integrate by the trapezoidal rule, steps of at most 50 ps
* Against 30 ps steps this moves the write times by under 2% and the read-0 peak by under
* 0.1%. The direct operating point never converges here, so go straight to gmin stepping.
option method=trap
option noopiter
run
let supply = v(vdd)[0]
let half = 0.5 * supply
let low = 0.1 * supply
let high = 0.9 * supply

* find the three rising clk edges: read, write 0xFFFE, write 0xFFFF
let edge1 = -999
let edge2 = -999
let edge3 = -999
meas tran edge1 when v(clk)=$&half rise=1
meas tran edge2 when v(clk)=$&half rise=2
meas tran edge3 when v(clk)=$&half rise=3
if edge3 < 0
  echo "cell bench: the three clk edges were not found"
end

* read-0 peak, all-zero row
let zeros_before_read = 0
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let a_level = v(xrow.xc{$column}.a)[0]
  let b_level = v(xrow.xc{$column}.b)[0]
  if a_level < low & b_level > high
    let zeros_before_read = zeros_before_read + 1
  end
end
print zeros_before_read
let peak = -999
meas tran peak max v(xrow.xc0.a) from=$&edge1 to=$&edge2

* write-0 in the clear phase of the single-0 write, over the 1 of the set phase
let clear = -999
let cut_a_before_write0 = -999
let cut_b_before_write0 = -999
let a_low = -999
let b_high = -999
let wl_down = -999
let rest = -999
meas tran clear when v(wr_clr)=$&half rise=1 from=$&edge2
if clear > 0
  meas tran cut_a_before_write0 find v(xrow.xc0.a) at=$&clear
  meas tran cut_b_before_write0 find v(xrow.xc0.b) at=$&clear
  meas tran a_low when v(xrow.xc0.a)=$&low fall=1 from=$&clear
  meas tran b_high when v(xrow.xc0.b)=$&high rise=1 from=$&clear
  meas tran wl_down when v(wl)=$&half fall=1 from=$&clear
end
if wl_down > 0
  meas tran rest max v(xrow.xc0.a) from=$&wl_down to=$&edge3
end

* write-1 of the cell under test, right after the single-0 write
let wl_up = -999
let a_high = -999
let set_end = -999
meas tran wl_up when v(wl)=$&half rise=1 from=$&edge3
meas tran set_end when v(clk)=$&half fall=1 from=$&edge3
let neighbours_at_one = 0
let cut_a_before_write1 = -999
let cut_b_before_write1 = -999
let vl1_at_start = -999
if wl_up > 0
  meas tran a_high when v(xrow.xc0.a)=$&high rise=1 from=$&wl_up
  meas tran cut_a_before_write1 find v(xrow.xc0.a) at=$&wl_up
  meas tran cut_b_before_write1 find v(xrow.xc0.b) at=$&wl_up
  meas tran vl1_at_start find v(vl1) at=$&wl_up
  foreach column 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let a_level = -999
    let b_level = -999
    meas tran a_level find v(xrow.xc{$column}.a) at=$&wl_up
    meas tran b_level find v(xrow.xc{$column}.b) at=$&wl_up
    if a_level > high & b_level < low
      let neighbours_at_one = neighbours_at_one + 1
    end
  end
end

* highest level on the boosted rail or the word line
let wl_top = -999
let rail_top = -999
meas tran wl_top max v(wl)
meas tran rail_top max v(vwl)
if rail_top > wl_top
  let wl_top = rail_top
end

* report the states that the measurements assume
print neighbours_at_one
let cut_high_before_write0 = 0
if cut_a_before_write0 > high & cut_b_before_write0 > -999 & cut_b_before_write0 < low
  let cut_high_before_write0 = 1
end
print cut_high_before_write0
let cut_low_before_write1 = 0
if cut_a_before_write1 > -999 & cut_a_before_write1 < low & cut_b_before_write1 > high
  let cut_low_before_write1 = 1
end
print cut_low_before_write1

* report the figures whose events were found
if peak > -999
  let read0_peak_v = peak
  print read0_peak_v
end
if clear > 0 & a_low > clear & b_high > clear
  let t_write0_ns = (a_low - clear) * 1e9
  let write0_done = a_low
  if b_high > a_low
    let t_write0_ns = (b_high - clear) * 1e9
    let write0_done = b_high
  end
  print t_write0_ns
  if wl_down > 0
    let write0_in_window_ns = (wl_down - write0_done) * 1e9
    print write0_in_window_ns
  end
end
if wl_down > 0 & rest > -999
  let write0_rest_v = rest
  print write0_rest_v
end
if wl_up > 0 & set_end > wl_up
  let set_phase_ns = (set_end - wl_up) * 1e9
  print set_phase_ns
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
meas tran trip find v(inverter_trip) at=$&edge1
if trip > -999
  let trip_v = trip
  print trip_v
end
.endc
.end

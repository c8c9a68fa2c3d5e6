* SRAM macro 16x16

.include control.spice
.include row_decoder.spice
.include wl_boost.spice
.include wl_replica.spice
.include sram_array.spice
.include write_driver.spice
.include sense_delay.spice
.include sense_amp.spice

.subckt sram5t_16x16 clk ce we addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vref vdda vdd vss

* timing and word lines
xcontrol clk ce we addr0 addr1 addr2 addr3 sae wl_rep la0 la1 la2 la3 lat_open lat_close rd
+ pre_b wl_en byp_en wr_set wr_clr boost vdd vss control
xboost boost vwl vdd vss wl_boost
xdecoder la0 la1 la2 la3 wl_en byp_en vwl
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ byp0 byp1 byp2 byp3 byp4 byp5 byp6 byp7 byp8 byp9 byp10 byp11 byp12 byp13 byp14 byp15
+ wl_rep vdd vss row_decoder
xreplica wl_rep vss wl_replica
xsense_delay wl_rep rd sae vdd vss sense_delay

* array
* Its wire loads come with the extraction of the drawn array, which replaces this schematic.
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ byp0 byp1 byp2 byp3 byp4 byp5 byp6 byp7 byp8 byp9 byp10 byp11 byp12 byp13 byp14 byp15
+ vl1_0 vl1_1 vl1_2 vl1_3 vl1_4 vl1_5 vl1_6 vl1_7 vl1_8 vl1_9 vl1_10 vl1_11 vl1_12 vl1_13 vl1_14 vl1_15
+ pre_b vdda vss sram_array

* column periphery
xwrite0 din0 lat_open lat_close wr_set wr_clr bl0 vdd vss write_driver
xwrite1 din1 lat_open lat_close wr_set wr_clr bl1 vdd vss write_driver
xwrite2 din2 lat_open lat_close wr_set wr_clr bl2 vdd vss write_driver
xwrite3 din3 lat_open lat_close wr_set wr_clr bl3 vdd vss write_driver
xwrite4 din4 lat_open lat_close wr_set wr_clr bl4 vdd vss write_driver
xwrite5 din5 lat_open lat_close wr_set wr_clr bl5 vdd vss write_driver
xwrite6 din6 lat_open lat_close wr_set wr_clr bl6 vdd vss write_driver
xwrite7 din7 lat_open lat_close wr_set wr_clr bl7 vdd vss write_driver
xwrite8 din8 lat_open lat_close wr_set wr_clr bl8 vdd vss write_driver
xwrite9 din9 lat_open lat_close wr_set wr_clr bl9 vdd vss write_driver
xwrite10 din10 lat_open lat_close wr_set wr_clr bl10 vdd vss write_driver
xwrite11 din11 lat_open lat_close wr_set wr_clr bl11 vdd vss write_driver
xwrite12 din12 lat_open lat_close wr_set wr_clr bl12 vdd vss write_driver
xwrite13 din13 lat_open lat_close wr_set wr_clr bl13 vdd vss write_driver
xwrite14 din14 lat_open lat_close wr_set wr_clr bl14 vdd vss write_driver
xwrite15 din15 lat_open lat_close wr_set wr_clr bl15 vdd vss write_driver

xsense0 bl0 vref sae dout0 vdd vss sense_amp
xsense1 bl1 vref sae dout1 vdd vss sense_amp
xsense2 bl2 vref sae dout2 vdd vss sense_amp
xsense3 bl3 vref sae dout3 vdd vss sense_amp
xsense4 bl4 vref sae dout4 vdd vss sense_amp
xsense5 bl5 vref sae dout5 vdd vss sense_amp
xsense6 bl6 vref sae dout6 vdd vss sense_amp
xsense7 bl7 vref sae dout7 vdd vss sense_amp
xsense8 bl8 vref sae dout8 vdd vss sense_amp
xsense9 bl9 vref sae dout9 vdd vss sense_amp
xsense10 bl10 vref sae dout10 vdd vss sense_amp
xsense11 bl11 vref sae dout11 vdd vss sense_amp
xsense12 bl12 vref sae dout12 vdd vss sense_amp
xsense13 bl13 vref sae dout13 vdd vss sense_amp
xsense14 bl14 vref sae dout14 vdd vss sense_amp
xsense15 bl15 vref sae dout15 vdd vss sense_amp
.ends sram5t_16x16

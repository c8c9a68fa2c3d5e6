* Whole-macro harness
.include stimulus/power_up.spice

* supplies and reference
* vref sits 150 mV below vdda. The read-1 bitline droops by up to 40 mV before sae at ff 85 C,
* while a sampled read 0 lies at least 0.4 V below vdda at every corner, so the level sits
* nearer the read-1 side.
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
.param vref_drop=0.15
vreference vref_source 0 {vdd-vref_drop}
rreference vref_source vref 200

* decouple the reference
creference vref 0 1p


xdut clk ce we addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vref vdda vdd 0 sram5t_16x16

* output loads
cout0 dout0 0 20f
cout1 dout1 0 20f
cout2 dout2 0 20f
cout3 dout3 0 20f
cout4 dout4 0 20f
cout5 dout5 0 20f
cout6 dout6 0 20f
cout7 dout7 0 20f
cout8 dout8 0 20f
cout9 dout9 0 20f
cout10 dout10 0 20f
cout11 dout11 0 20f
cout12 dout12 0 20f
cout13 dout13 0 20f
cout14 dout14 0 20f
cout15 dout15 0 20f

* Whole-macro standby leakage and retention
.include ../cells/sram5t_16x16.spice
.include harness.spice
.include stimulus/standby.spice

.control
save clk dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 i(vdd) i(vdda) xdut.vl1_0 xdut.vl1_1 xdut.vl1_2 xdut.vl1_3 xdut.vl1_4 xdut.vl1_5 xdut.vl1_6 xdut.vl1_7 xdut.vl1_8 xdut.vl1_9 xdut.vl1_10 xdut.vl1_11 xdut.vl1_12 xdut.vl1_13 xdut.vl1_14 xdut.vl1_15
run
wrdata standby.dat clk dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 i(vdd) i(vdda) xdut.vl1_0 xdut.vl1_1 xdut.vl1_2 xdut.vl1_3 xdut.vl1_4 xdut.vl1_5 xdut.vl1_6 xdut.vl1_7 xdut.vl1_8 xdut.vl1_9 xdut.vl1_10 xdut.vl1_11 xdut.vl1_12 xdut.vl1_13 xdut.vl1_14 xdut.vl1_15
.endc

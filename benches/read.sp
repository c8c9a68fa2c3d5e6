* Whole-macro read access, energy and sense margins
.include ../cells/sram5t_16x16.spice
.include harness.spice
.include stimulus/read.spice

* The order of the vectors is the one that sram5t/figures.py expects: the sampled sense inputs
* of every column, then the VL1 rails and bypass gates of the accessed rows in row order.
.control
save clk dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 i(vdd) i(vdda) xdut.sae vref xdut.bl0 xdut.bl1 xdut.bl2 xdut.bl3 xdut.bl4 xdut.bl5 xdut.bl6 xdut.bl7 xdut.bl8 xdut.bl9 xdut.bl10 xdut.bl11 xdut.bl12 xdut.bl13 xdut.bl14 xdut.bl15 xdut.xsense0.gate_bl xdut.xsense1.gate_bl xdut.xsense2.gate_bl xdut.xsense3.gate_bl xdut.xsense4.gate_bl xdut.xsense5.gate_bl xdut.xsense6.gate_bl xdut.xsense7.gate_bl xdut.xsense8.gate_bl xdut.xsense9.gate_bl xdut.xsense10.gate_bl xdut.xsense11.gate_bl xdut.xsense12.gate_bl xdut.xsense13.gate_bl xdut.xsense14.gate_bl xdut.xsense15.gate_bl xdut.xsense0.gate_ref xdut.xsense1.gate_ref xdut.xsense2.gate_ref xdut.xsense3.gate_ref xdut.xsense4.gate_ref xdut.xsense5.gate_ref xdut.xsense6.gate_ref xdut.xsense7.gate_ref xdut.xsense8.gate_ref xdut.xsense9.gate_ref xdut.xsense10.gate_ref xdut.xsense11.gate_ref xdut.xsense12.gate_ref xdut.xsense13.gate_ref xdut.xsense14.gate_ref xdut.xsense15.gate_ref xdut.vl1_0 xdut.vl1_1 xdut.vl1_2 xdut.vl1_14 xdut.vl1_15 xdut.byp0 xdut.byp1 xdut.byp2 xdut.byp14 xdut.byp15
run
wrdata read.dat clk dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 i(vdd) i(vdda) xdut.sae vref xdut.bl0 xdut.bl1 xdut.bl2 xdut.bl3 xdut.bl4 xdut.bl5 xdut.bl6 xdut.bl7 xdut.bl8 xdut.bl9 xdut.bl10 xdut.bl11 xdut.bl12 xdut.bl13 xdut.bl14 xdut.bl15 xdut.xsense0.gate_bl xdut.xsense1.gate_bl xdut.xsense2.gate_bl xdut.xsense3.gate_bl xdut.xsense4.gate_bl xdut.xsense5.gate_bl xdut.xsense6.gate_bl xdut.xsense7.gate_bl xdut.xsense8.gate_bl xdut.xsense9.gate_bl xdut.xsense10.gate_bl xdut.xsense11.gate_bl xdut.xsense12.gate_bl xdut.xsense13.gate_bl xdut.xsense14.gate_bl xdut.xsense15.gate_bl xdut.xsense0.gate_ref xdut.xsense1.gate_ref xdut.xsense2.gate_ref xdut.xsense3.gate_ref xdut.xsense4.gate_ref xdut.xsense5.gate_ref xdut.xsense6.gate_ref xdut.xsense7.gate_ref xdut.xsense8.gate_ref xdut.xsense9.gate_ref xdut.xsense10.gate_ref xdut.xsense11.gate_ref xdut.xsense12.gate_ref xdut.xsense13.gate_ref xdut.xsense14.gate_ref xdut.xsense15.gate_ref xdut.vl1_0 xdut.vl1_1 xdut.vl1_2 xdut.vl1_14 xdut.vl1_15 xdut.byp0 xdut.byp1 xdut.byp2 xdut.byp14 xdut.byp15
.endc

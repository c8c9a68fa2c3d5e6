* Whole-macro read access, energy and sense margins
.include ../cells/sram5t_16x16.spice
.include harness.spice
.include stimulus/read.spice

* The VL1 rails and bypass gates are those of the accessed rows, 0 and 15, in the order
* that sram5t/figures.py expects.
.control
save clk dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 i(vdd) i(vdda) xdut.sae vref xdut.bl0 xdut.bl1 xdut.bl2 xdut.bl3 xdut.bl4 xdut.bl5 xdut.bl6 xdut.bl7 xdut.bl8 xdut.bl9 xdut.bl10 xdut.bl11 xdut.bl12 xdut.bl13 xdut.bl14 xdut.bl15 xdut.vl1_0 xdut.vl1_15 xdut.byp0 xdut.byp15
run
wrdata read.dat clk dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 i(vdd) i(vdda) xdut.sae vref xdut.bl0 xdut.bl1 xdut.bl2 xdut.bl3 xdut.bl4 xdut.bl5 xdut.bl6 xdut.bl7 xdut.bl8 xdut.bl9 xdut.bl10 xdut.bl11 xdut.bl12 xdut.bl13 xdut.bl14 xdut.bl15 xdut.vl1_0 xdut.vl1_15 xdut.byp0 xdut.byp15
.endc

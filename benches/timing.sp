* Whole-macro setup and hold
.include ../cells/sram5t_16x16.spice
.include harness.spice
.include stimulus/timing.spice

.control
set num_threads=1
echo "timing bench: inputs settle exactly at the setup time and leave exactly at the hold time"
save clk dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
run
echo "timing bench: writing the outputs"
wrdata timing.dat clk dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
.endc

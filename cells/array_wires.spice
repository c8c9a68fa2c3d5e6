* Array wiring
.subckt array_wires bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ byp0 byp1 byp2 byp3 byp4 byp5 byp6 byp7 byp8 byp9 byp10 byp11 byp12 byp13 byp14 byp15
+ vl1_0 vl1_1 vl1_2 vl1_3 vl1_4 vl1_5 vl1_6 vl1_7 vl1_8 vl1_9 vl1_10 vl1_11 vl1_12 vl1_13 vl1_14 vl1_15
+ vss
* Wire capacitance of row 15 and of the worst bitline (column 15) of the drawn array,
* from its capacitance-only extraction. The macro simulates the extracted array itself;
* these loads serve the cell bench, which stays on the schematic.

* bitlines, Metal3
cbl0 bl0 vss 9.33f
cbl1 bl1 vss 9.33f
cbl2 bl2 vss 9.33f
cbl3 bl3 vss 9.33f
cbl4 bl4 vss 9.33f
cbl5 bl5 vss 9.33f
cbl6 bl6 vss 9.33f
cbl7 bl7 vss 9.33f
cbl8 bl8 vss 9.33f
cbl9 bl9 vss 9.33f
cbl10 bl10 vss 9.33f
cbl11 bl11 vss 9.33f
cbl12 bl12 vss 9.33f
cbl13 bl13 vss 9.33f
cbl14 bl14 vss 9.33f
cbl15 bl15 vss 9.33f

* word lines, Metal2 with a poly contact in every cell
cwl0 wl0 vss 12.3f
cwl1 wl1 vss 12.3f
cwl2 wl2 vss 12.3f
cwl3 wl3 vss 12.3f
cwl4 wl4 vss 12.3f
cwl5 wl5 vss 12.3f
cwl6 wl6 vss 12.3f
cwl7 wl7 vss 12.3f
cwl8 wl8 vss 12.3f
cwl9 wl9 vss 12.3f
cwl10 wl10 vss 12.3f
cwl11 wl11 vss 12.3f
cwl12 wl12 vss 12.3f
cwl13 wl13 vss 12.3f
cwl14 wl14 vss 12.3f
cwl15 wl15 vss 12.3f

* bypass gate lines, poly strapped to Metal5
cbyp0 byp0 vss 23.3f
cbyp1 byp1 vss 23.3f
cbyp2 byp2 vss 23.3f
cbyp3 byp3 vss 23.3f
cbyp4 byp4 vss 23.3f
cbyp5 byp5 vss 23.3f
cbyp6 byp6 vss 23.3f
cbyp7 byp7 vss 23.3f
cbyp8 byp8 vss 23.3f
cbyp9 byp9 vss 23.3f
cbyp10 byp10 vss 23.3f
cbyp11 byp11 vss 23.3f
cbyp12 byp12 vss 23.3f
cbyp13 byp13 vss 23.3f
cbyp14 byp14 vss 23.3f
cbyp15 byp15 vss 23.3f

* VL1 rails, Metal4
cvl1_0 vl1_0 vss 17.7f
cvl1_1 vl1_1 vss 17.7f
cvl1_2 vl1_2 vss 17.7f
cvl1_3 vl1_3 vss 17.7f
cvl1_4 vl1_4 vss 17.7f
cvl1_5 vl1_5 vss 17.7f
cvl1_6 vl1_6 vss 17.7f
cvl1_7 vl1_7 vss 17.7f
cvl1_8 vl1_8 vss 17.7f
cvl1_9 vl1_9 vss 17.7f
cvl1_10 vl1_10 vss 17.7f
cvl1_11 vl1_11 vss 17.7f
cvl1_12 vl1_12 vss 17.7f
cvl1_13 vl1_13 vss 17.7f
cvl1_14 vl1_14 vss 17.7f
cvl1_15 vl1_15 vss 17.7f

* word line to VL1, the largest coupling of a row
cwl_vl1_0 wl0 vl1_0 4.5f
cwl_vl1_1 wl1 vl1_1 4.5f
cwl_vl1_2 wl2 vl1_2 4.5f
cwl_vl1_3 wl3 vl1_3 4.5f
cwl_vl1_4 wl4 vl1_4 4.5f
cwl_vl1_5 wl5 vl1_5 4.5f
cwl_vl1_6 wl6 vl1_6 4.5f
cwl_vl1_7 wl7 vl1_7 4.5f
cwl_vl1_8 wl8 vl1_8 4.5f
cwl_vl1_9 wl9 vl1_9 4.5f
cwl_vl1_10 wl10 vl1_10 4.5f
cwl_vl1_11 wl11 vl1_11 4.5f
cwl_vl1_12 wl12 vl1_12 4.5f
cwl_vl1_13 wl13 vl1_13 4.5f
cwl_vl1_14 wl14 vl1_14 4.5f
cwl_vl1_15 wl15 vl1_15 4.5f
.ends array_wires

* Estimated array wiring
.subckt array_wires bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ byp0 byp1 byp2 byp3 byp4 byp5 byp6 byp7 byp8 byp9 byp10 byp11 byp12 byp13 byp14 byp15
+ vl1_0 vl1_1 vl1_2 vl1_3 vl1_4 vl1_5 vl1_6 vl1_7 vl1_8 vl1_9 vl1_10 vl1_11 vl1_12 vl1_13 vl1_14 vl1_15
+ vss
* The lengths assume a 2.8 um column pitch, a 2.4 um row pitch, 6 um of row end
* for the footer and 8 um of column end for the precharge, driver and sense
* amplifier. Replace them with extracted values once the array is drawn.

* bitlines, 46 um at 0.2 fF/um
cbl0 bl0 vss 9.2f
cbl1 bl1 vss 9.2f
cbl2 bl2 vss 9.2f
cbl3 bl3 vss 9.2f
cbl4 bl4 vss 9.2f
cbl5 bl5 vss 9.2f
cbl6 bl6 vss 9.2f
cbl7 bl7 vss 9.2f
cbl8 bl8 vss 9.2f
cbl9 bl9 vss 9.2f
cbl10 bl10 vss 9.2f
cbl11 bl11 vss 9.2f
cbl12 bl12 vss 9.2f
cbl13 bl13 vss 9.2f
cbl14 bl14 vss 9.2f
cbl15 bl15 vss 9.2f

* word lines, 51 um at 0.2 fF/um
cwl0 wl0 vss 10.2f
cwl1 wl1 vss 10.2f
cwl2 wl2 vss 10.2f
cwl3 wl3 vss 10.2f
cwl4 wl4 vss 10.2f
cwl5 wl5 vss 10.2f
cwl6 wl6 vss 10.2f
cwl7 wl7 vss 10.2f
cwl8 wl8 vss 10.2f
cwl9 wl9 vss 10.2f
cwl10 wl10 vss 10.2f
cwl11 wl11 vss 10.2f
cwl12 wl12 vss 10.2f
cwl13 wl13 vss 10.2f
cwl14 wl14 vss 10.2f
cwl15 wl15 vss 10.2f

* bypass gate lines, 51 um at 0.2 fF/um
cbyp0 byp0 vss 10.2f
cbyp1 byp1 vss 10.2f
cbyp2 byp2 vss 10.2f
cbyp3 byp3 vss 10.2f
cbyp4 byp4 vss 10.2f
cbyp5 byp5 vss 10.2f
cbyp6 byp6 vss 10.2f
cbyp7 byp7 vss 10.2f
cbyp8 byp8 vss 10.2f
cbyp9 byp9 vss 10.2f
cbyp10 byp10 vss 10.2f
cbyp11 byp11 vss 10.2f
cbyp12 byp12 vss 10.2f
cbyp13 byp13 vss 10.2f
cbyp14 byp14 vss 10.2f
cbyp15 byp15 vss 10.2f

* VL1 rails, 51 um at 0.15 fF/um
cvl1_0 vl1_0 vss 7.6f
cvl1_1 vl1_1 vss 7.6f
cvl1_2 vl1_2 vss 7.6f
cvl1_3 vl1_3 vss 7.6f
cvl1_4 vl1_4 vss 7.6f
cvl1_5 vl1_5 vss 7.6f
cvl1_6 vl1_6 vss 7.6f
cvl1_7 vl1_7 vss 7.6f
cvl1_8 vl1_8 vss 7.6f
cvl1_9 vl1_9 vss 7.6f
cvl1_10 vl1_10 vss 7.6f
cvl1_11 vl1_11 vss 7.6f
cvl1_12 vl1_12 vss 7.6f
cvl1_13 vl1_13 vss 7.6f
cvl1_14 vl1_14 vss 7.6f
cvl1_15 vl1_15 vss 7.6f
.ends array_wires

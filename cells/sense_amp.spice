* Bitline sense amplifier
.subckt sense_amp bl vref sae dout vdd vss

* sampling switches
* The inputs are sampled onto gate_bl and gate_ref when sae rises, so the charge that the input
* pair draws as the tail turns on stays off bl. Without them bl dropped by 140 mV per sense.
xsm_bl gate_bl sae bl vdd sg13_lv_pmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xsm_ref gate_ref sae vref vdd sg13_lv_pmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* hold capacitors
* A few fF each limits the droop of the sampled gates as the tail falls. PMOS gates over an
* n-well at vdd carry no bias while bl sits at vdd, so unlike an NMOS gate (1.8 nA from bl at
* ff 85 C) they draw no tunnelling current in standby.
xcl_bl vdd gate_bl vdd vdd sg13_lv_pmos w=2.0u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcl_ref vdd gate_ref vdd vdd sg13_lv_pmos w=2.0u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* clocked tail
* Two devices in series hold the standby leakage of the tail path near 3.6 nA at ff 85 C.
xtail1 tail sae tail_stack vss sg13_lv_nmos w=6.0u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xtail2 tail_stack sae vss vss sg13_lv_nmos w=6.0u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* input pair
* 0.78 um2 each, 6.2 mV of offset sigma for the pair.
xin_bl mid_bl gate_bl tail vss sg13_lv_nmos w=3.0u l=0.26u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xin_ref mid_ref gate_ref tail vss sg13_lv_nmos w=3.0u l=0.26u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* cross-coupled latch
* The NMOS pair refers its mismatch to the input one to one, so it gets 1.04 um2 each.
xnl_bl out_bl out_ref mid_bl vss sg13_lv_nmos w=4.0u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnl_ref out_ref out_bl mid_ref vss sg13_lv_nmos w=4.0u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpl_bl out_bl out_ref vdd vdd sg13_lv_pmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpl_ref out_ref out_bl vdd vdd sg13_lv_pmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reset while sae is low
* mid_bl and mid_ref are only equalized, so they start a sense near vdd less a threshold.
* Left unequalized they kept a memory of the last decision and the threshold dithered by 6 mV.
xrs_bl out_bl sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrs_ref out_ref sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xeq mid_bl sae mid_ref vdd sg13_lv_pmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* matched buffers
* Equal loads on out_bl and out_ref whatever the state of the output latch. A 0.26 um PMOS
* at half the width of a 0.5 um one leaks the same at ff 85 C and drives the same, with a
* quarter of the gate load. The 1.6/0.5 um buffers slowed the latch to 0.36 ns at ss 85 C.
xbp_set set out_bl vdd vdd sg13_lv_pmos w=0.8u l=0.26u as=0.27p ad=0.27p ps=2.28u pd=2.28u
xbn_set set out_bl vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xbp_reset reset out_ref vdd vdd sg13_lv_pmos w=0.8u l=0.26u as=0.27p ad=0.27p ps=2.28u pd=2.28u
xbn_reset reset out_ref vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* output latch
* The feedback devices are weak, because the latch only holds between senses and the set and
* reset pull-downs flip it.
xhp1 stack_hold reset vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.82p ad=0.82p ps=5.48u pd=5.48u
xhp2 hold hold_b stack_hold vdd sg13_lv_pmos w=1.2u l=0.26u as=0.41p ad=0.41p ps=3.08u pd=3.08u
xhn1 hold reset vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xhn2 hold hold_b vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.07p ad=0.07p ps=1.08u pd=1.08u
xkp1 stack_hold_b set vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.82p ad=0.82p ps=5.48u pd=5.48u
xkp2 hold_b hold stack_hold_b vdd sg13_lv_pmos w=1.2u l=0.26u as=0.41p ad=0.41p ps=3.08u pd=3.08u
xkn1 hold_b set vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xkn2 hold_b hold vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.07p ad=0.07p ps=1.08u pd=1.08u

* output driver
* dout holds its value through standby, so one side of the driver is always off. A 0.26 um
* PMOS and a stacked NMOS leak about half as much as minimum channels at ff 85 C. The 3/0.5 um
* PMOS that leaked the same put 1.3 ns between sae and dout at ss 85 C.
xdp dout hold_b vdd vdd sg13_lv_pmos w=1.5u l=0.26u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xdn1 dout hold_b dn_s vss sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.34p ps=4.68u pd=0.34u
xdn2 dn_s hold_b vss vss sg13_lv_nmos w=2.0u l=0.13u as=0.34p ad=0.68p ps=0.34u pd=4.68u
.ends sense_amp

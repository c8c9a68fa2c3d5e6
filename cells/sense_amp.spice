* Bitline sense amplifier
.subckt sense_amp bl vref sae dout vdd vss

* sampling switches
* The inputs are sampled onto gate_bl and gate_ref when sae rises, so the charge that the input
* pair draws as the tail turns on stays off bl. Without them bl dropped by 140 mV per sense.
xsm_bl gate_bl sae bl vdd sg13_lv_pmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xsm_ref gate_ref sae vref vdd sg13_lv_pmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* hold capacitors
* A few fF each limits the droop of the sampled gates as the tail falls. They are MIM, because
* the PMOS gates used before went from depletion into inversion as the sampled gates drooped
* by 0.4 V at ff 85 C. The held difference then fell by a third during the sense and the offset
* sigma there was 21 mV. An NMOS gate would draw 1.8 nA from bl in standby at ff 85 C.
xcl_bl gate_bl vss cap_cmim w=1.63u l=1.63u
xcl_ref gate_ref vss cap_cmim w=1.63u l=1.63u

* clocked tail
* Two devices in series hold the standby leakage of the tail path near 3.5 nA at ff 85 C. The
* wider input pair lifts the tail node in standby, so the tail is 5.8 um rather than 6 um to
* keep that leakage below what it was under the 3 um pair. Each device is two 2.9 um fingers
* on either side of a shared drain.
xtail1 tail sae tail_stack vss sg13_lv_nmos w=5.8u l=0.13u ng=2 as=1.97p ad=1.10p ps=12.96u pd=6.56u
xtail2 tail_stack sae vss vss sg13_lv_nmos w=5.8u l=0.13u ng=2 as=1.97p ad=1.10p ps=12.96u pd=6.56u

* input pair
* 1.04 um2 each, 5.4 mV of threshold sigma for the pair. The width above 3 um also speeds the
* first part of the sense, which pays for the longer latch PMOS.
xin_bl mid_bl gate_bl tail vss sg13_lv_nmos w=4.0u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xin_ref mid_ref gate_ref tail vss sg13_lv_nmos w=4.0u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* cross-coupled latch
* The NMOS pair refers its mismatch to the input one to one, so it gets 1.04 um2 each.
xnl_bl out_bl out_ref mid_bl vss sg13_lv_nmos w=4.0u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnl_ref out_ref out_bl mid_ref vss sg13_lv_nmos w=4.0u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* The PMOS pair turns on early at ff 85 C, where a 2 nm length mismatch at 0.13 um moved the
* offset by 6 mV. At 0.14 um it moves it by 4 mV. From 0.15 um the resolution at ss 85 C is
* slower than it was at 0.13 um, even with the wider input pair.
xpl_bl out_bl out_ref vdd vdd sg13_lv_pmos w=2.0u l=0.14u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpl_ref out_ref out_bl vdd vdd sg13_lv_pmos w=2.0u l=0.14u as=0.68p ad=0.68p ps=4.68u pd=4.68u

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

* Bitline sense amplifier
.subckt sense_amp bl vref sae dout vdd vss

* sampling switches
* The inputs are sampled onto gate_bl and gate_ref when sae rises, so the charge that the input
* pair draws as the tail turns on stays off bl. Without them bl dropped by 140 mV per sense.
xsm_bl gate_bl sae bl vdd sg13_lv_pmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xsm_ref gate_ref sae vref vdd sg13_lv_pmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* hold capacitors
* About 4 fF each limits the droop of the sampled gates as the tail falls.
xcl_bl vss gate_bl vss vss sg13_lv_nmos w=0.3u l=1.0u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xcl_ref vss gate_ref vss vss sg13_lv_nmos w=0.3u l=1.0u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* clocked tail
xtail tail sae vss vss sg13_lv_nmos w=4.0u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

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
* Equal loads on out_bl and out_ref whatever the state of the output latch.
xbp_set set out_bl vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xbn_set set out_bl vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xbp_reset reset out_ref vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xbn_reset reset out_ref vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* output latch
xhp1 stack_hold reset vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.54p ad=0.54p ps=3.88u pd=3.88u
xhp2 hold hold_b stack_hold vdd sg13_lv_pmos w=1.6u l=0.13u as=0.54p ad=0.54p ps=3.88u pd=3.88u
xhn1 hold reset vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xhn2 hold hold_b vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xkp1 stack_hold_b set vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.54p ad=0.54p ps=3.88u pd=3.88u
xkp2 hold_b hold stack_hold_b vdd sg13_lv_pmos w=1.6u l=0.13u as=0.54p ad=0.54p ps=3.88u pd=3.88u
xkn1 hold_b set vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xkn2 hold_b hold vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.14p ad=0.14p ps=1.48u pd=1.48u

* output driver
xdp dout hold_b vdd vdd sg13_lv_pmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdn dout hold_b vss vss sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends sense_amp

* Word-line boost
.subckt wl_boost boost vwl vdd vss

* delay the kick
* The hold device must be fully off before the plate moves, or part of the kick leaks back
* to vdd and vwl undershoots when the kick ends. The 0.26 um pull-ups set the delay of the
* rising edge, and the pull-downs stay at minimum length, which leaks least in this kit.
xda_p arm1 boost vdd vdd sg13_lv_pmos w=0.4u l=0.26u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xda_n arm1 boost vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xdb_p arm2 arm1 vdd vdd sg13_lv_pmos w=0.4u l=0.26u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xdb_n arm2 arm1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xdc_p arm3 arm2 vdd vdd sg13_lv_pmos w=0.4u l=0.26u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xdc_n arm3 arm2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xdd_p armed arm3 vdd vdd sg13_lv_pmos w=0.4u l=0.26u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xdd_n armed arm3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* gate the kick, which ends as soon as boost falls
xkg_p1 kick_b boost vdd vdd sg13_lv_pmos w=1.5u l=0.15u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xkg_p2 kick_b armed vdd vdd sg13_lv_pmos w=0.6u l=0.15u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xkg_n1 kick_b boost kg_s vss sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkg_n2 kg_s armed vss vss sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* drive the bottom plate
* slow long pull-up, so that vwl overshoots the word line by little and leaks little when off
xkd_p plate kick_b vdd vdd sg13_lv_pmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u
* wide pull-down, so that the boost ends before wr_clr rises
xkd_n plate kick_b vss vss sg13_lv_nmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* kick capacitor
* A MIM capacitor keeps the kick a fixed fraction of VDD. A MOS capacitor loses its channel
* near the end of the swing, so its kick grew by a fifth from ss at 1.14 V to ff at 1.32 V,
* which is the whole room between +0.13 V at 1.14 V and 1.5 V at 1.32 V. The kit's cap_cmim
* corners also move the right way, down at ff and up at ss. About 14 fF against the rail,
* the selected and replica word lines and the drivers gives 0.144 V at sf 1.14 V and a peak
* of 1.49 V at fs and sf at 1.32 V.
xkick vwl plate cap_cmim w=3.08u l=3.08u

* release the hold while boost or the kick is high
xhr_p1 hr_m boost vdd vdd sg13_lv_pmos w=0.8u l=0.15u as=0.27p ad=0.27p ps=2.28u pd=2.28u
xhr_p2 hold_on plate hr_m vdd sg13_lv_pmos w=0.8u l=0.15u as=0.27p ad=0.27p ps=2.28u pd=2.28u
xhr_n1 hold_on boost vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xhr_n2 hold_on plate vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.14p ad=0.14p ps=1.48u pd=1.48u

* drive the hold gate
* The gate is charged from vdd, not from vwl, because its 50 fF taken from vwl cost 70 mV
* of the boost. With its gate at vdd the hold device is only a subthreshold path back to vdd
* while vwl is boosted.
* The pull-up is off in standby, so it takes a 0.26 um channel rather than a minimum one.
xhg_p hold_gate hold_on vdd vdd sg13_lv_pmos w=4.0u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xhg_n hold_gate hold_on vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* hold vwl at vdd
* Every word-line charge passes through this device, so it is as wide as the rail header.
xhold vwl hold_gate vdd vwl sg13_lv_pmos w=24u l=0.13u as=8.16p ad=8.16p ps=48.68u pd=48.68u
.ends wl_boost

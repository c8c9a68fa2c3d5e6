* Word-line boost
.subckt wl_boost boost vwl vdd vss

* delay the kick
* The hold device must be fully off before the plate moves, or part of the kick leaks back
* to vdd and vwl undershoots when the kick ends. Two stages are enough after the fast hold
* release below. The 0.26 um pull-ups set the delay of the rising edge, and the pull-downs
* stay at minimum length, which leaks least in this kit.
xda_p arm1 boost vdd vdd sg13_lv_pmos w=0.4u l=0.26u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xda_n arm1 boost vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xdb_p armed arm1 vdd vdd sg13_lv_pmos w=0.4u l=0.26u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xdb_n armed arm1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* gate the kick, which ends as soon as boost falls
xkg_p1 kick_b boost vdd vdd sg13_lv_pmos w=1.5u l=0.15u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xkg_p2 kick_b armed vdd vdd sg13_lv_pmos w=0.6u l=0.15u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xkg_n1 kick_b boost kg_s vss sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkg_n2 kg_s armed vss vss sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* drive the bottom plate
* The kick must land early in the set phase, so the pull-up is wide. Its 0.26 um channel keeps
* the off leakage near 2 nA at ff 85 C.
xkd_p plate kick_b vdd vdd sg13_lv_pmos w=3u l=0.26u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* wide pull-down, so that the boost ends before wr_clr rises
xkd_n plate kick_b vss vss sg13_lv_nmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* kick capacitor
* A MIM capacitor keeps the kick a fixed fraction of VDD, and its corners move the right way,
* down at ff and up at ss. Its size is set by the peak of vwl at ss, 1.32 V, -40 C, where the
* slow devices and the large capacitor corner meet. It must stay below 1.5 V there (1.497 V).
xkick vwl plate cap_cmim w=3.10u l=3.10u

* release the hold while boost or the kick is high
xhr_p1 hr_m boost vdd vdd sg13_lv_pmos w=0.8u l=0.15u as=0.27p ad=0.27p ps=2.28u pd=2.28u
xhr_p2 hold_on plate hr_m vdd sg13_lv_pmos w=0.8u l=0.15u as=0.27p ad=0.27p ps=2.28u pd=2.28u
xhr_n1 hold_on boost vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u
xhr_n2 hold_on plate vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.14p ad=0.14p ps=1.48u pd=1.48u

* drive the hold gate
* The gate is charged from vdd, not from vwl, because its 50 fF taken from vwl cost 70 mV
* of the boost. With its gate at vdd the hold device is only a subthreshold path back to vdd
* while vwl is boosted.
* The pull-up is off in standby, so it takes a 0.26 um channel rather than a minimum one. It
* is wide, with a wide pull-down on hold_on, so that the hold is off soon after boost rises.
xhg_p hold_gate hold_on vdd vdd sg13_lv_pmos w=8.0u l=0.26u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xhg_n hold_gate hold_on vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* hold vwl at vdd
* Every word-line charge passes through this device, so it is as wide as the rail header.
xhold vwl hold_gate vdd vwl sg13_lv_pmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
.ends wl_boost

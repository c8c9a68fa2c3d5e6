* Sense-enable delay
.subckt sense_delay wl_en rd sae vdd vss

* delay wl_en
* Stacked pull-downs and long pull-ups give slow stages that leak little. Four stages leave
* the bitline more than four times the 200 mV it needs at the slow corner.
xd1_p tap1 wl_en vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xd1_n1 tap1 wl_en tap1_s1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xd1_n2 tap1_s1 wl_en tap1_s2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xd1_n3 tap1_s2 wl_en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xd2_p tap2 tap1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xd2_n1 tap2 tap1 tap2_s1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xd2_n2 tap2_s1 tap1 tap2_s2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xd2_n3 tap2_s2 tap1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xd3_p tap3 tap2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xd3_n1 tap3 tap2 tap3_s1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xd3_n2 tap3_s1 tap2 tap3_s2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xd3_n3 tap3_s2 tap2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xd4_p tap4 tap3 vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xd4_n1 tap4 tap3 tap4_s1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xd4_n2 tap4_s1 tap3 tap4_s2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xd4_n3 tap4_s2 tap3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* gate with rd, which ends sae with the access
xsn_p1 sae_b tap4 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xsn_p2 sae_b rd vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xsn_n1 sae_b tap4 sn_s1 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsn_n2 sn_s1 rd vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* drive sae
* The load is 16 sense amplifiers and the wire, about 370 fF.
xsd_p sae sae_b vdd vdd sg13_lv_pmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xsd_n sae sae_b vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends sense_delay

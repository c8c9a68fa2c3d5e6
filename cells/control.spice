* Access control
.subckt control clk ce we a0 a1 a2 a3 sae wl_rep la0 la1 la2 la3 lat_en rd
+ pre_b wl_en byp_en wr_set wr_clr kick vdd vss

* invert clk
xck_p clock_b clk vdd vdd sg13_lv_pmos w=1u l=0.15u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xck_n clock_b clk vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* open the input latches
* The latches take lat_open and lat_close directly, so they close within two gates of the
* rising clk edge and the loaded lat_en output stays out of the hold path. The lat_en
* pull-down is stacked because lat_en is high, and that device off, between accesses.
xle_p1 le_m1 clk vdd vdd sg13_lv_pmos w=2u l=0.15u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xle_p2 lat_open act_late le_m1 vdd sg13_lv_pmos w=2u l=0.15u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xle_n1 lat_open clk vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xle_n2 lat_open act_late vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlc_p lat_close lat_open vdd vdd sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlc_n lat_close lat_open vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xlb_p lat_en lat_close vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xlb_n1 lat_en lat_close lb_s vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xlb_n2 lb_s lat_close vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* latch ce
xce_tn ce_node lat_open ce vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xce_tp ce_node lat_close ce vdd sg13_lv_pmos w=0.3u l=0.2u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xce_i_p ce_b ce_node vdd vdd sg13_lv_pmos w=0.4u l=0.26u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xce_i_n ce_b ce_node vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xce_f_p ce_fb ce_b vdd vdd sg13_lv_pmos w=0.3u l=0.26u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xce_f_n ce_fb ce_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xce_gn ce_node lat_close ce_fb vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xce_gp ce_node lat_open ce_fb vdd sg13_lv_pmos w=0.3u l=0.2u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xce_o_p ce_l ce_b vdd vdd sg13_lv_pmos w=0.6u l=0.26u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xce_o_n ce_l ce_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* latch we
xwe_tn we_node lat_open we vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xwe_tp we_node lat_close we vdd sg13_lv_pmos w=0.3u l=0.2u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xwe_i_p we_b we_node vdd vdd sg13_lv_pmos w=0.4u l=0.26u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xwe_i_n we_b we_node vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xwe_f_p we_fb we_b vdd vdd sg13_lv_pmos w=0.3u l=0.26u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xwe_f_n we_fb we_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xwe_gn we_node lat_close we_fb vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xwe_gp we_node lat_open we_fb vdd sg13_lv_pmos w=0.3u l=0.2u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xwe_o_p we_l we_b vdd vdd sg13_lv_pmos w=0.6u l=0.26u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xwe_o_n we_l we_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* latch a0
xa0_tn a0_node lat_open a0 vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xa0_tp a0_node lat_close a0 vdd sg13_lv_pmos w=0.3u l=0.2u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xa0_i_p a0_b a0_node vdd vdd sg13_lv_pmos w=0.4u l=0.26u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xa0_i_n a0_b a0_node vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xa0_f_p a0_fb a0_b vdd vdd sg13_lv_pmos w=0.3u l=0.26u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xa0_f_n a0_fb a0_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xa0_gn a0_node lat_close a0_fb vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xa0_gp a0_node lat_open a0_fb vdd sg13_lv_pmos w=0.3u l=0.2u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xa0_o_p la0 a0_b vdd vdd sg13_lv_pmos w=0.6u l=0.26u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xa0_o_n la0 a0_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* latch a1
xa1_tn a1_node lat_open a1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xa1_tp a1_node lat_close a1 vdd sg13_lv_pmos w=0.3u l=0.2u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xa1_i_p a1_b a1_node vdd vdd sg13_lv_pmos w=0.4u l=0.26u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xa1_i_n a1_b a1_node vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xa1_f_p a1_fb a1_b vdd vdd sg13_lv_pmos w=0.3u l=0.26u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xa1_f_n a1_fb a1_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xa1_gn a1_node lat_close a1_fb vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xa1_gp a1_node lat_open a1_fb vdd sg13_lv_pmos w=0.3u l=0.2u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xa1_o_p la1 a1_b vdd vdd sg13_lv_pmos w=0.6u l=0.26u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xa1_o_n la1 a1_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* latch a2
xa2_tn a2_node lat_open a2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xa2_tp a2_node lat_close a2 vdd sg13_lv_pmos w=0.3u l=0.2u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xa2_i_p a2_b a2_node vdd vdd sg13_lv_pmos w=0.4u l=0.26u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xa2_i_n a2_b a2_node vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xa2_f_p a2_fb a2_b vdd vdd sg13_lv_pmos w=0.3u l=0.26u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xa2_f_n a2_fb a2_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xa2_gn a2_node lat_close a2_fb vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xa2_gp a2_node lat_open a2_fb vdd sg13_lv_pmos w=0.3u l=0.2u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xa2_o_p la2 a2_b vdd vdd sg13_lv_pmos w=0.6u l=0.26u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xa2_o_n la2 a2_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* latch a3
xa3_tn a3_node lat_open a3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xa3_tp a3_node lat_close a3 vdd sg13_lv_pmos w=0.3u l=0.2u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xa3_i_p a3_b a3_node vdd vdd sg13_lv_pmos w=0.4u l=0.26u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xa3_i_n a3_b a3_node vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xa3_f_p a3_fb a3_b vdd vdd sg13_lv_pmos w=0.3u l=0.26u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xa3_f_n a3_fb a3_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xa3_gn a3_node lat_close a3_fb vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xa3_gp a3_node lat_open a3_fb vdd sg13_lv_pmos w=0.3u l=0.2u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xa3_o_p la3 a3_b vdd vdd sg13_lv_pmos w=0.6u l=0.26u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xa3_o_n la3 a3_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* arm the next start
* armed is set while the latches are open and cleared once the access starts, so a clk
* that stays high after the access has ended cannot start another one.
xar_p1 ar_m1 act_late vdd vdd sg13_lv_pmos w=0.6u l=0.26u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xar_p2 armed armed_b ar_m1 vdd sg13_lv_pmos w=0.6u l=0.26u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xar_n1 armed act_late vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xar_n2 armed armed_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xab_p1 ab_m1 lat_open vdd vdd sg13_lv_pmos w=0.6u l=0.26u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xab_p2 armed_b armed ab_m1 vdd sg13_lv_pmos w=0.6u l=0.26u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xab_n1 armed_b lat_open vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xab_n2 armed_b armed vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* start an access
xgo_p1 go_b clk vdd vdd sg13_lv_pmos w=0.6u l=0.15u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xgo_p2 go_b ce_l vdd vdd sg13_lv_pmos w=0.6u l=0.15u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xgo_p3 go_b armed vdd vdd sg13_lv_pmos w=0.6u l=0.15u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xgo_n1 go_b clk go_s1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xgo_n2 go_s1 ce_l go_s2 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xgo_n3 go_s2 armed vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* hold the access flag
* Devices that are off between accesses are narrow or use 0.2 to 0.26 um channels, and
* those that are on are sized freely, because the fast hot corner sets the standby
* leakage. act_late serves the gates that only reset or hold, which keeps act fast.
xac_p1 act go_b vdd vdd sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xac_p2 act act_b vdd vdd sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xac_n1 act go_b ac_s1 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xac_n2 ac_s1 act_b vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xan_p1 act_b done_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xan_p2 act_b act vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xan_n1 act_b done_b an_s1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xan_n2 an_s1 act vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xas1_p act_late_b act vdd vdd sg13_lv_pmos w=1u l=0.15u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xas1_n act_late_b act vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xas2_p act_late act_late_b vdd vdd sg13_lv_pmos w=0.6u l=0.26u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xas2_n act_late act_late_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* flag a read
xrd_p1 rd_m1 act_b vdd vdd sg13_lv_pmos w=0.6u l=0.26u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xrd_p2 rd we_l rd_m1 vdd sg13_lv_pmos w=0.6u l=0.26u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xrd_n1 rd act_b vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xrd_n2 rd we_l vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u

* flag a write
xwf_p1 wflag_b act vdd vdd sg13_lv_pmos w=1u l=0.15u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwf_p2 wflag_b we_l vdd vdd sg13_lv_pmos w=1u l=0.15u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwf_n1 wflag_b act wf_s1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xwf_n2 wf_s1 we_l vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xwi_p wflag wflag_b vdd vdd sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwi_n wflag wflag_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* enter the clear phase at the falling clk edge
xcs_p1 clear_set_b clock_b vdd vdd sg13_lv_pmos w=0.5u l=0.26u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcs_p2 clear_set_b wflag vdd vdd sg13_lv_pmos w=0.5u l=0.26u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcs_n1 clear_set_b clock_b cs_s1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcs_n2 cs_s1 wflag vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcl_p1 clear clear_set_b vdd vdd sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcl_p2 clear clear_b vdd vdd sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcl_n1 clear clear_set_b cl_s1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xcl_n2 cl_s1 clear_b vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xcb_p1 clear_b clear vdd vdd sg13_lv_pmos w=0.5u l=0.26u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcb_p2 clear_b act_late vdd vdd sg13_lv_pmos w=0.5u l=0.26u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcb_n1 clear_b clear cb_s1 vss sg13_lv_nmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u
xcb_n2 cb_s1 act_late vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u

* drive the set phase
xsb_p1 set_b clear_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xsb_p2 set_b wflag vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xsb_n1 set_b clear_b sb_s1 vss sg13_lv_nmos w=0.8u l=0.13u as=0.27p ad=0.27p ps=2.28u pd=2.28u
xsb_n2 sb_s1 wflag vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.27p ad=0.27p ps=2.28u pd=2.28u
xws_p wr_set set_b vdd vdd sg13_lv_pmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xws_n wr_set set_b vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* drive the clear phase
xcn_p1 clear_nb clear vdd vdd sg13_lv_pmos w=0.5u l=0.26u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcn_p2 clear_nb wflag vdd vdd sg13_lv_pmos w=0.5u l=0.26u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcn_n1 clear_nb clear cn_s1 vss sg13_lv_nmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u
xcn_n2 cn_s1 wflag vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u
xwc_p wr_clr clear_nb vdd vdd sg13_lv_pmos w=4u l=0.2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xwc_n wr_clr clear_nb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* kick the boost once the replica word line is up
xrb_p rep_b wl_rep vdd vdd sg13_lv_pmos w=0.5u l=0.26u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrb_n rep_b wl_rep vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xru_p rep_up rep_b vdd vdd sg13_lv_pmos w=0.4u l=0.26u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xru_n rep_up rep_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xkb_p1 kick_b clear_b vdd vdd sg13_lv_pmos w=1u l=0.15u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkb_p2 kick_b rep_up vdd vdd sg13_lv_pmos w=1u l=0.15u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkb_p3 kick_b wflag vdd vdd sg13_lv_pmos w=1u l=0.15u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkb_n1 kick_b clear_b kb_s1 vss sg13_lv_nmos w=0.9u l=0.13u as=0.31p ad=0.31p ps=2.48u pd=2.48u
xkb_n2 kb_s1 rep_up kb_s2 vss sg13_lv_nmos w=0.9u l=0.13u as=0.31p ad=0.31p ps=2.48u pd=2.48u
xkb_n3 kb_s2 wflag vss vss sg13_lv_nmos w=0.9u l=0.13u as=0.31p ad=0.31p ps=2.48u pd=2.48u
xki_p kick kick_b vdd vdd sg13_lv_pmos w=0.6u l=0.26u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xki_n kick kick_b vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u

* enable the bypass in a read and in the clear phase
xbm_p1 byp_mode we_l vdd vdd sg13_lv_pmos w=1u l=0.15u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbm_p2 byp_mode clear_b vdd vdd sg13_lv_pmos w=1u l=0.15u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbm_n1 byp_mode we_l bm_s1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xbm_n2 bm_s1 clear_b vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xbe_p1 byp_en_b act vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xbe_p2 byp_en_b byp_mode vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xbe_n1 byp_en_b act be_s1 vss sg13_lv_nmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u
xbe_n2 be_s1 byp_mode vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u
xbd_p byp_en byp_en_b vdd vdd sg13_lv_pmos w=6u l=0.2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xbd_n byp_en byp_en_b vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* enable the word line after the bypass
xbl_p byp_late_b byp_en vdd vdd sg13_lv_pmos w=0.6u l=0.2u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xbl_n byp_late_b byp_en vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xeo_p1 en_ok byp_late_b vdd vdd sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xeo_p2 en_ok we_b vdd vdd sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xeo_n1 en_ok byp_late_b eo_s1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xeo_n2 eo_s1 we_b vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xen_p1 wl_en_b en_ok vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xen_p2 wl_en_b act vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xen_p3 wl_en_b stop_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xen_n1 wl_en_b en_ok en_s1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xen_n2 en_s1 act en_s2 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xen_n3 en_s2 stop_b vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwd_p wl_en wl_en_b vdd vdd sg13_lv_pmos w=2.5u l=0.2u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xwd_n wl_en wl_en_b vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* stop the word line at sae or after the clear delay
xss_p1 ss_m1 clear_dly vdd vdd sg13_lv_pmos w=0.8u l=0.26u as=0.27p ad=0.27p ps=2.28u pd=2.28u
xss_p2 stop_set_b sae ss_m1 vdd sg13_lv_pmos w=0.8u l=0.26u as=0.27p ad=0.27p ps=2.28u pd=2.28u
xss_n1 stop_set_b clear_dly vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xss_n2 stop_set_b sae vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xst_p1 stop stop_set_b vdd vdd sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xst_p2 stop stop_b vdd vdd sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xst_n1 stop stop_set_b st_s1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xst_n2 st_s1 stop_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsp_p1 stop_b stop vdd vdd sg13_lv_pmos w=1u l=0.15u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsp_p2 stop_b act_late vdd vdd sg13_lv_pmos w=1u l=0.15u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsp_n1 stop_b stop sp_s1 vss sg13_lv_nmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u
xsp_n2 sp_s1 act_late vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u

* time the clear phase
* Stacked pull-downs and long pull-ups give slow stages that leak little.
xcd1_p clear_tap1 clear vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xcd1_n1 clear_tap1 clear clear_tap1_s1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xcd1_n2 clear_tap1_s1 clear clear_tap1_s2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xcd1_n3 clear_tap1_s2 clear vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xcd2_p clear_tap2 clear_tap1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xcd2_n1 clear_tap2 clear_tap1 clear_tap2_s1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xcd2_n2 clear_tap2_s1 clear_tap1 clear_tap2_s2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xcd2_n3 clear_tap2_s2 clear_tap1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* end the clear delay with the clear phase
xcy_p1 clear_dly_b clear_tap2 vdd vdd sg13_lv_pmos w=0.5u l=0.26u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcy_p2 clear_dly_b clear vdd vdd sg13_lv_pmos w=0.5u l=0.26u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcy_n1 clear_dly_b clear_tap2 cy_s1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xcy_n2 cy_s1 clear vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xci_p clear_dly clear_dly_b vdd vdd sg13_lv_pmos w=0.4u l=0.26u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xci_n clear_dly clear_dly_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* end the access below 0.3 V on the replica
* The wide pull-down against a weak pull-up puts the trip point of ended at 0.25 to 0.45 V
* over the corners. The foot is on only after stop, so the wide pull-down cannot leak in
* standby.
xdt_p ended wl_rep vdd vdd sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdt_n ended wl_rep dt_s vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdt_f dt_s stop vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xdn_p1 done_b ended vdd vdd sg13_lv_pmos w=1u l=0.15u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn_p2 done_b stop vdd vdd sg13_lv_pmos w=1u l=0.15u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn_n1 done_b ended dn_s1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn_n2 dn_s1 stop vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* drive the precharge
xpr_p pre_buf act vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpr_n1 pre_buf act pr_s vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpr_n2 pr_s act vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpb_p pre_b pre_buf vdd vdd sg13_lv_pmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpb_n pre_b pre_buf vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
.ends control

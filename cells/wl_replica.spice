* Replica word-line load
.subckt wl_replica wl_rep vss

* load with 16 access gates
* Each gate matches the access device of sram_cell. Drain and source sit on vss, where the
* gate capacitance is largest, so the replica falls no faster than a real word line.
xg0 vss wl_rep vss vss sg13_lv_nmos w=0.4u l=0.2u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xg1 vss wl_rep vss vss sg13_lv_nmos w=0.4u l=0.2u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xg2 vss wl_rep vss vss sg13_lv_nmos w=0.4u l=0.2u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xg3 vss wl_rep vss vss sg13_lv_nmos w=0.4u l=0.2u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xg4 vss wl_rep vss vss sg13_lv_nmos w=0.4u l=0.2u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xg5 vss wl_rep vss vss sg13_lv_nmos w=0.4u l=0.2u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xg6 vss wl_rep vss vss sg13_lv_nmos w=0.4u l=0.2u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xg7 vss wl_rep vss vss sg13_lv_nmos w=0.4u l=0.2u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xg8 vss wl_rep vss vss sg13_lv_nmos w=0.4u l=0.2u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xg9 vss wl_rep vss vss sg13_lv_nmos w=0.4u l=0.2u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xg10 vss wl_rep vss vss sg13_lv_nmos w=0.4u l=0.2u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xg11 vss wl_rep vss vss sg13_lv_nmos w=0.4u l=0.2u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xg12 vss wl_rep vss vss sg13_lv_nmos w=0.4u l=0.2u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xg13 vss wl_rep vss vss sg13_lv_nmos w=0.4u l=0.2u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xg14 vss wl_rep vss vss sg13_lv_nmos w=0.4u l=0.2u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xg15 vss wl_rep vss vss sg13_lv_nmos w=0.4u l=0.2u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* add the word-line wire
* This is a word line of the extracted array, 11.0 fF to ground and 4.5 fF to its row's VL1.
cwire wl_rep vss 15.5f
.ends wl_replica

* Replica word-line load
.subckt wl_replica wl_rep vss

* load with 16 access gates
* Each gate matches the access device of sram_cell. Drain and source sit on vss, where the
* gate capacitance is largest, so the replica falls no faster than a real word line.
xg0 vss wl_rep vss vss sg13_lv_nmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xg1 vss wl_rep vss vss sg13_lv_nmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xg2 vss wl_rep vss vss sg13_lv_nmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xg3 vss wl_rep vss vss sg13_lv_nmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xg4 vss wl_rep vss vss sg13_lv_nmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xg5 vss wl_rep vss vss sg13_lv_nmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xg6 vss wl_rep vss vss sg13_lv_nmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xg7 vss wl_rep vss vss sg13_lv_nmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xg8 vss wl_rep vss vss sg13_lv_nmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xg9 vss wl_rep vss vss sg13_lv_nmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xg10 vss wl_rep vss vss sg13_lv_nmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xg11 vss wl_rep vss vss sg13_lv_nmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xg12 vss wl_rep vss vss sg13_lv_nmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xg13 vss wl_rep vss vss sg13_lv_nmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xg14 vss wl_rep vss vss sg13_lv_nmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xg15 vss wl_rep vss vss sg13_lv_nmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* add the word-line wire
* This is a word line of the extracted array, 12.3 fF to ground and 4.5 fF to its row's VL1.
cwire wl_rep vss 16.8f
.ends wl_replica

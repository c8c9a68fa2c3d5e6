* Replica word-line load
.subckt wl_replica wl_rep vss

* load with 16 access gates
* Each gate matches the access device of sram_cell. Drain and source sit on vss, where the
* gate capacitance is largest, so the replica falls no faster than a real word line.
xg0 vss wl_rep vss vss sg13_lv_nmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xg1 vss wl_rep vss vss sg13_lv_nmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xg2 vss wl_rep vss vss sg13_lv_nmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xg3 vss wl_rep vss vss sg13_lv_nmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xg4 vss wl_rep vss vss sg13_lv_nmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xg5 vss wl_rep vss vss sg13_lv_nmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xg6 vss wl_rep vss vss sg13_lv_nmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xg7 vss wl_rep vss vss sg13_lv_nmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xg8 vss wl_rep vss vss sg13_lv_nmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xg9 vss wl_rep vss vss sg13_lv_nmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xg10 vss wl_rep vss vss sg13_lv_nmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xg11 vss wl_rep vss vss sg13_lv_nmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xg12 vss wl_rep vss vss sg13_lv_nmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xg13 vss wl_rep vss vss sg13_lv_nmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xg14 vss wl_rep vss vss sg13_lv_nmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xg15 vss wl_rep vss vss sg13_lv_nmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* add the word-line wire
* This is the word-line estimate of array_wires, 51 um at 0.2 fF/um.
cwire wl_rep vss 10.2f
.ends wl_replica

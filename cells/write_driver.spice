* Bitline write driver
.subckt write_driver din lat_open lat_close wr_set wr_clr bl vdd vss
* data latch, transparent while lat_open is high
* lat_open and lat_close come straight from the control, so the latch closes within two
* gates of the rising clk edge.
xnin q lat_open din vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpin q lat_close din vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output of the latch
xpf qb q vdd vdd sg13_lv_pmos w=0.3u l=0.26u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnf qb q vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* keeper, on only while the latch is closed
* The keeper is clocked so that it does not fight the input gate. The clock devices sit at the
* rails and are off in standby, while the latch is open, so they add no leakage path.
xpk q qb pk vdd sg13_lv_pmos w=0.15u l=0.5u as=0.026p ad=0.051p ps=0.34u pd=0.98u
xpkc pk lat_open vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.026p ps=0.98u pd=0.34u
* The NMOS keeper is two minimum devices in series, because a long NMOS channel leaks
* more in this kit (2 nA at 0.15/0.5 um at ff 85 C).
xnk1 q qb nk vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.026p ps=0.98u pd=0.34u
xnk2 nk qb nkc vss sg13_lv_nmos w=0.15u l=0.13u as=0.026p ad=0.026p ps=0.34u pd=0.34u
xnkc nkc lat_close vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.026p ps=0.98u pd=0.34u

* pull-up gate, low while wr_set or (wr_clr and q)
xpa1 pu1 wr_clr vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpa2 pu1 q vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpa3 pu_b wr_set pu1 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xna1 pu_b wr_clr na vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xna2 na q vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xna3 pu_b wr_set vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output stage
* The pull-up holds the bitline within 70 mV of VDD while a cell is written 1.
xpo bl pu_b vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* The pull-down is a stack of two so that its leakage off a precharged bitline
* stays low in standby.
xno1 bl wr_clr nd vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xno2 nd qb vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
.ends write_driver

* Cell inverter driven by node A
.subckt cell_inverter in out vdda vss
* Long channels bring the trip point down, because the kit's 0.13 um
* channels have the highest threshold. Note that the same low threshold makes
* M12 leak about 20 nA in a stored 0 at ff, 85 C.
xp12 out in vdda vdda sg13_lv_pmos w=0.3u l=0.6u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm12 out in vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends cell_inverter

* Cell inverter driven by node A
.subckt cell_inverter in out vdda vss
* weak pull-up for a low trip point
* Its gate couples node A into node B, so a longer channel made write-1 slower, not faster.
xp12 out in vdda vdda sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* stacked pull-down
* A stored 0 puts VL1 on both gates. Two minimum channels in series leak a fifth of one,
* and the kit's minimum NMOS channel has the least leakage per um.
xm12a out in mid vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.034p ps=1.08u pd=0.34u
xm12b mid in vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.034p ad=0.068p ps=0.34u pd=1.08u
.ends cell_inverter

* 5T SRAM cell
.include cell_inverter.spice

.subckt sram_cell bl wl vl1 vdda vss
* long access channel for a lower threshold, so a written 1 climbs higher
xm13 bl wl a vss sg13_lv_nmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* node A pull-down with its source on the row's own VL1
xm11 a b vl1 vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xp11 a b vdda vdda sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

xinv a b vdda vss cell_inverter
.ends sram_cell

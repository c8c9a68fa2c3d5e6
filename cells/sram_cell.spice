* 5T SRAM cell
.include cell_inverter.spice

.subckt sram_cell bl wl vl1 vdda vss
* access device
* L 0.2 um has a lower threshold than the minimum, so a written 1 climbs about 50 mV
* higher. 0.08 um2 keeps the ceiling sigma near 17 mV.
xm13 bl wl a vss sg13_lv_nmos w=0.4u l=0.2u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* node A pull-down on the row's VL1
xm11 a b vl1 vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* node A pull-up
* A 0.5 um channel leaks a fifth of a minimum one when a 0 is stored.
xp11 a b vdda vdda sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u

xinv a b vdda vss cell_inverter
.ends sram_cell

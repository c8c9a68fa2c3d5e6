* 5T SRAM cell
.include cell_inverter.spice

.subckt sram_cell bl wl vl1 vdda vss
* access device
* L 0.2 um has a lower threshold than the minimum, so a written 1 climbs higher. The 0.5 um
* width sets how far node A climbs above its trip point at ss, -40 C, where write-1 is slowest.
xm13 bl wl a vss sg13_lv_nmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* node A pull-down on the row's VL1
* Narrow, so that it fights the written 1 less and leaks less in a stored 1.
xm11 a b vl1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* node A pull-up
* A 0.5 um channel leaks a fifth of a minimum one when a 0 is stored.
xp11 a b vdda vdda sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u

xinv a b vdda vss cell_inverter
.ends sram_cell

* SRAM row with its VL1 footer and bypass
.include sram_cell.spice

.subckt sram_row bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 wl byp vl1 vdda vss
xc0 bl0 wl vl1 vdda vss sram_cell
xc1 bl1 wl vl1 vdda vss sram_cell
xc2 bl2 wl vl1 vdda vss sram_cell
xc3 bl3 wl vl1 vdda vss sram_cell
xc4 bl4 wl vl1 vdda vss sram_cell
xc5 bl5 wl vl1 vdda vss sram_cell
xc6 bl6 wl vl1 vdda vss sram_cell
xc7 bl7 wl vl1 vdda vss sram_cell
xc8 bl8 wl vl1 vdda vss sram_cell
xc9 bl9 wl vl1 vdda vss sram_cell
xc10 bl10 wl vl1 vdda vss sram_cell
xc11 bl11 wl vl1 vdda vss sram_cell
xc12 bl12 wl vl1 vdda vss sram_cell
xc13 bl13 wl vl1 vdda vss sram_cell
xc14 bl14 wl vl1 vdda vss sram_cell
xc15 bl15 wl vl1 vdda vss sram_cell

* VL1 footer
* Small, so that VL1 rides up with the cell current in the set phase. In standby it
* holds VL1 near 52 mV together with the off bypass fingers, where the leakage of the
* row is least.
xfoot vl1 vl1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bypass, one finger per column
* 16 um in all keeps VL1 within 60 mV during an all-zero read at ff, and within 89 mV with
* the 24 ohm vss return of the drawn array.
xbyp0 vl1 byp vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbyp1 vl1 byp vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbyp2 vl1 byp vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbyp3 vl1 byp vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbyp4 vl1 byp vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbyp5 vl1 byp vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbyp6 vl1 byp vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbyp7 vl1 byp vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbyp8 vl1 byp vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbyp9 vl1 byp vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbyp10 vl1 byp vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbyp11 vl1 byp vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbyp12 vl1 byp vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbyp13 vl1 byp vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbyp14 vl1 byp vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbyp15 vl1 byp vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends sram_row

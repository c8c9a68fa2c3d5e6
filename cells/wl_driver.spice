* Word-line driver
.subckt wl_driver sel_b wl vwl vdd vss
* input buffer
* xpa and the xnb stack are off between accesses, so xpa has a 0.2 um channel and xnb is a
* stack of two.
xpa mid sel_b vdd vdd sg13_lv_pmos w=0.6u l=0.2u as=0.20p ad=0.20p ps=1.9u pd=1.9u
xna mid sel_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.3u pd=1.3u
xpb drv mid vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.1u pd=3.1u
xnb1 drv mid nb vss sg13_lv_nmos w=1.2u l=0.13u as=0.41p ad=0.20p ps=3.1u pd=0.34u
xnb2 nb mid vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.20p ad=0.41p ps=0.34u pd=3.1u

* output stage on vwl
xpo wl drv vwl vwl sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.7u pd=6.7u
xno wl drv vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.7u pd=3.7u
.ends wl_driver

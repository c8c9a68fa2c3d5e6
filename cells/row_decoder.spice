* Row decoder
.include wl_driver.spice

.subckt row_decoder a0 a1 a2 a3 wl_en byp_en vwl
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ byp0 byp1 byp2 byp3 byp4 byp5 byp6 byp7 byp8 byp9 byp10 byp11 byp12 byp13 byp14 byp15
+ wl_rep vdd vss

* invert the address
xa0_p a0_b a0 vdd vdd sg13_lv_pmos w=0.6u l=0.26u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xa0_n a0_b a0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xa1_p a1_b a1 vdd vdd sg13_lv_pmos w=0.6u l=0.26u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xa1_n a1_b a1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xa2_p a2_b a2 vdd vdd sg13_lv_pmos w=0.6u l=0.26u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xa2_n a2_b a2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xa3_p a3_b a3 vdd vdd sg13_lv_pmos w=0.6u l=0.26u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xa3_n a3_b a3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* predecode a1 a0
xlo0_p1 lo0_mid a0 vdd vdd sg13_lv_pmos w=1.0u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlo0_p2 low0 a1 lo0_mid vdd sg13_lv_pmos w=1.0u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlo0_n1 low0 a0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xlo0_n2 low0 a1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xlo1_p1 lo1_mid a0_b vdd vdd sg13_lv_pmos w=1.0u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlo1_p2 low1 a1 lo1_mid vdd sg13_lv_pmos w=1.0u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlo1_n1 low1 a0_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xlo1_n2 low1 a1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xlo2_p1 lo2_mid a0 vdd vdd sg13_lv_pmos w=1.0u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlo2_p2 low2 a1_b lo2_mid vdd sg13_lv_pmos w=1.0u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlo2_n1 low2 a0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xlo2_n2 low2 a1_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xlo3_p1 lo3_mid a0_b vdd vdd sg13_lv_pmos w=1.0u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlo3_p2 low3 a1_b lo3_mid vdd sg13_lv_pmos w=1.0u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlo3_n1 low3 a0_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xlo3_n2 low3 a1_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* predecode a3 a2
xhi0_p1 hi0_mid a2 vdd vdd sg13_lv_pmos w=1.0u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhi0_p2 high0 a3 hi0_mid vdd sg13_lv_pmos w=1.0u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhi0_n1 high0 a2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xhi0_n2 high0 a3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xhi1_p1 hi1_mid a2_b vdd vdd sg13_lv_pmos w=1.0u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhi1_p2 high1 a3 hi1_mid vdd sg13_lv_pmos w=1.0u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhi1_n1 high1 a2_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xhi1_n2 high1 a3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xhi2_p1 hi2_mid a2 vdd vdd sg13_lv_pmos w=1.0u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhi2_p2 high2 a3_b hi2_mid vdd sg13_lv_pmos w=1.0u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhi2_n1 high2 a2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xhi2_n2 high2 a3_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xhi3_p1 hi3_mid a2_b vdd vdd sg13_lv_pmos w=1.0u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhi3_p2 high3 a3_b hi3_mid vdd sg13_lv_pmos w=1.0u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhi3_n1 high3 a2_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xhi3_n2 high3 a3_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* gate the rows
* row_en sits at the top of each stack because it arrives last.
xw0_p1 wl_sel_b0 row_en vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xw0_p2 wl_sel_b0 low0 vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xw0_p3 wl_sel_b0 high0 vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xw0_n1 wl_sel_b0 row_en w0_s1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xw0_n2 w0_s1 low0 w0_s2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xw0_n3 w0_s2 high0 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u

xw1_p1 wl_sel_b1 row_en vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xw1_p2 wl_sel_b1 low1 vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xw1_p3 wl_sel_b1 high0 vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xw1_n1 wl_sel_b1 row_en w1_s1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xw1_n2 w1_s1 low1 w1_s2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xw1_n3 w1_s2 high0 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u

xw2_p1 wl_sel_b2 row_en vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xw2_p2 wl_sel_b2 low2 vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xw2_p3 wl_sel_b2 high0 vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xw2_n1 wl_sel_b2 row_en w2_s1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xw2_n2 w2_s1 low2 w2_s2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xw2_n3 w2_s2 high0 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u

xw3_p1 wl_sel_b3 row_en vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xw3_p2 wl_sel_b3 low3 vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xw3_p3 wl_sel_b3 high0 vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xw3_n1 wl_sel_b3 row_en w3_s1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xw3_n2 w3_s1 low3 w3_s2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xw3_n3 w3_s2 high0 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u

xw4_p1 wl_sel_b4 row_en vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xw4_p2 wl_sel_b4 low0 vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xw4_p3 wl_sel_b4 high1 vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xw4_n1 wl_sel_b4 row_en w4_s1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xw4_n2 w4_s1 low0 w4_s2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xw4_n3 w4_s2 high1 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u

xw5_p1 wl_sel_b5 row_en vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xw5_p2 wl_sel_b5 low1 vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xw5_p3 wl_sel_b5 high1 vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xw5_n1 wl_sel_b5 row_en w5_s1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xw5_n2 w5_s1 low1 w5_s2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xw5_n3 w5_s2 high1 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u

xw6_p1 wl_sel_b6 row_en vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xw6_p2 wl_sel_b6 low2 vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xw6_p3 wl_sel_b6 high1 vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xw6_n1 wl_sel_b6 row_en w6_s1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xw6_n2 w6_s1 low2 w6_s2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xw6_n3 w6_s2 high1 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u

xw7_p1 wl_sel_b7 row_en vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xw7_p2 wl_sel_b7 low3 vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xw7_p3 wl_sel_b7 high1 vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xw7_n1 wl_sel_b7 row_en w7_s1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xw7_n2 w7_s1 low3 w7_s2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xw7_n3 w7_s2 high1 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u

xw8_p1 wl_sel_b8 row_en vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xw8_p2 wl_sel_b8 low0 vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xw8_p3 wl_sel_b8 high2 vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xw8_n1 wl_sel_b8 row_en w8_s1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xw8_n2 w8_s1 low0 w8_s2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xw8_n3 w8_s2 high2 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u

xw9_p1 wl_sel_b9 row_en vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xw9_p2 wl_sel_b9 low1 vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xw9_p3 wl_sel_b9 high2 vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xw9_n1 wl_sel_b9 row_en w9_s1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xw9_n2 w9_s1 low1 w9_s2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xw9_n3 w9_s2 high2 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u

xw10_p1 wl_sel_b10 row_en vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xw10_p2 wl_sel_b10 low2 vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xw10_p3 wl_sel_b10 high2 vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xw10_n1 wl_sel_b10 row_en w10_s1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xw10_n2 w10_s1 low2 w10_s2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xw10_n3 w10_s2 high2 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u

xw11_p1 wl_sel_b11 row_en vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xw11_p2 wl_sel_b11 low3 vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xw11_p3 wl_sel_b11 high2 vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xw11_n1 wl_sel_b11 row_en w11_s1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xw11_n2 w11_s1 low3 w11_s2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xw11_n3 w11_s2 high2 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u

xw12_p1 wl_sel_b12 row_en vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xw12_p2 wl_sel_b12 low0 vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xw12_p3 wl_sel_b12 high3 vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xw12_n1 wl_sel_b12 row_en w12_s1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xw12_n2 w12_s1 low0 w12_s2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xw12_n3 w12_s2 high3 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u

xw13_p1 wl_sel_b13 row_en vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xw13_p2 wl_sel_b13 low1 vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xw13_p3 wl_sel_b13 high3 vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xw13_n1 wl_sel_b13 row_en w13_s1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xw13_n2 w13_s1 low1 w13_s2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xw13_n3 w13_s2 high3 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u

xw14_p1 wl_sel_b14 row_en vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xw14_p2 wl_sel_b14 low2 vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xw14_p3 wl_sel_b14 high3 vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xw14_n1 wl_sel_b14 row_en w14_s1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xw14_n2 w14_s1 low2 w14_s2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xw14_n3 w14_s2 high3 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u

xw15_p1 wl_sel_b15 row_en vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xw15_p2 wl_sel_b15 low3 vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xw15_p3 wl_sel_b15 high3 vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xw15_n1 wl_sel_b15 row_en w15_s1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xw15_n2 w15_s1 low3 w15_s2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xw15_n3 w15_s2 high3 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u

* switch the word-line rail
* The header and the 17 driver pull-ups are off in series in standby. The rail comes up with
* byp_en in a read and with wl_en in a write. The row and the replica charge through the
* header, which adds about 70 ps to the word-line rise at ss.
xwr_p1 wr_mid wl_en vdd vdd sg13_lv_pmos w=1.2u l=0.26u as=0.41p ad=0.41p ps=3.08u pd=3.08u
xwr_p2 rail_off byp_en wr_mid vdd sg13_lv_pmos w=1.2u l=0.26u as=0.41p ad=0.41p ps=3.08u pd=3.08u
xwr_n1 rail_off wl_en vss vss sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwr_n2 rail_off byp_en vss vss sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwr_head wl_rail rail_off vwl vwl sg13_lv_pmos w=24u l=0.2u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u

* delay the row enable
* Two stages between wl_en and the row gates give the rail header time to turn on in a write.
* xwg_p1 ends the access and is on in standby, so it is sized for speed at no cost in
* channel leakage.
xwg_p1 wl_en_n wl_en vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u
xwg_n1 wl_en_n wl_en vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xwg_p2 row_en wl_en_n vdd vdd sg13_lv_pmos w=2.0u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xwg_n2 row_en wl_en_n vss vss sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* drive the word lines
xwl0 wl_sel_b0 wl0 wl_rail vdd vss wl_driver
xwl1 wl_sel_b1 wl1 wl_rail vdd vss wl_driver
xwl2 wl_sel_b2 wl2 wl_rail vdd vss wl_driver
xwl3 wl_sel_b3 wl3 wl_rail vdd vss wl_driver
xwl4 wl_sel_b4 wl4 wl_rail vdd vss wl_driver
xwl5 wl_sel_b5 wl5 wl_rail vdd vss wl_driver
xwl6 wl_sel_b6 wl6 wl_rail vdd vss wl_driver
xwl7 wl_sel_b7 wl7 wl_rail vdd vss wl_driver
xwl8 wl_sel_b8 wl8 wl_rail vdd vss wl_driver
xwl9 wl_sel_b9 wl9 wl_rail vdd vss wl_driver
xwl10 wl_sel_b10 wl10 wl_rail vdd vss wl_driver
xwl11 wl_sel_b11 wl11 wl_rail vdd vss wl_driver
xwl12 wl_sel_b12 wl12 wl_rail vdd vss wl_driver
xwl13 wl_sel_b13 wl13 wl_rail vdd vss wl_driver
xwl14 wl_sel_b14 wl14 wl_rail vdd vss wl_driver
xwl15 wl_sel_b15 wl15 wl_rail vdd vss wl_driver

* drive the replica word line
* Two inputs tied high give the replica the same gate delay as a row.
xrep_p1 rep_sel_b row_en vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xrep_p2 rep_sel_b vdd vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xrep_p3 rep_sel_b vdd vdd vdd sg13_lv_pmos w=0.4u l=0.15u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xrep_n1 rep_sel_b row_en rep_s1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xrep_n2 rep_s1 vdd rep_s2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xrep_n3 rep_s2 vdd vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xwl_rep rep_sel_b wl_rep wl_rail vdd vss wl_driver

* drive the bypass lines
* byp_en itself is the pull-up rail of the 16 bypass drivers, so between accesses the rail is
* at 0 V and the wide pull-ups leak nothing. The select gates are static. A small pull-down
* per row holds the selected byp line low while byp_en is low. Each pull-up drives about
* 45 fF (16 bypass fingers of 1 um and the wire).
xbn_p byp_en_n byp_en vdd vdd sg13_lv_pmos w=1.0u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbn_n byp_en_n byp_en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u

xb0_p1 byp_sel_b0 low0 vdd vdd sg13_lv_pmos w=0.4u l=0.26u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xb0_p2 byp_sel_b0 high0 vdd vdd sg13_lv_pmos w=0.4u l=0.26u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xb0_n1 byp_sel_b0 low0 b0_s vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xb0_n2 b0_s high0 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xb0_pd byp0 byp_sel_b0 byp_en vdd sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xb0_nd byp0 byp_sel_b0 vss vss sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb0_nh byp0 byp_en_n vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u

xb1_p1 byp_sel_b1 low1 vdd vdd sg13_lv_pmos w=0.4u l=0.26u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xb1_p2 byp_sel_b1 high0 vdd vdd sg13_lv_pmos w=0.4u l=0.26u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xb1_n1 byp_sel_b1 low1 b1_s vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xb1_n2 b1_s high0 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xb1_pd byp1 byp_sel_b1 byp_en vdd sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xb1_nd byp1 byp_sel_b1 vss vss sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb1_nh byp1 byp_en_n vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u

xb2_p1 byp_sel_b2 low2 vdd vdd sg13_lv_pmos w=0.4u l=0.26u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xb2_p2 byp_sel_b2 high0 vdd vdd sg13_lv_pmos w=0.4u l=0.26u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xb2_n1 byp_sel_b2 low2 b2_s vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xb2_n2 b2_s high0 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xb2_pd byp2 byp_sel_b2 byp_en vdd sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xb2_nd byp2 byp_sel_b2 vss vss sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb2_nh byp2 byp_en_n vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u

xb3_p1 byp_sel_b3 low3 vdd vdd sg13_lv_pmos w=0.4u l=0.26u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xb3_p2 byp_sel_b3 high0 vdd vdd sg13_lv_pmos w=0.4u l=0.26u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xb3_n1 byp_sel_b3 low3 b3_s vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xb3_n2 b3_s high0 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xb3_pd byp3 byp_sel_b3 byp_en vdd sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xb3_nd byp3 byp_sel_b3 vss vss sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb3_nh byp3 byp_en_n vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u

xb4_p1 byp_sel_b4 low0 vdd vdd sg13_lv_pmos w=0.4u l=0.26u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xb4_p2 byp_sel_b4 high1 vdd vdd sg13_lv_pmos w=0.4u l=0.26u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xb4_n1 byp_sel_b4 low0 b4_s vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xb4_n2 b4_s high1 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xb4_pd byp4 byp_sel_b4 byp_en vdd sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xb4_nd byp4 byp_sel_b4 vss vss sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb4_nh byp4 byp_en_n vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u

xb5_p1 byp_sel_b5 low1 vdd vdd sg13_lv_pmos w=0.4u l=0.26u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xb5_p2 byp_sel_b5 high1 vdd vdd sg13_lv_pmos w=0.4u l=0.26u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xb5_n1 byp_sel_b5 low1 b5_s vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xb5_n2 b5_s high1 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xb5_pd byp5 byp_sel_b5 byp_en vdd sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xb5_nd byp5 byp_sel_b5 vss vss sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb5_nh byp5 byp_en_n vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u

xb6_p1 byp_sel_b6 low2 vdd vdd sg13_lv_pmos w=0.4u l=0.26u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xb6_p2 byp_sel_b6 high1 vdd vdd sg13_lv_pmos w=0.4u l=0.26u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xb6_n1 byp_sel_b6 low2 b6_s vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xb6_n2 b6_s high1 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xb6_pd byp6 byp_sel_b6 byp_en vdd sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xb6_nd byp6 byp_sel_b6 vss vss sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb6_nh byp6 byp_en_n vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u

xb7_p1 byp_sel_b7 low3 vdd vdd sg13_lv_pmos w=0.4u l=0.26u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xb7_p2 byp_sel_b7 high1 vdd vdd sg13_lv_pmos w=0.4u l=0.26u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xb7_n1 byp_sel_b7 low3 b7_s vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xb7_n2 b7_s high1 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xb7_pd byp7 byp_sel_b7 byp_en vdd sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xb7_nd byp7 byp_sel_b7 vss vss sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb7_nh byp7 byp_en_n vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u

xb8_p1 byp_sel_b8 low0 vdd vdd sg13_lv_pmos w=0.4u l=0.26u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xb8_p2 byp_sel_b8 high2 vdd vdd sg13_lv_pmos w=0.4u l=0.26u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xb8_n1 byp_sel_b8 low0 b8_s vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xb8_n2 b8_s high2 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xb8_pd byp8 byp_sel_b8 byp_en vdd sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xb8_nd byp8 byp_sel_b8 vss vss sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb8_nh byp8 byp_en_n vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u

xb9_p1 byp_sel_b9 low1 vdd vdd sg13_lv_pmos w=0.4u l=0.26u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xb9_p2 byp_sel_b9 high2 vdd vdd sg13_lv_pmos w=0.4u l=0.26u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xb9_n1 byp_sel_b9 low1 b9_s vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xb9_n2 b9_s high2 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xb9_pd byp9 byp_sel_b9 byp_en vdd sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xb9_nd byp9 byp_sel_b9 vss vss sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb9_nh byp9 byp_en_n vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u

xb10_p1 byp_sel_b10 low2 vdd vdd sg13_lv_pmos w=0.4u l=0.26u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xb10_p2 byp_sel_b10 high2 vdd vdd sg13_lv_pmos w=0.4u l=0.26u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xb10_n1 byp_sel_b10 low2 b10_s vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xb10_n2 b10_s high2 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xb10_pd byp10 byp_sel_b10 byp_en vdd sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xb10_nd byp10 byp_sel_b10 vss vss sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb10_nh byp10 byp_en_n vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u

xb11_p1 byp_sel_b11 low3 vdd vdd sg13_lv_pmos w=0.4u l=0.26u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xb11_p2 byp_sel_b11 high2 vdd vdd sg13_lv_pmos w=0.4u l=0.26u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xb11_n1 byp_sel_b11 low3 b11_s vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xb11_n2 b11_s high2 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xb11_pd byp11 byp_sel_b11 byp_en vdd sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xb11_nd byp11 byp_sel_b11 vss vss sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb11_nh byp11 byp_en_n vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u

xb12_p1 byp_sel_b12 low0 vdd vdd sg13_lv_pmos w=0.4u l=0.26u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xb12_p2 byp_sel_b12 high3 vdd vdd sg13_lv_pmos w=0.4u l=0.26u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xb12_n1 byp_sel_b12 low0 b12_s vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xb12_n2 b12_s high3 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xb12_pd byp12 byp_sel_b12 byp_en vdd sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xb12_nd byp12 byp_sel_b12 vss vss sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb12_nh byp12 byp_en_n vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u

xb13_p1 byp_sel_b13 low1 vdd vdd sg13_lv_pmos w=0.4u l=0.26u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xb13_p2 byp_sel_b13 high3 vdd vdd sg13_lv_pmos w=0.4u l=0.26u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xb13_n1 byp_sel_b13 low1 b13_s vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xb13_n2 b13_s high3 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xb13_pd byp13 byp_sel_b13 byp_en vdd sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xb13_nd byp13 byp_sel_b13 vss vss sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb13_nh byp13 byp_en_n vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u

xb14_p1 byp_sel_b14 low2 vdd vdd sg13_lv_pmos w=0.4u l=0.26u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xb14_p2 byp_sel_b14 high3 vdd vdd sg13_lv_pmos w=0.4u l=0.26u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xb14_n1 byp_sel_b14 low2 b14_s vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xb14_n2 b14_s high3 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xb14_pd byp14 byp_sel_b14 byp_en vdd sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xb14_nd byp14 byp_sel_b14 vss vss sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb14_nh byp14 byp_en_n vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u

xb15_p1 byp_sel_b15 low3 vdd vdd sg13_lv_pmos w=0.4u l=0.26u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xb15_p2 byp_sel_b15 high3 vdd vdd sg13_lv_pmos w=0.4u l=0.26u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xb15_n1 byp_sel_b15 low3 b15_s vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xb15_n2 b15_s high3 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xb15_pd byp15 byp_sel_b15 byp_en vdd sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xb15_nd byp15 byp_sel_b15 vss vss sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb15_nh byp15 byp_en_n vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
.ends row_decoder

Design notes
============

These notes record how the macro was sized and what went wrong on the way. Every figure names the run that made it and says whether it comes from the schematic or from the extracted array. Simulations use ngspice 45 with the kit's models. The cell was redesigned for standby leakage in the second pass (attempt 6 of the attempts table), the array was drawn, and the whole-macro benches now simulate the extracted array with schematic periphery. The third pass added the access and failure model, the March C- engine with its flow, and the datasheet. The fourth pass rebuilt the cell bench so that it starts every measurement from the state that the macro leaves, resized the cell (attempt 7) and sped up the boost to meet write-1 at ss on that bench, gave every bitline the same neighbours and split every device wider than 5 um into fingers.

Cell and row sizes
------------------

The cell was resized for standby leakage in the second pass (attempt 6 below) and for the write-1 time at ss in the fourth (attempt 7). Every NMOS that leaks in standby has a short channel or is stacked, because the kit's NMOS threshold falls with channel length up to about 0.5 um, and every PMOS that is off in a stored state is long and narrow. A word-line boost in the set phase buys back the trip point that the old long M12 gave.

.. list-table::
   :header-rows: 1

   * - Device
     - W/L (um)
     - Reason
   * - M13, access
     - 0.5/0.2
     - L 0.2 um has a lower threshold than the minimum, so a written 1 climbs higher. The width sets how far node A climbs above the trip point at ss, -40 C, where write-1 is slowest.
   * - M11, node-A pull-down on VL1
     - 0.3/0.13
     - Highest threshold, so it weakens most when VL1 is lifted. The narrow device fights the written 1 less and leaks less in a stored 1.
   * - P11, node-A pull-up
     - 0.15/0.5
     - Leaks a fifth of a minimum channel while a 0 is stored.
   * - P12, node-B pull-up
     - 0.15/0.5
     - Weak, for a low trip point. Its gate couples node A into node B, so the 1.0 um channel of attempt 6 made write-1 slower (see the design failures).
   * - M12, node-B pull-down
     - two of 0.2/0.13 in series
     - A stored 0 puts VL1 on both gates. The stack leaks about 360 pA, against about 6.5 nA for the old 0.5/0.5 device.
   * - Footer
     - 1/0.13, one finger
     - VL1 rides up with the cell current in the set phase (0.41 V at ss), and sits near 52 mV in standby.
   * - Bypass
     - 16 fingers of 1/0.13
     - VL1 stays within 89 mV during an all-zero read at ff with the vss return of the drawn array (cell bench).
   * - Precharge
     - 1.5/0.13 PMOS
     - Restores a bitline from 0 in about 0.3 ns at ss.

Write window
------------

The cell was sized from DC runs before any transient (``benches/window.py``, schematic, 200 mismatch samples a corner with every device drawn on its own, models ``mos_<corner>_mismatch``). Each sample gives three levels.

* The node-A ceiling during write-1. One 0 cell is written 1 while node B is held at VDD, so that the loop is broken, with its bitline at VDD, its word line boosted to 1.12 VDD, VL1 through the footer with the bypass off, and 15 cells of the row holding 1.
* The trip point of the inverter driven by node A, from that inverter with its input tied to its output.
* The read-0 peak. Node A of a 0 cell with its bitline and word line at VDD, all 16 cells of the row at 0 and the bypass on.

A margin is the difference of two means less four times the root-sum-square of their sigmas. No sample flipped in the read-0 runs. The boost of 0.12 VDD is less than the 0.13 VDD that the word line reaches at ss in the cell bench below, so the table is on the safe side.

.. list-table:: Window table, ``JOBS=3 python3 benches/window.py``, schematic, DC, 200 samples a corner (mean, sigma in mV)
   :header-rows: 1

   * - Corner
     - Ceiling (V)
     - Trip point (V)
     - Read-0 peak (V)
     - Write margin (V)
     - Read margin (V)
   * - sf, 1.14 V, -40 C
     - 0.722 (14.5)
     - 0.605 (11.2)
     - 0.272 (11.7)
     - +0.043
     - +0.268
   * - ss, 1.14 V, -40 C
     - 0.721 (14.6)
     - 0.586 (11.0)
     - 0.261 (11.9)
     - +0.062
     - +0.260
   * - tt, 1.20 V, 27 C
     - 0.755 (14.6)
     - 0.570 (11.6)
     - 0.312 (11.0)
     - +0.111
     - +0.194
   * - fs, 1.32 V, 85 C
     - 0.814 (14.3)
     - 0.553 (12.1)
     - 0.378 (11.9)
     - +0.186
     - +0.107
   * - ff, 1.32 V, 85 C
     - 0.812 (14.1)
     - 0.564 (12.2)
     - 0.396 (13.2)
     - +0.174
     - +0.096
   * - ss, 1.14 V, 85 C
     - 0.721 (14.7)
     - 0.557 (11.7)
     - 0.279 (11.4)
     - +0.090
     - +0.213
   * - ff, 1.14 V, 85 C
     - 0.713 (14.2)
     - 0.507 (11.9)
     - 0.325 (11.3)
     - +0.131
     - +0.116
   * - fs, 1.14 V, 85 C
     - 0.715 (14.4)
     - 0.494 (11.8)
     - 0.312 (11.0)
     - +0.147
     - +0.117
   * - sf, 1.32 V, -40 C
     - 0.828 (14.7)
     - 0.672 (11.5)
     - 0.331 (11.6)
     - +0.081
     - +0.276

The table is for the cell of attempt 7. The wider access device lifts the ceiling and the read-0 peak alike, so the write margins grew and the read margins shrank against attempt 6. The smallest write margin is +43 mV at sf and the smallest read margin +96 mV at ff, and no sample flipped in a read. Attempt 6 had no write window without the boost at sf, ss or tt, so the boost stays.

Layout
------

``layout/sram_array.py`` draws sram_array in KLayout Python from the kit's PCells under the ordinary logic rules (``make layout`` writes ``build/gds/sram_array.gds``, which is never committed). It places 16 rows of 16 cells, each row with its own VL1 rail, footer and 16 bypass fingers, mirrors alternate rows so that neighbours share only vss, and puts the 16 precharge devices along the top edge. Three columns of substrate ties (before columns 0 and 8 and after column 15) serve LU.b. Each is one cell pitch wide and repeats the cell's wiring, and the vdda straps run at the two ends of the array, so every bitline has the same neighbours. Every port is labelled on metal with the schematic's name. ``doc/layout.png`` is a picture of it (``make layout-picture``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Drawn
     - Estimate of the plan
   * - Cell pitch
     - 3.30 um by 3.02 um (9.97 um2)
     - 2.8 um by 2.4 um (6.72 um2)
   * - Array with footers, bypass, precharge and ties
     - 65.30 um by 51.51 um (3364 um2)
     -
   * - Largest distance to a substrate tie (LU.b, at most 20 um)
     - 14.44 um
     -
   * - Wide-metal spacing violations
     - 0
     -

The cell is 48% larger than the estimate, because the long P11 (0.5 um) and the stacked M12 do not fit the 2.4 um height, and because VL1 runs on Metal4 above the cell (see the design failures). The resized cell of attempt 7 kept the pitch. M11 shares the node-A contact of the wider M13, and the n-well edge sits 100 nm higher to clear M13's diffusion. ``signoff run signoff/array.toml`` passes DRC in the kit's KLayout deck and LVS (1824 devices, 67 ports), runs a short read of the farthest row and column (row 15, column 15, through ``benches/array_read.sp``) on the extracted array at tt, ss and ff with 0 errors, and measures the bitline spread. ``layout/rules.py`` measures LU.b and the wide-metal rule on the GDS. The planted layout fault ``tests/faults/joined_vl1_rails.patch`` joins the VL1 rails of two mirrored rows, and LVS catches it.

Bitlines
~~~~~~~~

``benches/array_bitline.sp`` discharges every bitline of the extracted array with a known current while its neighbours are held, every word line is low and the precharge is off, and takes each capacitance from the slope. It includes the access devices on the line. The row bitline_spread of ``signoff/array.toml`` judges the largest less the smallest over their mean.

.. list-table:: Bitline capacitance, extracted array, ``signoff run signoff/array.toml``
   :header-rows: 1

   * - Corner
     - Smallest (fF)
     - Largest (fF)
     - Spread
   * - tt
     - 16.290 (column 0)
     - 16.350 (column 14)
     - 0.365%
   * - ss
     - 16.482 (column 0)
     - 16.542 (column 14)
     - 0.365%
   * - ff
     - 16.033 (column 0)
     - 16.094 (column 14)
     - 0.383%

Columns 0 and 8, beside a tie column, are the lightest by about 0.06 fF. Before the tie columns repeated the cell's wiring, a vdda strap beside columns 0 and 8 gave them 12.90 fF of wire against 9.14 fF, a spread of 24.5%.

Extracted wire loads
--------------------

The whole-macro benches simulate the extracted array (capacitance only), which signoff substitutes for cells/sram_array.spice. Row 15 and column 15 are the far corner. Every capacitor on a net is summed, and the coupling of the word line to its VL1 is kept apart.

.. list-table:: Extracted wire capacitance, ``signoff extract signoff/array.toml``
   :header-rows: 1

   * - Net
     - Extracted (fF)
     - Estimate (fF)
   * - Bitline, column 15 (columns 0 and 8)
     - 9.33 (9.25)
     - 9.2
   * - Word line, row 15
     - 16.8, of which 4.5 to its VL1
     - 10.2
   * - VL1, row 15
     - 22.2, of which 4.5 to its word line
     - 7.6
   * - Bypass gate line, row 15
     - 23.3
     - 10.2

The cell bench takes these values from ``cells/array_wires.spice`` for its one row and its bitlines, and the replica word line carries the word line's 16.8 fF on 16 gates of the access device's size.

VL1 resistance
~~~~~~~~~~~~~~

An RC extraction of the array (outside CI) showed VL1 rising to 89 mV at ff in an all-zero read, against 65 mV with capacitance only. The extra rise comes from the return of the 16 bypass fingers to vss, about 19.6 ohm seen from the row, and not from the VL1 rail itself. The footer reaches the far cell through about 46 ohm (104 ohm to column 0). The cell bench carries the return as 24 ohm between the row's vss and ground (``rvss_return``). In an all-zero read at ff it lifts VL1 from 60 to 89 mV and the read-0 peak from 0.326 to 0.347 V (cell bench, nominal, schematic cells with the extracted wire loads, one hand run with and one without the resistor).

Cell bench
----------

The cell bench (``benches/cell.sp``) reads an all-zero row, writes 0xFFFE to it and then writes 0xFFFF, so that the cell under test in column 0 is read as a 0, written to 1 in the set phase and back to 0 in the clear phase of the first write, and written to 1 with its 15 neighbours at 1 in the second. Every phase comes from the macro's own blocks: ``control`` clocked at the 4 ns minimum high phase, ``sense_delay``, ``wl_boost`` and the devices of row 0 of the decoder. The 15 idle rows of the decoder are kept only as the devices that load row_en, byp_en and the word-line rail, the idle cells of each column are one access device with 15 fingers, and the 16 write drivers take din from the stimulus. ``tests/test_cell_bench.py`` checks that the copied decoder devices keep the decoder's sizes, and ``tests/test_stimulus.py`` that the clock has the minimum high phase and that no internal enable of the bench is a hand-typed source.

The bitlines carry the extracted wire of the worst column and the row's vss returns through 24 ohm, as the VL1 resistance section above gives. Write-1 starts from the VL1 level that the first write leaves, -66 mV at ss (``vl1_start_v``). A read of the row between the two writes moved the write-1 time by 0.2 ps at ss, so the bench leaves it out.

Each sample prints the states that its measurements assume, and a row of the project's own fails it when one is wrong:

.. list-table::
   :header-rows: 1

   * - Figure
     - State
     - Row
   * - zeros_before_read
     - all 16 cells of the row hold 0 before the read
     - at least 16
   * - cut_high_before_write0
     - the cell under test holds 1 when wr_clr rises
     - 1
   * - cut_low_before_write1
     - the cell under test holds 0 when the word line of the second write rises
     - 1
   * - neighbours_at_one
     - cells 1 to 15 hold 1 at that moment
     - at least 15
   * - write0_in_window_ns
     - write-0 ends before the word line falls at the end of the clear window
     - at least 0 ns

A sample takes about 9 s of CPU at ss (``signoff sim``, one thread). The bench integrates by the trapezoidal rule with steps of at most 50 ps. Against 30 ps this moves the write times by under 2% and the read-0 peak by under 0.1%, while steps of 100 ps moved VL1 at the start of write-1 from -66 to -54 mV at ss, so the cap stays at 50 ps.

.. list-table:: Cell bench at ss, schematic, ``signoff sim signoff/sram.toml cell --corner ss`` on commit 201ac75, 100 samples
   :header-rows: 1

   * - Figure
     - Nominal
     - Samples, mean / sigma
     - Worst sample
   * - Write-1 time (ns)
     - 1.862
     - 1.947 / 0.220
     - 2.966, mean + 4 sigma 2.826
   * - Read-0 peak (V)
     - 0.242
     - 0.242 / 0.011
     - 0.272
   * - Write-0 time (ns)
     - 0.534
     - 0.535 / 0.012
     - 0.560
   * - Write-0 to the end of the clear window (ns)
     - 0.858
     - 0.847 / 0.021
     - 0.789
   * - Set phase (ns)
     - 3.108
     - 3.107 / 0.008
     - 3.083
   * - VL1 at the start of write-1 (mV)
     - -66.0
     - -65.6 / 1.2
     - -68.9 to -62.8
   * - Word-line peak (V)
     - 1.303
     - 1.299 / 0.003
     - 1.305

The sampled mean of the write-1 time now lies 4.6% above the nominal run, where the first bench put it 21% below. The distribution has a long upper tail, because the write-1 time grows without bound as a sample's margin falls to zero: the slowest sample took 2.966 ns, 4.6 sigma above the mean. The run before, with a 3.00 um kick capacitor and a different draw (the boost's device list had changed), had one sample of 100 that took 3.06 ns, so the row is met at ss with little to spare. Every sample at every corner had its 15 neighbours at 1 and the cell under test in the assumed state. The five corners come from ``make test`` (clean CI run on commit 46d0e2b).

.. list-table:: Cell bench at the five corners, schematic, 100 samples each, ``make test`` on commit 46d0e2b
   :header-rows: 1

   * - Corner
     - Write-1 nominal (ns)
     - Write-1 mean / sigma (ns)
     - Write-1 mean + 4 sigma (ns)
     - Read-0 peak mean / sigma (V)
     - Trip point less read-0 mean + 4 sigma (V)
     - Slowest write-0 (ns)
     - Least time left in the clear window (ns)
     - Word-line peak, nominal (V)
   * - tt
     - 0.916
     - 0.923 / 0.046
     - 1.107
     - 0.281 / 0.009
     - 0.251
     - 0.483
     - 0.572
     - 1.351
   * - ss
     - 1.862
     - 1.947 / 0.220
     - 2.826
     - 0.242 / 0.011
     - 0.298
     - 0.560
     - 0.789
     - 1.303
   * - ff
     - 0.539
     - 0.544 / 0.023
     - 0.637
     - 0.347 / 0.008
     - 0.184
     - 0.425
     - 0.392
     - 1.462
   * - sf
     - 1.455
     - 1.487 / 0.147
     - 2.075
     - 0.255 / 0.011
     - 0.305
     - 0.484
     - 0.646
     - 1.285
   * - fs
     - 0.634
     - 0.636 / 0.027
     - 0.744
     - 0.327 / 0.008
     - 0.193
     - 0.469
     - 0.481
     - 1.474

The locked goals take the worst mean and the worst sigma of all corners together: write-1 2.826 ns against 3 ns, and a read-0 disturb margin of 0.161 V (the lowest trip point, at fs, less the highest read-0 mean, at ff, and four of the highest sigma). At sf, 1.32 V, -40 C, 20 samples give 0.830 / 0.037 ns for write-1 and a word-line peak of 1.476 V.

Crossings
---------

The cell bench was run at the four crossings with the nominal sample and 20 mismatch samples (``signoff sim signoff/sram.toml cell --corner X --at vdd=V --at temp=T --samples 20``, schematic, the netlists of commit 7c5ccf0).

.. list-table:: Cell bench at the crossings, schematic, 20 samples
   :header-rows: 1

   * - Crossing
     - Write-1 mean / sigma (ns)
     - Read-0 peak mean / sigma (V)
     - Slowest write-0 (ns)
     - Least time left in the clear window (ns)
     - Word-line peak (V)
   * - ss, 1.14 V, 85 C
     - 1.655 / 0.092
     - 0.251 / 0.010
     - 0.692
     - 0.742
     - 1.285
   * - ff, 1.14 V, 85 C
     - 0.802 / 0.049
     - 0.290 / 0.008
     - 0.519
     - 0.491
     - 1.250
   * - fs, 1.14 V, 85 C
     - 0.988 / 0.061
     - 0.271 / 0.008
     - 0.603
     - 0.606
     - 1.265
   * - sf, 1.32 V, -40 C
     - 0.935 / 0.048
     - 0.312 / 0.011
     - 0.375
     - 0.484
     - 1.480

Every sample had its neighbours and its cell under test in the assumed states, and every row of the cell bench is met at every crossing. The cell of attempt 6 took up to 1.05 ns to write a 0 at 1.14 V and 85 C, because node B rose slowly through the long P12, and the shorter P12 of attempt 7 brings that to 0.69 ns. The word line peaks highest at 1.32 V and -40 C. The ss process with the slow capacitor corner gives the highest vwl there, 1.497 V (nominal, ``--corner ss --at vdd=1.32 --at temp=-40``), which sets the kick capacitor, and sf gives 1.480 V. At 1.14 V the word line reaches 1.250 to 1.295 V, 0.10 to 0.14 VDD above the supply, and the boost is weakest in volts where the supply is lowest, so the write-1 time at ss, 1.14 V, -40 C is the tightest figure of the cell. The MIM kick capacitor of ``wl_boost`` and the MIM hold capacitors of the sense amplifiers are the only kit passives, and their cap corner follows the MOS corner (wcs with ss, bcs with ff). The opposite pairing was run on the nominal sample outside CI: ss with bcs gives a write-1 of 2.155 ns, and fs, ff and sf 1.32 V with wcs give word-line peaks of 1.475, 1.465 and 1.497 V, all with the kick of 3.08 um that came before the present 3.00 um.

``make crossings`` runs the whole-macro pattern at the four crossings on the extracted array and records each run in doc/records/macro_crossings.csv, where a run that ngspice stops counts as failed. On commit 826b683 it read back 0 errors at all four. On commit 201ac75, with the whole-macro benches solved by Sparse, the run at ss 1.14 V 85 C stopped at 174.733 ns (see the design failures).

Periphery
---------

The periphery is static CMOS on sg13_lv devices. In this kit a longer NMOS channel leaks more at ff, 85 C, while a longer PMOS channel leaks less, so devices that are off between accesses are narrow NMOS or PMOS with 0.2 to 0.26 um channels. The 17 output stages of the word-line drivers share a rail fed by a 24/0.2 um PMOS header that is on only while wl_en or byp_en is high, which cuts their standby leakage from 182 nA to 1.7 nA at the cost of about 70 ps on the word-line rise. The bypass drivers take byp_en itself as their pull-up rail.

The end-of-access timer and the sense delay watch wl_rep, a replica word line driven from wl_en by its own wl_driver and loaded by 16 access-device gates and the wire of one word line. The timer's detector trips at 0.25 to 0.45 V over the corners.

The sense amplifier is a current-latched comparator whose inputs are sampled onto two held gates as sae rises, so the charge that the input pair draws when its tail turns on stays off the bitline. The held gates sit on MIM capacitors of about 4 fF. Each input device is 4.0/0.26 um (1.04 um2), each NMOS latch device 4.0/0.26 um and each PMOS latch device 2.0/0.14 um. Matched buffers feed a NOR output latch and a driver for 20 fF.

Timing
------

The control bench (``benches/control.sp``) reads row 5, writes row 10 and reads row 6 while every input changes 0.3 ns after each rising edge and again in mid-cycle. It simulates the control, the row decoder, ``wl_boost``, the sense delay and the replica word line as schematics, with every word line loaded like the replica and the column signals loaded by lumped capacitors. The clk high phase is the datasheet minimum of 4 ns. Each column below is one run of ``signoff sim signoff/sram.toml control --corner C``, with ``--at temp=T --at vdd=V`` for the crossings, made once outside CI on this design while the bench still took 5 ps steps.

The phase budgets are those of the architecture for ss at 1.14 V and both temperature ends. clk to wl_en is printed for the reads (``t_clk_wl_en_ns``) and the write (``t_clk_wl_en_write_ns``). The set phase (``t_set_ns``) runs from the written word line at 50% to the falling clk edge. The clear window (``t_clear_window_ns``) runs from wr_clr at 50% to the word-line fall, which is the span that the cell bench's write-0 time (also from wr_clr at 50%) must fit in.

.. list-table:: Control bench, schematic, one run each (times in ns)
   :header-rows: 1

   * - Figure (budget)
     - tt
     - ss -40 C
     - ss 85 C
     - ff 85 C 1.32 V
     - ff 85 C 1.14 V
     - fs 85 C 1.32 V
     - fs 85 C 1.14 V
     - sf -40 C 1.14 V
     - sf -40 C 1.32 V
   * - clk to wl_en, read (0.4)
     - 0.548
     - 0.694
     - 0.735
     - 0.419
     - 0.532
     - 0.476
     - 0.621
     - 0.602
     - 0.437
   * - clk to wl_en, write (0.4)
     - 0.246
     - 0.307
     - 0.323
     - 0.193
     - 0.242
     - 0.217
     - 0.278
     - 0.269
     - 0.199
   * - clk to word line, read
     - 1.014
     - 1.290
     - 1.368
     - 0.769
     - 0.976
     - 0.889
     - 1.160
     - 1.099
     - 0.800
   * - Word line 50% to sae
     - 0.932
     - 1.107
     - 1.264
     - 0.745
     - 0.927
     - 0.866
     - 1.119
     - 0.926
     - 0.695
   * - Word line 10 to 90% (0.15)
     - 0.172
     - 0.202
     - 0.226
     - 0.135
     - 0.163
     - 0.171
     - 0.214
     - 0.157
     - 0.125
   * - Set phase (at least 3.0)
     - 3.286
     - 3.094
     - 3.041
     - 3.455
     - 3.312
     - 3.369
     - 3.179
     - 3.232
     - 3.438
   * - Clear phase, clk fall to word-line fall (at most 2.0)
     - 1.441
     - 1.824
     - 1.952
     - 1.094
     - 1.374
     - 1.286
     - 1.662
     - 1.527
     - 1.131
   * - Clear window, wr_clr to word-line fall
     - 1.013
     - 1.305
     - 1.389
     - 0.766
     - 0.966
     - 0.893
     - 1.159
     - 1.097
     - 0.803
   * - Slowest write-0 of the cell bench
     -
     - 0.506
     - 1.013
     - 0.728
     - 0.908
     - 0.839
     - 1.052
     - 0.718
     - 0.592
   * - Word-line fall to precharge release (0.4)
     - 0.341
     - 0.445
     - 0.468
     - 0.253
     - 0.321
     - 0.301
     - 0.392
     - 0.368
     - 0.268
   * - clk fall to precharge release (``t_write_end_ns``)
     - 1.782
     - 2.269
     - 2.420
     - 1.347
     - 1.695
     - 1.586
     - 2.054
     - 1.895
     - 1.399
   * - Bypass at 90% less word line at 50%, read
     - -0.329
     - -0.455
     - -0.449
     - -0.234
     - -0.318
     - -0.251
     - -0.354
     - -0.408
     - -0.272
   * - Boost, vwl above VDD (V)
     - 0.138
     - 0.144
     - 0.140
     - 0.125
     - 0.113
     - 0.148
     - 0.131
     - 0.134
     - 0.151
   * - Highest word line or vwl (V)
     - 1.352
     - 1.299
     - 1.294
     - 1.450
     - 1.256
     - 1.480
     - 1.283
     - 1.289
     - 1.489

The table was made on the netlists before the fourth pass, whose faster boost and resized cell moved the boost and word-line rows. The control rows at the five corners are met on the present netlists (``make test`` on commit 46d0e2b). The slowest write-0 times in the table came from the cell bench of that time (40 samples at the named corners, 20 at the crossings). The cell bench now takes its clear window from the control itself, and write-0 ends at least 0.39 ns before the word line falls in every sample (ff, 100 samples). In every run the word line is below 11 uV when the bypass, the write drivers or the precharge are released (``wl_at_release_v``), the bypass of the written row stays below 6 uV while wr_set is high (``byp_in_set_v``), no other word line rises above 0.3 V, sae stays low outside the reads, and a read sees at most 10 mV of boost on vwl.

Four changes to the control generator made these figures. They were measured against the same bench on the design before them, and the table of the earlier runs is kept with the run logs outside the project.

- The write's clk to word line was 1.18 ns at ss 85 C, so the set phase of a 4 ns high phase was 2.82 ns (2.89 ns at ss -40 C and 2.99 ns at fs 85 C 1.14 V) against its 3.0 ns. The cause was act, which carries about 15 um of gates and took 0.22 ns to rise. A copy of its set-reset gate (``act_fast``) now drives only the word-line and bypass enables, act_fast sits next to the output of the wl_en_b gate, and that gate's pull-down stack is 2.0 um wide. clk to wl_en in a write is now 0.32 ns at ss 85 C, and the set phase is at least 3.04 ns in every run. The reads gain about 0.2 ns as well.
- The clear window was shorter than the slowest write-0 time at the four corners at 85 C outside ss (0.675 against 0.728 ns at ff, 0.791 against 0.839 ns at fs, 0.851 against 0.908 ns at ff 1.14 V and 1.028 against 1.052 ns at fs 1.14 V), because the clear timer is a gate delay that speeds up at 1.32 V and in the fast corners faster than the write-0 does. The pull-downs of stop_set_b are now stacks of two, and the clear_nb stack is 2.0 um, which moves wr_clr 0.03 ns earlier. The window now exceeds the slowest write-0 at every corner and crossing, by 5% at ff, 6% at fs and ff 1.14 V and 10% at fs 1.14 V.
- The hold pull-ups of act, clear and stop are 0.3/0.26 um, and the two byp_mode pull-ups 1.2/0.26 um in place of 1.0/0.15 um, because each is off between accesses.
- ``benches/control.sp`` saves wl_en and prints the clk to wl_en, set phase and clear window figures above.

The first landing measured the clear phase at 2.01 ns at the ss 85 C crossing. That no longer holds. The 0.26 um pull-ups of the clear timer brought it to 1.83 ns, and with the changes above it is 1.952 ns, within the 2.0 ns budget.

Four budgets are not met. clk to wl_en in a read is 0.73 ns at ss 85 C against 0.4 ns, because the word line waits for byp_en (the interlock that keeps the bypass ahead of the word line on a read) and the byp_en driver charges the bypass rail. The read access still has room, since clk to sae is 2.63 ns at ss 85 C. The clear phase cannot be twice the write-0 time at the fast corners while it stays within 2.0 ns at ss 85 C, because a gate delay spreads 1.8 to 1 between ss at 1.14 V and ff at 1.32 V while the write-0 time spreads 1.4 to 1. The window is 5 to 10% longer than the slowest write-0 sample at the fast corners at 85 C and 37% longer at ss 85 C. The word line takes 0.47 ns from its fall at 50% to the precharge release at ss 85 C against 0.4 ns, through the replica detector and four gates. The low phase that a write needs is still 2.42 ns to the release, plus 1.0 ns of precharge restore and 0.15 ns of setup, 3.57 ns within the 4 ns low phase. The word-line rise (0.226 ns at ss 85 C against 0.15 ns) and the decoder's 0.63 ns from wl_en to the word line at ss 85 C (0.6 ns budget) belong to the decoder and are unchanged.

The control block leaks 77.4 nA at ff, 85 C, 1.32 V with ce high (302.4 pA per bit), against 79.3 nA (309.7 pA per bit) before these changes, from ``benches/leakage.py``'s control state in a DC operating point. The changes by device, in nA:

.. list-table::
   :header-rows: 1

   * - Devices
     - Before
     - After
   * - wl_en_b pull-downs (act_fast on top, 2.0 um)
     - 3.2
     - 5.7
   * - act_fast gate (new)
     - 0
     - 2.0
   * - byp_mode pull-ups
     - 4.5
     - 1.5
   * - stop_set_b pull-downs
     - 2.1
     - 0.5
   * - hold pull-ups of act, clear and stop
     - 3.0
     - 0.9
   * - clear_nb pull-downs
     - 0.5
     - 0.9

With ce low the block leaks 75.2 nA, against 77.0 nA before. A stack of two clk devices in the start gate would save 2.4 nA more but cost 0.044 ns of set phase at ss 85 C, and is not used.

The planted fault ``tests/faults/bypass_in_set_phase.patch`` gives byp_mode the clear phase in place of its inverse. On a copy of the project with the patch applied, the control bench at tt prints ``byp_in_set_v`` = 1.2 V, the full supply, against 3.5 uV on the good design at tt and at most 5.8 uV over the nine runs above. The same run also misses release_order, with the word line at 1.254 V when the bypass is released at the start of the clear phase.

The setup and hold case of ``benches/timing.sp`` runs in ``make test`` at ss at -40 C and 85 C and at ff (rows setup_hold_slow and setup_hold_fast).

sae follows the replica word line through two slow stages and a gate with rd, so the bitline has the same time to fall whatever the decoder delay. At ss -40 C sae rises 0.95 ns after the word line, and the held gate of a read 0 sits 0.335 V below the held reference when sae crosses half the supply (read bench, extracted array).

Sense amplifier
---------------

The figures in this section come from ``benches/sense_offset.sp``, schematic. The bench is not part of ``signoff/sram.toml``. It was run with ``signoff sim`` from a configuration that lists only ``sense_amp`` and this bench, with the corners of the locked table and a row of 100 samples. signoff then loads the kit's mismatch libraries (``mos_ss_mismatch``, ``mos_ff_mismatch`` and the matching capacitor libraries) and gives sample N the seed N, so the samples are seeds 1 to 100. The offset is the mean of the two thresholds that the 2 mV-per-cycle ramps find, referred to the floating bitline 50 ps before sae rises.

.. list-table:: Input-referred offset, 100 mismatch samples, schematic
   :header-rows: 1

   * - Design
     - Corner
     - Mean (mV)
     - Sigma (mV)
     - 95% interval of sigma (mV)
     - Largest sample (mV)
     - Six sigma (mV)
   * - Before (3.0 um input pair, PMOS hold gates, 0.13 um latch PMOS)
     - ss, 1.14 V, -40 C
     - -0.4
     - 8.0
     - 7.0 to 9.3
     - -23.2
     - 48.0
   * - Before
     - ff, 1.32 V, 85 C
     - -1.8
     - 21.2
     - 18.6 to 24.7
     - -91.2
     - 127.3
   * - Now
     - ss, 1.14 V, -40 C
     - +1.5
     - 7.4
     - 6.5 to 8.6
     - +20.8
     - 44.3
   * - Now
     - ff, 1.32 V, 85 C
     - 0.0
     - 11.0
     - 9.7 to 12.8
     - +31.6
     - 65.9

The earlier figure of 8.9 mV came from 20 samples at tt. At ff 85 C the amplifier had more than twice the offset of ss -40 C, for two reasons that a gate-shift analysis of each device showed (offset change for 10 mV on one gate, nominal ff and ss runs of the bench with a shortened ramp).

1. The sampled gates droop by about 0.4 V as the tail turns on. The PMOS gates that held them went from depletion into inversion during the droop at ff 85 C, where the PMOS threshold is lowest, so the capacitance of the held node grew while the sense was under way. Charge is conserved on that node, so the held difference fell to about two thirds, and every device's mismatch was referred to the input 1.5 times larger (input device 1.51, NMOS latch 1.83, PMOS latch 1.32, against 0.98, 0.79 and 0.20 at ss -40 C). MIM capacitors do not change with voltage. In the present design the three figures at ff are 1.00, 1.03 and 0.72.
2. The latch PMOS turns on early at ff 85 C, and at 0.13 um its threshold falls steeply with length. The kit draws a length mismatch of 2 nm for every device regardless of its area, and 2 nm on one latch PMOS moved the offset by 6 mV. The sample at -91 mV has one latch PMOS 6.5 nm short. At 0.14 um the same 2 nm moves the offset by 4 mV. Longer devices help more (3 mV at 0.18 um, about 1 mV at 0.26 um), but with the 3 um input pair they put the resolution at ss 85 C at 0.30 ns (0.15 um) to 0.36 ns (0.26 um).

The input pair went from 3.0 to 4.0 um, which lowers its own threshold sigma and speeds the first part of the sense enough to pay for the longer latch PMOS. The tail went from 6.0 to 5.8 um, because the wider pair lifts the tail node in standby. The largest remaining terms at ff 85 C are the length mismatch of the latch PMOS (about 4 mV a device) and the threshold mismatch of the input and NMOS latch devices (3.8 and 3.9 mV a device).

Standby leakage of the 16 amplifiers with their output latches, at ff, 85 C, 1.32 V (DC operating points in the standby state of ``benches/leakage.py``, 8 holding 0 and 8 holding 1), falls from 153.5 nA to 150.9 nA, or from 599.6 to 589.4 pA per bit. With the tails drawn in two fingers each the kit's model gives 543.7 pA per bit (``benches/leakage.py``, fourth pass). The bitline load of one amplifier with sae low (AC at 10 MHz, bitline at VDD) rises from 8.3 to 10.2 fF at ss -40 C and from 8.6 to 9.5 fF at ff 85 C, because of the wider input pair.

Resolution is the time from sae at 50% to a difference of VDD/2 between the two latch outputs. The bench prints it (t_resolve_ns) for the steps of its first cycles, which are meant to be 100 mV. At ss 85 C the read-0 step comes out at only 80 mV, so the resolution was also taken at inputs set to within 2 mV of 80 and 100 mV by adjusting the steps. The table gives the slower of the two directions.

.. list-table:: Resolution time, nominal, schematic (ns)
   :header-rows: 1

   * - Corner
     - Bench figure, before
     - Bench figure, now
     - At 80 mV, before
     - At 80 mV, now
     - At 100 mV, now
   * - tt, 1.20 V, 27 C
     - 0.194
     - 0.188
     - 0.208
     - 0.202
     - 0.192
   * - ss, 1.14 V, -40 C
     - 0.239
     - 0.226
     - 0.253
     - 0.237
     - 0.224
   * - ff, 1.32 V, 85 C
     - 0.162
     - 0.161
     - 0.174
     - 0.175
     - 0.167
   * - sf, 1.14 V, -40 C
     - 0.198
     - 0.191
     - 0.214
     - 0.207
     - 0.197
   * - fs, 1.32 V, 85 C
     - 0.185
     - 0.181
     - 0.198
     - 0.192
     - 0.183
   * - ss, 1.14 V, 85 C
     - 0.279
     - 0.268
     - 0.288
     - 0.275
     - 0.258
   * - ff, 1.14 V, 85 C
     - 0.198
     - 0.199
     - 0.213
     - 0.213
     - 0.204
   * - fs, 1.14 V, 85 C
     - 0.242
     - 0.235
     - 0.251
     - 0.240
     - 0.227
   * - sf, 1.32 V, -40 C
     - 0.148
     - 0.144
     - 0.160
     - 0.155
     - 0.148

Every corner and crossing meets the 0.3 ns budget at the read-1 swing of 80 mV. The slowest case is ss at 85 C and 1.14 V, with 25 ps to spare. Near there the resolution grows by about 75 ps for each factor of e that the input falls, so a sample whose offset takes 25 mV off an 80 mV read-1 swing needs about 0.30 ns. Over the 100 samples the bench's figure is 0.229 ns on average at ss -40 C (largest 0.245 ns) and 0.163 ns at ff 85 C (largest 0.172 ns). From sae to dout takes 0.69 ns at ss -40 C and 0.77 ns at ss 85 C, so the output latch and driver take about 0.5 ns against their 0.4 ns budget. Read access at ss 85 C was 3.06 ns against its 5 ns limit, so the driver keeps its low-leakage sizes.

The bench senses every 2 ns and leaves sae low for 1.25 ns, which is too short for the latch to reset fully at 1.14 V. The hysteresis that it prints is -4 mV at ss -40 C and 15 to 20 mV at ss and fs 85 C with 1.14 V. With a 4 ns cycle it is 0.6 mV at each of these corners, and the offset moves by up to 4 mV. The macro leaves sae low for most of its 10 ns cycle.

Reference level
---------------

vref is set 150 mV below vdda. A read of 1 keeps six offset sigmas when the bitline at sae, vdda less its droop, lies above vref by at least the mean offset plus six sigmas, which is 66 mV at ff 85 C and 46 mV at ss -40 C, plus about 4 mV for the part of the mean that depends on the offset bench's short cycle. A read of 0 keeps six sigmas when the sampled bitline lies below vref by at least six sigmas less the mean, 43 mV at ss -40 C and 66 mV at ff 85 C.

The read bench at vdda - 100 mV (extracted array, the sense amplifier before its offset repair, one run at each corner and temperature outside CI) gave these sampled margins at sae. The read-1 margin is smallest at ff 85 C (61 mV, so the droop is 39 mV, twice its 20 mV budget), and the read-0 margin is smallest at fs 85 C (0.304 V).

.. list-table:: Sampled margins at sae with vref at vdda - 100 mV, read bench, extracted array (mV)
   :header-rows: 1

   * - Run
     - Read 0
     - Read 1
   * - tt
     - 344
     - 78
   * - ss, -40 C
     - 335
     - 91
   * - ff, -40 C
     - 395
     - 72
   * - ff, 85 C
     - 381
     - 61
   * - sf, -40 C
     - 361
     - 94
   * - sf, 85 C
     - 369
     - 90
   * - fs, -40 C
     - 334
     - 77
   * - fs, 85 C
     - 304
     - 64

At vdda - 100 mV the read-1 margin at ff 85 C is 5 mV short of six sigmas of the repaired amplifier. Moving vref 50 mV down gives the read-1 side about 111 mV against 70 mV and leaves the read-0 side at least 0.25 V against 66 mV, so vref is specified as vdda - 150 mV within 25 mV. The whole-macro benches in ``make test`` run at exactly vdda - 150 mV. The read bench was also run once at each end of the tolerance, outside CI, at the corner where that end is worst (``signoff sim signoff/sram.toml read --corner C --at temp=85 --at vref_drop=D``, extracted array, repaired amplifier). At ff 85 C with vref at vdda - 125 mV the sampled read-1 margin is 92 mV, and at fs 85 C with vdda - 175 mV the sampled read-0 margin is 326 mV. Both read back 0 errors. At vdda - 150 mV the same bench gave 111 mV of read-1 margin at ff 85 C and 272 mV of read-0 margin at ss -40 C.

Standby leakage budget
----------------------

``python3 benches/leakage.py`` solves each block alone as a DC operating point at ff, 85 C, 1.32 V in the state the standby bench leaves (clk low, every word, bypass, boost and enable line low, bitlines precharged, VL1 lifted), and then the whole macro in one operating point as a check of the split. Figures are from the schematic periphery and the schematic array, folders under ``build/leakage``.

.. list-table:: Standby budget, ff, 85 C, 1.32 V, DC, ``python3 benches/leakage.py``
   :header-rows: 1

   * - Block
     - vdd (pA)
     - vdda (pA)
     - pA per bit
   * - Control, ce high
     - 77767
     - 0
     - 303.8
   * - Row decoder with word-line, replica and bypass drivers
     - 88010
     - 0
     - 343.8
   * - Word-line boost
     - 11710
     - 0
     - 45.7
   * - Sense delay
     - 9346
     - 0
     - 36.5
   * - 16 sense amplifiers with output latches (8 holding 0, 8 holding 1)
     - 138848
     - 350
     - 543.7
   * - 16 write drivers, din high
     - 31969
     - 10128
     - 164.4
   * - 16 precharge devices
     - 0
     - 2353
     - 9.2
   * - Bitlines and access devices
     - 0
     - 76019
     - 296.9
   * - 256 cells
     - 0
     - 112196
     - 438.3
   * - Total
     - 357650
     - 201046
     - 2182.4

Every device wider than 5 um is now drawn in fingers of at most 5 um with ``ng``, because the kit's model of one wide finger leaks far less per um than the same width in fingers. ``cells/generate/gates.py`` splits the generated devices, and the hand-written ones (the word-line rail header, the sae driver and the sense-amplifier tails) carry their fingers in the netlist. The fingered header alone leaks about 13 nA. The whole macro in one operating point gives the same 2182.4 pA per bit as the sum of the blocks. About a quarter of the periphery figure is gate current in devices that are on in standby. With din low the write drivers leak 40.7 nA more (159 pA per bit). The standby bench reads a 0 before its standby, so all 16 output latches hold 0, their worst state. With all 16 at 0 the sum of the blocks is 2218 pA per bit on the schematic array, and the standby bench measured 2210 pA per bit at ff on the extracted array with 0 errors (``make test`` on commit 46d0e2b).

The cell of attempt 7 by state, in pA (share of the supply current, VL1 at 52 mV):

.. list-table::
   :header-rows: 1

   * - Device
     - Holding 0
     - Holding 1
   * - M13, access
     - 565.6 (588.7 from the bitline)
     - 10.4
   * - M11, node-A pull-down
     - 37.7
     - 125.4
   * - P11, node-A pull-up
     - 115.7
     - 21.0 (gate)
   * - P12, node-B pull-up
     - 17.1
     - 120.8
   * - M12 stack
     - 377.8
     - 43.6 (gates)

The array sets the floor. It leaks 744.4 pA per bit on the schematic with the bitlines precharged, so the macro cannot meet the 700 pA limit with this cell whatever the periphery does. The largest single path is M13 of a 0-cell leaking from the precharged bitline, then the M12 stack. With the precharge source cut from vdda the bitlines float down to 81.8 mV, VL1 settles at 32.9 mV and the array leaks 543.7 pA per bit (same run), against the 480 pA per bit that a sleep mode behind a periphery header would need. In the periphery the largest path is the clocked tail stack of each sense amplifier, 2.8 nA per amplifier.

Model
-----

``model/`` predicts read access and the failure probability of one bit from block runs at one corner (``python3 model/bench.py``, the ``model`` bench). Each block is simulated through the sign-off header and netlist of the corner, and no bench shares a result with another. ``model/equations.py`` holds the equations, ``model/blocks.py`` the block decks and ``model/bench.py`` joins them.

Read access is the control delay (clk to wl_en), plus the sense delay (wl_en to sae), plus the time the latch takes to resolve the input present at sae, plus the output delay to dout at 50%. The decoder is not added again, because the sense delay starts at wl_en and already holds it. The input at sae is not the bitline swing. The sampling switch lags a falling bitline, so the model takes the sampled input from sense-amplifier runs on a bitline that falls from the word line at 0.25, 0.5, 1 and 2 times the cell current, over the bitline capacitance, and interpolates in the cell current. Read-1 runs hold the bitline 0 to 120 mV below vdd, and the read-1 droop is the leakage of the 15 unselected 0-cells of the column from the clock edge to sae plus the coupling of both neighbours falling their full read-0 swing. The resolution time is fitted as a + tau ln(1 V / v) over the runs.

A slow bitline is a read error, not a late output. Each read margin is the sampled input less the offset, and its sigma joins the offset sigma with the cell-current sigma carried through the interpolation. A write-1 fails when the cell does not reach 90% of vdd within 3 ns: the model searches the lowest boosted word-line level that writes within 3 ns, and the write margin is the boost level less that level, in volts, with its sigma from the same search under shifted devices. The read-0 disturb margin is the trip point of the opposite inverter less the peak of node A in a read of an all-zero row. The bit-failure probability is the sum of the four Gaussian tails, a union bound.

Every sigma comes from one-sigma shifts of each device that bears on the figure, by the kit's Pelgrom coefficients for sg13_lv threshold and current factor (``sg13g2_moslv_mismatch.lib``), one device at a time, with the two sides of a matched pair counted twice. The block runs are:

* timing: the control bench's circuit, reading row 5 and writing row 10 (control, sense and word-line delays, sae rise, the boost level);
* loads: the charge that a 10 mV step draws at a bitline, a VL1 rail and a word line of the extracted array with its column periphery, and of one schematic row and one schematic cell, so that each cell deck adds only the wire and cells it does not hold; every cell holds a 1 from .ic, as in the cell bench's write-1, where the other 15 cells of the row hold 1;
* read current: the settled current of a 0-cell in an all-zero row with its bitline at the sense level, and the leakage of an unselected 0-cell, in a 2 ns transient with every cell at 0 from .ic;
* sense offset: twelve steps of bisection between -0.2 and +0.2 V on copies of the amplifier, nominal and with each bitline-side device shifted;
* sense resolution: the read-0 and read-1 runs above, on copies of the amplifier;
* write-1: a one-cell row with the extracted word-line, bitline and VL1 loads, the word-line to VL1 coupling, the 24 ohm vss return, the row's write driver and word-line driver, started from the states that a row run from the clear phase through the bypass fall leaves, with the control bench's own write word line replayed and its kick scaled to the searched level, and a secant search on 1/t of the level;
* disturb: a read of an all-zero row on the schematic row with the extracted column and VL1 loads, and the DC trip point of the cell inverter;
* the transistor read it is compared with: the read bench's circuit (extracted array, schematic periphery) on a short pattern that reads row 15 (0xFFFF), row 0 (0x0000) and row 15 again, so that every dout bit falls and then rises. Rows 15 and 0 start holding their words from power-up, and the first read comes at the first edge.

The figures below are from the commands of ``make model-sweep`` on commit 46d0e2b, at the corner's own supply (the model rows of ``make test`` run the same code). The transistor read's access and its sampled margins (in brackets) come from the extracted array; every other figure is the model's, from block runs on the schematic cells.

.. list-table:: Model at each corner's own supply, commands of ``make model-sweep`` on commit 46d0e2b (transistor read in brackets, extracted array)
   :header-rows: 1

   * - Corner
     - Model access (ns)
     - Transistor read (ns)
     - Error (%)
     - Read-0 margin (mV)
     - Read-1 margin (mV)
     - Offset sigma (mV)
     - Read margin (sigma)
     - Write-1 margin (mV)
     - Write sigma (mV)
     - Disturb margin (mV)
     - Bit failure
   * - tt, 1.2 V, 27 C
     - 2.568
     - 2.534
     - 1.32
     - 381 (366)
     - 104 (179)
     - 7.2
     - 14.4
     - 290
     - 22.7
     - 284
     - 1.6e-37
   * - ss, 1.14 V, -40 C
     - 3.198
     - 3.140
     - 1.83
     - 274 (272)
     - 106 (177)
     - 6.7
     - 15.7
     - 99.5
     - 25.0
     - 341
     - 3.3e-05
   * - ff, 1.32 V, 85 C
     - 1.974
     - 1.952
     - 1.11
     - 465 (451)
     - 75 (133)
     - 6.7
     - 11.1
     - 437
     - 26.8
     - 210
     - 3.9e-29
   * - sf, 1.14 V, -40 C
     - 2.716
     - 2.662
     - 2.04
     - 337 (340)
     - 105 (176)
     - 6.9
     - 15.2
     - 133
     - 21.5
     - 350
     - 2.6e-10
   * - fs, 1.32 V, 85 C
     - 2.271
     - 2.243
     - 1.25
     - 400 (375)
     - 75 (132)
     - 7.1
     - 10.4
     - 454
     - 26.4
     - 214
     - 7.6e-26

The model is within 2.04% of the transistor read at every corner, against the 15% of model_access. The read margins keep at least 10.4 sigmas, and the smallest is the read 1 at the fast corners, where the unselected 0-cells leak most. The write-1 margin sets the bit-failure probability at ss and sf and is far from it elsewhere.

The transistor read-1 margin is larger than the model's (for example 179 mV against 104 mV at tt) because the model counts both neighbours falling their full swing, and no neighbour falls in a read of 0xFFFF. The model's read-0 margin lies from 0.9% below to 6.7% above the transistor read's, most above at fs (400 against 375 mV). That is the model's optimistic side; against about 45 mV for six sigmas of the offset it changes no verdict.

The model's offset sigma is also optimistic. It shifts the threshold of the seven bitline-side devices and the current factor of the input and latch NMOS, one at a time, and gives 6.7 mV at ff, where 100 full mismatch samples of the amplifier gave 11.0 mV (``benches/sense_offset.sp``, schematic, the run recorded under the sense amplifier's design failures). The samples also draw width and length mismatch, which the 0.14 um latch PMOS turn into several mV each, and the model leaves those out. With the sampled 11.0 mV the smallest read margin, the read 1 at fs (75 mV), is 6.8 offset sigmas instead of 10.4, still above the row's 6. The offset row that catches the planted fault (model_sense_offset, at most 12.5 mV at ff) holds for the sampled figure too.

Check on the tails
~~~~~~~~~~~~~~~~~~

The probabilities lie far below what 100 samples resolve, so the model bench also shifts the threshold of the device that sets each margin by 2, 3 and 4 sigma and compares the margin that the linear model predicts with the simulated one: the access device M13 for the read 0 (sense runs at the shifted cell's current) and the write 1, the bitline-side input device for the read 1, and the pull-down M11 for the disturb. The table gives the largest difference over the three shifts, in mV, from the same sweep.

.. list-table:: Largest difference between the linear model and the simulated margin over 2, 3 and 4 sigma (mV), same runs
   :header-rows: 1

   * - Corner
     - Read 0, M13
     - Read 1, input device
     - Write 1, M13
     - Disturb, M11
   * - tt, 1.2 V, 27 C
     - 4.5
     - 0.1
     - 0.1
     - 2.4
   * - ss, 1.14 V, -40 C
     - 3.0
     - 0.1
     - 2.8
     - 3.2
   * - ff, 1.32 V, 85 C
     - 4.5
     - 0.1
     - 1.1
     - 1.4
   * - sf, 1.14 V, -40 C
     - 5.1
     - 0.0
     - 1.6
     - 3.1
   * - fs, 1.32 V, 85 C
     - 3.7
     - 0.2
     - 0.8
     - 1.5

The read-0 margin differs most, by 3.0 to 5.1 mV, against a read-0 margin of 274 mV or more. The write-1 margin differs by at most 2.8 mV (ss), about a ninth of its 25 mV sigma, and the disturb margin by at most 3.2 mV (ss), a fifth of its 16 mV sigma. The table gives the size of each difference, not its sign.

Write-1 time against the cell bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model's write deck holds one cell and its row's footer and bypass, with the extracted loads, the word-line to VL1 coupling and the 24 ohm vss return. It starts from the states that a row run from the clear phase of the previous write through the bypass fall leaves (VL1 at -0.13 V and the node between the two M12 devices at -0.39 V at ss), and replays the write word line of the control circuit with the kick scaled to the searched level. In that timing deck the written word line carries a row of schematic cells and its wire, because the replica that the control bench hangs on every word line is heavier than a row, and the boost settled on it about 18 mV lower at ss.

.. list-table:: Nominal write-1 time, model bench against cell bench, schematic, commit 826b683 (``signoff sim ... model`` and ``signoff sim ... cell --samples 0``)
   :header-rows: 1

   * - Corner
     - Model (ns)
     - Cell bench (ns)
     - Difference
   * - tt
     - 0.890
     - 0.916
     - -2.9%
   * - ss
     - 1.827
     - 1.862
     - -1.9%
   * - ff
     - 0.524
     - 0.539
     - -2.9%
   * - sf
     - 1.393
     - 1.455
     - -4.2%
   * - fs
     - 0.613
     - 0.634
     - -3.3%

The model is fast at every corner, and at sf and fs by more than 3%. The difference is the boost level. The control circuit with its full decoder settles the written word line 6 mV (ss) and 8 mV (sf) above the cell bench, whose decoder keeps only row 0 and the loads of the idle rows. With the replica as the load it settled 18 mV below, and the model was 4.5% slow at ss. Before the boost was made faster the model agreed within 1.3% at every corner. The item stays open in signoff/pending (model_write_time). The model's sigma of the write-1 level at ss is 25.0 mV from one-sigma device shifts, against 26.0 mV from 20 mismatch samples of the same search (``model/write_sigma.py`` on the model run at ss of ``make test`` on commit 46d0e2b, doc/records/write_sigma.csv), well within what 20 samples resolve.

Planted fault
~~~~~~~~~~~~~

``tests/faults/sense_input_minimum.patch`` draws the sense amplifier's input pair at 0.15/0.13 um, the smallest device, instead of 4.0/0.26 um. The model bench on a copy with the patch at ss (``signoff sim signoff/sram.toml model --corner ss``, commit e004978) gave an offset sigma of 42.9 mV against 6.8 and a read margin of 2.33 sigmas against 6. The whole macro still reads back 0 errors in that run's transistor read, so only the model's rows show the slip. The sign-off fault check judges it on model_sense_offset, the offset sigma at ff against 12.5 mV, a row of one corner; in the clean CI run on commit 07940b6 the patched copy gave 44.4 mV there, and a read margin of 2.03 sigma. Judged on model_read_margin it reran the model bench at all five corners, two at a time, and took 12.7 minutes of the CI run on commit a8a97ca.

March C- engine and its flow
----------------------------

``rtl/march_c.sv`` runs March C- over the 16 words with all-0 and all-1 words: up or down (w0); up (r0, w1); up (r1, w0); down (r0, w1); down (r1, w0); up or down (r0), 160 accesses, one a cycle. A small table gives each element its direction and its one or two operations, and one counter walks the addresses, xored with 1111 for a descending element. Every port to the macro comes straight from a flip-flop. The macro takes a command at the edge after the engine issues it and holds the word on dout from its access time to its next read, so the engine compares a read at the second rising edge after it issues it, through a two-stage record of the reads in flight, and needs dout within one period of the macro's edge. A rising start begins a run, done rises once the last read is compared, and fail stays high with fail_addr holding the first address that read back wrong. rst_n clears every flip-flop at once.

``rtl/sram5t_16x16.sv`` is the behavioural model of the macro: a read updates dout ACCESS_NS after the rising edge (3.6 ns, near the 3.59 ns of the read bench at ss, 85 C), writes and standby cycles hold dout, and cells and dout start unknown. An unknown ce, we or address at an edge makes the words it could have touched unknown, and dout too if the cycle could have been a read.

The bench (``tests/bist/bist_tb.sv``, run by ``benches/bist.py`` with Icarus Verilog) puts the model inside its own wrapper, ``tests/bist/faulty_sram.sv``, which injects one fault at a time at the macro's ports: stuck-at-0 and stuck-at-1 cells, up and down transition faults, inversion coupling faults on a rise or fall of an aggressor below or above the victim, and idempotent coupling faults of all four kinds, twelve runs in all. The engine must report each fault at the victim's address, pass a good memory, and issue exactly the reference command stream cycle by cycle. Every output is checked for unknowns after reset at power-up, after a reset in the middle of a failing run and after a reset at the start of a run, and fail and done are checked to rise only when they should. ``python3 benches/bist.py`` on commit 1f5c3a6 printed errors = 0 and unknown_outputs = 0.

``tests/faults/march_order.patch`` drops the descending flag of the fourth element, so down (r0, w1) runs from address 0 up to 15, a slip in the element table. The bench counts every command that departs from the reference stream as an error, and the engine with the patch also misses two of the bench's coupling faults, both with a rising aggressor. On a copy with the patch, ``python3 benches/bist.py`` (commit 1f5c3a6) found 32 such commands in each run, missed the idempotent faults of 1 below 14 and of 8 above 7, and printed errors = 484.

The flow
~~~~~~~~

``flow/`` takes the engine through the kit's stock OpenROAD flow (``$FLOW_HOME``, platform ihp-sg13g2, sg13g2_stdcell) at the 10 ns clock: synthesis with the slang front end, a 100.8 by 102.06 um core at 60% placement density, clock tree, repair at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate in the constraints, routing and fill. ``benches/flow.py`` runs every stage from a clean work area, counts the violations left by detailed routing in its report, log and metrics together, and times the final layout with its extracted parasitics at each corner in OpenSTA. The outputs to the macro carry 0.15 ns of setup and 0.15 ns of hold against the clock's mean arrival at the registers, which stands for the macro's clock pin, and dout is budgeted at 4.0 ns after the edge at most and 1.5 ns at least.

The settings that depart from the flow's defaults, each with its reason:

* The flow unsets SDC_FILE before the clock tree step, so the hook that repairs timing after the tree reads the constraints under its own name, ENGINE_SDC.
* Port budgets count from the built tree, so the clock-tree step's own repair is skipped (SKIP_CTS_REPAIR_TIMING) and a hook (``flow/post_cts.tcl``) repairs setup and hold at both corners once the tree exists.
* Liberty's fanout limit of 8 binds the clock tree, so its clusters hold 8 sinks and its root is buffered every 100 um.
* ``flow/tracks.tcl`` lays the Metal1 to Metal5 tracks on the 0.48 um site and 0.42 um row pitch, and ``flow/fastroute.tcl`` reduces the capacity of the routing layers by 0.3 for the global router.
* Repair works on placement estimates, so it keeps 0.1 ns of hold margin (HOLD_SLACK_MARGIN) for the step to the extracted wires.
* Decap cells can break the kit's rule M1.b, so the fill uses fill cells alone.
* The annotation report lists the unconnected outputs of the clock tree's dummy loads as unannotated, so the check of parasitic coverage (``flow/sta.tcl``) counts only listed pins that sit on a net, and fails on any such pin.

``python3 benches/flow.py`` on commit 1f5c3a6 (91 s of wall time, 76 s of CPU) gave 0 routing violations, a worst setup slack of 4.433 ns at the slow corner and a worst hold slack of 0.114 ns at the fast corner (0.315 ns at the slow corner). Both corners are timed on the one extraction that the flow makes, so the wires do not change with the corner.

Design failures
---------------

Standby leakage is three times the limit
   The first cell's long M12 had the low threshold of a long channel in this kit and leaked 14.5 nA per bit. The cell of attempt 6 leaked 695 pA per bit with its bitline, and the macro measured 2154 pA per bit (standby bench at ff, extracted array, ``make test`` on commit 07940b6). The cell of attempt 7, which meets write-1 at ss, leaks 744 pA per bit in the schematic array, and the macro measures 2210 pA per bit (``make test`` on commit 46d0e2b). The row stays open in signoff/pending.

The word line coupled into VL1 on neighbouring Metal2 tracks
   The first drawing ran each row's VL1 rail beside its word line on Metal2, so every word-line edge kicked VL1. VL1 now runs on Metal4 above the cell, and the extracted coupling is 4.5 fF.

The bypass gate line was unstrapped poly
   The 16 bypass fingers of a row shared one poly line of about 3 kohm, which slowed the bypass edge at the far column. The gate is now strapped to a Metal5 rail in every column.

The set phase was shorter than 3 ns at ss
   The control bench at ss 85 C measured 2.82 ns from the written word line to the falling clk edge, against 3.0 ns, because the access flag drove about 15 um of gates and took 0.22 ns to rise. A copy of its set-reset gate now drives only the word-line and bypass enables, and the set phase is at least 3.04 ns at every corner and crossing (control bench, schematic).

The sense offset doubled at ff 85 C
   100 mismatch samples gave an offset sigma of 21.2 mV at ff 85 C against 8.0 mV at ss -40 C. The PMOS gates that held the sampled inputs went into inversion as the inputs drooped, which cut the held difference by a third, and the 0.13 um latch PMOS turned its 2 nm length mismatch into 6 mV per device. MIM hold capacitors and 0.14 um latch PMOS bring the sigma to 11.0 mV (``benches/sense_offset.sp``, schematic).

The output latches had no defined level in standby
   The standby pattern read nothing before its standby, so dout kept whatever level the first time steps gave the latches, 1 at 1 ns steps and 0 at 10 ns steps, and the standby figure moved by 69 pA per bit with the step. The pattern now reads a row of 0s first, so the latches hold 0, their leakiest level.

Reads of 0 were lost at ss -40 C on the extracted array
   In ``make test`` the whole-macro pattern read 59 bits wrong at ss, -40 C, 1.14 V, and the read bench lost a read of 0 there. A read of row 0 with the word line, the replica, the sense-delay taps and the sampled gates saved (read deck at ss -40 C, run by hand to 87 ns) showed the cause. The decoder took 0.63 ns from wl_en to the word line, and the sense delay, which started from wl_en, raised sae only 0.30 ns after the word line. The sampling switches closed before the falling bitline reached the held gates, which then differed by 2 mV. The sense delay now starts from the replica word line, which rises with the addressed row, so sae comes 0.95 ns after the word line at ss -40 C. The read bench at ss -40 C (extracted array) then gives a sampled read-0 margin of 0.335 V and an access of 3.41 ns, and the macro bench at ss reads back 0 errors.

The boost overshot with one driver on its rail
   The first cell bench hung a single word-line driver on the boosted rail, and the rail rose to 1.65 V at ss, because the kick capacitor is sized for the rail of the whole decoder. The bench now carries row 0 of the decoder with the loads of the idle rows, and the rail peaks at 1.30 V there.

Multiplied instances shared one mismatch draw
   The idle rows of the cell bench were first one instance with m=15, which gives all 15 copies the same mismatch. Each idle row now has its own devices.

Whole-macro runs stopped with a timestep too small on vref
   Runs stopped at the rise of sae at corners and crossings that moved with every small change of the netlist (ss -40 C on an early netlist, ss 1.14 V 85 C at 165 ns and sf 1.32 V -40 C at 54 ns on later ones, ff 1.14 V 85 C at 143.918 ns with the sense tails in fingers). At ff 1.14 V 85 C every solution that ngspice tried was NaN, at steps down to 3e-22 s, while each of the 3199 MOS devices, evaluated alone at the last accepted voltages, gave finite currents. vref is named only because it is the first node that no source sets. Three changes were tried and none mends it. Decoupling vref with 1 pF and adding 10 ohm in series with it only moved the stop (tool notes). Solving with Sparse instead of KLU passed the ff point and read back 0 errors there, but on the netlists of commit 201ac75 the ss 1.14 V 85 C crossing then stopped at 174.733 ns (``make crossings``), where KLU runs through, and Sparse costs about 1.4 times the CPU. The benches stay on KLU, the cause is not found, and signoff/pending keeps the item with the crossing record.

The model's write-1 deck started from an operating point
   The model's write-1 time was 12% fast at tt and 4% slow at ss against the cell bench. The cell bench starts from the state the macro leaves: the write-0 of the previous cycle couples the node between the two M12 devices to about -0.38 V at ss, -40 C, the bypass fall leaves VL1 at -0.13 V, and the word line couples into VL1 through 4.5 fF of wire. The model now simulates its row from the clear phase through the bypass fall and carries those states into its write deck as .ic. It replays the control bench's word line with the kick scaled to the searched level, and adds the word-line to VL1 coupling and the 24 ohm vss return.

Copied decoder devices drifted from the decoder
   The cell bench copies row 0 of the decoder, and the decoder changed twice while the bench was being written. ``tests/test_cell_bench.py`` now fails whenever a copied device differs from the decoder.

A latch with an NMOS pass device never took a 1
   The first write-driver latch passed din through one NMOS, which could not overcome the keeper, so its node stuck at 0.36 V. It now uses a transmission gate with a long keeper.

The cell bench took 34 s per sample
   A 1 mV DC sweep for the trip point, a 16 ns sequence and 21-device write drivers made each sample too slow for 500 samples in CI. The trip point now comes from the inverter with its input tied to its output (0.4413 V, equal to the sweep's to 0.003 mV at tt), the sequence is 10.4 ns and the driver has 17 devices.

Figures that named a stale or shadowed vector
   A ``let trip`` vector shadowed the node named ``trip``, and a check on ``write0_rest_v`` required a positive value although a new 0 rests about 0.2 mV below ground once the bypass opens. Every measure now starts from a sentinel and prints its figure only when its events were found.

A plain current-latched sense amplifier pulled the bitline down
   With its input gate wired straight to the bitline, the kickback of the input pair took 137 to 155 mV off a 20 fF bitline at each sense, and the offset grew above 40 mV. The inputs are now sampled onto held gates as sae rises.

Sampled gates drooped and the latch stalled
   Without hold capacitance the sampled gates followed the tail down, and at ss -40 C the outputs sat near 0.55 V for 150 to 300 ps. Each sampled gate now carries a PMOS gate capacitor, the tail is driven by sae directly, and the middle nodes are equalized instead of reset. An NMOS gate capacitor was tried first and drew 1.8 nA from the bitline at ff 85 C through its gate, so the PMOS, whose gate and n-well both sit at vdd in standby, replaced it.

The output latch showed hysteresis and decisions alternated
   A NAND latch on the sense nodes loaded them unequally (20 to 40 mV of hysteresis), and the middle nodes kept a memory of the last decision (6 mV of dither). Matched buffers and an equalizer fixed both.

Input latches closed late at ss
   The latches took the loaded lat_en output, so at ss an address that changed 0.3 ns after the edge still got in. They now take the internal enable, and lat_en is an output only.

An odd delay chain broke the operating point, and the word line rose before the bypass
   An odd stage count left a chain with no consistent DC state, so the chains are kept even. On reads the bypass reached 90% after the word line reached 50% until an extra inverter and a stronger byp_en driver were added.

The write drivers started after the word line
   wr_set rose 0.4 ns after the word line, which left the bitlines floating while a 0 cell could pull them down. wr_set now leads the word line by 0.2 ns.

The standby bench ran for more than 35 minutes
   ngspice caps its time step at the print step unless told otherwise, so 4 us of standby at 100 ps steps cost more than all of the active cycles. The standby bench now lets ngspice take steps of up to 1 ns.

Cells left at their metastable point drew 0.44 mA
   At ss -40 C the operating point left the cells of rows that are never written at their metastable point, where they drew about 0.44 mA from vdda for the whole run and doubled the read energy to 8.3 pJ. The whole-macro benches now start every cell in a fixed pseudo-random state (``benches/stimulus/power_up.spice``), which stands for the undefined state at power-up.

The model's first read-0 input was the whole bitline swing
   The first model took the read-0 input as the cell current times the time from the word line to sae over the bitline capacitance. At ss that is the whole supply (1140 mV), while the transistor read samples about 270 mV below vref, because the sampling switch lags a falling bitline and the held gate sees only part of the fall. The model now takes the sampled input from sense-amplifier runs on falling bitlines at four currents and interpolates in the cell current.

The write-1 block was the slowest part of the model
   The write-1 level was first found by bisection, and each step simulated a whole 16-cell row for every shifted case. A secant search on 1/t, which is smooth in the level, with halving whenever the secant leaves the bracket or moves the same end twice, replaced the bisection, and the decks now hold only the written cell with the extracted loads of the rest. With the one-cell decks the block took about 45 s of CPU at ss against about 150 s before (model bench, signoff sim, commit e004978 and the one before it).

The write-1 search ended at the foot of its range at ff
   The search first started at vdd - 0.4 V, and at ff the cell still writes within 3 ns there, so the root lay outside the bracket. The search now starts at vdd / 2, and the bench stops with an error if a level ends within 10 mV of that foot.

The write-1 search stopped short at ff, 1.26 V
   In the first ``make model-sweep`` one shifted case at ff, 1.26 V ended its ten steps with a 3.3 mV bracket against the 2 mV it needs. Its write-1 time runs from 2.5 ns to no write at all within about 3 mV, so every secant from the written side landed below the cliff and wasted a step. At worst the search halves the bracket every second step, so it now has 20 steps, enough for a 1.2 V bracket, and ``tests/test_model.py`` replays that case's curve.

The model's transistor read took half of the model bench
   Writing rows 15 and 0 before reading them took two of six whole-macro cycles, and the transistor read took about 165 s of a 315 s model run at ss with other runs on the machine. Its rows now start holding their words from power-up, set by ``.ic`` in its stimulus (``benches/stimulus.py``, PRESETS), and the run takes about 111 s (model bench at ss, signoff sim, commit 1f5c3a6). The access it measures moved from 3.189 to 3.178 ns at ss, and its error against the model from 0.96 to 1.29%. Its first idle cycle then went too, which left the access at ss within 0.3 ps and the sampled margins within 0.3 mV (one run of the block at ss by hand).

The model's loads and leakage came from cells at their metastable point
   The first load deck was an AC run, and the read-current deck an operating point with .nodeset on the cells. The operating point left every idle cell at its metastable point (node A at 0.57 V, node B at 0.54 V at ss), where an AC run sees the positive feedback of the cell and not its held state. A VL1 rail of 16 schematic cells then read 16.4 fF against 17.5 fF for a single cell, and the write-1 deck added 15 fF where the rail and its 15 other cells hold 25 fF. The leakage of an unselected 0-cell read 47 fA against 55 fA with the cell held at 0 (ss). Both decks now start every cell from .ic in a transient, the load deck in the 1 state of the cell bench's write-1 and the read-current deck at 0, and the capacitance is the charge that a 10 mV step draws, less the current before the step. At ss the write deck's VL1 load went from 15 to 25 fF, which slows its nominal write-1 from 2.26 to 2.43 ns.

The cell bench started its write-1 from the wrong state
   The first bench wrote its neighbours in a set phase of 1.45 ns, while the macro gives at least 3.04 ns. At ss no cell flipped in it, and in each sample 4 to 11 of the 15 neighbours fell back to 0, so VL1 started the measured write-1 at -6 to -34 mV instead of about -66 mV, and the sampled mean (1.77 ns) lay 0.5 ns below the nominal run (2.25 ns). The bench now takes every phase from the macro's control, clocked at the 4 ns minimum high phase, and prints the state that each measurement assumes. A sample whose neighbours are not all at 1, or whose cell under test does not hold the opposite value before each write, fails its row.

Write-0 was measured over a 0
   The same bench wrote its single 0 into a cell that never held 1, so write0_time at ss read 0.43 to 0.51 ns against 0.79 to 0.86 ns over a real 1 on the cell of attempt 6. The single-0 write now follows the set phase in which the cell under test flips to 1, and the bench checks that it holds 1 when wr_clr rises.

A long P12 slowed write-1 through its gate
   The gate of P12 sits on node A, and the 1.0 um P12 of attempt 6 has twice the gate area of the present one. As node A rises in a write-1, that gate lifts node B to about 1.34 V at ss before the cell flips, which holds M11 on against the write. With the macro's own set phase the cell of attempt 6 took 2.44 ns at ss nominal, and its write-0 over a 1 took 1.18 ns at ss 85 C against the 1.0 ns row (cell bench, schematic). P12 is now 0.5 um long.

Columns 0 and 8 had the heaviest bitlines
   A vdda strap on Metal3 ran 0.35 um beside the bitlines of columns 0 and 8, which carried 12.90 fF against 9.14 fF for the others, and they were the slowest columns of the extracted read. The substrate ties now sit in columns one cell pitch wide that repeat the cell's wiring, and the vdda straps run at the array's ends, so every bitline has the same neighbours.

The word-line drivers leaked through their output stages
   The output PMOS of every word-line driver sat on vwl, and in standby the 17 of them leaked about 180 nA at ff 85 C. They now sit on a rail behind a header that is off between accesses, in series with them. The header is 24 um in six fingers and leaks about 13 nA (``benches/leakage.py``).

row_en rose late
   xwg_p1, which ends the access and is on in standby, was first 0.6/0.2 um and took 0.23 ns from wl_en to row_en at ss 85 C. Its channel leakage does not count in standby, so it is now 1.2/0.13 um.

The start gate took ce late
   Two inverters between ce_node and the start gate put ce 0.23 ns behind clk at ss -40 C, so a ce that met a 0.1 ns setup started the access 0.12 ns late. The start gate now takes ce_node itself.

The write-driver latch closed late
   The write-driver latches took the loaded lat_en, which closed them 0.48 ns after clk at ss -40 C, so a din that changed at the stated hold time reached the latch node. They now take lat_open and lat_close straight from the control, two gates after clk.

A keeper that stayed on slowed the write-driver latch
   With the keeper always on, a rising din at ss -40 C took 0.43 ns to flip qb, more than the 0.3 ns setup time. The keeper is now clocked, on only while the latch is closed. Its clock devices sit at the rails and are off in standby.

The kick landed a nanosecond after the word line at ss
   With the cell of attempt 7 and the replica loaded like the new access device, write-1 took 2.11 ns at ss nominal, and 100 samples left mean plus four sigma near 3.0 ns. The word line crossed half the supply at 21.89 ns, boost rose at 22.27 ns through the four series pull-ups of its NOR gate, and the plate moved at 22.6 to 22.9 ns after the hold release and four arming stages (cell bench, nominal, waveforms saved by hand). The boost pull-ups are now 3 um wide, the hold release has a 1.2 um pull-down and an 8 um pull-up, and two arming stages remain, so the kick lands about 0.3 ns earlier. A kick with no arming stage took 2.65 ns, because part of it leaked back to vdd through the hold device. The kick capacitor grew from 3.00 to 3.10 um, the most that keeps vwl below 1.5 V at ss, 1.32 V, -40 C (1.497 V), and write-1 at ss now takes 1.86 ns nominal.

The replica kept the old access device
   After the resize the 16 gates of ``wl_replica`` were still 0.4/0.2 um and its wire 15.5 fF, so the replica word line rose faster than a real row of 0.5/0.2 um access devices with 16.8 fF of extracted wire. The gates now match M13 and the wire is the extracted word line's. The heavier replica delays boost, and together with the redrawn wire loads it moved write-1 at ss from 2.08 to 2.11 ns before the boost was made faster (cell bench, nominal).

Unequal access and pull-down widths could not share a contact
   With M13 at 0.5 um and M11 at 0.3 um the two PCells' node-A contacts had to coincide, which put M13's diffusion 40 nm from M11's gate end cap against the 70 nm of Gat.d in every cell. M11 is now a copy of its PCell without its node-A contact and uses M13's, and the inverter stack moved 30 nm to keep Act.b.

The wider access device broke NW.d
   M13's diffusion came within 210 nm of the n-well against 310 nm. The n-well edge moved up 100 nm, which still leaves 360 nm of well around the PMOS diffusions.

The model's simulator lost its compiled models in a relative run folder
   ``model/write_sigma.py`` run from ``make`` passed a relative folder, and ngspice, started in that folder, did not find the init file that loads the kit's compiled models, so every MOS model was unknown. The simulator now resolves its folder first.

Standby leakage, attempts
-------------------------

Nine cells have been tried. Leakage is the cell and its share of the bitline at ff, 85 C, 1.32 V (``benches/leakage.py``, DC, schematic, a 16-cell row in checkerboard), with the bitlines precharged and, from attempt 6 on, with them floating as they would in a sleep mode. Window margins are four-sigma margins from ``benches/window.py`` at the worst corner. Attempts 1 to 3 came before the boost, attempts 4 to 9 with it. Attempts 7 to 9 were made against the write-1 time at ss with the bench that takes its phases from the macro's control. Figures marked as estimates come from a DC run of two cells (one holding each value) with the bitline at 0.08 V and VL1 at 0.05 V, which gives 549 pA per bit for attempt 6 against the 538 of ``benches/leakage.py``.

.. list-table::
   :header-rows: 1

   * - Attempt
     - M13
     - M12
     - P11, P12
     - Footer
     - Leakage per bit (pA)
     - Bitlines floating (pA)
     - Worst write margin
     - Worst read margin
     - Write-1 and read-0, transient
   * - 1, first landing
     - 0.6/0.4
     - 0.5/0.5
     - 0.15/0.13, 0.3/0.6
     - 10 um
     - 11200
     - not run
     - +0.064 V (sf, no boost)
     - +0.112 V (ff)
     - 1.29 ns, read-0 margin 0.136 V (100 samples, five corners)
   * - 2
     - 0.5/0.2
     - two of 0.3/0.2
     - 0.15/0.13, 0.15/1.0
     - 2 um
     - 1680
     - not run
     - -0.009 V (sf, no boost)
     - +0.075 V
     - not run, the window was closed
   * - 3
     - 0.5/0.13
     - 0.3/0.13
     - 0.15/0.13, 0.15/1.0
     - 1 um
     - 1090
     - not run
     - -0.069 V (sf, no boost)
     - +0.042 V
     - not run, the window was closed
   * - 4
     - 0.3/0.13
     - two of 0.2/0.13
     - 0.15/0.5, 0.15/1.0
     - 1 um
     - about 515
     - not run
     - -0.007 V (sf, boost 0.155 V, 30 samples)
     - not run
     - not run, the window was closed
   * - 5
     - 0.4/0.2
     - two of 0.2/0.13
     - 0.15/0.5, 0.15/2.0
     - 1 um
     - about 658
     - not run
     - +0.095 V (sf, boost 0.12 VDD)
     - +0.059 V (fs)
     - write-0 0.97 ns at ss nominal against 1.0 ns, so not carried further
   * - 6
     - 0.4/0.2
     - two of 0.2/0.13
     - 0.15/0.5, 0.15/1.0
     - 1 um
     - 694
     - 538
     - +0.036 V (sf, boost 0.12 VDD)
     - +0.145 V (ff)
     - see the cell bench
   * - 7, chosen
     - 0.5/0.2, M11 0.3/0.13
     - two of 0.2/0.13
     - 0.15/0.5, 0.15/0.5
     - 1 um
     - 744
     - 544 (estimate 563)
     - +0.043 V (sf, boost 0.12 VDD)
     - +0.096 V (ff)
     - write-1 at ss 2.130 / 0.215 ns, mean + 4 sigma 2.99 ns (100 samples)
   * - 8
     - 0.6/0.2, M11 0.3/0.13
     - two of 0.2/0.13
     - 0.15/0.5, 0.15/0.5
     - 1 um
     - not run
     - estimate 589
     - not run
     - not run
     - write-1 at ss 1.977 / 0.166 ns, mean + 4 sigma 2.64 ns (20 samples, kick of 3.08 um, without the vss return)
   * - 9
     - 0.3/0.13, M11 0.3/0.13
     - two of 0.2/0.13
     - 0.15/0.5, 0.15/0.5
     - 1 um
     - not run
     - estimate 462
     - not run
     - not run
     - no write within 3 ns at ss, nominal

Attempt 6 keeps a write window at every corner and crossing with the boost and leaks 694 pA per bit in the cell and bitline alone, just under the 700 pA limit before any periphery is counted. Attempt 4 leaks less but has no write window at sf even with a boost that reaches the 1.5 V limit at 1.32 V. Attempt 5 buys write margin with a longer P12 and loses it in the clear phase.

With the macro's own set phase attempt 6 took 2.44 ns to write a 1 at ss nominal, and its write-0 over a 1 took 1.18 ns at ss 85 C. Attempt 7 shortens P12, whose gate coupled node A into node B, narrows M11, which fights the written 1, and widens M13. It meets write-1 at ss with 100 samples (2.99 ns against 3 ns, mean plus four sigma) and leaks 544 pA per bit with floating bitlines. Attempt 8 writes faster but leaks about 26 pA per bit more, and attempt 9, with the 0.3/0.13 access device that would meet the 480 pA sleep budget, does not write at ss at all. None of the three meets both the 2.6 ns aim and the sleep budget, and attempt 7 is carried on as the one that meets the write rows with the least leakage. Single changes were tried at ss nominal while attempt 7 was settled: a narrower M11 (0.3 against 0.4 um) gained 0.1 ns, 20 fF of coupling from the word line into VL1 gained 0.15 ns, a switched footer gained nothing, and a shorter delay before the kick lost time, because part of the kick leaked back to vdd.

CPU budget
----------

``.ci/run`` must finish within 30 minutes on 8 cores and within 150 CPU-minutes (200 CPU-minutes from the landing that added the model and the flow). On a clean clone with an empty HOME it took 24 minutes 29 s of wall time and 151.6 CPU-minutes (user and system time of the whole run, measured with ``time``), with no other simulation on the machine. That run had the control bench at 5 ps steps, and the planted bypass fault already reran the control bench alone, 113 s of wall time. The control bench now caps its step at 20 ps, which cut one run at ss from 107 to 30 s of CPU (ten runs with the fault). The next clean run (commit 514ab08) took 25 minutes 9 s and 149.4 CPU-minutes, with the fault check down to 36 s. The run on commit 2a6d89f took 24 minutes 53 s and 148.1 CPU-minutes. That is within both limits, but with under two CPU-minutes to spare, so the model and the flow will need savings from the list at the end of this section.

With the model and the flow added, the clean run on commit a8a97ca took 42 minutes 39 s and 227.3 CPU-minutes, over both limits. signoff started the runs in the order of the rows, so the words and standby runs, about 12 minutes each, began only after the 505 cell-bench samples and set the end of the simulation phase at 29 minutes. The planted model fault then reran the model bench at all five corners, two at a time, for 12.7 minutes. Three changes followed:

* The model fault is judged on model_sense_offset, a model row at ff alone, so the fault check runs the model bench once.
* The words bench starts every row with its own word from power-up and rewrites rows 0, 1, 2, 4 and 8 (23 cycles instead of 34), and the standby bench starts 15 rows of its checkerboard from power-up (21 cycles instead of 37). ``benches/stimulus.py`` states those rows in PRESETS and sets them with ``.ic`` after power_up.spice, whose states they replace because ngspice keeps the last ``.ic`` of a node.
* ``make signoff`` runs the array and macro configurations side by side.

Steps of up to 0.5 ns in the macro and read patterns were tried too (``signoff sim`` of both benches on their corners, outside CI). The read run at ss -40 C stopped with a timestep too small on vref at 735 ns, and the other runs took longer than at 0.25 ns (about 7.2 against 6 minutes for a read run, 10.7 against 8 for a macro run), so the patterns keep 0.25 ns.

The clean run on commit 07940b6 took 34 minutes 41 s and 235.9 CPU-minutes, still over both limits. The fault check fell from 764 to 257 s and the words and standby runs from about 12 to about 9 and 8 minutes, but the same runs were slower throughout: the 505 cell-bench samples took 11.6 minutes of the machine against 9.2, a macro run about 11.5 minutes against 8 and a read run 8.8 against 6, with nothing else on the machine in either run. The simulation phase took 30.3 minutes against 28.9. The work removed (four model runs, 11 words cycles and 16 standby cycles) is about 28 CPU-minutes at the speed of the first run, which would have brought it to about 199. The next clean run, on commit fbc2685 (the same benches, with the model's read figures taken from the read bench's own function), took 31 minutes 39 s and 208.9 CPU-minutes with the same figures, the simulation phase 27 minutes and the fault check 273 s. The CI limits stay unmet, and signoff/pending says so (ci_time). What is left below would take a few more minutes off; the rest of the time is in benches that the locked rows ask for at every corner (macro at five corners, read at three, 505 cell samples), and in the order in which signoff starts them.

The clean run on commit 46d0e2b took 34 minutes 50 s and 224.1 CPU-minutes, with SIGNOFF OPEN and only standby_leakage failing. The sram configuration's rows took 31.5 minutes of it and its planted faults 193 s. The cell bench now simulates the macro's control, sense delay and boost through three clock cycles (25 ns), which takes about 9 s of CPU a sample at ss against about 6 s for the old 12.4 ns bench, and it runs 526 times instead of 505, for the 20 samples and the nominal run at sf, 1.32 V, -40 C. A read of the row between the two writes was left out, which saved about a quarter of a sample. Solving the whole-macro benches with Sparse, tried against the stops on vref, would have cost about 1.4 times their CPU, and it was not kept. A second clean run, on commit d99a539 after a layout-script cleanup that leaves the GDS unchanged and two refactors of the records and the model's write deck, took 33 minutes 35 s and 225.5 CPU-minutes with the same figures and verdicts. The CI limits stay unmet, and signoff/pending says so (ci_time).

Each bench was also timed once at one corner while other simulations shared the machine, so these figures run high. One cell-bench sample took 8.7 s of CPU there (505 samples in CI), a macro run 276 s (five), a read run 366 s (three), the words run 583 s, a timing run 186 s (three), the standby run 598 s, a control run 111 s before its step cap (ten with the fault) and the whole array configuration 135 s. The cell bench is the largest item, and the words and standby runs, near 10 minutes each, set the wall time when they start late.

Cell bench step
~~~~~~~~~~~~~~~

ngspice caps the step at the print step when no maximum step is given, so the cell bench ran at 20 ps steps for its whole 12.4 ns. It now integrates by the trapezoidal rule with steps of at most 30 ps (``option method=trap`` and ``tran 20p 12.4n 0 30p`` in ``benches/cell.sp``). A sample takes about 1740 transient iterations instead of 2280.

The direct operating point of the cell bench failed in every one of the 166 runs checked (tt, 100 samples; ss and fs, 30 samples; the nominal at tt, ff and sf), and ngspice fell back to gmin stepping after 100 wasted iterations. ``option noopiter`` goes straight to gmin stepping. It reaches the same operating point, and every figure of the 62 runs at ss and fs stayed identical to the last digit.

Together the two settings cut a sample from 8.29 to 6.01 s of CPU at ss and fs and from 9.0 to 6.3 s for the nominal runs.

The step was chosen against a run of gear at 10 ps, taken as the reference, on five samples at tt.

.. list-table::
   :header-rows: 1

   * - Setting
     - Iterations
     - Write-1 time
     - Read-0 peak
     - VL1 at the set phase
   * - gear, 10 ps (reference)
     - 3821
     - 1.1404 ns
     - 0.19095 V
     - -47.5 mV
   * - gear, 20 ps (before)
     - 2283
     - 1.1424 ns
     - 0.19089 V
     - -45.4 mV
   * - gear, 30 ps
     - 1829
     - 1.1448 ns
     - 0.19063 V
     - -42.1 mV
   * - gear, 50 ps
     - 1541
     - 1.1458 ns
     - 0.19034 V
     - -37.4 mV
   * - trapezoidal, 30 ps (now)
     - 1737
     - 1.1420 ns
     - 0.19077 V
     - -45.3 mV
   * - trapezoidal, 40 ps
     - 1469
     - 1.1437 ns
     - 0.19079 V
     - -42.9 mV

VL1 swings by about 1.4 V/ns where the word line crosses half the supply, so ``vl1_start_v`` is the figure that a coarse step moves first. At tt the trapezoidal rule at 30 ps keeps it within 2% of gear at 20 ps. Gear at 30 ps moves it by 8%.

The rows were compared between the two settings on the same seeds.

.. list-table::
   :header-rows: 1

   * - Row
     - Gear, 20 ps
     - Trapezoidal, 30 ps
     - Run
   * - Write-1 mean plus 4 sigma
     - 1.3648 ns
     - 1.3643 ns
     - tt, 100 samples
   * - Write-1 mean plus 4 sigma
     - 2.3526 ns
     - 2.3563 ns
     - ss, 30 samples
   * - Read-0 peak mean plus 4 sigma
     - 0.2223 V
     - 0.2222 V
     - tt, 100 samples
   * - Read-0 peak mean
     - 0.2288 V
     - 0.2287 V
     - fs, 30 samples
   * - Write-0 time, worst sample
     - 0.8386 ns
     - 0.8390 ns
     - fs, 30 samples
   * - Write-0 rest, worst sample
     - 1.26 mV
     - 1.87 mV
     - ss, 30 samples
   * - Word-line peak, nominal
     - 1.4935 V
     - 1.4945 V
     - fs
   * - Trip point, nominal
     - 0.5118 V
     - 0.5118 V
     - fs

Over the 62 runs at ss and fs, every figure of a run moved by less than 1% except two that sit near zero. ``write0_rest_v`` rose by at most 0.5 mV and ``vl1_start_v`` moved by at most 3.9 mV. Gear at 10 ps puts the write-0 rest level at about 0.01 mV, so both settings show only their numerical floor there, far below the 0.1 V limit. The word-line peak rises by 1 mV. At tt the 10 ps reference lies 0.8 mV above gear at 20 ps, so the new setting is the closer one. The nominal runs at tt, ff and sf moved by at most 0.3%. No run stopped.

Standby bench
~~~~~~~~~~~~~

The standby bench writes the 16 rows, stays in standby for 1400 ns and reads every row back. At the old 1 ns step the standby took 1483 of the run's 7419 timepoints and 3158 of its 29865 transient iterations (earlier netlists). The step is now 10 ns, where VL1 settles with a time constant near 250 ns, and the standby takes 234 timepoints and 666 iterations.

The longer step showed that the output latches had no defined level in standby. The pattern read nothing before its standby, so dout kept whatever level the first steps happened to give the latches, which start at 0.06 V after the operating point. At 1 ns they settled at 1 and at 10 ns at 0. With dout at 0 the periphery draws 17.6 nA more at ff, 85 C, which is 69 pA per bit. The pattern now writes 0x0000 to row 0 and reads it before it writes the checkerboard, so the latches hold 0, their worst level, through the standby. The two cycles that this adds cost nearly as much as the longer step saves, so the bench takes only 3% fewer iterations than before.

.. list-table::
   :header-rows: 1

   * - Run at ff, 85 C, 1.32 V
     - leak_pa_per_bit
     - leak_array_pa_per_bit
     - vl1_v
     - vl1_drift_mv
     - settle_pct
     - errors
     - Iterations
   * - Before: no read, 1 ns (dout at 1)
     - 2101.5
     - 735.21
     - 0.05104
     - 2.229
     - 1.158
     - 0
     - 31630
   * - No read, 10 ns (dout at 0), earlier netlists
     - 2170.3
     - 735.21
     - 0.05104
     - 2.217
     - 1.151
     - 0
     - 27294
   * - Read of 0 first, 1 ns
     - 2170.6
     - 735.16
     - 0.05104
     - 2.229
     - 1.158
     - stopped
     -
   * - Now: read of 0 first, 10 ns
     - 2170.6
     - 735.16
     - 0.05104
     - 2.215
     - 1.150
     - 0
     - 30654

The rows marked before and now were run on the current netlists, with the sense delay started from the replica word line. The second row was run on the netlists before that change, which gave the same figures as the first row at 1 ns (2101.4 pA per bit). The array leakage, VL1 and the settling do not move with the step. Once the latches are set, the total does not move either. The standby row reads 69 pA per bit higher than before because the latches now hold their worst level.

The run with the read of 0 first at 1 ns stopped at 1753.7 ns, in the last read, with a timestep too small on vref. The same failure stopped a macro run at tt at 154 ns and a timing run at tt, -40 C at 54 ns, both on the netlists before the control and sense-amplifier changes of this section's landing. A hand rerun of that macro deck with the same start-up file passed 154 ns, so the failure depends on the step history and its cause is not found. Every whole-macro run of ``make test`` on the present netlists finished.

What is left
~~~~~~~~~~~~

Further savings lie in benches that these changes did not touch.

* The macro and read patterns spend 600 ns in standby at 0.25 ns steps. That is half the timepoints of the read run and, by the iterations a standby step takes in the standby bench, about a third of its iterations. A 1 ns step there would save about 10 CPU-minutes over the eight runs. They keep 0.25 ns because a 1 ns step once stopped at ss -40 C with a timestep too small.
* The words and timing patterns have no maximum step, so ngspice caps them at the 100 ps print step. A words run at tt with steps of up to 0.25 ns took 793 s of CPU against 810 s at the cap, the two run side by side, so that was not taken.
* In the model bench each search step is a new ngspice run, and reading the kit's models and the netlist takes about a third of a small deck's time (25 decks a corner). The transistor read spends about 35 s of its 95 s in the operating point. Starting it from ``uic`` instead took 40 s off but moved its access by 16 ps at ss, and steps of up to 50 ps in the timing deck halved it but moved the control delay by 14 ps, so neither was taken.
* The trapezoidal rule at 40 ps would save another 15% of the cell bench's iterations, but it moves ``vl1_start_v`` by 5%.

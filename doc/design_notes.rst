Design notes
============

These notes record how the first circuit of the macro was sized and what went wrong on the way. Every figure names the run that made it. All figures here come from the schematic, with the estimated wire loads of ``cells/array_wires.spice``, simulated in ngspice 45 with the kit's models.

Write window
------------

The cell was sized from one DC run per corner, before any transient. Each run gives three levels.

* The node-A ceiling during write-1. One 0 cell is written 1 while node B is held at VDD, so that the loop is broken, with its bitline at VDD, its word line at VDD (or at 1.095 VDD for a boost), VL1 through the footer with the bypass off, and 15 cells of the row holding 1.
* VM_B, the trip point of the inverter driven by node A, from that inverter with its input tied to its output.
* The read-0 peak. Node A of a 0 cell with its bitline at VDD and its word line at VDD, all 16 cells of the row at 0 and the bypass on.

Mean and sigma come from 200 mismatch samples at each corner (kit mismatch models, every device drawn on its own). A margin is the difference of two levels less four times the root-sum-square of their sigmas. The boost column uses 1.095 VDD, the largest linear capacitor kick that keeps the word line at 1.445 V at 1.32 V.

.. list-table:: Window table, schematic, DC with 200 mismatch samples per corner (sigma in mV)
   :header-rows: 1

   * - Corner
     - Ceiling, no boost (V)
     - Ceiling, boost (V)
     - VM_B (V)
     - Read-0 peak (V)
     - Write margin, no boost (V)
     - Write margin, boost (V)
     - Read margin (V)
   * - sf, 1.14 V, -40 C
     - 0.587 (11.0)
     - 0.676 (12.2)
     - 0.474 (5.5)
     - 0.248 (9.4)
     - +0.064
     - +0.149
     - +0.183
   * - ss, 1.14 V, -40 C
     - 0.594 (11.1)
     - 0.684 (12.1)
     - 0.467 (5.4)
     - 0.239 (9.7)
     - +0.077
     - +0.164
     - +0.184
   * - tt, 1.20 V, 27 C
     - 0.568 (10.2)
     - 0.653 (12.5)
     - 0.442 (5.6)
     - 0.257 (8.1)
     - +0.080
     - +0.157
     - +0.146
   * - fs, 1.32 V, 85 C
     - 0.559 (8.1)
     - 0.635 (10.5)
     - 0.434 (5.6)
     - 0.285 (7.2)
     - +0.086
     - +0.153
     - +0.112
   * - ff, 1.32 V, 85 C
     - 0.549 (7.7)
     - 0.622 (9.8)
     - 0.443 (5.7)
     - 0.295 (7.0)
     - +0.068
     - +0.133
     - +0.112

The same levels at the crossings, from a sensitivity run on the threshold shifts alone, leave at least +68 mV of write margin and +101 mV of read margin (fs at 1.14 V and 85 C).

The word-line boost was dropped. The table shows a four-sigma window at every corner and crossing without it, so the word-line drivers run from vdd, the control has no boost kick, and no device ever sees more than the supply. The smallest write margin is +64 mV at sf and the smallest read margin is +101 mV at fs, 1.14 V, 85 C. The window is wider than the plan expected because the kit's NMOS threshold falls with channel length up to about 0.5 um. A long access device (0.6/0.4 um) lets node A climb higher, and a long M12 (0.5/0.5 um) pulls VM_B down, while M11 keeps the minimum length and so the highest threshold, which weakens it most once VL1 is lifted.

Cell and row sizes
------------------

.. list-table::
   :header-rows: 1

   * - Device
     - W/L (um)
     - Reason
   * - M13, access
     - 0.6/0.4
     - Lower threshold than a minimum channel, so a written 1 climbs higher. Read-0 current is 63 uA at ss.
   * - M11, node-A pull-down on VL1
     - 0.4/0.13
     - Highest threshold, so it weakens most when VL1 is lifted, and still holds the read-0 peak near 0.25 V.
   * - P11, node-A pull-up
     - 0.15/0.13
     - Minimum. It only restores node A once node B has fallen.
   * - P12, node-B pull-up
     - 0.3/0.6
     - Weak and long to pull VM_B down, yet node B still reaches 90% within 0.57 ns of the clear phase at ss.
   * - M12, node-B pull-down
     - 0.5/0.5
     - Low threshold gives a low VM_B that hardly moves across corners. It is also the main standby leakage path.
   * - Footer
     - 10/0.13, four fingers
     - Lifts VL1 to about 0.43 V at sf while one cell is written 1.
   * - Bypass
     - 16 fingers of 1.5/0.13
     - 32 ohm at ss. VL1 rises 31 to 49 mV during an all-zero read.
   * - Precharge
     - 1.5/0.13 PMOS
     - Restores a bitline from 0 to 98% in 0.31 ns at ss.

Estimated wire loads
--------------------

The wire estimate assumes a cell pitch of 2.8 um by 2.4 um, 6 um of row end for the footer and 8 um of column end for the precharge, write driver and sense amplifier. Bitlines, word lines and bypass gate lines take 0.2 fF/um and the wider VL1 rail 0.15 fF/um. With devices, a bitline carries about 30 fF (25 fF was budgeted, because the write driver and sense input add 11 fF) and a VL1 rail about 46 fF (30 fF was budgeted, because the footer gate alone is about 13 fF).

Periphery
---------

The periphery is static CMOS on sg13_lv devices. In this kit a longer NMOS channel leaks more at ff, 85 C, while a longer PMOS channel leaks less, so devices that are off between accesses are narrow NMOS or PMOS with 0.2 to 0.26 um channels. The 17 output stages of the word-line drivers share a rail fed by a 24/0.2 um PMOS header that is on only while wl_en or byp_en is high, which cuts their standby leakage from 182 nA to 1.7 nA at the cost of about 70 ps on the word-line rise. The bypass drivers take byp_en itself as their pull-up rail.

The end-of-access timer watches wl_rep, a replica word line driven from wl_en by its own wl_driver and loaded by 16 access-device gates and the wire of one word line. Its detector trips at 0.25 to 0.45 V over the corners.

The sense amplifier is a current-latched comparator whose inputs are sampled onto two held gates as sae rises, so the charge that the input pair draws when its tail turns on stays off the bitline. Each input device is 3.0/0.26 um (0.78 um2) and each NMOS latch device 4.0/0.26 um. Matched buffers feed a NOR output latch and a driver for 20 fF.

Cell bench
----------

The cell bench reads an all-zero row, writes a single 0 over 1s, reads that row and then writes the cell under test to 1, with the word line from a real wl_driver. These figures come from the cell bench in ``make test`` (``signoff run signoff/sram.toml``), schematic, 100 mismatch samples a corner with every device drawn on its own.

.. list-table:: Cell bench, schematic, mean and sigma over 100 samples
   :header-rows: 1

   * - Corner
     - Write-1 time (ns)
     - Write-1 mean + 4 sigma (ns)
     - Read-0 peak (V)
     - Read-0 peak mean + 4 sigma (V)
     - Trip point, nominal (V)
     - Slowest write-0 (ns)
   * - tt
     - 0.629 / 0.021
     - 0.713
     - 0.2271 / 0.0062
     - 0.252
     - 0.441
     - 0.540
   * - ss
     - 1.070 / 0.054
     - 1.287
     - 0.2133 / 0.0078
     - 0.245
     - 0.467
     - 0.574
   * - ff
     - 0.439 / 0.012
     - 0.487
     - 0.2655 / 0.0056
     - 0.288
     - 0.443
     - 0.521
   * - sf
     - 0.842 / 0.040
     - 1.001
     - 0.2238 / 0.0076
     - 0.254
     - 0.474
     - 0.535
   * - fs
     - 0.509 / 0.014
     - 0.563
     - 0.2504 / 0.0055
     - 0.272
     - 0.433
     - 0.522

The highest level of a new 0 after its word line falls is 1.7 mV, and the word line peaks at 1.383 V at fs, 1.32 V, because it couples above the supply when the drivers switch.

Timing
------

The control bench (``benches/control.sp``) reads row 5, writes row 10 and reads row 6 while every input changes 0.3 ns after each edge and again in mid-cycle. The figures below are from that bench and from the read bench, schematic, with the sense delay at two stages.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss -40 C
     - ff 85 C
     - sf -40 C
     - fs 85 C
   * - Bypass at 90% less word line at 50% on a read (ns)
     - -0.28
     - -0.39
     - -0.20
     - -0.35
     - -0.21
   * - Word line 10 to 90% (ns)
     - 0.213
     - 0.242
     - 0.172
     - 0.190
     - 0.218
   * - Clear phase, clk fall to word-line fall (ns)
     - 1.49
     - 1.85
     - 1.14
     - 1.56
     - 1.33

The word line is never above 10 uV when the bypass, the write drivers or the precharge are released, and no other word line rises above 0.3 V while the inputs change. The word-line rise misses its 0.15 ns budget at every corner but ff, because the 0.6/0.4 um access devices make a word line about 48 fF. The clear phase reaches 2.01 ns at the ss 85 C crossing, just over its 2.0 ns budget. Neither is a row of the specification, and both are left for the next pass on the decoder.

The shortest low phase of clk that the control needs is 3.8 ns at ss 85 C (3.6 ns at ss -40 C). After a write the access ends 2.51 ns after the falling edge, and the precharge restore and the input setup add 1.3 ns. The datasheet value is 4 ns, and the whole-macro benches alternate between 4 ns high and 4 ns low phases.

At sae the bitline of a read 0 is at 0.48 V at ss -40 C and 0.36 V at ss 85 C against a reference of 1.04 V (read bench with bl0 and sae saved), so the sense amplifier sees more than three times the 200 mV it needs.

Sense amplifier
---------------

These figures come from ``benches/sense_offset.sp``, schematic, run with ngspice outside sign-off (models mos_tt_mismatch with seeds 1 to 20 for the samples). Offset sigma over 20 mismatch samples at tt is 8.9 mV with a mean of +2.5 mV and a largest sample of +25.8 mV. With only 20 samples the sigma is known to about 16%, so the 12 mV budget is met but not by a wide margin. Nominal offsets are -0.8 mV (tt), +0.4 mV (ss) and -1.0 mV (ff), and sae to dout takes 0.55, 0.69 and 0.42 ns. The input capacitance on the bitline is 8.5 fF with sae low, and the kickback lifts a floating 20 fF bitline by 14 to 19 mV, upward, so a 1 is never upset.

Design failures
---------------

Standby leakage is twenty times the limit
   The long M12 that sets a low VM_B has the low threshold of a long channel in this kit, so a stored 0 leaks through it. A 16-cell row leaks 14.5 nA per bit for a checkerboard at ff, 85 C, 1.32 V (DC, schematic), against 700 pA per bit for the whole macro. VL1 barely lifts in standby, because the 24 um of off bypass holds it near 10 to 20 mV. A cell with every NMOS at 0.13 um leaks about 1.1 nA per bit, but its write window closes at sf without a boost, and a linear boost large enough breaks the 1.5 V drain limit at 1.32 V. Not fixed yet: the row stays open in signoff/pending with its figure.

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

Standby leakage, attempts
-------------------------

The standby row is not met. Three cells were tried, each with the same row model at ff, 85 C, 1.32 V (DC, schematic, checkerboard), and each is recorded here as one attempt.

.. list-table::
   :header-rows: 1

   * - Attempt
     - M13
     - M12
     - P12
     - Footer
     - Leakage per bit, cell and bitline
     - Worst write margin without boost
     - Worst read margin
   * - 1, chosen
     - 0.6/0.4
     - 0.5/0.5
     - 0.3/0.6
     - 10 um
     - 9.8 + 1.4 nA
     - +0.064 V
     - +0.118 V
   * - 2, stacked M12
     - 0.5/0.2
     - two of 0.3/0.2
     - 0.15/1.0
     - 2 um
     - 0.97 + 0.71 nA
     - -0.009 V
     - +0.075 V
   * - 3, minimum channels
     - 0.5/0.13
     - 0.3/0.13
     - 0.15/1.0
     - 1 um
     - 0.78 + 0.31 nA
     - -0.069 V
     - +0.042 V

Only the first keeps a write window without a boost, and even the third leaks more than the limit before the periphery is counted. The whole macro with the first cell leaks 17280 pA per bit (15378 pA per bit on vdda) with VL1 at 49 mV (standby bench at ff, schematic). The periphery leaks about 1.9 nA per bit, of which the control, decoder and sense delay give 205 nA in all (DC, ff 85 C, clk low) and each sense amplifier about 12 nA. A way forward has to cut M12's leakage without losing the trip point, for example with a stacked M12 and M11 together with a word-line boost that is clamped below 1.5 V at 1.32 V, and has to switch the periphery supply off in standby.

CPU budget
----------

One cell-bench sample takes about 6.5 s of CPU (15 runs in 97 s with ``signoff sim signoff/sram.toml cell --samples 2``). A macro run takes 4.3 minutes at tt (162 ns), the words run about 9 minutes (342 ns), a read run about 2.5 minutes (82 ns) and the standby run 16.5 minutes at ff (4.7 us, 64 active cycles). ngspice runs with ``method=gear`` and KLU, which took a 32 ns macro run from 98 s to 39 s.

.. list-table:: CPU budget of ``make test`` on 8 cores
   :header-rows: 1

   * - Run
     - Count
     - CPU minutes each
     - CPU minutes
   * - cell, 100 samples and one nominal run at five corners
     - 505
     - 0.11
     - 55
   * - macro, five corners
     - 5
     - 4.5
     - 23
   * - words, tt
     - 1
     - 9
     - 9
   * - read, tt and ss at -40 and 85 C
     - 3
     - 2.5
     - 8
   * - control, five corners
     - 5
     - 0.5
     - 3
   * - standby, ff
     - 1
     - 16.5
     - 17
   * - planted fault, macro at five corners
     - 5
     - 4.5
     - 23
   * - Total
     -
     -
     - about 140

The whole of ``.ci/run`` took 31 minutes on a clean clone with 8 cores (spec check 1532 s, planted fault 262 s). The standby run is the longest single run, so more cores gain little, and on 2 cores the same budget comes to about 70 minutes.

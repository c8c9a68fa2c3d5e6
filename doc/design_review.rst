Design review
=============

The plan of the macro was read against its specification before any circuit was drawn. Each fault below comes with the case that shows it, how serious it is, the change that answers it and the bench case or row that covers it. Cases 1 to 11 came from the first reading of the plan and cases 12 to 16 from a second one, both by hand without simulation. Cases 17 to 23 came from the review of the first landing, which used the landed benches and runs of cases kept outside the project. Case 24 came from the extracted benches of the second landing, and cases 25 to 34 from building the model, the March C- engine and its flow, and from the runs that judged them. Cases 35 to 40 came from the review of the fourth landing, which reran the cell bench from the macro's own state and kept whole-macro patterns outside the project.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Input latches that are open while clk is low let a later read change the row of a write that is still in its clear phase. Writing 0x0000 to row 5 and then reading row 6 leaves row 5 at 0xFFFF and clears row 6.
     - high
     - The latches close at the rising edge and open again only after the access has ended. Setup and hold are 0.3 ns against the rising edge.
     - ``macro`` bench: every input changes 0.3 ns after each edge, and a write is followed by a read of another row (row 15, then row 0).
   * - 2
     - The falling edges are not ordered. The precharge can pull up a freshly written 0 column while its word line is still high on a lifted VL1, and a read that drops the bypass before the word line leaves its 0 cells in the write-1 condition.
     - high
     - An end-of-access timer watches a replica word line and releases the drivers, the bypass and the precharge only once it is below 0.3 V.
     - ``control`` bench (``wl_at_release_v`` row) and ``macro`` at every corner.
   * - 3
     - The access-time model counted the decoder twice, because the sense delay already starts at the word-line enable, and treated a slow bitline as a late output rather than a read error.
     - high
     - Access is control delay plus sense delay plus sense resolution plus output delay. The bitline swing at sae enters the failure probability.
     - ``model_access`` row at every corner: ``model/equations.py`` adds the four delays, and a read margin below zero is a read failure, never a longer access.
   * - 4
     - Mismatch rows run only at the typical corner never judge write-1 at sf -40 C or disturb at fs 85 C.
     - high
     - The four sampled rows run at all five corners.
     - ``write1_mean``, ``write1_sigma``, ``read0_peak_mean`` and ``read0_peak_sigma`` rows.
   * - 5
     - A 0 written while VL1 is still lifted from the set phase rests near the trip point when the word line falls, because one cell needs about 1.8 ns to drain VL1.
     - high
     - The bypass closes for the clear phase, so every new 0 settles on a grounded VL1. A 1 cell has M11 off and is not disturbed by it.
     - ``cell`` bench single-0 write (``write0_time`` and ``write0_rest`` rows, every sample at every corner).
   * - 6
     - Without an assist there is no write-1 window from sf -40 C to fs 85 C. Node A reaches about 0.49 V at sf -40 C, which needs a trip point below 0.39 V, and that trip point falls to about 0.19 V at fs 85 C.
     - high
     - A set-phase word-line boost, kept only if the window table shows it is needed. The first cell had a window without it, but the cell redesigned for leakage has none at sf, ss or tt, so the boost is back (case 14).
     - Window table in the design notes, ``write1`` and ``read0`` rows at every corner.
   * - 7
     - The weak P12 that a low trip point needs cannot lift node B within a 1 ns clear phase and slows the end of write-1.
     - high
     - A long M12 (0.5/0.5 um) sets the low trip point, so P12 can be 0.3/0.6 um and still lift node B within 0.57 ns of the clear phase at ss. The clear phase is set from the measured write-0 time.
     - ``write0_time`` row at every corner, ``macro_corners``.
   * - 8
     - Standby current at ff 85 C 1.32 V is two to five times the limit, from a wide M12 and from minimum-size periphery on vdd.
     - high
     - Stacked or long devices on the periphery's standby paths and a header on the word-line driver rail. The row counts both supplies and prints the array part and VL1 beside it. Not yet met: the long M12 that sets the trip point leaks, and the row stands open at 17280 pA per bit.
     - ``standby_leakage`` row with ``leak_array_pa_per_bit`` and ``vl1_v``.
   * - 9
     - The cell bench misses the worst cases. Read-0 disturb is worst with an all-zero row and write-1 is worst right after a read of the same row, when VL1 starts near 0 V.
     - medium
     - Each sample reads an all-zero row, writes a single 0, reads that row and then writes the cell to 1. The VL1 rail capacitance is in the wire estimate.
     - ``cell`` bench.
   * - 10
     - The whole-macro benches never apply the worst patterns, and a dout bit that does not change gives no edge to time.
     - medium
     - Row 15 is written 0xFFFE then 0xFFFF and row 0 0x0000, and the read bench toggles every dout bit between reads and reads an all-zero row.
     - ``macro`` and ``read`` benches.
   * - 11
     - Mirrored rows that share VL1 let a write-1 in one row lift the other row's zeros, and the two footers halve the lift.
     - high
     - Every row keeps its own VL1 rail. Mirrored rows share only vss.
     - ``macro`` writes zeros to rows 1 and 14 and reads them last. LVS of the drawn array (not drawn yet).
   * - 12
     - After a read ends while clk is still high, latches that reopen at once take a stray address and we = 1 that is legal until the next setup time, and the falling edge then starts a clear phase in the stray row.
     - high
     - The latches reopen only when clk is low and the access has ended. A write flag set only at the rising edge drives both write phases.
     - ``macro``, ``read`` and ``words`` benches drive every input to a different command, row and word from 0.3 ns after each edge until 3 ns before the next, across the high phase.
   * - 13
     - The short pattern uses rows 0, 1, 14 and 15 only, whose upper three address bits are equal, so a decoder that ignores an address bit passes.
     - medium
     - Every row holds a distinct word, and all 16 are read back at the typical corner. The words first came from 16 writes; to cut CI time, the rows now start with their words from power-up and rows 0, 1, 2, 4 and 8 are rewritten with the inverse, so that a read decoder that drops, sticks or swaps an address bit reads a wrong word, and a write decoder that drops or sticks one overwrites row 0 or row 2**k or leaves the written row unchanged.
     - ``words`` bench (``macro_words`` row).
   * - 14
     - A capacitive boost scales with the supply, so the selected word line and the off devices of the drivers see about 1.55 V at 1.32 V, above the 1.5 V drain limit.
     - high
     - The redesigned cell needs a set-phase boost again. A MIM kick capacitor, whose value does not grow with the supply as a MOS capacitor's does, lifts the word-line rail by about 0.16 V at ss and keeps it near 1.49 V at fs, 1.32 V. The peak is measured on the rail and the word line. It reaches 1.503 V at the sf 1.32 V -40 C crossing, which is listed in signoff/pending.
     - ``cell`` bench ``wl_peak_v`` (``wl_peak`` row at every corner).
   * - 15
     - No minimum clock low time is given, yet the clear phase, word-line fall and precharge all happen while clk is low. A clock that is high for 8 ns and low for 2 ns keeps to the stated interface and loses the next access.
     - medium
     - The datasheet gives a minimum low phase that covers the clear phase, word-line fall, precharge and setup.
     - The whole-macro benches alternate between the shortest high phase (4 ns) and the shortest low phase (4 ns).
   * - 16
     - A Gaussian tail on the write-1 time hides cells that cannot be written, because the time grows without bound as the margin closes.
     - high
     - The model computes write failure from the write margin in volts at the 3 ns limit.
     - ``model_bit_fail`` row: the model bench searches the lowest word-line level that writes within 3 ns and takes the tail of the margin to the boost level.
   * - 17
     - Standby leakage is 17280 pA per bit against 700 at ff, 85 C, 1.32 V, mostly from the long M12 of the first cell.
     - high
     - A leakage budget by device and block, a cell redesigned for leakage (short and stacked NMOS, long narrow PMOS) with its window restored by a set-phase boost, and lower-leakage periphery devices. The macro now leaks 2156 pA per bit, and the array alone 695, so the row stays open.
     - ``standby_leakage`` row, leakage budget and attempts tables in the design notes
   * - 18
     - The stated 0.3 ns setup and hold were never tested, and inputs exactly at those times read bits wrong at ss.
     - high
     - The data latches close from the control's own enables (lat_open, lat_close). The stated setup and hold are now 0.15 ns each. A whole-macro case sets every input exactly at that setup and changes it exactly at that hold, with 20 ps edges.
     - ``setup_hold_slow`` (ss, -40 and 85 C) and ``setup_hold_fast`` (ff) rows on ``benches/timing.sp``
   * - 19
     - No bench read a 0-holding row twice without rewriting it, and consecutive expected words were equal.
     - medium
     - The macro pattern reads rows holding 0x0000 and the checkerboard as X, Y, X, and consecutive expected words differ.
     - ``macro`` bench at every corner
   * - 20
     - A bitline that reads 1 has only 100 mV against offset, droop and coupling with vref at VDD - 100 mV.
     - medium
     - The read bench prints both margins at sae on the extracted array. With the offset sigma from 100 samples at ss -40 C and ff 85 C (11.0 mV at ff after the amplifier's repair), vref moves to vdda - 150 mV within 25 mV, which keeps six sigmas on both sides at every corner.
     - ``read`` bench figures read0_margin_v and read1_margin_v at every corner, and read runs at vdda - 125 mV (ff 85 C) and vdda - 175 mV (fs 85 C) outside CI
   * - 21
     - VL1 rests below ground after each access, from the channel charge of the released bypass, so the next write-1 starts below ground.
     - medium
     - The cell bench drives its bypass through the decoder's own row-0 devices, so write-1 starts from the level a read of the same row leaves, and prints it.
     - ``cell`` bench ``vl1_start_v``, read bench ``vl1_rest_read_v``
   * - 22
     - The planted fault reruns five whole-macro runs, and CI took 31 minutes before the extracted benches were added.
     - medium
     - The standby bench was shortened to one standby after the checkerboard writes. The planted bypass fault is caught by the control bench, whose row bypass_off_in_set reads the bypass of the written row in the set phase.
     - CI time in the design notes
   * - 23
     - The README and the wl_peak row described a boost that the design had dropped.
     - low
     - The boost is back, and the README, the review and the wl_peak row describe it.
     - README, signoff/sram.toml
   * - 24
     - At ss, -40 C the decoder took 0.63 ns from wl_en to the word line, and sae, timed from wl_en, rose only 0.30 ns after the word line on the extracted array. The held gates then differed by 2 mV, and 59 bits of the whole-macro pattern read wrong.
     - high
     - The sense delay starts from the replica word line, which rises with the addressed row, so the bitline gets the same time to fall whatever the decoder delay. This changes the plan, in which the delay started from wl_en.
     - ``macro_corners`` at ss, ``read_access`` at ss -40 C, read bench figure read0_margin_v
   * - 25
     - The first model took the read-0 input as the cell current times the time to sae over the bitline capacitance. At ss that swing is the whole supply (1140 mV), but the sampling switch lags a falling bitline, and the transistor read samples only about 270 mV below vref.
     - high
     - The read-0 input comes from sense-amplifier runs on bitlines that fall at 0.25 to 2 times the cell current, interpolated in the current, and the current's sigma passes through that interpolation.
     - ``model_access`` and ``model_read_margin`` rows; the model bench prints the transistor read's sampled margins beside the model's.
   * - 26
     - A linear model about the nominal device can be wrong many sigmas out, where the failure probability is read.
     - medium
     - The model bench shifts the threshold of the device that sets each margin by 2, 3 and 4 sigma and compares the simulated margin with the prediction.
     - ``tail_*_mv`` figures of the model bench at every corner, table in the design notes.
   * - 27
     - The model's write-1 deck loaded its word line with the 16 cells of a schematic row but not with the row's wire, so its word line rose faster than the macro's.
     - medium
     - The deck now holds the written cell alone and adds the extracted word line less that cell, and the extracted bitline and VL1 loads likewise, which also makes each deck smaller.
     - Model bench, write-1 runs.
   * - 28
     - At ss the model's write-1 margin (41 mV, 1.45 sigma) predicts a bit-failure probability of 0.073, while 100 cell-bench samples all write within 2.27 ns. The model's one-cell write deck is slower than the cell bench's nominal run, and threshold mismatch lifts the level from which VL1 starts a write, which the linear model does not see.
     - medium
     - The cell bench's samples started from the wrong state (case 35), which explained the low sampled mean. The model's write deck now starts from the state that the macro leaves and replays the control circuit's word line. Its nominal write-1 time lies within 1.9 to 4.2% of the cell bench's, and its sigma of the write-1 level at ss (25.0 mV) agrees with 20 sampled searches (26.0 mV).
     - ``model_bit_fail`` stretch row and model_write_time, open in signoff/pending; doc/records/write_sigma.csv.
   * - 29
     - The engine drives the macro straight from flip-flops on the same clock, so its ce, we, addr and din must keep the macro's 0.15 ns hold against the clock skew at the macro, and it compares a read two edges after it issues it, so dout must come within one period.
     - high
     - The engine's constraints budget 0.15 ns of setup and hold at its outputs and 4.0 ns for dout, counted from the mean clock arrival at its registers, and the flow repairs both corners with a 5% derate.
     - ``flow_setup`` and ``flow_hold`` rows on the routed engine.
   * - 30
     - A behavioural model that turns unknown inputs into known words hides an engine that leaves its outputs unknown after reset.
     - medium
     - The model makes the words an unknown ce, we or address could touch unknown, and dout too when the cycle could be a read. The bench checks every engine output for unknowns after each reset.
     - ``bist_reset`` and ``bist_bench`` rows.
   * - 31
     - The model at five corners and its planted fault at five more add about 50 CPU-minutes to CI, which had 52 to spare.
     - medium
     - The model's transistor read starts its two rows from power-up states instead of writing them, which takes a third off the largest block run.
     - CI time in the design notes.
   * - 32
     - The model's load and leakage decks took the cells at the operating point that ngspice found, and it left idle cells at their metastable point. The VL1 load of the write-1 deck read 15 fF where the rail and its other cells hold 25 fF, and the leakage of an unselected 0-cell 15% low.
     - high
     - Both decks start every cell from .ic in a transient, and the read-current deck stops if the unselected cell does not rest at 0.
     - Model bench at every corner; the design notes give the figures before and after.
   * - 33
     - The model's offset sigma (6.8 mV at ff) comes from threshold and current-factor shifts of the bitline-side devices, while 100 full mismatch samples of the amplifier give 11.0 mV, because width and length mismatch are left out. Its read margins in sigmas read about 1.6 times too high.
     - medium
     - Recorded in the design notes with the margin that the sampled sigma leaves (6.5 sigma at fs). The offset row of the planted fault is set so that the sampled figure also meets it.
     - ``model_read_margin`` and ``model_sense_offset`` rows; ``benches/sense_offset.sp`` outside CI.
   * - 34
     - The planted model fault, judged on a row of every corner, reran the model bench at five corners two at a time after the other checks, and CI took 42.7 minutes against 30.
     - high
     - The fault is judged on model_sense_offset, a model row at ff alone; the two sign-off configurations run side by side; the words and standby patterns start their rows' words from power-up instead of writing them all.
     - CI time in the design notes.
   * - 35
     - The cell bench's first write had a set phase of 1.45 ns against the macro's 3.04 ns. At ss 4 to 11 of the 15 neighbours fell back to 0 in each sample, VL1 started the measured write-1 at -6 to -34 mV instead of -66 mV, and the sampled mean lay 0.5 ns below the nominal run. write0_time at ss was measured on a cell that never held 1.
     - high
     - The bench takes every phase from the macro's control, sense delay and boost, and prints the state that each measurement assumes. A sample whose neighbours are not all at 1, or whose cell under test does not hold the opposite value before a write, fails.
     - Rows zeros_before_read, cut_high_before_write0, cut_low_before_write1, neighbours_at_one and write0_in_window at five corners, every sample; ``tests/test_stimulus.py``.
   * - 36
     - With the repaired bench, 100 samples at ss gave a write-1 time of 2.262 ns mean and 0.224 ns sigma, 3.157 ns for mean plus four sigma against 3 ns.
     - high
     - A new cell (attempt 7: M13 0.5/0.2, M11 0.3/0.13, P12 0.15/0.5) and a faster kick. Three cells were tried against both the write-1 time and the sleep leakage with floating bitlines, and they are in the attempts table of the design notes. The kick capacitor is sized so that vwl stays below 1.5 V at ss, 1.32 V, -40 C.
     - write1 rows at five corners, 100 samples; write1_sf_high_supply rows and wl_peak_sf_high_supply at sf, 1.32 V, -40 C.
   * - 37
     - The kit's model of one wide finger leaks far less per um than the same width in fingers, and six project devices were wider than 5 um in one finger, so the leakage budget understated the periphery.
     - medium
     - Every device wider than 5 um is drawn in fingers of at most 5 um with ng, by the gate generator or in the netlist.
     - Leakage budget of the design notes (``benches/leakage.py``).
   * - 38
     - Columns 0 and 8 carried 12.90 fF of bitline against 9.14 fF, from a vdda strap beside them, and the cell bench tested column 0 with 9.2 fF.
     - medium
     - The tie columns are one cell pitch wide and repeat the cell's wiring, and the vdda straps run at the array's ends. The cell bench takes the wire of the worst column.
     - bitline_spread row of ``signoff/array.toml`` (``benches/array_bitline.sp``, extracted array).
   * - 39
     - With the rail's resistance VL1 rises to 89 mV at ff in an all-zero read, against 65 mV with capacitance only, and the row's netlist stated 40 mV.
     - medium
     - The extra rise comes from the vss return of the bypass fingers. The cell bench carries it as 24 ohm in the row's vss.
     - read0 rows at five corners.
   * - 40
     - Whole-macro patterns stopped with a timestep too small on vref in three of twelve runs (ss 85 C at 165 ns, sf 1.32 V -40 C at 54 ns, a March C- run at ss -40 C at 1525 ns). A check that stops is a failure, and the next netlist change can stop CI.
     - high
     - Not mended. Every solution at the stop is NaN while every device alone gives finite currents, and the stop moves with any small change of the netlist. Decoupling vref, a series resistor and the Sparse solver each moved it elsewhere. The crossings are run and recorded, a stop counts as a failed case, and the item stays open.
     - ``make crossings`` (macro bench at ss 85 C, ff 1.14 V 85 C, fs 1.14 V 85 C and sf 1.32 V -40 C, doc/records/macro_crossings.csv) and the whole-macro benches of ``make test`` at five corners.

sram5t_16x16 datasheet
======================

sram5t_16x16 is a 256-bit static RAM of 16 words by 16 bits for IHP SG13G2, built from sg13_lv MOS devices only. It runs from one rising clock edge per access at a 10 ns period, between 1.14 and 1.32 V and from -40 to 85 C. Each bit is a single-bitline 5T cell. A write always stores a whole word, so no cell is ever half-selected, and a read puts the word on dout and holds it there until the next read.

The macro has no Liberty view. Its figures come from its own ngspice benches on the transistor netlist, with the drawn array extracted where the table says so. Only the array is drawn. The periphery exists as a schematic and has no layout yet.

Block diagram
-------------

::

      clk ce we addr[3:0] din[15:0]                         vref
        |  |  |     |        |                                |
    +---v--v--v-----v--+     |                                |
    | control          |     |                                |
    | input latches,   |  +--v------------------+             |
    | phases, end-of-  |->| write_driver x16    |             |
    | access timer     |  +--+------------------+             |
    +--+----+----+-----+     | bl[15:0]                       |
       |    |    |   +-------v---------------------+          |
       |    |    +-->| sram_array: 16 sram_row,    |          |
       |    |        | own VL1, footer, bypass,    |          |
       | +--v------+ | 16 precharge                |          |
       | |row_     |-> wl[15:0], byp[15:0], wl_rep |          |
       | |decoder  | +-------+---------------------+          |
       | +--^------+         | bl[15:0]                       |
       |    | vwl    +-------v---------------------+          |
       |  wl_boost   | sense_amp x16, output latch |<---------+
       |             +-------+---------------------+
       +-> sense_delay --sae-^       dout[15:0]
           (rd, wl_rep)

The control block latches ce, we, addr and din at the rising edge of clk and times the access from there. The bitlines are precharged to vdda between accesses. A read raises one word line and lets each sense amplifier compare its bitline with vref once the replica word line (wl_rep) shows that the row is up. A write drives the bitlines of the addressed row in two phases. The set phase, while clk is high, writes the 1s with the word line boosted by ``wl_boost`` and the row's VL1 rail lifted. The clear phase, after clk falls, writes the 0s with VL1 grounded. You do not see these phases at the ports, but they are the reason for the minimum high and low phases of clk.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - A rising edge with ce high starts an access.
   * - ce
     - input
     - Chip enable. Low at a rising edge leaves the macro in standby for that cycle.
   * - we
     - input
     - High writes din to the addressed word, low reads it.
   * - addr[3:0]
     - input
     - Word address.
   * - din[15:0]
     - input
     - Write data.
   * - dout[15:0]
     - output
     - Read data, held until the next read. Writes and standby cycles leave it unchanged.
   * - vref
     - analog input
     - Sense reference, vdda - 150 mV within 25 mV.
   * - vdda
     - supply
     - Array core (cells and precharge), at the vdd level.
   * - vdd
     - supply
     - Periphery supply.
   * - vss
     - ground
     - Common ground.

Timing
------

Every input is sampled at the rising edge of clk. A read puts the word on dout within the access time of the same cycle. A write needs the whole cycle, its high phase for the set phase and its low phase for the clear phase, the word-line fall and the precharge, and the next access can start at the following edge.

::

                tSU |<->|<->| tH
                        |<-------------------->|<-------------------->|
                                 tHIGH                 tLOW
                         _____________________                       ________
    clk     ____________/                     \_____________________/

    inputs  XXXXXXXX|===|===|XXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXX|===|===|XXXXXX

                        |<-------------->|
                              tACC
    dout    ============================X=====================================
              previous word                 new word, held to the next read

                        |<------------------------------------------>|
                                            tCYC

The inputs are ce, we, addr and din.

.. list-table::
   :header-rows: 1
   :widths: 12 58 10 10 10

   * - Symbol
     - Parameter
     - Min
     - Max
     - Unit
   * - tCYC
     - clk period
     - 10
     -
     - ns
   * - tHIGH
     - clk high phase
     - 4
     -
     - ns
   * - tLOW
     - clk low phase
     - 4
     -
     - ns
   * - tSU
     - ce, we, addr, din valid before the rising clk edge
     - 0.15
     -
     - ns
   * - tH
     - ce, we, addr, din held after the rising clk edge
     - 0.15
     -
     - ns
   * - tACC
     - rising clk edge at 50% to the last dout bit at 50%, 20 fF on each dout
     -
     - 5
     - ns

The inputs may change freely outside the setup and hold window, including during the high phase. The benches change every input to a different command, row and word 0.3 ns after each edge, and the timing bench sets every input exactly at tSU and tH with 20 ps edges.

Power-up leaves every cell and dout in no defined state. Write a word before you read it.

Reference and supplies
----------------------

vdd and vdda must be at the same level, between 1.14 and 1.32 V. vref must sit 150 mV below vdda within 25 mV, so it must follow vdda. It feeds only the gates of the sense amplifiers through 16 sampling switches, and it draws no current except the charge of those switches at each read. The benches drive vref from a 200 ohm source with 1 pF to vss at the pin, so give it at least that decoupling. The read bench was run at each end of the tolerance at the corner where that end is worst (vdda - 125 mV at ff, vdda - 175 mV at fs, each at -40 and 85 C, extracted array, ``signoff sim signoff/sram.toml read --at vref_drop=...`` on commit 46d0e2b, outside CI), and read back 0 errors in all four runs. The smallest sampled read-1 margin was 87 mV (ff, 85 C, vdda - 125 mV).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply, vdd = vdda
     - 1.14 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - vref
     - vdda - 150 mV, within 25 mV
   * - Load on each dout
     - 20 fF, as simulated

The corners below are those of the figures in this datasheet. ss and ff use the worst-case and best-case corners of the kit's wires, capacitors and bipolar devices with them.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS process
     - Supply
     - Temperature
   * - tt
     - typical
     - 1.20 V
     - 27 C
   * - ss
     - slow
     - 1.14 V
     - -40 C (and 85 C where a row says so)
   * - ff
     - fast
     - 1.32 V
     - 85 C
   * - sf
     - slow NMOS, fast PMOS
     - 1.14 V
     - -40 C
   * - fs
     - fast NMOS, slow PMOS
     - 1.32 V
     - 85 C

Electrical characteristics
--------------------------

Figures marked ``make test`` come from the ``make test`` run of the last landing, on a clean clone. The whole-macro benches simulate the extracted array (capacitance only) with the schematic periphery. The cell bench simulates one cell on the schematic, with extracted wire loads for its row and column and 100 mismatch samples at each corner.

.. list-table::
   :header-rows: 1
   :widths: 22 13 12 21 12 20

   * - Parameter
     - Corner
     - Limit
     - Figure
     - Source
     - Run
   * - Read access, tACC
     - ss, 1.14 V
     - at most 5 ns
     - 3.53 ns at 85 C, 3.17 ns at -40 C
     - extracted array
     - read bench, ``make test``
   * - Read access, tACC
     - tt
     - 2.5 ns (target)
     - 2.59 ns (not met)
     - extracted array
     - read bench, ``make test``
   * - Read access (model)
     - each corner
     - within 15% of the transistors
     - within 2.04% (sf), 3.20 ns at ss
     - model, against the extracted array
     - model bench, ``make test``
   * - Read margin (model), smaller of read 0 and read 1
     - each corner
     - at least 6 sigma (project's own)
     - 10.45 sigma (fs)
     - model
     - model bench, ``make test``
   * - Read energy, one access
     - tt
     - at most 6 pJ
     - 4.12 pJ
     - extracted array
     - read bench, ``make test``
   * - Write-1 time, mean + 4 sigma
     - worst of five
     - within 3 ns
     - 2.83 ns (ss)
     - schematic
     - cell bench, ``make test``
   * - Write-1 time, mean + 4 sigma
     - sf, 1.32 V, -40 C
     - within 3 ns (project's own)
     - 0.98 ns (20 samples)
     - schematic
     - cell bench, ``make test``
   * - Write-0 inside the clear window, every sample
     - worst of five
     - at least 0 ns to spare (project's own)
     - 0.39 ns (ff)
     - schematic
     - cell bench, ``make test``
   * - Write-0 time, every sample
     - worst of five
     - at most 1.0 ns
     - 0.56 ns (ss)
     - schematic
     - cell bench, ``make test``
   * - Read-0 disturb margin, trip point less mean + 4 sigma of the peak
     - worst of five
     - above 0
     - 0.161 V
     - schematic
     - cell bench, ``make test``
   * - Boosted word-line peak
     - sf, 1.32 V, -40 C
     - at most 1.5 V
     - 1.476 V (1.474 V at fs, 1.32 V, 85 C)
     - schematic
     - cell bench, ``make test``
   * - Sense offset sigma (model)
     - ff, 1.32 V
     - at most 12.5 mV (project's own)
     - 6.7 mV; 100 full mismatch samples gave 11.0 mV (``benches/sense_offset.sp``, outside CI)
     - model; samples on the schematic
     - model bench, ``make test``
   * - Bit failure probability (model)
     - ss, 1.14 V
     - 1e-6 (target)
     - 3.3e-5 (not met), nearly all from write 1
     - model
     - model bench, ``make test``
   * - Standby current per bit, vdd and vdda
     - ff, 85 C, 1.32 V
     - at most 700 pA
     - 2210 pA (not met), 566 nA for the macro
     - extracted array
     - standby bench, ``make test``
   * - Standby current per bit, vdd and vdda
     - tt
     -
     - 128 pA, 33 nA for the macro
     - extracted array
     - standby bench, ``signoff sim`` on commit 46d0e2b
   * - Retention after standby
     - ff, 85 C, 1.32 V
     - 0 errors
     - 0
     - extracted array
     - standby bench, ``make test``
   * - Write and read pattern, whole macro
     - all five
     - 0 errors
     - 0
     - extracted array
     - macro bench, ``make test``
   * - Distinct word at each address
     - tt
     - 0 errors
     - 0
     - extracted array
     - words bench, ``make test``
   * - Inputs exactly at tSU and tH
     - ss at -40 and 85 C, ff
     - 0 errors
     - 0
     - extracted array
     - timing bench, ``make test``

Read access against supply
~~~~~~~~~~~~~~~~~~~~~~~~~~

.. figure:: access_supply.png

   Read access against vdd = vdda at each corner. The lines are the model and the points the transistor read of the model bench, both from doc/records/model_supply.csv. The dashed line is the 5 ns limit.

The model
~~~~~~~~~

The model (``model/``) predicts read access as the control delay, plus the sense delay, plus the time the sense amplifier takes to resolve the input present at sae, plus the output delay, and the failure probability of one bit as the sum of the Gaussian tails of its read-0, read-1, write-1 and disturb margins, each in volts. Its parameters come from runs of the blocks on the schematic cells with the extracted array's loads at each corner, and it is judged against a transistor read of the extracted array in the same bench. The table gives it at each corner's own supply (the commands of ``make model-sweep`` on commit 46d0e2b, doc/records/model_supply.csv, which the model bench of ``make test`` repeats at the five corners).

.. list-table:: Model and transistor read at each corner's own supply
   :header-rows: 1

   * - Corner
     - Model access (ns)
     - Transistor read (ns)
     - Error (%)
     - Read margin (sigma)
     - Write-1 margin (mV)
     - Bit failure
   * - tt, 1.2 V, 27 C
     - 2.568
     - 2.534
     - 1.32
     - 14.4
     - 290
     - 1.6e-37
   * - ss, 1.14 V, -40 C
     - 3.198
     - 3.140
     - 1.83
     - 15.7
     - 99.5
     - 3.3e-05
   * - ff, 1.32 V, 85 C
     - 1.974
     - 1.952
     - 1.11
     - 11.1
     - 437
     - 3.9e-29
   * - sf, 1.14 V, -40 C
     - 2.716
     - 2.662
     - 2.04
     - 15.2
     - 133
     - 2.6e-10
   * - fs, 1.32 V, 85 C
     - 2.271
     - 2.243
     - 1.25
     - 10.4
     - 454
     - 7.6e-26

At ss, 1.14 V the model puts a bit's failure probability at 3.3e-5, nearly all of it from a write-1 margin of 99.5 mV against a sigma of 25.0 mV (4.0 sigma). 20 sampled searches of the same margin give a sigma of 26.0 mV. The cell bench's 100 mismatch samples at that corner all write within 2.97 ns of the 3 ns limit, the slowest at 4.6 sigma above the mean, which agrees with a margin of about four sigma.

Write-1 time
~~~~~~~~~~~~

.. figure:: write1_distribution.png

   Write-1 time of each of the 100 mismatch samples at each corner, from the word line at 50% to node A at 90% of vdd (schematic, cell bench, ``make test`` on commit 46d0e2b, doc/records/write1_samples.csv). The dotted lines mark mean + 4 sigma, and the dashed line the 3 ns limit.

Standby current against temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. figure:: standby_temperature.png

   Standby current per bit against temperature at tt, 1.2 V and at ff, 1.32 V (extracted array, schematic periphery, standby bench at tt at -40, 27 and 85 C and at ff at 27 C by ``signoff sim`` on commit 46d0e2b, and at ff, 85 C in ``make test`` on the same commit, doc/records/standby_temperature.csv). The solid lines count vdd and vdda, and the dashed lines vdda alone, which feeds the cells and the precharge. The dashed black line is the 700 pA limit.

.. list-table:: Standby current per bit, standby bench on the extracted array, commit 46d0e2b (pA)
   :header-rows: 1

   * - Corner
     - Temperature
     - vdd and vdda
     - vdda alone
     - Retention errors
   * - tt, 1.2 V
     - -40 C
     - 74
     - 4
     - 0
   * - tt, 1.2 V
     - 27 C
     - 128
     - 19
     - 0
   * - tt, 1.2 V
     - 85 C
     - 448
     - 136
     - 0
   * - ff, 1.32 V
     - 27 C
     - 497
     - 112
     - 0
   * - ff, 1.32 V
     - 85 C
     - 2210
     - 777
     - 0

The standby bench starts rows 1 to 15 holding a checkerboard from power-up, reads a row of 0s and writes row 0 to complete the checkerboard, holds ce low with clk stopped low for 1400 ns and reads every row back. The current is averaged from 800 ns into the standby, with all 16 output latches at 0, their leakiest state. VL1 lifts more slowly below ff, 85 C, so in the other runs it is still moving at the end of the window. Those figures read a little high. The run at ff, -40 C was not repeated on this netlist.

Layout
------

.. figure:: layout.png

   The drawn array, 16 rows of 16 cells with a VL1 rail, footer and bypass for each row, the precharge devices along the top edge and three columns of substrate ties. It is 65.30 um by 51.51 um.

The array is drawn by ``layout/sram_array.py`` (``make layout`` writes ``build/gds/sram_array.gds``). It passes the kit's DRC deck and LVS with 1824 devices in ``make test``, and its largest distance to a substrate tie is 14.44 um against the 20 um of LU.b. The tie columns repeat the cell's wiring, so the 16 bitlines carry the same capacitance within 0.4% (extracted array, bitline bench in ``make test``).

Views
-----

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - File
     - Use
   * - cells/sram5t_16x16.spice
     - Transistor netlist of the macro, with its blocks in cells/. Drive vref as described above.
   * - rtl/sram5t_16x16.sv
     - Behavioural model for RTL simulation.
   * - rtl/march_c.sv
     - March C- self-test engine that drives the macro's ports.

The behavioural model has the macro's ports, with vref, vdda, vdd and vss as inout wires that it ignores, so it drops into the macro's place in your netlist. A read updates dout ACCESS_NS after the rising edge (3.6 ns by default, just above the 3.53 ns of the read bench at ss 85 C), and a write leaves dout as it was. Cells and dout start unknown. An unknown ce, we or address at an edge makes the word or the words it could have touched unknown, and makes dout unknown if the cycle could have been a read. The model does not check setup, hold or the clock phases, so your timing analysis must.

The March C- engine runs the six elements of March C- over the 16 words with all-0 and all-1 words, which is 160 accesses, one a cycle. A rising start begins a run, done rises once the last read is compared, and fail stays high with fail_addr holding the first address that read back wrong until the next run. rst_n is an asynchronous reset, active low. The engine compares each read at the second rising edge after it issues the command, so dout must be valid within one period of the macro's edge, which tACC gives. Its ce, we, addr and din come straight from flip-flops clocked by the same clk, so the path from them to the macro must keep the 0.15 ns hold against the clock skew at the macro. Put your own multiplexer between the engine and the functional path to the macro.

The engine closes timing through the kit's stock OpenROAD flow on sg13g2_stdcell at the 10 ns clock, with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners and a 5% derate. Its constraints (``flow/constraint.sdc``) budget 0.15 ns of setup and hold at every output to the macro and take dout at most 4.0 ns and at least 1.5 ns after the edge. The routed engine has 0 routing violations and, on its extracted wires, a worst setup slack of 4.433 ns (slow) and a worst hold slack of 0.114 ns (fast), on a 140.16 by 139.86 um block (flow bench, ``make test``). Your own top level must still balance the engine's clock with the macro's.

What is not met
---------------

The macro is not signed off. These are the open items that affect you.

* Standby current is 2210 pA per bit at ff, 85 C, 1.32 V against the 700 pA limit, 566 nA for the macro. The array alone leaks 744 pA per bit (``benches/leakage.py``, DC, schematic array), mostly through the access device of each 0-cell from the precharged bitline, and the periphery adds about 1440 pA per bit, of which the 16 sense amplifiers give 544. Plan your standby power on the measured figure.
* Read access at tt is 2.59 ns against the 2.5 ns target. The 5 ns limit at ss is met.
* The model's bit-failure probability at ss, 1.14 V is 3.3e-5 against the 1e-6 target, from a write-1 margin of 4.0 sigma. The cell bench's write-1 time at ss reaches 2.83 ns for mean plus four sigma, and its slowest of 100 samples took 2.97 ns against the 3 ns limit, so the write window at ss, 1.14 V, -40 C is thin.
* The model's write-1 time is 1.9 to 4.2% faster than the cell bench's at the five corners, against 3%, because its boost level comes from a fuller decoder (see the design notes).
* Whole-macro runs on earlier netlists stopped in ngspice with a timestep too small on vref, and with the Sparse solver the run at ss, 1.14 V, 85 C stopped the same way. The cause is not found. Every whole-macro run of ``make test`` and of ``make crossings`` finishes on this netlist, but if you simulate the transistor netlist you may meet it.
* The periphery has no layout, so no GDS or abstract of the whole macro exists.

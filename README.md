# sram5t_16x16

sram5t_16x16 is a 256-bit static RAM macro (16 words of 16 bits) for the L0 scratch cache of a small processor, built on IHP SG13G2 with sg13_lv MOS devices only, for 1.14 to 1.32 V and -40 to 85 C. It stores each bit in a single-bitline 5T cell and writes a whole row at a time, so no cell is ever half-selected.

A 5T cell passes a 1 through one NMOS access device, so the written level arrives a threshold below the word line and must still cross the trip point of the opposite inverter while node A's own pull-down fights it. The macro answers this with row source lifting. The sources of node A's pull-downs in one row share a rail, VL1, which reaches ground through a diode-connected NMOS footer. A bypass switch shorts the footer only while that row is read and during the clear phase of a write. During the set phase of a write the cell current lifts VL1, which weakens the pull-down, and a word-line boost from a MIM kick capacitor (`wl_boost`) raises the word-line rail by about 0.16 V at 1.14 V, so that node A climbs past the trip point. The boost keeps the rail below the devices' 1.5 V limit at 1.32 V.

## Block diagram

```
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
```

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | input | A rising edge starts an access. High phase at least 4 ns, low phase at least 4 ns, period 10 ns. |
| ce | input | Chip enable. Low at a rising edge leaves the macro in standby for that cycle. |
| we | input | Write enable. |
| addr[3:0] | input | Word (row) address. |
| din[15:0] | input | Write data. |
| dout[15:0] | output | Read data, held until the next read. |
| vref | analog input | Sense reference, vdda - 150 mV within 25 mV. It draws only the charge of 16 sampling switches at each read. |
| vdda | supply | Array core (cells and precharge), at the vdd level. |
| vdd, vss | supply | Periphery supply and common ground. |

ce, we, addr and din need 0.15 ns of setup and 0.15 ns of hold against the rising edge of clk. The timing bench (`benches/timing.sp`, extracted array) sets every input exactly at these times with 20 ps edges, and read back 0 errors at ss at -40 C and 85 C and at ff in the `make test` run of this landing (rows setup_hold_slow and setup_hold_fast).

## Results

The whole-macro benches simulate the extracted array (capacitance only) with schematic periphery. The cell bench runs on the schematic with extracted wire loads for its row and column. The model predicts read access and bit failures from block runs on the schematic cells with the extracted array's loads, and is judged against a transistor read of the extracted array. Every figure below comes from the `make test` run of this landing, on a clean clone, unless the row names another run. signoff/pending lists every row that is not met. doc/datasheet.rst gives the same figures with more detail.

| Row | Limit | Figure | Corner | Source, run |
|---|---|---|---|---|
| Pattern written and read back, whole macro | 0 errors | 0 | all five | extracted array, macro bench in `make test` |
| Distinct word at each of the 16 addresses | 0 errors | 0 | tt | extracted array, words bench in `make test` |
| Inputs exactly at setup and hold | 0 errors | 0 | ss at -40 and 85 C, ff | extracted array, timing bench in `make test` |
| Pattern written and read back at the crossings | 0 errors | 0 | ss 1.14 V 85 C, ff 1.14 V 85 C, fs 1.14 V 85 C, sf 1.32 V -40 C | extracted array, `make crossings` on commit 826b683, outside CI |
| Read access, clock to output | at most 5 ns | 3.53 ns at 85 C, 3.17 ns at -40 C | ss, 1.14 V | extracted array, read bench in `make test` |
| Read access, stretch | at most 2.5 ns | 2.59 ns (not met) | tt | extracted array, same bench |
| Read energy | at most 6 pJ | 4.12 pJ | tt | extracted array, same run |
| Write-1 time, mean + 4 sigma | within 3 ns | 2.83 ns | worst of five corners (ss), 100 samples each | schematic, cell bench in `make test` |
| Write-1 time at sf, 1.32 V, -40 C, mean + 4 sigma, project's own row | within 3 ns | 0.98 ns | 20 samples | schematic, same run |
| Read-0 disturb margin, trip point less mean + 4 sigma of the peak | above 0 | 0.161 V | worst of five corners | schematic, same run |
| Write-0 time, every sample | at most 1.0 ns | 0.56 ns | worst of five corners (ss) | schematic, same run |
| Write-0 ends inside the macro's clear window, every sample, project's own row | at least 0 ns to spare | 0.39 ns | worst of five corners (ff) | schematic, same run |
| Word-line peak | at most 1.5 V | 1.476 V at sf, 1.32 V, -40 C; 1.474 V at fs | five corners and sf, 1.32 V, -40 C | schematic, same run |
| Standby leakage, both supplies | at most 700 pA per bit | 2210 pA per bit (not met) | ff, 85 C, 1.32 V | extracted array, standby bench in `make test` |
| Retention after standby | 0 errors | 0 | ff, 85 C, 1.32 V | extracted array, same run |
| Model read access against the transistor read | within 15% | within 2.04% (sf) | every corner | model and extracted array, model bench in `make test` |
| Model read margin, smaller of read 0 and read 1 | at least 6 sigma | 10.45 sigma (fs) | every corner | model, same run |
| Model sense offset sigma, project's own row | at most 12.5 mV | 6.7 mV (100 full mismatch samples gave 11.0 mV outside CI) | ff, 85 C, 1.32 V | model, same run |
| Model bit-failure probability, stretch | at most 1e-6 | 3.3e-5 (not met) | ss, 1.14 V | model, same run |
| March C- engine against the behavioural macro, with 12 injected faults | 0 errors | 0 | | Icarus, bist bench in `make test` |
| Unknown engine outputs after reset | 0 | 0 | | Icarus, same run |
| Engine through the stock flow: routing violations | 0 | 0 | | flow bench in `make test` |
| Engine setup and hold slack, 10 ns clock, 5% derate | at least 0 | setup 4.433 ns, hold 0.114 ns | slow and fast | routed and extracted engine, same run |
| Drawn array | DRC and LVS clean | clean, 1824 devices | | `signoff run signoff/array.toml` in `make test` |
| LU.b distance to a substrate tie | at most 20 um | 14.44 um | | drawn array, rules bench in `make test` |
| Bitline capacitance spread, project's own row | at most 2% | 0.38% | ff | extracted array, bitline bench in `make test` |

## Using the project

You need ngspice, Magic, Netgen, Icarus Verilog, Yosys, OpenROAD, KLayout, GNU make, Python 3 with numpy, scipy, matplotlib, pytest and the klayout module, OpenROAD-flow-scripts in `$FLOW_HOME`, and `signoff`, the project's sign-off tool. The kit must be installed under `$PDK_ROOT/ihp-sg13g2`.

| Command | What it does |
|---|---|
| `make` | Installs the Python packages if they are missing, draws the array and runs the macro bench at the typical corner on it (about 5 minutes), printing progress and then its results. |
| `make test` | Draws the array, runs the tests of the benches and measurement code, then `signoff run` on every configuration in signoff/. |
| `make bist` | Runs the March C- engine against the behavioural macro in Icarus Verilog. |
| `make flow` | Takes the engine through the stock OpenROAD flow and times it at the slow and fast corners. |
| `make model` | Runs the model bench at the typical corner. |
| `make model-sweep` | Runs the model bench at every corner and at 1.14, 1.2, 1.26 and 1.32 V (20 runs, too long for CI) and writes doc/records/model_supply.csv. |
| `make crossings` | Runs the macro bench at ss 1.14 V 85 C, ff 1.14 V 85 C, fs 1.14 V 85 C and sf 1.32 V -40 C side by side and writes doc/records/macro_crossings.csv; a run that stops counts as failed. |
| `make write-sigma` | Searches the write-1 level of 20 mismatch samples of the model's write deck at ss and writes doc/records/write_sigma.csv beside the model's own sigma. |
| `make plots` | Draws the datasheet's plots from the records in doc/records. |
| `make layout-picture` | Draws doc/layout.png from the array script. |

`signoff run` ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending, which CI prints before it runs.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit a file, one file a block |
| rtl/ | March C- engine and the behavioural model of the macro, in SystemVerilog |
| flow/ | The engine's configuration, constraints and hooks for the stock OpenROAD flow |
| model/ | Read access and bit-failure model: equations, block decks and the model bench |
| layout/ | KLayout script that draws the array, and the rules script |
| benches/ | ngspice benches and the stimulus generator |
| sram5t/ | Measurement code used by the benches |
| signoff/ | Sign-off configuration, the specification's locked limits and the open items |
| tests/ | Tests of the measurement code and the model, the engine's Icarus bench (tests/bist), test cases and planted faults |
| doc/ | Datasheet, design review, design notes, the records of runs too long for CI (doc/records) and the plots drawn from them |

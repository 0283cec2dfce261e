# SNIPT

SNIPT is a self-calibrating time-to-digital converter IP for the time-of-flight receiver of a LiDAR chip, on SKY130. A free-running ring of 16 pseudo-differential NORA delay elements with self-charging interpolates below one element delay, which is the LSB (73.1 ps at the typical corner in the ring bench of the CI run under Results, extracted ring). A true-single-phase-clock divide-by-eight of one ring tap and a 10-bit counter extend the range to 131072 LSB, which is 9.6 us at that LSB. After reset a calibration sequencer measures a zero interval and two periods of the 40 MHz reference, derives picoseconds per LSB, and scales every reading to picoseconds. The Stop path is about one revolution longer than the Start path, so even a zero interval freezes the ring after the end of its first revolution, whose element spacing is uneven while the two halves of the ring pull into step. The zero-interval reading N0 is therefore about one revolution plus a few LSB (24 codes at tt in the whole bench of the same run, extracted ring), and calibration subtracts it from every reading.

The technique follows N. Petra et al., "NORA based TDC in 90 nm CMOS", Microelectronics Journal, 2013 (Section 3).

## 1. Block diagram

The analog blocks are SPICE subcircuits of SKY130 kit devices in `spice/`. The logic is SystemVerilog in `rtl/`. While the ring runs only the counter and the sequencer are clocked, and the datapath runs on a clock gated by the kit's clock-gate cell. The datasheet (doc/datasheet.rst) gives the pins, the operation, the calibration and every figure at every corner.

```
 start ─┐  input_buffer                                     ring16
 stop  ─┤  pin or reference select, Start and Stop  ─ start_pulse ─► element 0 (nora_initial)
 ref   ─┘  flip-flops, one-shot, run enable                        elements 1..15 (nora_element)
   ▲   │                                                            sync_latch on every element
   │   └─ run_enable ─► bus_driver x3 (precharge, enable, static) ─► feedback bus i+3 → i
   │                                                            │ phase[15:0]    │ tap (15), tap_half (7)
   │ windows, arm, calibrating, precharge, static, hold         │                ▼
 ┌─┴──── snipt_run_logic (reference, divided) ──────────┐      │            tspc_div8
 │ sequencer, counter on divided, clock gate,            │◄─────┴── q[2:0], q_half, divided
 │ input registers loaded in Read                        │◄──────── started, stopped
 ├──── snipt_datapath (gated clock) ─────────────────────┤
 │ decoder with parity correction, serial divider, scaler│──► result_ps, raw_code, lsb_q, flags
 └───────────────────────────────────────────────────────┘
```

## 2. Results

The figures below come from one `.ci/run` on a clean clone of commit 8be444c with an empty HOME and CI=true, held to two cores of the design machine (`taskset -c 0,1`), which passed in 2890 s (48.2 minutes) while other sweeps used the machine's other cores. Every configuration ended SIGNOFF PASS: nora_element, nora_initial, sync_latch, ring16 and snipt. In that run the ring, whole, power and model benches simulate ring16 extracted from its drawing (C only); the input buffer, divider and bus drivers are not drawn and run as schematics, which is why signoff's own table labels those rows "on the schematic". The model, logic and flow rows are the project's own commands, whose figures signoff takes as printed. What stays open is in `signoff/pending`: the missed stretch aim of lsb_fine and the drawing's unmatched link layers (section 3).

| Row | Limit | tt | ss | ff | sf | fs | Unit | Bench |
|---|---|---|---|---|---|---|---|---|
| function_typical | at most 3 | 0.60 | | | | | LSB | whole |
| interval_error | at most 3 | 0.60 | 0.20 | 0.20 | 0.40 | 0.00 | LSB | whole |
| offset (reported) | | 29 | -97 | -11 | 46 | -1 | ps | whole |
| lsb_mean, extracted | 30 to 200 | 73.1 | 120.7 | 53.7 | 77.3 | 70.8 | ps | ring |
| lsb_fine (stretch), missed | at most 60 | 73.1 | | | | | ps | ring |
| startup_faults | 0 | 0 | 0 | 0 | 0 | 0 | faults | ring |
| selfcharge_slack | at least 0 | 267 | 491 | 179 | 290 | 245 | ps | ring |
| spacing_mismatch, worst revolution in which a reading can end | at most 20 | | | | 13.2 | 7.7 | % | ring |
| power, core and Run-time logic on transistors | at most 8 | 6.30 | | | | | mW | power |
| dnl, model, 10 mismatch samples at tt | at most 0.5 | 0.031 to 0.063 | | | | | LSB | model |
| inl, model, 10 mismatch samples at tt | at most 1 | 0.031 to 0.094 | | | | | LSB | model |
| model_agreement | at most 5 | 1.35 | 0.69 | 1.95 | 1.17 | 1.46 | % | model |
| range_error (project row, reported) | | 3.4 | 16.8 | 9.7 | 15.9 | 11.6 | LSB | model |
| logic_bench | 0 | 0 | | | | | failures | logic |
| logic_reset | 0 | 0 | | | | | bits | logic |
| counter_slack, slow and fast, 5% derate | at least 0 | 0.27 | | | | | ns | flow |
| sequencer_slack, slow and fast, 5% derate | at least 0 | 0.19 | | | | | ns | flow |
| flow_violations | 0 | 0 | | | | | violations | flow |
| routed_logic_power (project row, reported) | | 0.51 | | | | | mW | flow |
| freeze_margin (project row) | at least 0 | 463 | 591 | 381 | 380 | 578 | ps | ring |
| ring_power (project stretch row) | at most 7.0 | 6.26 | | | | | mW | ring |
| single_shot (estimate) | | 1.00 | 1.09 | 0.93 | 0.97 | 1.02 | ps rms | noise |
| late_edges, late_edge_phases (project rows) | 0 | 0 | 0 | 0 | 0 | 0 | | whole |

Each interval error and offset above comes from one pair of readings, whose codes the whole bench's step control can move by up to two, so each holds only to within two LSB (datasheet, section 5, "LSB, interval error and offset").

Under mismatch (5 fixed-seed samples at tt, same run) the ring bench gives 0 faults, slack 259 to 268 ps and spacing 8.4 to 13.2%. The power bench takes the supply over two whole reference cycles of the N50 calibration reading's Run: 6.24 mW in the core and 0.06 mW in the Run-time logic (246 kit cells, synthesised, no wire); the quiet datapath's Liberty leakage is 5.5 nW. The stock flow's routed logic draws 0.51 mW in a gate-level reading, so the core with routed logic comes to about 6.75 mW.

The mean LSB of the ring bench at tt, ss, ff, sf and fs is, before extraction (`signoff sim signoff/snipt.toml ring --schematic --corner tt,ss,ff,sf,fs --samples 0`, commit 472dec2) 52.2, 84.2, 38.3, 54.3 and 51.2 ps; extracted (the CI run above) 73.1, 120.7, 53.7, 77.3 and 70.8 ps; and with the wire estimates that ring16.sp carried before the drawing (`signoff sim signoff/snipt.toml ring --corner tt,ss,ff,sf,fs` at commit 8c28ca6) 58.7, 95.1, 42.8, 61.2 and 57.3 ps.

Five faults are planted, and the CI run catches each. feedback_from_i6 patches ring16.sp and draw_core.py together and is caught by startup_faults (31 to 33 faults over the five corners); short_stop_path is caught by freeze_margin (-1288 to -514 ps); feedback_link_misdrawn patches draw_core.py alone and is caught by LVS in `signoff run signoff/ring16.toml`; initial_ring_input_slip narrows the initial element's p-half ring input and is caught by dnl (0.50 to 0.56 LSB over the ten samples); parity_sign gives the decoder's parity correction the wrong sign and is caught by logic_bench (6 failures).

CPU minutes of the CI run by bench, from the times of each run's files: whole 40.4 (five corners), ring 9.4 (five corners and five samples), power 10.5, flow 7.6, model 6.5 (five corners and ten samples), logic 0.1, noise 0.1; the faults feedback_from_i6 10.9, short_stop_path 12.3, initial_ring_input_slip 10.5 and parity_sign 0.2.

`make crossings` (outside CI) runs the block, ring and whole benches at ten supply and temperature crossings and the passive crossings; its table is doc/crossings.rst. Every figure there is inside the specification's limits, and the passive crossings equal ss and ff, so they are recorded as not applicable. Its last run, on the tree of commit 8be444c, gives an interval error of 0 to 0.60 LSB and an offset of -85 to 29 ps over the ten points in the whole bench. `make mismatch` runs the whole bench under 5 fixed-seed samples at tt; in its run on the tree of commit 8be444c (extracted ring) the interval error is 0 to 0.80 LSB and the offset -44 to 43 ps (doc/mismatch.rst). `make range` reads 1 us on transistors at tt, and the datasheet gives its result beside the model's error across the range.

The SNIPT design notes (in doc/) record the design failures met while the circuit was built, and the SNIPT design review findings (in doc/) hold the reviews of the plan with the runs that cover each finding.

## 3. Ring layout

The ring core is drawn by `layout/draw_core.py` (`make layout`, GDS in build/layout), which reads every width and length from the SPICE decks, and each cell holds DRC and LVS in `signoff run signoff/CELL.toml --only drc,lvs`. An element is two half-rows of 7.18 um that share the n-well. The n-half is drawn as a domino gate: precharge pfet and keeper over the nfet stack, the output inverter on one poly, and the two NOR gates. The p-half is its complement, turned over. Both out drains sit at one x, and the sync latch, a cell of its own, is placed over the right end of the slice with one part beside each out drain. Row A holds elements 0 to 7 from left to right and row B elements 8 to 15 from right to left above it, with tied dummy slices at both ends of both rows.

The cells are listed in the following table.

| Cell | Size (um) | Contents |
|---|---|---|
| nora_element | 10.72 x 14.36 | n-half and p-half of one element |
| nora_initial | 10.72 x 14.36 | element 0, with its start devices where the element has its dummies |
| sync_latch | 3.45 x 14.36 | placed over the right end of its element's slice |
| ring16 | 113.60 x 45.32 | 16 slices, 4 tied dummy slices, links, feedback, buses and power straps |

The links run on met2 along the middle of the half-rows. The two row-end turns climb two half-rows, so every straight link carries a met2 stub that brings it within 9.5% of the longest turn. Feedback runs on met3 to met4 tracks, within a row or in the band between the rows. The buses are met2 lines below row A and above row B, each fed at the middle of its taps by a met5 trunk and met4 branches.

Three aims of the drawing are not met. The two row-end turns (p7 and n15) carry a 0.70 um met3 hop that the straight links do not, so not every link has the same layers. The feedback links mix met3 (6.0 to 22.7 um) and met4 (20.1 to 38.6 um) in different shares, so they do not have the same layers either (lengths and layers as `make layout` prints them). The extracted ring also shows a systematic spacing pattern. In the ring bench at tt of the CI run on commit 460e5cf, the mean delay into elements 7 and 15 over the revolutions after the first is 76.9 and 77.0 ps against a mean of 73.15 ps, the other elements of row A alternate between 69.7 to 71.2 ps (even) and 74.2 to 75.9 ps (odd), and the rest of row B lies within 71.6 to 73.9 ps. Elements 7 and 15 drive both the turns and the divider taps, so that run does not tell the two causes apart. The spacing row is still met (13.2% at sf in the same run). A redraw with uniform turns was begun and stopped unfinished, and it is not part of the design (SNIPT design notes, "Links of the drawn ring not matched in layers").

The drawn lengths (as `make layout` prints them) and the wire capacitance of the extracted ring (`signoff extract signoff/ring16.toml ring16` at commit 460e5cf, total parasitic capacitance of each net, lowest to highest element) are given in the following table.

| Net | Drawn length (um) | Wire (fF) |
|---|---|---|
| out_n (n0 to n15), links and latch included | 16.16, turns 17.05 to 17.70 | 5.83 to 6.97 |
| out_p (p0 to p15) | as out_n | 6.15 to 7.22 |
| out_n to out_p of one element | | 0.32, turn elements 0.94 and 1.10 |
| outb_n (nb0 to nb15), feedback | 42.9 to 46.9 (met3 6.0 to 22.7) | 10.1 to 14.0 |
| outb_p (pb0 to pb15), feedback | as outb_n | 11.0 to 14.7 |
| buses | | 66.7 (static_b) to 89.5 (precharge) |

The extracted figures at tt are given in the following table, each against the schematic with no wire. The extracted column comes from the CI run on commit 460e5cf, and the schematic column from `signoff sim CONFIG BENCH --corner tt --schematic` on the same commit.

| Bench | Extracted | Schematic | Unit |
|---|---|---|---|
| element_chain_tb, delay of one element (signoff/nora_element.toml) | 58.0 | 51.5 | ps |
| ring_alone_tb, LSB (signoff/ring16.toml) | 73.2 | 52.2 | ps |
| ring, LSB (signoff/snipt.toml, no mismatch samples) | 73.1 | | ps |
| ring, power of the ring bench (signoff/snipt.toml) | 6.26 | | mW |

The extracted LSB misses lsb_fine (60 ps) by 13 ps. Most of the gap is wire on out_n and out_p: with that wire taken out of the extracted netlist the ring-alone bench gave 50.3 ps (SNIPT design notes, "Extracted ring twice as slow as its schematic"), so each fF on every out net costs about 3.9 ps. Of the wire on each out net about 1.6 fF lies in the element, 0.5 to 0.6 fF in the next element's input, 1.65 fF in the latch, which is fed across both half-rows by one met2 crossover for each net, and 2.1 to 2.5 fF in the link with its stub (cell extractions of nora_element and sync_latch against ring16).

## 4. Use

The project needs GNU make, ngspice 45 with XSPICE d_cosim and its Icarus shim, Icarus Verilog 13, Yosys with read_slang, OpenROAD and OpenROAD-flow-scripts for sky130hd (`$FLOW_HOME`), the SKY130 kit (`$PDK_ROOT`), KLayout's Python module, Magic and Netgen, Python 3 with NumPy, pytest and matplotlib, and `signoff`, the sign-off command of this machine. `signoff` runs the benches at every corner and holds each figure to the specification. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails stands in `signoff/pending`.

Two commands cover normal work:

```
make sim     # whole circuit at tt: calibration, then a 10 ns and a 20 ns reading
make test    # pytest, then signoff run on every configuration, then signoff/pending
```

`make` alone builds what the benches read: the logic image for d_cosim, the drawn ring core, and the Run-time logic synthesised onto kit cells for the power bench. `.ci/run` installs what is missing and runs `make test` on a clean clone; its time and each bench's CPU minutes are under Results.

The following targets run work that CI leaves out.

| Target | Work |
|---|---|
| `make layout` | Draw the ring core (GDS in build/layout) |
| `make model`, `make logic`, `make flow` | The model bench at every corner, the logic bench, the stock flow, each alone |
| `make range` | A 1 us reading on transistors at tt (about an hour on one core) |
| `make crossings` | Block, ring and whole benches at the supply and temperature crossings (doc/crossings.rst) |
| `make mismatch` | The whole bench under five fixed-seed mismatch samples at tt |
| `make plots` | The datasheet's plots from the last `signoff run` of signoff/snipt.toml |

## 5. Layout of the repository

The folders hold the following.

| Folder | Contents |
|---|---|
| spice/ | One subcircuit per block; ring16.sp and tdc_core.sp are the levels above |
| benches/ | ngspice decks of the whole, ring, power, range and noise benches, the core with its logic bridges, the d_cosim wrapper, the model's decks in model/ and block benches in blocks/ |
| rtl/ | Counter, sequencer, Run-time logic with its clock gate, decoder, datapath and logic top |
| model/ | Real-number model of the core and its code-density and freeze testbenches |
| flow/ | Stock OpenROAD flow script, its settings, SDC, report script and activity testbench |
| layout/ | Drawing script of the element, latch and ring (GDS in build/layout, `make layout`) and of the ring's picture |
| snipt/ | Python measurements that the benches run, the kit-cell netlist writer and the plots |
| tests/ | pytest tests, the logic smoke test and logic bench in rtl/, test inputs in cases/, planted faults |
| signoff/ | Configuration, the copy of the locked limits, and the pending list |
| doc/ | Datasheet, design review table, design notes, crossings and mismatch tables, plots |

# SNIPT

SNIPT is a self-calibrating time-to-digital converter IP for the time-of-flight receiver of a LiDAR chip, on SKY130. A free-running ring of 16 pseudo-differential NORA delay elements with self-charging interpolates below one element delay, which is the LSB (56.5 ps at the typical corner in the ring bench of the CI sign-off run, schematic). A true-single-phase-clock divide-by-eight of one ring tap and a 10-bit counter extend the range to 131072 LSB, which is 7.4 us at that LSB. After reset a calibration sequencer measures a zero interval and two periods of the 40 MHz reference, derives picoseconds per LSB, and scales every reading to picoseconds. The Stop path is about one revolution longer than the Start path, so even a zero interval freezes the ring after the end of its first revolution, whose element spacing is uneven while the two halves of the ring pull into step. The zero-interval reading N0 is therefore about one revolution plus a few LSB (24 codes at tt in the whole bench, schematic), and calibration subtracts it from every reading.

The technique follows N. Petra et al., "NORA based TDC in 90 nm CMOS", Microelectronics Journal, 2013 (Section 3).

## Block diagram

The analog blocks are SPICE subcircuits of SKY130 kit devices in `spice/`. The logic is SystemVerilog in `rtl/`.

```
 start ─┐  input_buffer                                     ring16
 stop  ─┤  pin or reference select, Start and Stop  ─ start_pulse ─► element 0 (nora_initial)
 ref   ─┘  flip-flops, one-shot, run enable                        elements 1..15 (nora_element)
   ▲   │                                                            sync_latch on every element
   │   └─ run_enable ─► bus_driver x3 (precharge, enable, static) ─► feedback bus i+3 → i
   │                                                            │ phase[15:0]    │ tap (15), tap_half (7)
   │ windows, arm, calibrating, precharge, static, hold         │                ▼
 ┌─┴────────── logic (SystemVerilog, reference clock) ───┐      │            tspc_div8
 │ sequencer, decoder with parity correction, scaler,     │◄─────┴── q[2:0], q_half, divided
 │ serial divider, flags; counter on divided (10 bits)    │◄──────── started, stopped
 └────────────────────────────────────────────────────────┘──► result_ps, raw_code, lsb_q, flags
```

## Results

The figures below are simulated on the schematic. The ring core is drawn (see Ring layout below) but is not yet part of the sign-off configuration, so no row is extracted. The whole and ring bench rows come from `signoff sim signoff/snipt.toml BENCH --corner C` runs after the Stop path was lengthened (SNIPT design notes, "Readings ended in the first revolution"). The single_shot row comes from the last CI sign-off run, one `signoff run signoff/snipt.toml` of `.ci/run` on a clean clone with the stock ngspice 45 that CI runs. The stock build and the faster build of the design machine give the same figures (SNIPT design notes, "Benches too slow for the stock ngspice"). The rows of the specification that have no bench yet (the model's DNL, INL and agreement, the logic bench and reset test, and the flow's slack and violations) stand open in `signoff/pending`.

| Row | Limit | tt | ss | ff | sf | fs | Unit | Bench |
|---|---|---|---|---|---|---|---|---|
| function_typical, calibrated 20 ns minus 10 ns error | at most 3 | 0.00 | | | | | LSB | whole |
| interval_error, the same at every corner | at most 3 | 0.00 | 0.20 | 0.41 | 0.20 | 0.40 | LSB | whole |
| offset, Start/Stop offset after calibration | reported | -1 | -19 | 16 | 11 | -33 | ps | whole |
| lsb_mean, mean LSB before calibration | 30 to 200 | 56.5 | 93.2 | 41.9 | 59.5 | 54.7 | ps | ring |
| lsb_fine, mean LSB at typical (stretch) | at most 60 | 56.5 | | | | | ps | ring |
| startup_faults, over three revolutions after a 10 us Arm | 0 | 0 | 0 | 0 | 0 | 0 | faults | ring |
| selfcharge_slack, least enable lead | at least 0 | 231 | 421 | 161 | 250 | 218 | ps | ring |
| spacing_mismatch, adjacent elements, worst revolution in which a reading can end | at most 20 | | | | 0.94 | 1.14 | % | ring |
| freeze_margin, earliest reading end after the first revolution (project row) | at least 0 | 376 | 485 | 303 | 322 | 456 | ps | ring |
| power, core supply while measuring (ring bench alone, see below) | at most 8 | 6.15 | | | | | mW | ring |
| single_shot, 20 ns reading, estimate from .noise | reported | 0.97 | 1.05 | 0.91 | 0.96 | 0.98 | ps rms | noise |
| late_edges, captures lost to Start and Stop edges in Static and Read (project row) | 0 | 0 | 0 | 0 | 0 | 0 | captures | whole |
| late_edge_phases, late edges that missed Static or Read (project row) | 0 | 0 | 0 | 0 | 0 | 0 | edges | whole |

The corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C), ff (1.98 V, 85 C), sf and fs (1.8 V, 27 C). Two faults are planted. The feedback bus from element i+6 is caught by startup_faults at every corner (the ring bench with the fault applied counts 44, 45, 46, 41 and 47 faults at tt, ss, ff, sf and fs), and a run-enable chain tapped after its third stage is caught by freeze_margin at every corner (-463, -829, -325, -508 and -427 ps).

The power figure is the core supply of the ring bench: ring, divider, input buffer and bus drivers. It leaves out the 10-bit counter and the reference-clock logic, which also run while measuring. A netlist of `rtl/` synthesised by Yosys on the kit's standard cells, unrouted, draws 1.40 to 1.63 mW at tt in OpenSTA's report_power (40 MHz reference, 138 MHz counter clock, activity 0.1 to 0.2; an estimate, not simulated), so SNIPT likely draws 7.5 to 7.8 mW, close to the 8 mW limit. The row stays short of the logic until the flow gives a routed figure (`logic_power` in `signoff/pending`).

The SNIPT design notes (in doc/) record the design failures met while the circuit was built, and the SNIPT design review findings (in doc/) hold both reviews of the plan.

## Ring layout

The ring core is drawn by `layout/draw_core.py` (`make layout`, GDS in build/layout), which reads every width and length from the SPICE decks, and each cell holds DRC and LVS in `signoff run signoff/CELL.toml --only drc,lvs`. An element is two half-rows of 7.18 um that share the n-well. The n-half is drawn as a domino gate: precharge pfet and keeper over the nfet stack, the output inverter on one poly, and the two NOR gates. The p-half is its complement, turned over. Both out drains sit at one x, and the sync latch, a cell of its own, is placed over the right end of the slice with one part beside each out drain. Row A holds elements 0 to 7 from left to right and row B elements 8 to 15 from right to left above it, with tied dummy slices at both ends of both rows.

The cells are listed in the following table.

| Cell | Size (um) | Contents |
|---|---|---|
| nora_element | 10.72 x 14.36 | n-half and p-half of one element |
| nora_initial | 10.72 x 14.36 | element 0, with its start devices where the element has its dummies |
| sync_latch | 3.45 x 14.36 | placed over the right end of its element's slice |
| ring16 | 113.60 x 45.32 | 16 slices, 4 tied dummy slices, links, feedback, buses and power straps |

The links run on met2 along the middle of the half-rows. The two row-end turns climb two half-rows, so every straight link carries a met2 stub that brings it within 9.5% of the longest turn. Feedback runs on met3 to met4 tracks, within a row or in the band between the rows. The buses are met2 lines below row A and above row B, each fed at the middle of its taps by a met5 trunk and met4 branches.

The drawn lengths and the wire capacitance of the extracted ring (`signoff extract signoff/ring16.toml ring16`, total parasitic capacitance of each net, lowest to highest element) are given in the following table.

| Net | Drawn length (um) | Wire (fF) |
|---|---|---|
| out_n (n0 to n15), links and latch included | 16.16, turns 17.05 to 17.70 | 5.83 to 6.97 |
| out_p (p0 to p15) | as out_n | 6.15 to 7.22 |
| out_n to out_p of one element | | 0.32, turn elements 0.94 and 1.10 |
| outb_n (nb0 to nb15), feedback | 42.9 to 46.9 (met3 6.0 to 22.7) | 10.1 to 14.0 |
| outb_p (pb0 to pb15), feedback | as outb_n | 11.0 to 14.7 |
| buses | | 66.7 (static_b) to 89.5 (precharge) |

The extracted figures at tt are given in the following table, each against the schematic with no wire.

| Bench | Extracted | Schematic | Unit |
|---|---|---|---|
| element_chain_tb, delay of one element (benches/blocks/element_chain_tb.sp on the nora_element configuration) | 57.7 | 51.3 | ps |
| ring_alone_tb, LSB (snipt.toml with the ring16 cell drawn) | 72.9 | 52.1 | ps |
| ring, LSB (the same configuration, no mismatch samples) | 73.1 | | ps |
| ring, power of the ring bench | 6.27 | | mW |

The ring bench on the extracted ring counts no start-up fault at tt, sf and fs. At ss it ends after four revolutions in ring order, one short of what its measurement needs, and at ff its output file holds a repeated time point, so neither corner gives figures yet. The extracted LSB misses lsb_fine (60 ps) by 13 ps. Most of the gap is wire on out_n and out_p: with that wire taken out of the extracted netlist the ring-alone bench gives 50.3 ps, so each fF on every out net costs about 3.9 ps. Of the wire on each out net about 1.6 fF lies in the element, 0.5 to 0.6 fF in the next element's input, 1.65 fF in the latch, which is fed across both half-rows by one met2 crossover for each net, and 2.1 to 2.5 fF in the link with its stub (cell extractions of nora_element and sync_latch against ring16).

## Use

The project needs GNU make, ngspice 45 with XSPICE d_cosim and its Icarus shim, Icarus Verilog 13, Python 3 with NumPy and pytest, and `signoff`, the sign-off command of this machine. `signoff` runs the benches at every corner and holds each figure to the specification. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails stands in `signoff/pending`.

Two commands cover normal work:

```
make sim     # whole circuit at tt: calibration, then a 10 ns and a 20 ns reading
make test    # pytest, then signoff run on every configuration, then signoff/pending
```

`.ci/run` installs what is missing and runs `make test` on a clean clone. With the stock ngspice 45 on two cores it took 26 minutes, of which the benches took 20 minutes and the planted fault's five ring runs 6 minutes; the whole bench takes about 5 minutes a corner and the ring bench about 2. The ring bench has since been cut from 12,820 to 2,091 time points at tt, because the reference no longer runs through the 10 us Arm and the Run is 7.5 ns instead of 12 ns; `signoff sim` at tt now takes 1.1 minutes against 5.8 before, both on the design machine while it was shared with other work.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One subcircuit per block; ring16.sp and tdc_core.sp are the levels above |
| benches/ | ngspice decks of the whole, ring and noise benches, the d_cosim wrapper, block benches in blocks/ |
| rtl/ | Counter, sequencer and logic top |
| layout/ | Drawing script of the element, latch and ring (GDS in build/layout, `make layout`) and of the ring's picture |
| snipt/ | Python measurements that the benches run after ngspice |
| tests/ | pytest tests, the logic smoke test and planted faults |
| signoff/ | Configuration, the copy of the locked limits, and the pending list |
| doc/ | Design review table and design notes |

# Layout of the output core (ld_core)

## 1. Floorplan

The core is drawn by layout/ld_core.py, a klayout.db script that `make layout` runs into build/layout/ld_core.gds. It is 153.8 um wide and 273.9 um tall. The unit array sits on the right, with the switch pair, the two cascodes and the dummy load stacked under it. The eleven bit gates form a column of 5 V devices on the left, 68 um wide and 223 um tall, and their eleven gate lines run on met2 between that column and the array. The picture is drawn by layout/plot.py (`make layout-plot`).

![Drawn output core](../ld_core_layout.png)

The blocks and their drawn devices are listed below.

| Block | Drawn as | Place |
|---|---|---|
| DAC and pre-bias units | 208 sites of 2.3 um by 15.4 um in 8 rows of 26, each a two-finger nfet_01v8 (3 um fingers for a DAC unit, 7.5 um for a pre-bias unit, L = 0.5 um) | right |
| Switch pair | 32 fingers of 10 um by 0.15 um in one diffusion, order P N N P repeated | under the array |
| Cascodes | two rows of 60 fingers of 10 um by 0.5 um, nfet_g5v0d10v5 | laser side above dummy side |
| Dummy load | four res_high_po strips of 5.73 um by 5.77 um in parallel | bottom |
| Bit gates | NAND, inverter and the two bus switches of each bit in a band of 20.3 um, all 5 V devices, NMOS fingers of at most 8 um and PMOS fingers of at most 4 um | left column |

Every row of the array sits on a p-tap stripe under a met1 VSS rail, and p-tap columns close the ring on both sides. Above the diffusion of each row lies a channel of eleven met1 gate tracks, one for each gate bus (GD0 to GD6, GP0 to GP3). A unit reaches its own track through a met2 stub, and each track reaches its gate line at the left edge. The drains of a row land on two met3 bands, the tail band T over the DAC fingers and the pre-bias band A higher up, where only the pre-bias fingers reach. The bands join met4 trunks on the right (T and A) and the switch pair's bands. The switch pair has one met3 band for each of T, A and B over its fingers, and the cascodes have a source band and a drain band each. Taps run under every row of the switch and cascodes and beside the switch.

All 21 ports are labelled on metal in the top cell. OUT is on the laser cascode's drain band (met3), VDDL on the load's lower heads (met3), SWP, SWN and VCAS on the gate bars (met1), VSS on the VSS trunk (met1), the code and pre-bias inputs on the gate tracks of the bit gates (met1), and BEN, VBD, VBP and VDD on their vertical lines (met2).

## 2. Matching

The inner 6 by 24 sites hold the 127 DAC units, the 15 pre-bias units and two dummies, and the outer ring of 64 sites holds dummies. Every dummy has its gate, drain and source tied to VSS on li. Sites are paired with their mirror through the array centre, and both sites of a pair go to the same bit, so the centroid of every bit of more than one unit lies exactly on the centre. The pairs are dealt out from the centre outwards in proportion to each bit's size, so each bit also spans every radius. Bit 0 and pre-bias bit 0 have one unit each and share the pair nearest the centre. The map below shows the array as drawn, top row first (digits are DAC bits, a to d are pre-bias bits 0 to 3, dots are dummies).

```
..........................
..5456666c25466665453d666.
.56666155d666c4536665453d.
.6466245d5366a5466666556b.
.b655666664506635d5426646.
.d3545666354c666d55166665.
.666d35456666452c6666545..
..........................
```

The centroid of each bit against the array centre is listed below.

| Bit | Units | Centroid offset (x, y) |
|---|---|---|
| DAC 0 | 1 | -1.15 um, -7.70 um |
| DAC 1 to 6 | 2 to 64 | 0, 0 |
| Pre-bias 0 | 1 | 1.15 um, 7.70 um |
| Pre-bias 1 to 3 | 2 to 8 | 0, 0 |

The switch pair shares one diffusion. Its regions run A T B T A, so each finger pair shares a tail region, and the order of fingers P N N P, repeated eight times, puts the centroid of both switches at finger 15.5 of 32.

The DAC unit of the schematic is now two 3 um fingers (nf = 2) instead of one 6 um finger, with the same W and L, so its mismatch and gate charge are unchanged and only its drain area shrinks. The kit's mismatch model scales with the total W, so nf does not bring the single-draw problem of m= (design review D10).

## 3. Current density

The kit's technology LEF (sky130_fd_sc_hd, nominal) gives a DC average limit of 2.8 mA/um for met1 and met2 and 6.8 mA/um for met3 and met4, at a 90 C junction, and 0.36, 0.29, 0.48 and 0.48 mA a cut for mcon, via, via2 and via3. The widths of the 13 mA path are listed below against those figures.

| Net | Worst current | Narrowest drawn width | Limit of that width |
|---|---|---|---|
| OUT | 13.16 mA | drain band, met3 4.0 um | 27 mA |
| A | 13.16 mA | source band of the laser cascode, met3 4.0 um | 27 mA |
| A (pre-bias only) | 3.0 mA | trunk, met4 2.0 um | 13.6 mA |
| A, B, T at the switch | 10.16 mA | switch bands, met3 2.4 um | 16.3 mA |
| A, B, T per switch region | 1.27 mA | met1 stripe 0.5 um, 7 via and 6 via2 cuts | 1.40 mA, 2.0 mA, 2.9 mA |
| OUT, A per cascode region | 0.44 mA | met1 stripe 0.32 um | 0.90 mA |
| T | 10.16 mA | trunk, met4 3.0 um | 20.4 mA |
| B | 10.16 mA | trunk, met4 3.0 um | 20.4 mA |
| VSS | 13.16 mA | trunk, met1 6.0 um | 16.8 mA |
| VSS per array row | 2.28 mA | rail, met1 1.0 um | 2.8 mA |
| Dummy load strip | 2.54 mA | strap, met4 4.7 um | 32 mA |
| VDDL | 10.16 mA | head bar, met3 2.16 um | 14.7 mA |

## 4. Extracted capacitance

The wiring capacitance of the nodes of the output stage, summed over every capacitor that Magic extracted on each net (capacitance only), is listed below for the layout of section 1. The schematic carried 60 fF on T and 30 fF each on A and B.

| Net | Total | To VSS | Largest coupling |
|---|---|---|---|
| T | 317 fF | 163 fF | 59 fF to A |
| A | 281 fF | 75 fF | 71 fF to OUT |
| B | 161 fF | 13 fF | 82 fF to the dummy-load node |
| OUT | 105 fF | 3 fF | 71 fF to A |

Every figure is well above the schematic's estimate. The coupling between A and OUT lies between the laser cascode's own source and drain stripes and bands, and the node B sees the same from the dummy-side cascode. All wiring of the core together holds 2863 fF (2162 fF with the 1.8 V bit gates of the first drawing), and VBD, VBP and BEN hold 110 fF, 44 fF and 119 fF.

## 5. Simulated netlist

Magic extracts every finger as a transistor, 728 of them with 132 dummy fingers. On that netlist the core bench took 33 CPU minutes at tt, beyond signoff's 30-minute limit for a run, against 9 on the schematic. layout/merge.py joins the fingers that share gate, bulk, length and channel nodes into one device with nf fingers and summed W and junction areas, drops the dummies, and passes every capacitor and resistor unchanged. Its result, build/extracted/ld_core.merged.spice, has 107 transistors, and signoff/ld_core.toml names it as the extracted netlist. signoff's extraction check compares it with the schematic and with Magic's capacitance, and it failed a copy with one merged device left out. The core bench then took about 4 CPU minutes a corner when the merge was first made, and section 6 gives its present times. At tt it gave a rise of 37.92 ps and a fall of 67.39 ps on the merged netlist, against 36.54 ps and 67.54 ps on Magic's netlist with a 60-minute limit in a copy of the configuration, so the merge moves core.edge_ps by 0.15 ps. A merged device draws one mismatch value for the whole bit, with the sigma of its total area, which is the statistics of the bit current that the units give.

`make layout` runs the whole chain: the script, Magic's extraction through `signoff extract layout/extract.toml ld_core`, and the merge. layout/extract.toml is the drawn core's configuration without the merged netlist, kept outside signoff/ so that CI does not run it.

## 6. Edges

The edges of the laser current at full scale (code 127, PRE 15, PRBS7) from the core bench are listed below. The first row is the schematic as it was before the layout, with 60 fF on T and 30 fF each on A and B, and one-finger units.

| Netlist | Command | Corner | Rise | Fall | core.edge_ps |
|---|---|---|---|---|---|
| Schematic before the layout | core bench with `--schematic` on that version of spice/ld_core.sp | tt | 33.56 ps | 61.22 ps | 61.22 ps |
| Schematic as now | `signoff sim signoff/ld_core.toml core --corner tt --schematic` | tt | 32.15 ps | 60.90 ps | 60.90 ps |
| Extracted and merged | `signoff run signoff/ld_core.toml -j 2` | tt | 37.92 ps | 67.39 ps | 67.39 ps |
| | | ss_cold | 45.09 ps | 71.23 ps | 71.23 ps |
| | | ff_hot | 41.12 ps | 69.24 ps | 69.24 ps |
| Extracted and merged, 5 V bit gates | `signoff sim signoff/ld_core.toml core --corner CORNER` | tt | 42.99 ps | 63.57 ps | 63.57 ps |
| | | ss_cold | 41.74 ps | 64.47 ps | 64.47 ps |
| | | ff_hot | 49.47 ps | 66.39 ps | 66.39 ps |

The same bench on the drawing before the bit gates changed gave 43.15 ps and 63.56 ps at tt, so the new column moves the edges by well under a picosecond, and it took 29.6 s of CPU time at tt, against 27.2 s at ss_cold and 27.7 s at ff_hot on the new drawing. The crossings below were run on the first drawing and not again.

The core bench at the four crossings of the specification's section 2.5, run by `signoff sim benches/core_crossings.toml core --corner NAME` on the extracted and merged core, is listed below. The fast, hot, low-supply crossing is the slowest, and every crossing holds the 200 ps row.

| Crossing | Rise | Fall | core.edge_ps |
|---|---|---|---|
| slow_cold_high | 33.20 ps | 65.49 ps | 65.49 ps |
| fast_hot_low | 54.36 ps | 78.26 ps | 78.26 ps |
| slow_fast_passives | 45.19 ps | 65.74 ps | 65.74 ps |
| fast_slow_passives | 36.40 ps | 73.48 ps | 73.48 ps |

The whole run of signoff/ld_core.toml (DRC, LVS, extraction, the core bench at three corners and the planted fault) ended SIGNOFF PASS and took 13.5 CPU minutes, 9.2 minutes of wall time on two cores.

The eye bench at tt, at its two operating points, is listed below. The bias and predriver schematics changed between the first two runs as well, so their difference is not the core's alone. The last run had the layout key of ld_core in a copy of signoff/rodapc.toml, and took 9.5 CPU minutes for both points, against 18.6 on the schematic.

| Netlist | Command | iref | Rise | Fall | Jitter |
|---|---|---|---|---|---|
| Schematic before the layout | `signoff sim signoff/rodapc.toml eye --corner tt` | 120 | 23.23 ps | 80.14 ps | 4.37 ps |
| | | 240 | 28.70 ps | 66.05 ps | 1.44 ps |
| Schematic as now | the same | 120 | 23.75 ps | 79.23 ps | 0.42 ps |
| | | 240 | 29.24 ps | 64.80 ps | 2.99 ps |
| Extracted and merged | the same, with the layout key | 120 | 30.30 ps | 87.27 ps | 3.41 ps |
| | | 240 | 35.10 ps | 71.93 ps | 0.49 ps |

## 7. Failures met

The first drawing gave 13 kinds of DRC error, all from two causes. The contact arrays of crossing tap stripes overlapped where the stripes met, and the li that ties a dummy's drain and sources to its gate bar came within 0.145 um of the gate li. The vertical taps are now drawn in pieces between the row stripes, and a dummy's gate li covers all three of its contact columns.

The first extraction put 341 fF on T and 330 fF on A, of which 103 fF was coupling between them, because the T and A bands of each row ran 0.4 um apart and their trunks 0.5 um apart over 125 um. The A bands moved over the pre-bias fingers only, the trunks moved 1.5 um apart and off the VSS trunk, and the dummy rows lost their bands, which gave the figures of section 4.

The first cut of the band change skipped the dummy rows whole, so the top and bottom rows of the ring were not drawn. DRC and LVS passed, because shorted dummies are not compared, and the count of shorted devices in Magic's extraction (28 fingers against 132) showed it. Only the bands and tracks now skip those rows.

The VSS rail of an array row carried up to 2.28 mA at its end, against 2.24 mA for its 0.8 um of met1. The rails are 1.0 um wide, with the rows 15.4 um apart instead of 15.2 um.

## 8. Bit gates of 5 V devices

The bit gates were redrawn when they moved to 5 V devices (doc/notes/ld_core.md section 5). One thick-oxide region (hvi) covers the whole column, so every diffusion and tap in it follows the 5 V rules, and the native bus switches carry lvtn as well, which is how Magic tells an nfet_05v0_nvt from an nfet_g5v0d10v5. The rows of a band are placed for the 5 V spacings: the NMOS row starts 0.45 um above its p-tap (0.37 um needed), the n-well reaches 0.4 um past the PMOS diffusion and 0.35 um past the n-tap (0.33 um), and the n-tap ends 0.8 um below the next band's p-tap (0.76 um). The NMOS row is 8 um tall so that the native switch of bit 6 (192 um) fits in 24 fingers, and the band grew from 15.4 um to 20.3 um. The PMOS devices still sit right of the NMOS ones, so the widest band (bit 6) sets the column's width at 67.2 um of devices.

The first drawing passed DRC in KLayout and Magic and LVS at once (`signoff run signoff/ld_core.toml --only drawn,faults`), and the planted fault array_drain_band is still caught by LVS. The fault's patch did not need to change.


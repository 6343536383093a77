# Capacitance per net

Each drawn block's nets at the typical corner, from `python3 -m lasdemod.capacitance` (make capacitance, commit 308cb09). Device capacitance is the sum of each device terminal's capacitance at the block's operating point (the model's intrinsic, overlap and junction capacitances, terminals that share a net counted once), on the schematic and on the extracted netlist, which carries the drawn junction areas. The wire columns are the extracted capacitors. The slicer sits at env = ref = 0.2 V and code 1000, the shifter at rf = 0 V in the fast range. Designed capacitors (cap_cmim) and resistor bodies are left out. The drawn columns take each device's drain and source as the extractor names them, so a device drawn with its ends the other way round moves its gate-source capacitance onto the drain's net.

## lasdemod_slicer

| Net | Schematic devices, fF | Drawn devices, fF | Wire to ground, fF | Wire to other nets, fF | Extracted total, fF | Budget, fF | Largest coupling |
|---|---|---|---|---|---|---|---|
| a | 12.9 | 12.0 | 2.3 | 6.1 | 20.4 | 12 | b 2.4, tail 0.9 |
| b | 12.4 | 11.5 | 3.2 | 6.8 | 21.5 | 12 | a 2.4, tail 0.9 |
| cmp | 2.0 | 1.6 | 1.5 | 1.2 | 4.3 | 8 | a 0.6, vdd 0.3 |
| hold | 1.8 | 3.4 | 0.8 | 2.9 | 7.1 | 6 | vdd 2.4, decision 0.3 |
| mirror | 6.3 | 5.7 | 0.6 | 0.9 | 7.3 | 6 | vdd 0.5, b 0.3 |
| bar0 | 0.3 | 0.6 | 6.5 | 8.7 | 15.8 |  | bar1 5.9, d0 1.1 |
| bar1 | 0.3 | 0.6 | 1.3 | 13.9 | 15.8 |  | bar0 5.9, bar2 5.6 |
| bar2 | 0.3 | 0.6 | 1.5 | 13.4 | 15.5 |  | bar3 5.6, bar1 5.6 |
| bar3 | 0.3 | 0.6 | 1.4 | 13.9 | 15.9 |  | vdd 6.8, bar2 5.6 |
| d0 | 0.7 | 0.6 | 1.5 | 20.7 | 22.9 |  | trim0 8.6, trim1 7.9 |
| d1 | 1.0 | 0.8 | 1.3 | 21.6 | 23.8 |  | trim1 7.9, trim2 7.3 |
| d2 | 1.4 | 1.2 | 1.5 | 21.6 | 24.3 |  | trim2 7.3, trim3 6.6 |
| d3 | 2.4 | 2.0 | 3.2 | 14.9 | 20.2 |  | trim3 6.6, d2 3.7 |
| hsrc | 0.9 | 0.7 | 0.7 | 1.9 | 3.4 |  | b 0.8, a 0.7 |
| tail | 16.9 | 13.2 | 3.9 | 10.1 | 27.2 |  | env 2.5, ref 2.2 |
| vcn | 22.1 | 21.7 | 13.4 | 3.6 | 38.7 |  | vdd 1.0, trim0 0.8 |
| decision (port) | 1.0 | 0.9 | 3.5 | 1.3 | 5.7 |  | vdd 0.7, hold 0.3 |
| env (port) | 8.2 | 6.4 | 3.6 | 10.1 | 20.1 |  | ref 5.3, tail 2.5 |
| ref (port) | 8.2 | 6.4 | 3.2 | 11.0 | 20.6 |  | env 5.3, tail 2.2 |
| trim0 (port) | 0.3 | 0.7 | 3.1 | 24.3 | 28.1 |  | trim1 8.8, d0 8.6 |
| trim1 (port) | 0.3 | 0.7 | 1.9 | 34.9 | 37.4 |  | trim2 9.2, trim0 8.8 |
| trim2 (port) | 0.3 | 0.7 | 1.9 | 34.5 | 37.0 |  | trim3 9.7, trim1 9.2 |
| trim3 (port) | 0.3 | 0.6 | 6.8 | 25.7 | 33.1 |  | trim2 9.7, d2 6.6 |
| vbn (port) | 160.1 | 156.6 | 7.3 | 2.9 | 166.8 |  | ref 2.1, a 0.4 |
| vbp (port) | 590.0 | 584.8 | 13.5 | 54.3 | 652.6 |  | vdd 47.5, trim0 3.4 |

Over budget: a 20.4 fF against 12 fF, b 21.5 fF against 12 fF, hold 7.1 fF against 6 fF, mirror 7.3 fF against 6 fF.

## lasdemod_shifter

| Net | Schematic devices, fF | Drawn devices, fF | Wire to ground, fF | Wire to other nets, fF | Extracted total, fF | Budget, fF | Largest coupling |
|---|---|---|---|---|---|---|---|
| a | 6.8 | 3.9 | 2.9 | 3.2 | 10.0 |  | rf 1.2, g 1.1 |
| fa | 24.9 | 61.7 | 3.1 | 11.6 | 76.3 |  | env 3.1, vdd 2.8 |
| g | 13.3 | 8.2 | 4.8 | 9.2 | 22.2 |  | rg 5.5, a 1.1 |
| gm | 3.7 | 3.5 | 0.5 | 1.7 | 5.6 |  | vdd 0.8, g 0.5 |
| i1 | 1.9 | 1.6 | 0.2 | 0.9 | 2.7 |  | vdd 0.6, vcp 0.1 |
| i1m | 1.8 | 1.5 | 0.7 | 1.9 | 4.1 |  | vdd 0.8, vcp 0.7 |
| i2 | 1.9 | 1.6 | 0.1 | 0.6 | 2.3 |  | vdd 0.3, vcp 0.1 |
| i2m | 1.8 | 1.5 | 0.9 | 5.0 | 7.4 |  | fa 2.2, vcp 1.1 |
| p1 | 1.3 | 1.1 | 4.0 | 5.0 | 10.1 |  | rf 2.9, v1 1.8 |
| p2 | 0.9 | 0.8 | 2.7 | 3.2 | 6.7 |  | v1 1.6, sh 1.6 |
| pu2 | 128.6 | 128.1 | 0.0 | 0.2 | 128.3 |  | vdd 0.2, vbp 0.0 |
| pu3 | 3.9 | 3.6 | 0.0 | 0.2 | 3.8 |  | vdd 0.1, vbp 0.0 |
| rangeb | 16.1 | 15.1 | 1.8 | 6.0 | 22.9 |  | vdd 2.5, range 2.3 |
| sh | 13.2 | 11.1 | 4.0 | 4.6 | 19.7 |  | v1 2.2, p2 1.6 |
| v1 | 21.8 | 18.1 | 13.2 | 9.1 | 40.4 |  | rf 2.8, sh 2.2 |
| env (port) | 8.2 | 10.4 | 1.6 | 5.0 | 17.0 |  | fa 3.1, vcp 0.6 |
| range (port) | 8.4 | 7.6 | 1.9 | 5.5 | 15.1 |  | rangeb 2.3, vdd 1.2 |
| rf (port) | 0.0 | 0.0 | 14.1 | 7.3 | 21.4 |  | p1 2.9, v1 2.8 |
| rg (port) | 16.0 | 11.3 | 17.9 | 8.9 | 38.2 |  | g 5.5, fa 0.5 |
| vbp (port) | 852.9 | 848.0 | 2.1 | 34.7 | 884.9 |  | vdd 32.5, fa 1.9 |
| vcp (port) | 40.9 | 37.2 | 2.1 | 8.9 | 48.2 |  | vdd 5.8, i2m 1.1 |

# Capacitance per net

Each drawn block's nets at the typical corner, from `python3 -m lasdemod.capacitance` (make capacitance, commit 3102a03). Device capacitance is the sum of each device terminal's capacitance at the block's operating point (the model's intrinsic, overlap and junction capacitances, terminals that share a net counted once), on the schematic and on the extracted netlist, which carries the drawn junction areas. The wire columns are the extracted capacitors. The slicer sits at env = ref = 0.2 V and code 1000, the shifter at rf = 0 V in the fast range. Designed capacitors (cap_cmim) and resistor bodies are left out. The drawn columns take each device's drain and source as the extractor names them, so a device drawn with its ends the other way round moves its gate-source capacitance onto the drain's net.

## lasdemod_slicer

| Net | Schematic devices, fF | Drawn devices, fF | Wire to ground, fF | Wire to other nets, fF | Extracted total, fF | Budget, fF | Largest coupling |
|---|---|---|---|---|---|---|---|
| a | 14.6 | 13.7 | 5.5 | 11.0 | 30.2 | 12 | vdd 2.8, tail 1.6 |
| b | 13.6 | 12.7 | 4.5 | 11.9 | 29.0 | 12 | vdd 4.4, a 1.3 |
| cmp | 2.0 | 1.6 | 1.7 | 1.5 | 4.8 | 8 | a 0.7, vdd 0.5 |
| hold | 1.8 | 4.0 | 1.1 | 2.0 | 7.1 | 6 | vdd 1.5, decision 0.3 |
| mirror | 6.2 | 5.7 | 0.5 | 1.4 | 7.6 | 6 | vdd 1.0, b 0.1 |
| bar0 | 0.3 | 0.6 | 2.1 | 39.2 | 41.9 |  | bar1 19.2, vbp 8.1 |
| bar1 | 0.3 | 0.6 | 1.7 | 40.8 | 43.1 |  | bar2 19.3, bar0 19.2 |
| bar2 | 0.3 | 0.6 | 1.7 | 40.9 | 43.2 |  | bar3 19.4, bar1 19.3 |
| bar3 | 0.3 | 0.6 | 3.1 | 31.8 | 35.5 |  | bar2 19.4, trim3 7.6 |
| d0 | 0.7 | 0.6 | 0.4 | 10.2 | 11.1 |  | d1 6.5, b 1.2 |
| d1 | 1.0 | 0.8 | 0.4 | 16.2 | 17.5 |  | d2 7.2, d0 6.5 |
| d2 | 1.4 | 1.2 | 0.6 | 18.7 | 20.4 |  | d3 9.3, d1 7.2 |
| d3 | 2.4 | 2.0 | 1.2 | 14.9 | 18.1 |  | d2 9.3, vdd 3.2 |
| hsrc | 0.9 | 0.7 | 0.7 | 2.2 | 3.7 |  | b 0.8, a 0.7 |
| tail | 16.9 | 13.1 | 0.6 | 11.6 | 25.3 |  | vdd 5.7, vbp 2.4 |
| vcn | 15.4 | 14.9 | 9.3 | 17.1 | 41.4 |  | vbp 8.3, bar0 3.8 |
| decision (port) | 1.0 | 0.9 | 3.7 | 1.2 | 5.8 |  | vdd 0.6, hold 0.3 |
| env (port) | 8.2 | 6.4 | 0.3 | 13.0 | 19.7 |  | vdd 6.5, ref 4.9 |
| ref (port) | 8.2 | 6.4 | 0.5 | 22.1 | 29.0 |  | vdd 16.8, env 4.9 |
| trim0 (port) | 0.3 | 0.7 | 1.2 | 17.9 | 19.8 |  | trim1 12.3, vdd 2.4 |
| trim1 (port) | 0.3 | 0.7 | 0.8 | 26.3 | 27.8 |  | trim0 12.3, trim2 12.3 |
| trim2 (port) | 0.3 | 0.7 | 0.9 | 26.3 | 27.9 |  | trim3 12.3, trim1 12.3 |
| trim3 (port) | 0.3 | 0.6 | 3.2 | 21.6 | 25.5 |  | trim2 12.3, bar3 7.6 |
| vbn (port) | 162.4 | 158.8 | 17.8 | 7.3 | 183.9 |  | bar0 5.8, b 0.5 |
| vbp (port) | 590.0 | 584.8 | 4.7 | 72.9 | 662.3 |  | vdd 50.8, vcn 8.3 |

Over budget: a 30.2 fF against 12 fF, b 29.0 fF against 12 fF, hold 7.1 fF against 6 fF, mirror 7.6 fF against 6 fF.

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

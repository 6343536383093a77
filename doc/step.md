# Time-step check

Written by `python3 -m lasdemod.records step` (`make step`), schematic netlists. Each table names the command that made it.

## 20 ps step

`signoff sim signoff/lasdemod.toml chain_fast --corner typical -j 6 --out build/step/0`

| Bench | Corner | errors | supply_ua | margin_mv | release_ns | rf_peak_mv | latency_ns | min_chip_ns | sh_shift_mv |
|---|---|---|---|---|---|---|---|---|---|
| chain_fast | typical | 0 | 1.725 | 25.232 | 41.92 | 336.55 | 52.25 | 71.541 | 123.38 |

## 10 ps step

`signoff sim signoff/lasdemod.toml chain_fast --corner typical -D fast_deck=../build/step/chain_fast_10ps -j 6 --out build/step/1`

| Bench | Corner | errors | supply_ua | margin_mv | release_ns | rf_peak_mv | latency_ns | min_chip_ns | sh_shift_mv |
|---|---|---|---|---|---|---|---|---|---|
| chain_fast | typical | 0 | 1.708 | 29.917 | 42.855 | 395.22 | 52 | 73.883 | 179.43 |

## Change from 20 ps to 10 ps

| Figure | 20 ps | 10 ps | Change, % |
|---|---|---|---|
| margin_mv | 25.232 | 29.917 | +18.57 |
| sh_shift_mv | 123.38 | 179.43 | +45.43 |
| release_ns | 41.92 | 42.855 | +2.23 |

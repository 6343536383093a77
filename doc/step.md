# Time-step check

Written by `python3 -m lasdemod.records step` (`make step`), schematic netlists. Each table names the command that made it.

## 20 ps step

`signoff sim signoff/lasdemod.toml chain_fast --corner typical -j 1 --out build/step/0`

| Bench | Corner | errors | supply_ua | margin_mv | release_ns | rf_peak_mv | latency_ns | min_chip_ns | sh_shift_mv |
|---|---|---|---|---|---|---|---|---|---|
| chain_fast | typical | 0 | 1.521 | 29.021 | 44.734 | 401.83 | 59 | 70.213 | 200.58 |

## 10 ps step

`signoff sim signoff/lasdemod.toml chain_fast --corner typical -D fast_deck=../build/step/chain_fast_10ps -j 1 --out build/step/1`

| Bench | Corner | errors | supply_ua | margin_mv | release_ns | rf_peak_mv | latency_ns | min_chip_ns | sh_shift_mv |
|---|---|---|---|---|---|---|---|---|---|
| chain_fast | typical | 0 | 1.522 | 28.706 | 44.489 | 396.07 | 58.75 | 70.088 | 194.76 |

## Change from 20 ps to 10 ps

| Figure | 20 ps | 10 ps | Change, % |
|---|---|---|---|
| margin_mv | 29.021 | 28.706 | -1.09 |
| sh_shift_mv | 200.58 | 194.76 | -2.90 |
| release_ns | 44.734 | 44.489 | -0.55 |

# Dynamic range and patterns

Written by `python3 -m lasdemod.records range` (`make range`), schematic netlists. Each table names the command that made it.

## 600 mV carrier

`signoff sim signoff/lasdemod.toml chain_fast chain_slow --corner typical,slow,fast --at amp=0.6 -j 2 --out build/range/0`

| Bench | Corner | errors | supply_ua | margin_mv | release_ns | rf_peak_mv | latency_ns | min_chip_ns | sh_shift_mv |
|---|---|---|---|---|---|---|---|---|---|
| chain_fast | typical amp=0.6 | 2 | 1.71 | 9.622 | 41.699 | 590.69 | 59.25 | 32.219 | 378.47 |
| chain_fast | slow amp=0.6 | 0 | 1.078 | 19.226 | 47.382 | 597.55 | 66.5 | 59.503 | 326.64 |
| chain_slow | typical amp=0.6 | 0 | - | 13.629 | - | - | - | 455.93 | - |
| chain_slow | slow amp=0.6 | 0 | - | 27.441 | - | - | - | 459.02 | - |
| chain_slow | fast amp=0.6 | 1 | - | 3.507 | - | - | - | 931.01 | - |

Runs that gave no figures:

- chain_fast at fast amp=0.6: the post of bench chain_fast exited with 1: chain: decoded xxxxxxxxxxxx at 100.0 ns, wrong bits [3, 4, 5, 6, 7, 8, 9, 10, 11, 12]; see build/range/0/spec/chain_fast/fast_amp_0.6/post.log

## pseudo-random data (100101110111 fast, 10010111 slow), 400 mV

`signoff sim signoff/lasdemod.toml chain_fast chain_slow --corner slow -D fast_deck=chain_fast_prbs -D fast_pattern=100101110111 -D slow_deck=chain_slow_prbs -D slow_pattern=10010111 -j 2 --out build/range/1`

| Bench | Corner | errors | supply_ua | margin_mv | release_ns | rf_peak_mv | latency_ns | min_chip_ns | sh_shift_mv |
|---|---|---|---|---|---|---|---|---|---|
| chain_fast | slow | 0 | 1.067 | 17.713 | 50.638 | 400.46 | 71.25 | 68.202 | 142.44 |
| chain_slow | slow | 0 | - | 44.34 | - | - | - | 471.28 | - |
| chain_slow | slow amp=0.2 | 0 | - | 18.775 | - | - | - | 463.06 | - |

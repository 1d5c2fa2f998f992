# Crossings

The three sign-off corners pair slow transistors with the cold end, the low supply and worst-case passives, and fast transistors with the hot end, the high supply and best-case passives. The crossings take each block's shortest bench to four combinations that those corners leave out. They run outside CI, once before the corners are closed and again after any change to a block they cover.

```
make crossings
```

The target builds the netlists and the logic, then runs `signoff sim crossings/crossings.toml sampling bias comparator dac_weights convert -j 4 --out build/crossings`. The configuration lives outside signoff/ so that CI does not run it. One crossing of one bench is run with `signoff sim crossings/crossings.toml BENCH --corner NAME`.

## Corners

Every corner has vref at 1.0 V.

| Corner | Process | Supply (V) | Temperature (C) | res, cap, hbt |
|---|---|---|---|---|
| ss_cold_high | ss | 1.32 | -40 | wcs |
| ff_hot_low | ff | 1.08 | 85 | bcs |
| ss_cold_bcs | ss | 1.08 | -40 | bcs |
| ff_hot_wcs | ff | 1.32 | 85 | wcs |

The crossings use gear integration with reltol=1e-4 in every bench. With the default trapezoidal rule, convert stopped at ss_cold_bcs with "timestep too small" 5.564 us into the run, at a comparator decision in the third conversion, and the comparator bench gave no decision time at ss_cold_high and ff_hot_wcs (see below). The sampling and dac_weights decks set gear themselves.

## Benches

| Block | Bench | What it runs |
|---|---|---|
| sampling path | sampling | sample_switch and the dac level with an ideal vcm through 5 kohm, the plates starting from the opposite extreme, at vin of 0.05, 0.35, 0.5, 0.6, 0.65, 0.7, 0.8 and 0.95 V |
| bias | bias | start-up after a pd release and during a supply ramp, and vcm after plate steps |
| comparator | comparator | preamplifier and latch with the bias, top_reset and the array, six decisions at about 1 mV of alternating sign |
| dac | dac_weights | bit weights at trim code 4 with the real drivers |
| whole converter | convert | eight DC inputs at trim code 4, alternating ends of the range |

## Results

The figures below come from one run of `make crossings` on commit 5f29c2f, with the drawn array extracted, the drivers scaled with their plates and the widened sampling path. The other leaves are schematics. In that run convert stopped at ss_cold_high before its first time point, because the whole converter's operating point did not converge while the logic's outputs were all low and the top plates floated. convert now starts vx, vn and vl at vssa, as the command benches do, and its ss_cold_high column comes from `signoff sim crossings/crossings.toml convert --corner ss_cold_high` on the work tree that followed commit 5f29c2f with that change alone.

| Figure | Limit | ss_cold_high | ff_hot_low | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|
| sampled input error, worst of 8 inputs (sampling, LSB) | 0.25 | 0.002 | 0.021 | 0.0006 | 0.070 |
| plate settling to 1/4 LSB, slowest of 8 inputs (sampling, ns) | 375 | 115 at 0.95 V | 107 at 0.95 V | 137 at 0.95 V | 113 at 0.95 V |
| start-up time (bias, us) | 2 | 0.130 | 0.121 | 0.128 | 0.124 |
| decision time at 1 mV (comparator, ns) | 31 | 2.29 | 1.14 | 3.10 | 0.98 |
| preamplifier gain (comparator) | | 5.78 | 5.61 | 5.48 | 5.60 |
| rollover step error at trim code 4 (dac_weights, LSB) | reported | -0.023 | 0.136 | 0.126 | -0.033 |
| code error, eight inputs (convert, LSB) | 1 | 0 | 0 | 0 | 0 |
| sampled input error, worst of 8 instants (convert, LSB) | 0.25 | 0.008 | 0.021 | 0.011 | 0.077 |
| vcm error at the sampling instant, worst (convert, mV) | | 0.64 | 0.31 | 0.71 | 0.20 |
| vl_reset_min (convert, V) | | -0.085 | -0.085 | -0.066 | -0.109 |

Every block works at every crossing, and every row with a limit is met. The sampled input errors at the fast crossings come from the input current of the widened path at the bottom of the range, 0.05 V in sampling and 2.5 LSB in convert. The run took 1,154 s of CPU (384 s on four cores, beside other runs).

The comparator bench sets reltol 1e-5 in its own deck. Run under the trapezoidal rule at ss_cold_high and ff_hot_wcs (a copy of the configuration without its [spice] options, `signoff sim build/crossings_trap.toml comparator --corner ss_cold_high,ff_hot_wcs`), it decides every 1 mV input correctly, in 2.30 and 1.00 ns.

An earlier run of the same command on commit 3a197d2, with the schematic array and the first cut's comparator, also met every limit.

## Failures

With the default trapezoidal rule, the first run of the same command on commit ad611c8 failed in two places.

- convert at ss_cold_bcs stopped with "timestep too small" at 5.564 us, at the start of a decision cycle, after three conversions. With gear integration and reltol=1e-4 the same deck converts all eight inputs exactly.
- The comparator bench at ss_cold_high and ff_hot_wcs gave no decision time. The StrongARM fired on every clock, but it resolved the same way for both signs of its input (outb fell at ss_cold_high, outa at ff_hot_wcs), while the preamplifier outputs alternated by -3.9 and +2.9 mV. The same bench decides correctly at ff with 85 C and 1.32 V and best-case passives (0.84 ns, `signoff sim crossings/crossings.toml comparator --corner ff_hot_low --at vdd=1.32` under the trapezoidal rule), and convert converts its eight inputs exactly at both crossings under the trapezoidal rule. With gear integration the bench decides in 2.04 and 0.91 ns.

The first cut's comparator therefore decided at these crossings only under gear integration. The reworked comparator decides correctly under both methods (Results).

# Crossed corners

The three signed-off corners pair slow process with low supply, low temperature and high
resistor and capacitor values, and fast process with the opposite. The specification's ranges
allow other pairings, so each block's shortest bench was run once at five more corners, outside
CI. They are defined in `benches/crossed.toml`, and `make -j crossed` runs them (logs in
`build/crossed`). The converter benches (trim, mid-scale, kick) were not run at these corners.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_hot | ss | 1.62 V | 85 C | high |
| ff_cold_low | ff | 1.62 V | -20 C | low |
| ff_hot_low | ff | 1.62 V | 85 C | low |
| ss_cold_rc_low | ss | 1.62 V | -20 C | low |
| ff_hot_rc_high | ff | 1.98 V | 85 C | high |

## Results

All figures are from the schematics (`signoff sim benches/crossed.toml BENCH --corner C
--samples 0`). The sampler and comparator benches ran on the blocks of this round's final
drivers and comparator, and the start-up bench on the final ci_bias. The ci_packet figures
come from runs made during this round with ci_drive's final window timer and ci_bias's final
replica, from a configuration of the same corners that was not committed; they were not
repeated on the merged tree.

| Row | Limit | ss_hot | ff_cold_low | ff_hot_low | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|---|
| release_order (ns) | at least 0.5 | 3.45 | 2.08 | 2.03 | 2.85 | 1.33 |
| top_plate_reset (mV) | at most 1 | 0.006 | 0.0003 | 0.125 | 0.0006 | 0.199 |
| bridge_weight (LSB) | within 1 | 0.04 | 0.48 | -0.08 | -0.13 | 0.07 |
| lsb_plate_leak (LSB) | at most 0.1 | 0.004 | 0.018 | **0.245** | 0.045 | **0.172** |
| comparator_decisions | 0 | **1** | 0 | 0 | 0 | 0 |
| strobe_after_ci_gates (ns) | at least 3 | 6.17 | 3.72 | 3.73 | 4.20 | 5.12 |
| comparator_noise (uV, estimate) | at most 400 | 200 | 175 | 232 | 167 | 203 |
| bias_startup (us) | at most 20 | 7.0 | 3.2 | 5.0 | 4.0 | 6.3 |
| ci_packet_size, P / N (LSB) | 0.37 to 0.55 | 0.439 / 0.439 | 0.486 / 0.487 | 0.424 / 0.424 | **0.552 / 0.553** | 0.406 / 0.407 |

The bridge is sized on its extracted layout, so its schematic reads up to 0.48 LSB here.

## What failed

- **LSB-side plate leakage at 85 C on fast process** (0.245 LSB at 1.62 V with low resistors
  and capacitors, 0.172 LSB at 1.98 V with high ones). This is the leakage that already misses
  the row at ff_hot and is listed in `signoff/pending`.
- **One wrong comparator decision at ss, 85 C and 1.62 V.** The decision took 33 ns against
  18 to 25 ns at the other crossed corners, and one of the four small-input decisions of the
  comparator bench went the wrong way. It is listed in `signoff/pending` as
  `crossed_comparator_ss_hot`; the comparator is not mended yet.
- **The ci packet at slow process, -20 C and low resistors and capacitors** is 0.552 LSB,
  0.002 LSB over the row's limit. The packet does not yet follow the MIM corner (the design
  notes have the attempts), so the pairing of low capacitors with a slow, cold bias is the
  worst case. It is listed as `crossed_ci_packet`.

Nothing else stopped working.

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

All figures are from `make -j 2 crossed` on the tree of this round (`signoff sim
benches/crossed.toml BENCH --corner C --samples 0`): the sampler, CDAC, ci_drive and comparator
as schematics, the bridge, ci-cell array and ci_bias as their extracted layouts where the bench
lists them. The held start of ci_bias at ff_hot_low comes from one more run of
`startup_held` at that corner.

| Row | Limit | ss_hot | ff_cold_low | ff_hot_low | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|---|
| release_order (ns) | at least 0.5 | 3.48 | 1.96 | 2.03 | 2.82 | 1.33 |
| top_plate_reset (mV) | at most 1 | 0.00003 | 0.00001 | 0.00015 | 0.00003 | 0.00018 |
| bridge_weight (LSB) | within 1 | 0.055 | 0.003 | -0.030 | -0.056 | 0.094 |
| lsb_plate_leak (LSB) | at most 0.1 | 0.003 | 0.001 | 0.023 | 0.002 | 0.012 |
| lsb_plate_leak at 1.62 V (LSB) | at most 0.1 | 0.003 | 0.001 | 0.023 | 0.002 | 0.014 |
| lsb_plate_reset_one_cycle (LSB) | at most 0.1 | 0.0004 | 0.0001 | 0.00002 | 0.0011 | 0.0001 |
| comparator_decisions | 0 | 0 | 0 | 0 | 0 | 0 |
| strobe_after_ci_gates (ns) | at least 3 | 6.17 | 3.72 | 3.73 | 4.20 | 5.12 |
| comparator_noise (uV, estimate) | at most 400 | 200 | 175 | 232 | 167 | 203 |
| bias_startup (us) | at most 20 | 7.1 | 3.4 | 5.1 | 4.2 | 6.6 |
| ci_packet_size, P / N (LSB) | 0.37 to 0.55 | **0.333 / 0.335** | 0.476 / 0.480 | **0.010 / 0.009** | 0.484 / 0.486 | **0.361 / 0.364** |
| ci_packet_step (count) | at most 0.25 | 0.075 | 0.048 | **1.42** | 0.101 | **0.257** |

## What failed

- **ci_bias found a stopped state at ff, 85 C and 1.62 V with low resistors and capacitors.**
  The ci_packet bench starts from the operating point, and there the operating point settled
  with vb at 0.027 V, so no cell fired (0.010 LSB). The held start of `startup_held` at the same
  corner, released from the state with no current, runs in 5.4 us, so the static start-up path
  starts a fully stopped core there, but the operating point found a low state that the bench's
  10 us did not leave. The same deck's operating point gives vb = 0.233 V in a plain ngspice
  run and 0.030 V with the `.spiceinit` that signoff writes (`set ngbehavior=hsa`), so the
  circuit has a second, low-current operating point there that the start-up path does not
  remove. Why the start-up path does not act in that state was not looked into. It is listed in `signoff/pending` as
  `crossed_ci_bias_stopped`; ci_bias is not mended yet.
- **The unit packet falls below 0.37 LSB at ss, 85 C (0.333 LSB) and at ff, 85 C with high
  resistors and capacitors (0.361 LSB), with a step of 0.257 count at the latter.** The drawn
  array's packet is about 10 % below the schematic's at every corner, and the packet still
  moves with temperature and the MIM corner. The earlier miss at ss, -20 C with low resistors and
  capacitors (0.552 LSB) is gone (0.484 LSB). It is listed as `crossed_ci_packet`.
- The earlier failures of the LSB-side plate leakage (0.245 and 0.172 LSB) and of the comparator
  at ss_hot are mended (design notes). The comparator's miss was an equal-input decision lost by
  the output latch in the reset after it, not a small-input decision.

Nothing else stopped working. The converter benches (trim, mid-scale, kick) were not run at these
corners.

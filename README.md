# DANSAR

DANSAR is a 10-bit, 100 kS/s differential SAR ADC hard macro in SKY130 for a wearable
biopotential and PPG sensor chip. Its CDAC is small, so its bit weights are wrong by a
few LSB. We correct them in the charge domain: banks of charge-injection cells (ci-cells)
on the comparator-side top plates remove a trimmed number of charge packets of about half
an LSB every time one of the five MSB-side capacitors switches. The counts sit on trim
pins, and a Python production trim procedure finds them with the converter's own
comparator.

```
 vinp/vinn --> sampler --> CDAC P and N: MSB half | bridge | LSB half + redundant unit
                             |  MSB-side top plates
                             +<---- ci_dac: ci_array (P and N banks) + ci_drive <---- ci_bias (vb)
                             |          ^ fire enables
                             v          |
                        comparator --> sequencer (SystemVerilog, d_cosim) --> code[9:0], valid, cal_out
                                        | DAC words, sample and track, strobe enable
```

Full scale is 2 V differential peak-to-peak around a 0.5 V common mode, with a 1.0 V
reference and a 1.6 MHz clock (16 cycles a conversion). The supply runs from 1.62 V to
1.98 V and the temperature from -20 C to 85 C.

The datasheet is `doc/datasheet.md`. A Python model of the converter (`dansar/model.py`) takes
its parameters from block runs at each corner and carries the long records (20 mismatch seeds,
a near-Nyquist sine), and the sequencer has its own self-checking bench, a reset test in Icarus
and a run through the kit's stock OpenROAD flow (`flow/`).

The ci-cell array, ci_bias and the bridge are drawn by `layout/core.py` and signed off in
their own configurations (`signoff/ci_array.toml`, `signoff/ci_bias.toml`,
`signoff/bridge.toml`), and every bench of `signoff/dansar.toml` simulates their extracted
netlists. The sampler, the CDAC, ci_drive and the comparator are still schematics with
estimated wire loads.

| Drawn leaf | Area | Picture |
|---|---|---|
| ci_array | 52.6 um x 62.9 um | `doc/layout_ci_array.png` |
| ci_bias | 121.5 um x 154.2 um | `doc/layout_ci_bias.png` |
| bridge | 6.22 um x 4.43 um | `doc/layout_bridge.png` |

## Results

These figures come from the CI run of this round (`bash .ci/run` in a fresh clone with an
empty HOME on commit c2c6f15, `signoff run` on every configuration). In `signoff/dansar.toml`
the bridge, ci_bias and the ci-cell array are their extracted layouts, and the sampler, CDAC,
ci_drive and comparator are schematics with estimated wire loads. The model's figures come from
its bench in the same run (block parameters from the same netlists at each corner), and the
logic's from their benches at tt. The last column gives the bench that made the figure.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| DC code error after trim, 8 inputs | at most 2 LSB | 1 LSB | 1 LSB | 1 LSB | trim |
| Residual weight error after trim | at most 0.5 LSB (0.25 stretch) | 0.037 LSB | 0.128 LSB | 0.060 LSB | trim |
| Residual weight error, 4 mismatch samples at tt | at most 0.5 LSB | 0.238, 0.265, 0.192, 0.174 LSB | | | trim |
| DC code error, 4 mismatch samples at tt | at most 2 LSB (own row) | 1, 2, 2, 1 LSB | | | trim |
| Comparator offset taken before trim (offset search) | reported | 4.5 half counts | 4.5 half counts | 4.5 half counts | trim |
| Mean code shift with supply ripple | at most 1 LSB | 0.25 | 0.25 | 0.25 | midscale |
| Rms code spread with supply ripple | at most 0.7 LSB | 0.66 | 0.66 | 0.83 (unmet) | midscale |
| Dithered mean shift and rms change, two halves | at most 1 and 0.7 LSB (own rows) | not run in CI (make dither) | | | dither |
| Analog supply plus reference current | at most 10 uA at tt | 6.7 uA | 5.7 uA | 12.0 uA (not judged) | midscale |
| Comparator input-referred noise (estimate from .noise) | at most 400 uV | 181 uV | 151 uV | 225 uV | comparator_noise |
| Comparator offset, 3 sigma of 20 samples | at most 6.3 mV (own row) | 4.44 mV | | | comparator_offset |
| Plate kick in bit-9 trim frames | at most 0.1 LSB (own row) | 0.034 | 0.056 | 0.056 | kick |
| Bias start-up after the supply ramp; held start | at most 20 us | 3.8; 4.8 us | 4.4; 3.6 us | 3.9; 5.6 us | startup, startup_held |
| Unit ci packet (P), own LSB of the corner | 0.37 to 0.55 LSB (own row) | 0.422 | 0.394 | 0.461 | ci_packet |
| Packet step from 15 to 16 counts | within 0.25 count (own row) | 0.054 | 0.038 | 0.348 (unmet) | ci_packet |
| P and N packets of 15 counts apart, 4 mismatch samples at tt | at most 0.1 LSB (own row) | 0.013, 0.0004, 0.012, 0.151 (sample 4 unmet) | | | ci_packet |
| Bridge weight error, untrimmed | within 1 LSB (own row) | -0.065 | 0.100 | -0.009 | sampler |
| LSB-side plate droop over 5 us at code 960 | at most 0.1 LSB (own row) | 0.004 | 0.001 | 0.017 (0.023 at 1.62 V) | sampler |
| SNDR after trim, model, worst of 20 seeds, near-Nyquist sine at -0.5 dBFS | at least 57 dB | 59.40 dB | 59.86 dB | 58.75 dB | model |
| SFDR after trim, model, same seeds | at least 66 dB (72 stretch) | 73.20 dB | 73.46 dB | 72.87 dB | model |
| SNDR and SFDR untrimmed, model, same seeds | reported | 59.31, 71.06 dB | 59.78, 71.14 dB | 58.66, 71.31 dB | model |
| Residual after a trim with noise on, model, majority of three | at most 0.5 LSB (own row) | 0.395 | 0.466 | 0.416 | model |
| Trims that stop, model, seeds 1 to 200 without noise | at most 0 (own row) | 0 | 0 | 0 | model |
| Sequencer self-checking bench, failed checks | 0 | 0 | | | sequencer (RTL, Icarus) |
| Sequencer outputs unknown after reset | 0 | 0 | | | reset_x (RTL, Icarus) |
| Flow violations; worst slack at the slow and fast corners, 5 % derate | 0; at least 0 ns | 0; 0.569 and 0.157 ns | | | flow (routed sky130hd layout, OpenRCX) |

Every trim run trims and converts. ci_bias has a static start-up path, so it starts in the
converter decks with the supply already up. The trim procedure searches every bit with zero
counts on the pins and then chooses the five counts together, with the weight errors split
between the MSB bits and the LSB half (design notes, "LSB half, bridge and the choice of counts"
and "Trims that stopped on a light LSB half"). With the ci-cells firing in the mid-scale runs,
the rippled codes spread by 0.83 LSB at ff_hot. The offset taken before trim is the flip of the
offset search (cal_bit = 7), printed by the trim bench in half counts (`offset_half_counts`) and
in input LSB (`offset_lsb`). It contains the comparator's own offset and any systematic charge
of the trim frame, and the codes of a conversion carry it in full. Unmet rows, and every part
that is not built yet, are listed in `signoff/pending`. The block benches at crossed corners are
in `doc/crossed_corners.md`.

## Running it

On a fresh machine of this project's kind, from the repository root:

```
make deps demo    # builds the sequencer and converts three inputs at tt on the schematic, in 5 to 13 minutes
make deps test    # unit tests and the sequencer testbench
```

The demo prints each input, its code and the ideal code, with every trim count at zero.
The whole check that CI runs is `bash .ci/run`. It installs what it needs, runs
`make deps test`, draws the drawn leaves with `make layout`, then runs `signoff run` on
every configuration in `signoff/` and prints `signoff/pending`. `make -j crossed` runs the
block benches at the crossed corners of `benches/crossed.toml` outside CI
(`doc/crossed_corners.md` has its table). `make model-held` runs the model's held-trim check
(a trim taken at 27 C and 1.8 V, converted at -20 C, 85 C, 1.62 V and 1.98 V) outside CI, and
`make plots` draws the datasheet's plots from the last sign-off run of `signoff/dansar.toml`.

The project needs `signoff`, the sign-off tool installed on these machines (`signoff
help`), together with ngspice with d_cosim, Icarus Verilog, Magic, Netgen, KLayout with its
Python module (`$PYTHON_EXE`) and the SKY130 kit under `$PDK_ROOT`. Only a run whose last
line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on
the pending list.

## Bench run times

Wall-clock times of one run each, from the CI run of this round (`bash .ci/run` in a fresh
clone with an empty HOME on commit c2c6f15, on this session's machine: 8 cores of an AMD EPYC
at 2.45 GHz, `signoff run -j 10`, every ngspice run on one thread). They are recorded figures,
not timed tests.

| Bench | Time a run | Runs |
|---|---|---|
| trim | 39.8 to 42.9 minutes (181 to 188 us simulated) | 7 (three corners, four mismatch samples) |
| midscale | 22.2 to 23.0 minutes | 3 |
| flow | 6.6 minutes (two threads) | 1 |
| model | 2.9 to 3.0 minutes (two ngspice runs at a time) | 3 |
| comparator_check | 1.6 to 2.2 minutes | 3 |
| ci_packet | 1.2 to 2.1 minutes | 7 (three corners, four mismatch samples) |
| bias_loop | 1.3 to 1.6 minutes | 3 |
| kick | 1.1 to 1.3 minutes | 3 |
| sampler | 0.4 to 0.5 minutes | 4 |
| startup, startup_held, comparator_noise, comparator_offset, sequencer, reset_x | under 15 s | 3, 3, 3, 20, 1, 1 |

The whole CI run took 45.8 minutes and 331 CPU-minutes (user and system time), and the
converter's runs add up to 401 minutes of wall time. The converter's sign-off ran ten
simulations at a time on the eight cores, so that its seven trim runs and three mid-scale runs,
the long ones, all start at once; its two planted faults took 1.1 minutes after them. The trim
and mid-scale runs simulate the whole converter at about 13.5 s (trim) and 14.7 s (mid-scale) of
wall time a simulated microsecond with the machine full. The CI run of the round before took
96.0 minutes on an 8-core Intel Xeon at 2.0 GHz with the same runs, so a machine two to three
times slower than this one would take 90 to 140 minutes. The longest run misses the plan's
15 minutes by about three times, and the sum of all runs misses its 180 CPU-minutes by about
two times (`signoff/pending`, ci_time_budget). The dithered ripple rows run outside CI
(`make dither`).

## Pins

| Pin | Direction | Description |
|---|---|---|
| vinp, vinn | analog in | 0 to 1.0 V each, common mode 0.5 V |
| vref | analog in | 1.0 V reference, driven through at most 1 kOhm (the figures are for 1 kOhm) |
| vdda, vssa | supply | 1.62 to 1.98 V analog supply |
| vddd, vssd | supply | sequencer supply |
| clk | in | 1.6 MHz, 50 % duty |
| rst_n | in | asynchronous reset, active low |
| trim[24:0] | in | five signed 5-bit counts, trim[4:0] for bit 5 up to trim[24:20] for bit 9 |
| cal_en, cal_bit[2:0], cal_dir | in | trim measurement select: cal_bit 0 to 4 for bits 5 to 9, 7 for the offset |
| cal_count[6:0] | in | signed, in half counts, fired with the transition in trim mode (negated for cal_dir = 1) |
| code[9:0], valid | out | result, offset binary, valid for one cycle |
| cal_out | out | last trim-measurement decision |

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one leaf block a file, the ci_dac parent `ci_dac.spice` and the top level `dansar.spice` |
| layout/ | the klayout.db script that draws the bridge, ci_bias and the ci-cell array, the merge of parallel unit devices in their extracted netlists, and the picture generator |
| rtl/ | the sequencer, its co-simulation wrapper and its testbenches (design-review cases, self-checking bench, reset test) |
| dansar/ | the trim procedure, the model, the sequencer's rules, the ngspice session driver and the measurements |
| flow/ | the sequencer's run through the stock OpenROAD flow: configuration, SDC and report parser |
| benches/ | ngspice decks and the command benches (trim, model, sequencer, reset test, flow) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet and its plot generator, design review, design notes, crossed corners, pictures of the drawn leaves |
| tests/ | pytest tests; `tests/cases/` holds inputs written here |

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
empty HOME on commit 60b8b28, `signoff run` on every configuration); the transistor figures
repeat those of the two CI runs before it, whose circuits were the same. In `signoff/dansar.toml` the bridge, ci_bias and the ci-cell
array are their extracted layouts, and the sampler, CDAC, ci_drive and comparator are
schematics with estimated wire loads. The model's figures come from its bench in the same run
(block parameters from the same netlists at each corner), and the
logic's from their benches at tt. The last column gives the bench that made the figure.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| DC code error after trim, 8 inputs | at most 2 LSB | 2 LSB (CI run) | not measured | not measured | trim |
| Residual weight error after trim | at most 0.5 LSB | 0.037 LSB, every count 0 (CI run) | not measured | not measured | trim |
| Residual weight error, 4 mismatch samples at tt | at most 0.5 LSB | samples 1, 2 not measured; samples 3 and 4 0.100 and 0.347 LSB (CI run) | | | trim |
| DC code error, 4 mismatch samples at tt | at most 2 LSB (own row) | samples 1, 2 not measured; samples 3 and 4 2 and 1 LSB (CI run) | | | trim |
| Comparator offset taken before trim (offset search) | reported | 5.5 half counts | not measured | not measured | trim |
| Mean code shift with supply ripple | at most 1 LSB | 0 | 0 | 0 | midscale |
| Rms code spread with supply ripple | at most 0.7 LSB | 0 | 0 | 0 | midscale |
| Dithered mean shift and rms change, two halves | at most 1 and 0.7 LSB (own rows) | not run in CI (make dither) | | | dither |
| Analog supply plus reference current | at most 10 uA at tt | 4.0 uA | 3.5 uA | 9.0 uA (not judged) | midscale |
| Comparator input-referred noise (estimate from .noise) | at most 400 uV | 181 uV | 151 uV | 225 uV | comparator_noise |
| Comparator offset, 3 sigma of 20 samples | at most 6.3 mV (own row) | 4.44 mV | | | comparator_offset |
| Plate kick in bit-9 trim frames | at most 0.1 LSB (own row) | 0.037 | 0.073 | 0.038 | kick (signoff sim of this tree) |
| Bias start-up after the supply ramp | at most 20 us | 3.6 us | 4.3 us | 3.7 us | startup |
| Unit ci packet (P), own LSB of the corner | 0.37 to 0.55 LSB (own row) | 0.378 | 0.356 (unmet) | 0.430 | ci_packet |
| Packet step from 15 to 16 counts | within 0.25 count (own row) | 0.78 (unmet) | 0.78 (unmet) | 0.66 (unmet) | ci_packet |
| P and N packets of 15 counts apart, 4 mismatch samples at tt | at most 0.1 LSB (own row) | 0.010 to 0.170 (sample 4 unmet, landing run) | | | ci_packet |
| Bridge weight error, untrimmed | within 1 LSB (own row) | -0.08 | 0.09 | -0.09 | sampler |
| LSB-side plate droop over 5 us at code 960 | at most 0.1 LSB (own row) | 0.03 | 0.03 | 0.26 (unmet) | sampler |
| SNDR after trim, model, worst of 20 seeds, near-Nyquist sine at -0.5 dBFS | at least 57 dB | 59.42 dB | 59.87 dB | 58.49 dB | model |
| SFDR after trim, model, same seeds | at least 66 dB (72 stretch) | 73.47 dB | 72.10 dB | 71.47 dB | model |
| SNDR and SFDR untrimmed, model, same seeds | reported | 59.31, 71.17 dB | 59.78, 71.38 dB | 58.55, 71.11 dB | model |
| Residual after a trim with noise on, model, majority of three | at most 0.5 LSB (own row) | 0.486 | 0.446 | 0.533 (unmet) | model |
| Sequencer self-checking bench, failed checks | 0 | 0 | | | sequencer (RTL, Icarus) |
| Sequencer outputs unknown after reset | 0 | 0 | | | reset_x (RTL, Icarus) |
| Flow violations; worst slack at the slow and fast corners, 5 % derate | 0; at least 0 ns | 0; 0.533 and 0.138 ns | | | flow (routed sky130hd layout, OpenRCX) |

In the CI run the tt trim run took 113.0 minutes for 213.3 us of simulated time, with an offset
of 1.45 LSB taken before
trim. The trim bench could not trim at
ss_cold, ff_hot and on mismatch samples 1 and 2: there the
ci bias settles in its zero-current state in the converter session, no cell fires, and the
offset search runs to the end of cal_count (`doc/design_notes.md`, "Open after this round").
The trim bench now reads vb after its 2 us settle and stops there with `ci bias stopped`
when vb is under 0.1 V (0.009 to 0.029 V in those runs, 0.24 to 0.41 V in running ones), so
those four runs end in about a minute instead of 22.
A static start-up path that starts ci_bias with its supply held up is drawn and passes its
configuration on the branch `static-startup`; with it every trim run goes on to its DC
conversions, and the CI run then outgrows its 120 minutes, so it waits for a cheaper trim
bench (`doc/design_notes.md`, "Start-up, array parasitics and CI time").
The same may hold in the mid-scale runs, whose supply current at tt (4.0 uA) is below
the 5.7 uA of a run with the bias alive, so the ripple rows are not yet evidence of firing
cells. The extracted ci-cell array gives a smaller packet and a step error of 0.78 count
against 0.04 on the schematic, mostly because its gate lines couple into its node lines; a
shielded redraw on the branch `work/array` brings both back except the step at ff_hot
(`doc/design_notes.md`).

The offset taken before trim is the flip of the offset search (cal_bit = 7), printed by
the trim bench in half counts (`offset_half_counts`) and in input LSB (`offset_lsb`). It
contains the comparator's own offset and any systematic charge of the trim frame; the codes
of a conversion carry it in full. Unmet rows, and every part that is not built yet, are
listed in `signoff/pending`. The block benches at crossed corners are in
`doc/crossed_corners.md`.

## Running it

On a fresh machine of this project's kind, from the repository root:

```
make deps demo    # builds the sequencer and converts three inputs at tt on the schematic, in about 5 to 9 minutes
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
clone with an empty HOME on commit 60b8b28, on this project's machine: 8 cores
of an Intel Xeon at 2.0 GHz, `signoff run -j 8`, every ngspice run on one thread). They are
recorded figures, not timed tests.

| Bench | Time a run | Runs |
|---|---|---|
| trim | 111.6, 113.0 and 115.4 minutes at tt and on samples 4 and 3; 22 to 23.5 minutes where the offset search failed | 7 (three corners, four mismatch samples) |
| midscale | 55.3 to 56.5 minutes | 3 |
| ci_packet | 24.2 to 28.9 minutes | 7 (three corners, four mismatch samples) |
| flow | 8.9 minutes (two threads) | 1 |
| model | 4.8 to 5.9 minutes (two ngspice runs at a time) | 3 |
| bias_loop | 5.3 to 5.6 minutes | 3 |
| kick | 3.3 to 3.6 minutes | 3 |
| comparator_check | 2.4 to 2.7 minutes | 3 |
| sampler | 0.8 to 1.2 minutes | 4 |
| startup, comparator_noise, comparator_offset, sequencer, reset_x | under 30 s | 3, 3, 20, 1, 1 |

The whole CI run took 121.0 minutes (839 CPU-minutes): 1.3 minutes to build and test, 115.5
minutes for the converter's sign-off with the drawn leaves' configurations beside it, and 4.1
minutes for its two planted faults. That is over the CI's limit of 120 minutes. The trim and
mid-scale runs simulate the whole converter, about 213 us and 92 us, at 20 to 35 s of CPU a
simulated microsecond with the extracted core and the machine full. The longest run misses the
plan's 15 minutes by more than seven times, and the sum of all runs (about 850 minutes of
one-thread runs) misses its 180 CPU-minutes.

After that run, two changes went in that were not run as a whole CI run: the trim bench
stops after its 2 us settle when the ci bias has not started (the four runs that failed in
their offset search after 22 to 23.5 minutes end in about a minute, checked with `signoff sim`
at tt with its four samples, at ss_cold and at ff_hot), and each bench's
`minutes` was raised to three times its time above where it was less (trim 330, midscale 170,
model 20, flow 30). The first frees four of the eight slots about 21 minutes earlier, so the
mid-scale and ci_packet runs end sooner and the three trim runs share the machine with fewer
runs for their last part. The dithered ripple rows run outside CI (`make dither`).

## Pins

| Pin | Direction | Description |
|---|---|---|
| vinp, vinn | analog in | 0 to 1.0 V each, common mode 0.5 V |
| vref | analog in | 1.0 V reference |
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
| layout/ | the klayout.db script that draws the bridge, ci_bias and the ci-cell array, and the picture generator |
| rtl/ | the sequencer, its co-simulation wrapper and its testbenches (design-review cases, self-checking bench, reset test) |
| dansar/ | the trim procedure, the model, the sequencer's rules, the ngspice session driver and the measurements |
| flow/ | the sequencer's run through the stock OpenROAD flow: configuration, SDC and report parser |
| benches/ | ngspice decks and the command benches (trim, model, sequencer, reset test, flow) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet and its plot generator, design review, design notes, crossed corners, pictures of the drawn leaves |
| tests/ | pytest tests; `tests/cases/` holds inputs written here |

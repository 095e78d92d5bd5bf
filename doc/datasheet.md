# DANSAR datasheet

DANSAR is a 10-bit, 100 kS/s differential SAR ADC hard macro in SKY130 for a wearable
biopotential and PPG sensor chip. It runs from one 1.8 V domain and a 1.0 V reference, and
takes a 1.6 MHz clock. The CDAC is split in two halves joined by a bridge capacitor, and its
five MSB-side bit weights are corrected in the charge domain: banks of charge-injection cells
(ci-cells) on the comparator-side top plates remove a trimmed number of charge packets of about
half an LSB whenever one of those bits switches. The five signed counts sit on trim pins. A
production trim procedure finds them with the converter's own comparator and is run once per
die.

## Where the figures come from

Every figure below names its corner and the run that made it, and says what was simulated:

| Source | What it is |
|---|---|
| schematic + extracted core | the converter's schematics (sampler, CDAC, ci_drive, comparator, with estimated wire loads) with the drawn and extracted bridge, ci_bias and ci-cell array, in ngspice with the sequencer co-simulated |
| extracted | one drawn block alone, from its extracted layout |
| model | the Python model of the converter (`dansar/model.py`), with parameters from block runs at the same corner |
| RTL, routed layout | the sequencer in Icarus, and its layout from the stock OpenROAD flow with OpenRCX parasitics |

Run A is `bash .ci/run` in a fresh clone with an empty HOME on commit c2c6f15 (2026-12-21,
8-core 2.45 GHz AMD EPYC). Later commits change no circuit or bench. Corners
are tt (typical, 27 C, 1.8 V), ss_cold (slow, -20 C, 1.62 V) and ff_hot (fast, 85 C, 1.98 V);
mismatch samples 1 to 4 are the kit's fixed mismatch draws at tt.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vinp, vinn | analog in | 0 to 1.0 V each, common mode 0.5 V |
| vref | analog in | 1.0 V reference, driven through at most 1 kOhm (the figures are for 1 kOhm) |
| vdda, vssa | supply | analog supply, 1.62 to 1.98 V |
| vddd, vssd | supply | sequencer supply |
| clk | in | 1.6 MHz, 50 % duty |
| rst_n | in | reset, active low; asserted asynchronously, released in step with clk (no synchronizer inside) |
| trim[24:0] | in | five signed 5-bit counts, trim[4:0] for bit 5 up to trim[24:20] for bit 9 |
| cal_en | in | 1 selects trim measurements instead of conversions |
| cal_bit[2:0] | in | bit under measurement, 0 to 4 for bits 5 to 9, 7 for the offset |
| cal_dir | in | direction of the measured transition (0: bit rises, 1: bit falls) |
| cal_count[6:0] | in | signed, in half counts, fired with the transition (negated for cal_dir = 1) |
| code[9:0] | out | result, offset binary |
| valid | out | high for one cycle when code is new |
| cal_out | out | decision of the last trim measurement |

Full scale is 2 V differential peak-to-peak. The ideal code of a differential input v is
floor(512 + v / 1.953 mV), clipped to 0 and 1023.

## Modes

**Conversion (cal_en = 0).** A conversion takes 16 clock cycles. The input is sampled in
cycles 0 and 1, bits 9 down to 0 are tried in cycles 2 to 11, and the code is presented with
valid in cycle 12. At each trial the ci-cells are fired to hold the sum of the counts of the
MSB-side bits that are set, so each switching bit carries its own correction.

**Trim measurement (cal_en = 1).** Measurements run back to back, each ending on the edge
that takes its decision to cal_out. A measurement samples the DAC state with the selected bit
on one side of its transition (the bit low and every smaller bit high, or the reverse), opens
the plates, switches to the other state and fires the difference of the counts plus cal_count
half counts, then strobes once. A change of cal_en, cal_bit or cal_dir restarts the measurement
on the next clock edge. cal_count is taken when the difference is fired, so it may be changed
while the next measurement samples.

## Trim procedure

The procedure is `dansar/trim.py`, driven through two functions of the test set-up: one that
sets the cal pins, runs one measurement and returns cal_out, and one that writes the five counts.
In production:

1. Hold every count at 0 and measure the offset: cal_bit = 7, binary search of cal_count for the
   flip of cal_out.
2. For bits 5, 6, 7, 8 and 9 in that order, with every count still at 0, binary-search cal_count
   for the flip once with cal_dir = 0 and once with cal_dir = 1. The comparator offset moves the
   two flips in opposite directions, so a quarter of their mean is the bit's centre in counts,
   its weight error against all smaller bits plus the redundant LSB.
3. Choose the five counts together from the five centres and write them. Because both modes fire
   counts by the same accumulation rule, a bit's residual against the smaller bits is its centre
   less its count plus the counts of the smaller bits. Among the counts that keep every estimated
   residual within 0.75 count (or come nearest to that), the choice takes the one with the
   smallest code error over the 32 MSB codes, weighed against the residual. The flips cannot
   tell an LSB half that is light from MSB bits that are all heavy in proportion, so the errors
   are first split between the two in the likeliest way, which leaves the array's total error at
   zero. A centre on a half count rounds up, and ties go to the counts nearest those that
   matching each bit to the ones below would give. The procedure fails with the bit named if a
   search reaches the end of cal_count, or if no counts within -16 to 15 keep every estimated
   residual within 1.35 counts (0.5 LSB at a 0.37 LSB packet).

A trim takes 42 to 46 measurements of 3 to 6 clock cycles (run A), about 0.1 ms on silicon.
The chip holds the counts on the trim pins; a silicon-proven fuse map for them is later work.

## Offsets taken before trim

The offset search of step 1 reads the comparator's own offset together with any systematic
charge of the trim frame, such as the comparator's kick onto the plates. It is printed by the
trim bench in half counts (`offset_half_counts`) and in input LSB (`offset_lsb`). The trim
removes it from the bit weights but not from the codes: a conversion carries it in full. The
trim bench therefore prints the DC code error both as measured (the row) and with this offset
taken out.

| Figure | tt | ss_cold | ff_hot | Samples 1 to 4 | Source, run |
|---|---|---|---|---|---|
| Offset taken before trim, half counts | 4.5 | 4.5 | 4.5 | 1.5, -1.5, -2.5, 4.5 | schematic + extracted core, run A |
| Comparator offset alone, 3 sigma of 20 samples | 4.44 mV | | | | schematic, run A (comparator_offset) |

## Electrical characteristics

| Figure | Limit | tt | ss_cold | ff_hot | Source, run |
|---|---|---|---|---|---|
| DC code error after trim, 8 inputs at the centres of codes 64 + 128k | at most 2 LSB | 1 LSB | 1 LSB | 1 LSB | schematic + extracted core, run A |
| Residual weight error after trim | at most 0.5 LSB | 0.037 LSB | 0.128 LSB | 0.060 LSB | schematic + extracted core, run A |
| Residual weight error, mismatch samples 1 to 4 | at most 0.5 LSB | 0.238, 0.265, 0.192, 0.174 LSB | | | schematic + extracted core, run A |
| DC code error, mismatch samples 1 to 4 | at most 2 LSB | 1, 2, 2, 1 LSB | | | schematic + extracted core, run A |
| Mean code shift with 40 mV supply ripple, trim counts of ±8 | at most 1 LSB | 0.25 | 0.25 | 0.25 | schematic + extracted core, run A |
| Rms code spread with supply ripple | at most 0.7 LSB | 0.66 | 0.66 | 0.83 | schematic + extracted core, run A |
| Analog supply plus reference current | at most 10 uA at tt | 6.7 uA | 5.7 uA | 12.0 uA | schematic + extracted core, run A |
| Comparator input-referred noise, estimate from .noise | at most 400 uV | 181 uV | 151 uV | 225 uV | schematic, run A |
| Bias start-up after a 10 us supply ramp | at most 20 us | 3.8 us | 4.4 us | 3.9 us | schematic + extracted ci_bias, run A |
| Bias start-up with the supply held up | at most 20 us | 4.8 us | 3.6 us | 5.6 us | schematic + extracted ci_bias, run A |
| Plate kick in bit-9 trim frames | at most 0.1 LSB | 0.034 | 0.056 | 0.056 | schematic + extracted core, run A |
| Unit ci packet, P side, in the corner's own LSB | 0.37 to 0.55 LSB | 0.422 | 0.394 | 0.461 | schematic + extracted core, run A |
| Packet step from 15 to 16 counts | within 0.25 count | 0.054 | 0.038 | 0.348 | schematic + extracted core, run A |
| P and N packets of 15 counts apart, samples 1 to 4 | at most 0.1 LSB | 0.013, 0.0004, 0.012, 0.151 | | | schematic + extracted core, run A |
| Bridge weight error, untrimmed | within 1 LSB | -0.065 | 0.100 | -0.009 | schematic + extracted bridge, run A |
| LSB-side plate droop over 5 us at code 960 | at most 0.1 LSB | 0.004 | 0.001 | 0.017 (0.023 at 1.62 V) | schematic, run A |


![Residual of each trimmed bit](residuals.png)

The residual of each trimmed bit after trim, at the three corners and on the four mismatch
samples, schematic + extracted core, run A.

![Unit packet at the three corners](packet.png)

The unit ci packet of each side in the corner's own LSB, plotted against the corner's
temperature; process and supply move with it. Schematic + extracted core, run A.

These plots and the spectrum below are generated by `doc/plots.py` (`make plots`) from run A's
folder (build/signoff/dansar).

## Model figures

The model (`dansar/model.py`) holds the sampled input with its kT/C noise, every unit capacitor
of the split array and the bridge with the kit's MIM mismatch drawn per seed, the four top
plates with the parasitic matrix of an AC run of the real blocks, the comparator's offset and
noise, and the ci packets of each group and side from a block run of the drawn array. It runs
the same trim procedure through the same two functions as the transistors. Its bench takes the
block runs at each corner, trims 20 fixed mismatch seeds and converts a coherent sine at
-0.5 dBFS near Nyquist (4096 points). It also trims seeds 1 to 200 without noise and counts the
trims that stop with an error.

| Figure | Limit | tt | ss_cold | ff_hot | Source, run |
|---|---|---|---|---|---|
| SNDR after trim, worst of 20 seeds | at least 57 dB | 59.40 dB | 59.86 dB | 58.75 dB | model, run A |
| SFDR after trim, worst of 20 seeds | at least 66 dB (72 dB stretch) | 73.20 dB | 73.46 dB | 72.87 dB | model, run A |
| SNDR untrimmed, same seeds | reported | 59.31 dB | 59.78 dB | 58.66 dB | model, run A |
| SFDR untrimmed, same seeds | reported | 71.06 dB | 71.14 dB | 71.31 dB | model, run A |
| Residual after a trim with noise on, majority of three decisions | at most 0.5 LSB | 0.395 LSB | 0.466 LSB | 0.416 LSB | model, run A |
| Trims that stop, seeds 1 to 200 without noise | 0 | 0 | 0 | 0 | model, run A |
| Comparator noise used, estimate from .noise | | 181 uV | 151 uV | 225 uV | schematic, run A |

The SNDR is set by noise, not by the bit weights: the comparator's 150 to 225 uV and the
sampled kT/C noise against an LSB of 1.95 mV, so the trim moves it by a few tenths of a dB.
The comparator offset of the seeds is drawn from a 2.1 mV sigma and the ci-cells' mismatch from
a 4.06 % sigma, both design values rather than block runs.

A trim taken at 27 C and 1.8 V and then held at -20 C, 85 C, 1.62 V and 1.98 V, with packets
from block runs at those points, left a worst residual of 0.340 LSB, SNDR 59.13 dB and SFDR
73.40 dB over the 20 seeds and four points (`make model-held` on the tt netlists of this tree,
model, outside CI).

![Spectrum of the worst seed](spectrum.png)

The spectrum of the seed with the lowest SNDR after trim (seed 17 at ff_hot), before and after
trim, model, run A. The SNDR is set by noise: on this seed it is 58.75 dB trimmed and 58.76 dB
untrimmed, and the SFDR 75.2 and 74.0 dB.

## Sequencer sign-off

| Check | Limit | Result | Source |
|---|---|---|---|
| Self-checking bench: conversions, trim frames of every cal_bit and cal_dir, resets and mode changes mid-conversion, split firing, compared with the Python rules | 0 failed checks | 0 (66 conversions, 421 frames) | RTL in Icarus, run A |
| Outputs unknown after reset, with the inputs known and with them unknown during reset | 0 | 0 | RTL in Icarus, run A |
| Stock OpenROAD flow on sky130hd: routing, antenna, DRC, slew, capacitance and fanout violations | 0 | 0 | routed layout, run A |
| Worst setup or hold slack with a 5 % derate, slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty | at least 0 ns | 0.569 ns and 0.157 ns | routed layout with OpenRCX parasitics, run A |

## Figures not met

These rows are open in `signoff/pending`, each with its cause. In short:

- With the ci-cells firing, the rippled mid-scale codes spread by 0.83 LSB at ff_hot against
  0.7 LSB (0.66 LSB at tt and ss_cold). The path from the supply ripple to the codes has not
  been found yet.
- The packet step from 15 to 16 counts is 0.348 count at ff_hot against 0.25, after three
  attempts at the array's drawing.
- The P and N packets of mismatch sample 4 differ by 0.151 LSB against 0.1.
- The model's prediction of the trim bench's DC codes is not run yet, so the model's agreement
  with the transistors is not shown.
- At crossed corners outside CI the unit packet falls to 0.333 LSB (ss, 85 C) and 0.361 LSB
  (ff, 85 C, high resistors and capacitors), and at ff, 85 C, 1.62 V with low resistors and
  capacitors ci_bias can sit in a low state from the operating point.
- The CI budget of the plan (15 minutes for the longest run, 180 CPU-minutes in all) is missed:
  the trim runs took 40 to 43 minutes in run A.

## Layout

The ci-cell array, ci_bias and the bridge are drawn by `layout/core.py` and signed off on their
own (zero DRC errors, LVS match, extracted netlist simulated).

| Block | Area | Picture |
|---|---|---|
| ci-cell array, both banks | 52.6 um x 62.9 um | ![ci_array](layout_ci_array.png) |
| ci_bias | 121.5 um x 154.2 um | ![ci_bias](layout_ci_bias.png) |
| bridge | 6.22 um x 4.43 um | ![bridge](layout_bridge.png) |

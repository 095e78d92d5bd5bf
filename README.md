# DANSAR

DANSAR is a 10-bit, 100 kS/s differential SAR ADC hard macro in SKY130 for a wearable
biopotential and PPG sensor chip. Its CDAC is small, so its bit weights are wrong by a
few LSB. We correct them in the charge domain: banks of charge-injection cells (ci-cells)
on the comparator-side top plates remove a trimmed number of charge packets of about half
an LSB every time one of the five MSB-side capacitors switches. The counts sit on trim
pins, and a Python production trim procedure finds them with the converter's own
comparator.

```
 vinp/vinn --> sampler --> CDAC P/N (5-bit MSB half | bridge | 5-bit LSB half + redundant unit)
                               |  top plates
                               v
              ci_dac (P and N banks) --> comparator --> sequencer (SystemVerilog, d_cosim)
                  ^                                       |      |
               ci_bias (vb)                 fire_p/fire_n +      +--> code[9:0], valid, cal_out
```

Full scale is 2 V differential peak-to-peak around a 0.5 V common mode, with a 1.0 V
reference and a 1.6 MHz clock (16 cycles a conversion). The supply runs from 1.62 V to
1.98 V and the temperature from -20 C to 85 C.

## Results

These figures are from the schematic (with estimated wire loads), run by `signoff run`
in CI. No block is drawn yet, so nothing here comes from an extracted layout, and the
model does not exist yet. The last column gives the bench that made the figure.

RESULTS_TABLE

The comparator offset is taken before trim: the trim bench prints it as
`offset_half_counts`. Unmet rows, and every part that is not built yet, are listed in
`signoff/pending`.

## Running it

On a fresh machine of this project's kind, from the repository root:

```
make deps demo    # builds the sequencer and converts the mid-scale demo input at tt, printing the codes
make deps test    # unit tests and the sequencer testbench
```

The whole check that CI runs is `bash .ci/run`. It installs what it needs, runs
`make deps test`, then `signoff run` on every configuration in `signoff/`, and prints
`signoff/pending`.

The project needs `signoff`, the sign-off tool installed on these machines (`signoff
help`), together with ngspice with d_cosim, Icarus Verilog and the SKY130 kit under
`$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is on the pending list.

## Bench run times

BENCH_TIMES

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
| spice/ | one leaf block a file, and the top level `dansar.spice` |
| rtl/ | the sequencer, its co-simulation wrapper and its testbench |
| dansar/ | the trim procedure, the ngspice session driver and the measurements |
| benches/ | ngspice decks and the trim command bench |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes |
| tests/ | pytest tests; `tests/cases/` holds inputs written here |

# Design notes

Failures met while building the first converter, each with its cause and fix. Figures are
from schematic runs (`signoff sim` at the corner named) unless a note says otherwise.

## Sampler and array

**LSB-side plate lost charge above vdda (tt).** With the input at code 960 the N-side
LSB plate rose to 1.87 V at vdda = 1.8 V, and bit 5 read 0.81 LSB heavier than the LSB
half (`sampler` bench, tt). The same run at vdda = 2.1 V was symmetric, which located
the loss. The low-threshold reset PMOS had its source above its gate and well and leaked
about 17 nA. Fix: the switch's well and off-state gate come from a node (vmax) that is
held at vdda while sampling and lifted by the plate afterwards, and the switch is a stack
of two 1 um devices. The bridge error fell to 0.01 LSB and the droop to 0.004 LSB at tt.

**First vmax selectors leaked.** A cross-coupled pair with 0.15 um devices drained the
plate through two devices at vgs near zero (0.30 LSB of droop at tt). A floating vmax
with a standard-threshold 0.5 um selector lagged the plate by a threshold, and the reset
switch then conducted (bridge error 4.2 LSB). A low-threshold selector leaked into the
plate at ff_hot and kept it 27 mV from vref at the end of sampling. The kept version
holds vmax with a PMOS gated by the switch's own gate (vsg = 0 after sampling) and lifts
it with a short standard-threshold PMOS. It still leaves 0.25 LSB of droop over 5 us at
ff_hot, above the 0.1 LSB budget, so `lsb_plate_leak` is pending there.

**Release came 20 ns after the top plates opened.** Two delay stages with 8 um devices
into 20 fF were far slower than intended, which would have held the DAC drivers and the
ci window off for a tenth of the first trial. Shorter devices (2 um and 1 um) into 9 fF
give 1.9 ns at tt and 1.1 ns at ff_hot.

**Bridge sized without its parasitic.** The first bridge used Cu (32 Cu + CpL) /
(31 Cu + CpL), which is not the charge-sharing result. With two floating nodes the LSB
half weighs one unit when Cb = (32 Cu + CpL) / 31. The bridge is now 2.046 um square for
CpL of about 3 fF (wire estimates, switch junctions and the vmax selector), and the
untrimmed bridge error is under 0.06 LSB at all three corners.

## Simulation time

**Trim bench far too slow.** A first whole-converter transient took 13 s of CPU per
microsecond, about 100 minutes for a trim. XSPICE lowers trtol to 1 for the whole
circuit when any event-driven device is present, which tripled the time steps at every
clock edge, and the default sparse solver was slower than KLU on this matrix. The
converter decks now set `.options xtrtol=7 klu`, the trim frame ends at the decision
with a reset pulse (5 to 8 cycles instead of 16), and the binary search no longer spends
two measurements on the ends of cal_count. A trim run then takes about ten minutes.

**Sequencer outputs unknown in the trim session.** The session released rst_n before the
transient started, so the co-simulated registers never saw a reset and every bridge
output sat at its undefined level. The session now holds reset for the first 2 us.

## Sequencer and co-simulation

- A 40-bit d_cosim port came out garbled, because the Icarus shim handles each port as one
  32-bit word. The wrapper has two input and two output vectors of at most 32 bits.
- An adc_bridge with in_low below in_high passed the clock through an unknown level, and
  Icarus saw two rising edges per clock. Both thresholds are now vdd/2.
- Icarus cannot be restarted inside one ngspice process (alterparam and reset leave the
  co-simulation with no ports). The trim bench therefore runs one long transient with
  stop, alter and resume.
- The first stop condition stayed armed after resume and stopped every step; each new
  stop is preceded by `delete all`.
- ngspice lowers the case of the sim_args path, so the compiled image is linked into the
  run folder under a lower-case name.

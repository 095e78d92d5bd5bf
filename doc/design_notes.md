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

**ci packets lost at the default reltol.** In the whole converter a 10-count firing moved
the plates by 0.03 LSB instead of about 4.5 LSB (trim frame probe, tt). At reltol = 1e-3
the simulated ci-cell node jumped from 0 V to 0.45 V within 2 ns of the end of its
discharge pulse, above the gate voltage, so the cell never conducted. With reltol = 1e-4
the node starts at ground and the same firing gives 0.476 LSB a count, close to the
block bench. The converter decks now set reltol = 1e-4.

**Trim runs killed for memory.** In the first CI run one of the seven trim sessions was
killed by the kernel at 3.6 GB. A transient started from the ngspice prompt kept every
node of the circuit, because `delete all`, which clears the stop conditions before each
resume, also dropped the save request. The session now issues `save` after `delete all`
and before the transient starts, and keeps 14 vectors.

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

## Comparator

**Latch never regenerated in the converter.** In a trim frame with both plates at the
same voltage the second-stage latch nodes sat at 0.6 V each for more than 40 ns, the NAND
output latch kept its previous state, and identical frames gave different decisions
depending on their history (trim frame probe, tt). The first design's latch was released
at di near 0.25 V, where the input pair is already in triode, and its tail (0.42/4) was so
weak that trapezoidal steps longer than its time constant only flipped the sign of the
difference. The comparator's own bench had passed only because it ran with a 20 ps step.
Fix: the latch is released at about 0.7 V, its time constant is 0.5 ns to 1.5 ns over the
corners (53 fF on each latch node, lvt cross-coupled pairs with 26 kOhm source resistors
on the NMOS), and the check bench now runs with the converter's settings on floating
310 fF plates. The comparator's average current rose to 1.1 uA at tt.

**Strobe 2.9 ns after the falling edge at ff_hot.** The strobe delay resistor was too
short (the continuous model lumps half of its capacitance at each end). At 450 um it
gives 3.4 ns at ff_hot and 6.2 ns at ss_cold.

**Noise 305 uV at tt in the first cut.** The integration nodes had about 10 fF and the
noise was almost all white. MIM capacitors on the integration nodes (34 fF in the final
design) bring it to 198 uV at tt and 230 uV at ff_hot (estimates from .noise).

**Array attenuation lower than planned.** With the comparator and the ci banks on the
MSB-side plates, a differential input shows on the plates with a gain of 0.75 at tt
(first DC conversion of the trim bench), against 0.95 with the array alone. The ci packet
in LSB does not depend on it, but the comparator's offset and noise referred to the input
grow by 1/0.75.

## ci_dac and ci_bias

**Gate coupling ate half the packet.** When a cell's gate rose after its capacitor node
was released, the gate's coupling into the node cancelled about half of the packet and
widened its corner spread. The gates now rise while the nodes are still clamped to
ground, and the discharge ends about 5 ns later with a deliberately slow edge, so its
channel charge leaves to ground.

**Packet depended on the count.** vb drooped under the gate charge of many cells, so the
packet fell by 8 % at 16 counts and 7 % at 31. Each group now has a dummy gate that takes
the same charge from vb whenever neither side fires that group, so vb carries the same
load every high phase. The droop itself is still about 22 mV at tt, against the 2 mV in
the plan, but the packet stays within about 2 % from 1 to 31 counts (`ci_packet` bench).

**Half cell at 0.78 of a unit.** The kit model's current per width changes with width
(+57 % at W 0.42 against 0.84 at L 2). The cells now use L = 1 um, a unit width of 2 um,
and group widths set by simulation for binary currents. The half cell gives 0.50 of a
unit at every corner.

**Bias current moved by -39 % and +51 % over the corners.** The core PMOS ran in moderate
inversion. At W/L = 10 it runs in weak inversion, and the current moves by -13 % and
+13 %.

**Start-up.** A first kick that tied the PMOS gate to the NMOS gate left a slow half-on
state at ss_cold, and a later large replica stretched start-up to 18 us. The kick now
pulls the PMOS gate to ground and is released by the replica node itself, which settles
in 3.3 us to 3.7 us (`startup` bench). With the kick removed the bench prints 1000 us, so
its guard catches a dead bias.

**Packet judged in a fixed LSB.** The packet bench first divided by a fixed 0.578 fC,
while the converter's LSB charge follows the MIM corner. The bench now also measures a
unit capacitor and reports the packet in the corner's own LSB, and the packet rows use
that figure.

**Timing.** The first discharge pulse had inverted polarity and held the nodes at ground
for the whole window; the inverter chain was rebuilt. A 290 fF window-delay capacitor
and 0.5 um recharge gates cost 2.5 uA; 100 fF with a 280 kOhm resistor and 0.35 um
gates took that down.

## Open

**Bit 9 left at 0.6 to 1.0 LSB after trim.** In the first CI run, bits 5 to 8 ended
within 0.1 LSB on the plates at every corner, but bit 9 ended at 0.99 LSB (tt), 0.76 LSB
(ss_cold) and 0.64 LSB (ff_hot). In the bit-9 frames both search directions flip at the
same cal_count (-4.5 half counts at ss_cold), while every other bit and the offset frame
show the comparator's offset of 7 to 12 half counts as a spread between the two
directions. A probe of the plates in a bit-9 frame with nothing fired shows a step of
-0.03 LSB, so the array is right and the decisions are wrong by about two counts. The
comparator's effective offset therefore depends on the array state in a bit-9
transition. The cause is not found yet.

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

Met while building the self-checking sequencer bench (`rtl/tb_selfcheck.sv` with
`benches/sequencer.py`, Icarus):

- Icarus returned 1 from `$isunknown` on a concatenation even with every bit known, so every
  edge counted as unknown (2619 of them). The outputs are packed into one vector first.
- The first logger started each trim frame one edge late, because a search's frame starts on
  the decision edge of the frame before. That edge is now cycle 0 of the next frame, and a
  frame cut by a new bit or direction is logged as cut.
- A planted slip that let a conversion strobe update cal_out went unseen, because the cut
  conversion's last decision happened to equal cal_out. The cut now follows a decision
  opposite to cal_out, and the Python side checks cal_out across records.
- Ten one-line slips tried on a copy of the sequencer (no return to zero of the enables, the
  trim firing only the bit's own count, bursts of 30, cal_count latched at cycle 0, no restart
  on a new cal_dir, and others) were each caught with 2 to 1165 failed checks; the one kept
  as a planted fault drops the cal_dir negation of cal_count (345 failed checks).

Met while building the reset test (`rtl/tb_reset.sv`) and the flow (`flow/run.sh`):

- A `case` on a string in Icarus printed an operand width mismatch at run time and still
  finished with zero unknown bits, though the branch that sets up the case may never have
  run. The test now selects its case with `if` on `==`, and an unknown case name stops it.
- The first flow run took 11.2 minutes (utilization 40 %, placement density 0.60, synthesis
  for speed, machine load about 8), with pin access run twice at about 2 minutes each and 459
  violations entering detailed routing. Utilization 30 %, density 0.45 and area synthesis
  (`ABC_AREA = 1`) brought it to 6.5 minutes with 309 violations entering detailed routing and
  none left.
- `from flow import report` in `benches/flow.py` found the bench itself, because a module named
  `flow` wins over the namespace package `flow/`. The parser is `flow/flow_report.py`.
- The sequencer has no reset synchronizer: rst_n reaches every flop directly, so the SDC times
  its release like a data input and the host must release it in step with clk (datasheet,
  Pins).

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

## Bit 9 and the comparator kick

**Bit 9 was left at 0.6 to 1.0 LSB after trim.** In the first converter's CI run, bits 5 to
8 ended within 0.1 LSB on the plates but bit 9 did not, and the comparator's offset seemed
to change in bit-9 frames. The cause was the comparator's common-mode kick turned
differential by an unequal bottom plate: bit 9's pull-up had half the drive per unit of the
other bits, and vref had no decoupling in the macro. The new `kick` bench (bit-9 trim
frames of both directions, whole converter) read 1.49 LSB at tt, 1.23 at ss_cold and 1.80
at ff_hot of plate movement between 1 ns before the strobe and the decision.

- Scaling the pull-ups per unit and adding a 0.98 pF MIM decoupling capacitor per side
  left 0.145 LSB, because the pull-downs were about 6.7 times stiffer per unit than the
  pull-ups, and in a bit-9 frame P and N carry 16 against 15 units on pull-ups. Long
  pull-downs matched at tt brought it to 0.032 LSB.
- At ss_cold the pull-up to pull-down ratio drifts to 1.6 and the kick read 0.080 LSB.
  Doubling both brought it to 0.047 LSB.
- The input pair's gate-drain capacitance pulled the floating plates together by about a
  quarter of their difference before the latch fired. Cross-coupled 6.1 fF MIM
  capacitors from each input to the opposite integration node cancel it.
- A slow tail gate to soften the common-mode edge changed nothing (0.144 against 0.145
  LSB) and cost 0.16 uA, so it was dropped. 40 fF latch capacitors gave a wrong decision
  at ff_hot in the comparator bench's 50 ns step pass and were restored to 53 fF.
- The kick bench first took the decision where the latch nodes were half the supply
  apart, which counted up to 0.07 LSB of regenerative kick. It now takes it at 10 %.

The kick now reads 0.026, 0.047 and 0.047 LSB at tt, ss_cold and ff_hot (`signoff sim
signoff/dansar.toml kick`, schematic). A tt trim on these blocks and the split ci_dac
(before the window timer of ci_drive was final) still left bit 9 at 0.54 LSB on the plates,
with the two bit-9 searches 1 half count apart against 9 for the other bits and the offset
frame, so a state-dependent share remains that the kick bench does not see.

**Comparator offset over budget.** A DC sensitivity with one device's gate shifted by 10 mV
split the offset sigma at tt into 2.12 mV from the input pair, 1.29 mV from the latch PMOS,
0.57 mV from the reset devices and 0.03 mV from the latch NMOS (2.55 mV in all). An input
pair of 16/0.8 um, latch PMOS of 1.68/1.2 um and 20 fF integration capacitors give 1.40,
0.67, 0.51 and 0.03 mV (1.63 mV). Twenty mismatch samples of `comparator_offset` give 1.39 mV
sigma, 4.44 mV at 3 sigma against the 6.3 mV budget.

## Trim procedure and simulation time

**Trim frames cost five to eight cycles each.** A trim measurement sampled for two cycles,
and the bench cut each frame short with a reset pulse and waited for the next edge, so a trim
run simulated about 340 us. The sequencer now samples for one cycle in trim mode and starts the
next measurement on the edge that takes the decision, and it takes cal_count only in the cycle
that fires, so the procedure sets the next value during the sampling cycle. The searches start in
windows around the expected flip (five, four and two or three frames for the offset, the first
and the second direction), which gives 35 frames with no weight error. The tt run of the old
circuit on the new frame (`signoff sim signoff/dansar.toml trim --corner tt`, schematic) simulated
195.8 us with 50 frames of an earlier, wider window setting, and took 47 minutes with about ten
other simulations on the machine.

**A simulated microsecond costs about 13 s of CPU here.** Two mid-scale transients of 12 us and
22 us (schematic, tt, the machine shared with other runs) took 84 s and 212 s, so a conversion
cycle costs 12.8 s a microsecond, three times the figure behind the plan's budget. About 400 time
points fall in each microsecond, nearly all within 40 ns of a clock edge, and device evaluation
takes three quarters of the time. `.options bypass=1` cut a 13 us transient from 121 s to 76 s
with the same time points, but in the ci_packet bench at the converter's settings it read the
packet as 0.425 LSB instead of 0.454 LSB and the half cell at 0.26 mV instead of 0.38 mV, so it
is not used.

**Counts chosen one bit at a time move the top codes.** Because every bit is matched to the bits
below it, a residual at bit 5 reaches bit 9 sixteen times. In 300 runs of the behavioural model
in tests/test_trim.py (weight errors of 0.2 to 0.8 LSB sigma, 1 LSB offset sigma, 0.45 LSB
packet), 45 % gave a DC code error above 2 LSB. The five counts are now chosen together from the
window centres, keeping each estimated relative residual within 0.75 count. That gave 8 % above
2 LSB and no relative residual above 0.5 LSB at that packet. A first version that reconstructed
the absolute errors without that bound chased the quarter-count quantization of the window
centres, which doubles at every bit, and left relative residuals of up to 1.2 counts.

**Supply ripple moves codes once the cells fire.** With the large counts of
tests/cases/trim_pins_large.spice, the first dithered run (inputs 0 to 3/8 LSB, old blocks, tt)
converted all four inputs to 516 quiet and to 515, 516, 517 and 517 rippled: a mean shift of
0.25 LSB and an rms change of 0.87 LSB against the 0.7 LSB row.

**One sampling cycle did not reset the LSB-side plates at ss_cold.** With frames back to
back, the second of two bit-9 frames started with 0.48 mV (about 0.3 LSB) left on the plates
from the frame before (schematic, ss_cold). The stacked, long LSB-side reset switch is slow
there. Trim frames sample for two cycles again, which costs one cycle a frame.

## ci-cells and their bias (this round)

The groups are now instances of one unit cell (an NMOS of 2/1 um and a 1 um x 1 um MIM node
capacitor) in the drawn leaf `ci_array`, and the switches, timing and dummy gate loads are in
the schematic leaf `ci_drive`. The figures below are schematic runs of `signoff sim
signoff/dansar.toml ci_packet` on the ci branch of this round.

**Dead half cell.** The half cell made of two stacked units gave no packet, because the stack
node floated high between firings and the upper device never turned on. It is now cleared
with the half cell's node, and the half cell's stack and series nodes each have their own
select, because sharing one sink let an idle half cell disturb the next packet.

**Step of about 0.55 count from 15 to 16.** The group switches were single devices of width
1.26 n, so the groups of 8 and 16 fell in another model bin and gave 7 % less per unit.
Building every switch from unit fingers brought the step error to 0.02 to 0.07 count. The
bias mirrors had the same trap (the replica-to-cell ratio moved by 13 % between ss and ff);
unit widths with m brought it to 2 %.

**Supply and drift of vb.** vb moved 5 mV between 1.62 and 1.98 V (about 7 % of cell current)
because the mirror's drain followed vdda. A cascode gated from the shift node cut it to
2.7 mV. A follower of L = 4 let vb drift 2 mV over 15 us after the clock started, which showed
as 0.12 LSB between the banks; L = 2 again removed it. A discharge switch of L = 0.5 against
ff_hot leakage nearly doubled the packet at tt by lengthening the overlap of gate rise and
discharge, and was reverted.

**The packet does not follow the MIM corner (LR-3), four attempts.**

1. Temperature shaping of the replica source, the supply cascode and unit-width mirrors, with
   the window still ending at the falling clock edge: 0.502 LSB at tt and 0.634 at ff_hot.
   The resistor and MIM corners dominate.
2. The same with the replica retuned: stopped before it gave figures.
3. An RC timer of res_high_po and MIM ending the window, so the bias resistor drops out of
   the packet (16 um x 16 um timer MIM, replica m = 240): 0.412 at tt and 0.377 at ss_cold.
4. The timer with a 12 um x 12 um MIM and the replica at m = 197 (kept): 0.476 / 0.478 LSB
   (P / N) at tt, 0.432 / 0.434 at ss_cold and 0.540 / 0.539 at ff_hot, with a 15-to-16 step
   within 0.06 count at all three. The absolute charge moves only from 0.254 to 0.284 fC
   between the high and low resistor and capacitor corners, so the packet in LSB still moves
   with the MIM corner. The crossed corner ss, -20 C with low resistors and capacitors gives
   0.552 LSB. A trim taken at tt and 27 C moves by -7 % to +5 % over temperature and -4 % at
   1.62 V. Following the MIM corner fully needs a clock or vref at ci_bias, whose ports are
   fixed today.

At the converter's settings (trapezoidal, reltol = 1e-4) the tt packet reads 0.467 / 0.481,
close to the bench's 0.476 / 0.478 at gear and 1e-5, but the 15-to-16 step reads 1.28 and 0.85
count there, so the step row keeps the bench's own settings.

## Layout

**Bridge weight of -1.15 to -1.75 LSB in the first drawing.** Magic extracts about 0.45 fF
of met4-to-met3 fringe between the bridge plates. A single central via3 on a minimal met4
pad halved it. The extracted bridge then read -0.55 LSB at tt against -0.001 LSB on the
schematic, so the side went from 2.046 um to 2.025 um, which gives +0.022, +0.080 and
-0.136 LSB at tt, ss_cold and ff_hot (`signoff run signoff/bridge.toml`, extracted). The
LSB-side reset of a later round added about 1.4 fF to CpL, and the side became 2.03 um.

**Array as one met3 plane with holes.** It broke Magic's wide-metal spacing and area rules
(met3.3c/d, m3.6), and the upper half cell's island shorted to the plane. Each row now has its
own metal3 strip under 3 um wide, with 0.5 um node pads.

**Off-grid vias.** Snapping each edge made vias 0.145 to 0.155 um wide, and snapping each cut
centre gave mcon gaps of 0.185 um. Centres are snapped, and only the first cut of a row,
which the others follow at the pitch.

**P and N banks unequal by up to 0.073 LSB.** The node lines of the N bank carried 17 % more
capacitance, and since a node rises during the window, that changes the packet. The N bank is
now the P plan turned half a turn with its cells mirrored, every P cell has a twin in the
mirrored place, and the track order alternates between rows. The drawn banks differ by
0.0008, 0.0017 and 0.0069 LSB at tt, ss_cold and ff_hot (`ci_array_balance`, extracted).

**A duplicated track slot** let the node line of the group of 16 run 0.5 um from the next
row's top-plate track and couple 5.9 fF. Tracks are de-duplicated and 0.9 um is kept above
each row's last track.

**ci_bias DRC.** Implant spacing between fingers (one implant box per row now), mcon outside
li, N+ diffusion over 15 um from a tap on 18.5 um fingers (a second tap below), and a PMOS
gate contact 0.19 um from P+ (moved to 0.25 um).

**Resistor length in LVS.** Shortening the degeneration segments to offset their contact heads
failed LVS, which compares the merged length within 1 %. The drawn length now equals the
schematic's, and the extracted core current is about 3 % below the schematic's (2.60, 2.20
and 3.00 uA against 2.69, 2.27 and 3.11 uA at tt, ss_cold and ff_hot). An odd segment count
shorted the last segment through its return stripe, so every count is even.

## Open after this round

**The ci bias can start dead in the converter decks.** In the CI run of this round the trim
bench found its flips at tt, but at ss_cold, ff_hot and the first mismatch sample every offset
decision came out 0, from cal_count 0 up to 62 half counts, and the search ran into the end of
cal_count. A frame of the ff_hot session firing 62 half counts on P moved the plates by only
1.7 mV, against about 25 mV in a batch run of the same netlists. The batch run had no
`.spiceinit`; with the one that signoff and the session use (`set ngbehavior=hsa`), the same
deck settles its operating point with vb at 0.02 to 0.04 V instead of 0.236 V, so the
self-biased core sits in its zero-current state and no cell conducts. The converter decks
start with the supply already up, and ci_bias's start-up branch only acts on a rising supply,
so nothing restarts it. Gear integration gave the same 1.7 mV, so the method is not the cause.
The fix is a start-up that also acts with the supply held up (or a supply ramp at the start of
every converter deck, as on silicon); it was found too late in the round to run again.

**The extracted ci-cell array breaks the step.** On its extracted layout the array gives a unit
packet of 0.378, 0.356 and 0.430 LSB at tt, ss_cold and ff_hot and a 15-to-16 step error of
0.78, 0.78 and 0.66 count (CI run of this round), against 0.476 LSB and 0.04 count on the
schematic. The drawn node and gate lines of the group of 16 carry 55 fF and 40 fF against the
2.4 fF and 3.2 fF of the schematic's estimates, and a group's line does not grow with its cell
count, so the groups no longer weigh 1, 2, 4, 8 and 16. The array's routing must give every
group line a capacitance in proportion to its cells, or ci_drive must hold the nodes so that
the line capacitance drops out.

**CI time.** In the CI run of this round the trim runs at tt and on two mismatch samples took
more than 100 minutes with the machine full and passed their time-out while converting their
last DC input, and the mid-scale runs took about 52 minutes. The extracted core and the new
ci_drive, whose switches are unit fingers, made a simulated microsecond about twice as costly
as the schematic of the first converter.

## Start-up, array parasitics and CI time

**The ci bias stays stopped with its supply held up.** A new deck (`benches/startup_held.sp`)
takes the operating point with every bias node held where a stopped bias leaves it and then
releases them. ci_bias as drawn stays at zero current at tt, ss_cold and ff_hot (the deck reads
1000 us), because its only start-up is the capacitive kick of a rising supply; a slow supply
ramp on silicon would leave it stopped in the same way, and it is the cause of the dead bias in
the converter decks of the round before. The fix is a static path: two long PMOS (0.42/20 in
series, gates on ngate) pull a node st up while the core carries no current, Nstart (as weak as
Nkick) pulls pgate down until the core runs, and Nsense on ngate then holds st within millivolts
of ground. The running pull-up current is 35 nA at tt, 3 nA at ss_cold and 120 nA at ff_hot
(schematic). Drawn and extracted in `signoff/ci_bias.toml` (DRC clean, LVS match), the held
start settles in 4.8, 3.6 and 5.6 us and the ramped start in 3.8, 4.4 and 3.9 us at tt,
ss_cold and ff_hot, and in the converter deck with the signoff settings the operating point
finds vb at 0.333, 0.414 and 0.237 V. It is not on main yet. With a running bias the trim
runs at ss_cold, ff_hot and on mismatch samples 1 and 2 go on to their DC conversions instead of
failing after about 20 minutes. A CI run of that version, with the merged netlists below and
ten sign-off runs at a time so that the seven trim runs and three mid-scale runs started
together, simulated the converter at 40 s of wall time a microsecond in each trim run (29 us in
the first 21 minutes at ss_cold), so its trim runs would have taken about 2.4 hours against the
CI's 120 minutes; with eight runs at a time the three mid-scale runs queue behind the trim runs
instead. It was stopped, and the start-up path waits on the branch `static-startup` (with the
row bias_start_held and the ci_packet bench started from the operating point) until the trim
bench costs less.

**The drawn array's lines set its packets.** ci_packet at tt (trapezoidal, reltol 1e-4,
xmu 0.45, supply held, static start-up) reads a unit packet of 0.468 LSB, a half cell of
0.262 LSB and a step error of 0.06 count with the schematic array, and 0.381 LSB, -0.045 LSB
and 0.72 count with the extracted one. Removing from the extracted netlist the 29 coupling
capacitors between the node, middle and stack lines and the top plates brings the half cell
back to 0.247 LSB and leaves the unit packet (0.383 LSB) and the step (0.64 count); removing
the 22 gate-line couplings changes nothing. So the half cell's sign comes from its node lines
coupling into the plates. Deleting further groups showed that at tt the unit packet and the
step come from the gate lines, mostly their 91 fF of coupling into the node lines (without it
0.431 LSB and 0.174 count): vb drops from 334 to about 308 mV when the gates rise and recovers
over about 150 ns, and the floating nodes follow the gates meanwhile. At ff_hot the step
follows the node capacitance per cell instead (the group of 16 carried 0.9 fF a cell less than
the others). The plate tracks also coupled 13.5 fF to each other, which the bench's calibration,
charging both plates at once, cannot see, so every packet read about 3.5 % low.

**The array redrawn (branch `work/array`).** Grounded met2 tracks now run between the two
plate tracks, between plates and gate lines and between gate and node lines, each bank keeps a
fixed track order (the first shielded version let P and N lines take different tracks in the
small-group rows, and the nominal P-N gap rose to 0.10 LSB), the groups of 16 and 8 sit in the
outer rows and the small groups near the buses (after shielding alone groups 0 to 2 still
carried 1.6 times the line capacitance a cell of the group of 16), and the group-of-16 tracks
run 14 um past their last cell. Gate-to-node coupling falls from 91 to 28 fF and the plates'
mutual coupling from 13.7 to 1.2 fF. With ci_bias's static start-up, ci_packet (extracted
array) reads a unit packet of 0.422, 0.393 and 0.461 LSB, a half cell of 0.45 to 0.57 of a unit
and a step error of 0.063, 0.056 and 0.339 count at tt, ss_cold and ff_hot, and
`signoff/ci_array.toml` passes with its planted fault caught (52.6 um x 62.9 um). Still missed:
the step at ff_hot (three attempts: 0.66, 0.47 and 0.34 count; a 14 fF pad on the group-of-16
node line alone reached 0.015 in a netlist experiment, while the lengthened tracks also load
the gate line) and ci_bank_match on mismatch sample 2 (0.219 LSB; 0.217 before the last change,
so it is the unit cell's device mismatch, which needs a larger cell).

**CI time does not close by solver settings.** A 3 us run of the whole converter (tt,
extracted ci_bias and array) takes 64 s: three quarters in device evaluation, 4.4 Newton
iterations a time point and 518 of 1837 time points rejected. itl4 of 20 to 100, vntol 1e-5,
a d_cosim delay of 100 ps, trtol 7 and xmu 0.45 or 0.4 each changed its time by 5 % or less;
without xtrtol it took 1.8 times as long. In the ci_packet bench trapezoidal integration at
reltol 1e-4 with xmu 0.45 gives the packets of gear at 1e-5 within 0.1 % in 56 % of the
time when the bench starts from the operating point (10.5 us simulated instead of 57.5 us,
which needs the static start-up, so it is on the same branch); with the 50 us supply ramp of
main it took 17.5 minutes alone on the machine, so main keeps gear; at reltol 1e-3 the packets are wrong with or without damping (unit
packet 0.006 LSB, or a step error of 0.9 to 5.7 counts). Device counts of the converter deck before the merge described next:
sampler 88, each CDAC 114, ci_drive 301, drawn array 120, drawn ci_bias 290 (the replica's 197
unit devices, the follower's 28 and the sink's 7 are separate instances once extracted),
comparator 42. The budget of the plan cannot be met by the trim bench's frames alone: its
8 DC conversions are 80 us, about 27 CPU-minutes at 20 s a microsecond, against the
15 minutes of the longest run, and 13 whole-converter runs (7 trim, 3 midscale, 3 kick) share
180 CPU-minutes. Closing it needs both a converter deck that costs several times less a
microsecond (fewer extracted instances in ci_bias and ci_drive first) and less transistor time
in the trim bench, such as the trim search run on the model in CI, as the specification allows
for calibration, with the transistors measuring the residuals and the DC codes at the counts it
finds. That is a change of the plan and needs its own review before it is built.

**Where the extracted instances come from.** ci_bias's schematic has 25 device lines, and its
replica, follower and sink (m = 197, 28 and 7) are drawn as unit devices, so Magic's netlist has
one instance for each. The same holds for the array's groups, whose cells share their drain,
gate and node nets. signoff accepts a project's own extracted netlist (`extracted = "path"`) if it
matches the schematic and keeps at least half of Magic's capacitance, so on the branch `static-startup` `make layout` writes one from Magic's (`layout/merge.py`):
the parallel unit instances of one net triple become one instance, and every wiring capacitor
is kept. ci_bias goes from 290 transistors to 21 instances (296 to 26 with the start-up
path) and the array from 120 to 16, and both configurations still pass their extraction check.
A 6 us run of the whole converter (tt, extracted ci_bias and array, plain ngspice runs with the
machine shared) took 210 s with the merged ci_bias against 273 s without it, with the plate voltages within 0.7 mV, and
ci_packet at tt read 0.3815 LSB and a step error of 0.746 count with the merged array against
0.3812 LSB and 0.723 count. The kit's threshold mismatch divides by sqrt(l*w*mult), and an
instance's `m` does not set `mult`: over 24 seeds four parallel unit devices gave a current
sigma of 3.8 %, one instance with m=4 gave 8.3 % and one with m=4 mult=4 gave 3.5 %, so the
merged instances carry both. The layout fault of the array is built with `make draw`, which
only draws, because the extraction refuses a layout that does not match. On main without the
static start-up, the merged netlists moved the converter deck's operating point at tt and on
mismatch sample 4 to the stopped bias too (in a CI run of main with only this change, the tt
trim failed in its offset search like the others), so the merge waits with the start-up path
on that branch.

**The LSB-side reset leaked because vmax sagged.** In hold the vmax node floats, and its own
leakage pulled it to 1.906 V under a plate at 1.91 V at ff_hot, so the stacked low-threshold
switch sat at vsg of about 0 and leaked 0.66 to 0.74 nA. A standard-threshold switch of
3/0.25 um leaks about 1 pA there, but with its well on vmax its threshold at ss_cold was 1.15 V
against a vsg of 1.0 V, and it left 11 LSB after one sampling cycle. Its well is therefore
switched: on vmax in hold (joined on the falling edge of sample, while the switch is still on,
so the falling gate cannot drag a floating well below vref), and pulled toward vref while
sampling. A device gated by the plate now holds vmax at vdda in hold, which showed that the
0.15 um lift device leaked 3.4 nA into the low plate (lengthened to 0.25 um; at 0.35 um it lifted
too slowly at ss_cold). Widths of 0.42 and 0.6 um fall in narrow-width bins and left 1.1 and
4.3 LSB. With the new reset the sampler bench (schematic) reads a droop of 0.004, 0.002 and
0.017 LSB at tt, ss_cold and ff_hot (0.022 at ff_hot and 1.62 V) and a residue after one
625 ns sampling phase of at most 0.0009 LSB, against 3.8 LSB with the old reset, and every
sampler row holds at the three corners and the five crossed ones. The cost is 1.5 to 2 fF more
non-MIM capacitance on the LSB-side node, which moves the untrimmed bridge error by +0.15 to
+0.23 LSB. By DR-10's scaling that was 0.3 LSB of gain error at the outer inputs, but the trim
bench later showed up to 8 LSB ("LSB half, bridge and the choice of counts" below). It is on the branch `work/lsb`, with a row for the one-cycle residue; together
with the one-cycle trim frame on `work/onecycle` it cuts about a seventh of every trim run, and
both wait for the next CI run.

## Model, sequencer sign-off and the branch version's trim (this round)

**The model's packet deck started the bias dead at ss_cold.** The model bench takes its packets
from a short deck of both banks started from the operating point (`benches/model_packet.sp`).
With nodesets on pgate and ngate alone, ss_cold settled in the stopped bias (vb 15 mV) and the
bench's vb check stopped it. Every core node is now given a nodeset at its running tt voltage,
which reaches the running state at the three corners and at the four held points and matches
vb of a ramped transient at tt, ss_cold and ff_hot.

**The half cell gave nothing on its first firing.** After the operating point its stack and
series nodes hold no charge until it has fired once, so the first firing read -0.02 fC. The deck
fires it once before the measured cycle. It then reads 0.66 to 0.75 of a unit at tt and ff_hot and
1.21 of a unit on N at ss_cold (extracted array), where the trim's half count assumes 0.5; the
model takes the measured values.

**Each side solved alone lost the plate coupling.** The first model solved the P and N plates
separately and dropped the 14.9 fF between topmp and topmn. It now solves the four top plates
together with the matrix from an AC run of the real blocks (`benches/model_plates.sp`).

**Model figures of this round** (`signoff sim signoff/dansar.toml model`, parameters from
block runs of the schematic with the extracted bridge, ci_bias and array): SNDR after trim
59.42, 59.87 and 58.49 dB and SFDR 73.47, 72.10 and 71.47 dB at tt, ss_cold and ff_hot, worst
of 20 seeds, against 59.31, 59.78 and 58.55 dB untrimmed. Trimmed with noise on and the majority
of three decisions, the worst residual is 0.486, 0.446 and 0.533 LSB, so the new row
trim_with_noise misses at ff_hot (seed 3, 0.269 LSB without noise); no attempt at it yet. The
comparator offset is drawn from a fixed 2.1 mV sigma and the per-cell packet mismatch from the
sizing bound of DR-7 (4.06 %), neither from a block run. The trim held over temperature and
supply (make model-held, 16 minutes) gave a worst residual of 0.357 LSB, SNDR 59.13 dB and
SFDR 72.58 dB over the 20 seeds and the four held points.

**The P group of 2 reads heavy in the model's packet deck.** At ff_hot it gives 1.168 LSB on
P against 0.878 on N, 0.29 LSB apart against the 0.1 LSB of DR-7, and at tt 1.147 LSB when the
half cell fired first in the deck but 0.805 (N 0.773) when it fired last. The extracted netlist
couples pnode1 to phalf_stack by 1.26 fF; the cause is not confirmed yet.

**The branch version's trim converts with a gain error on three samples.** `work/next` (static
start-up, merged netlists, the redrawn array, the new LSB-side reset and one sampling cycle in
trim frames) was run once at tt with its four mismatch samples (`signoff sim
signoff/dansar.toml trim --corner tt`, five runs beside three helpers' runs on the 8 cores).
Every run trimmed: residual 0.321, 0.331, 0.387, 0.396 and 0.266 LSB at tt and samples 1 to 4,
in 183 to 215 us of simulated time and 63 to 72 minutes a run. The DC code error was 2 LSB at
tt and on sample 4 but 5, 7 and 8 LSB on samples 1 to 3, where the codes run high in proportion
to the input (sample 3: +1 at code 64, +8 at code 960). The bit centres on sample 2 double up
the chain (1, 3, 8, 15 and 30.5 half counts for bits 5 to 9), the signature of an LSB half that
is light by about half an LSB: the trim scales the MSB bits down to it, while the input is
still sampled on the raw array. On main, samples 3 and 4 had every count at 0 and DC code errors
of 2 and 1 LSB. The suspects are the new LSB-side reset of `work/lsb` and the single sampling
cycle of `work/onecycle`, which only the trim frames use: an LSB half that reads light in the
frames but not in conversions would give exactly this. Neither showed it in its own runs at the
corners (schematic, no mismatch). Finding the cause comes before those branches land.

**CI time with the model and the logic.** The CI run of this round (commit 60b8b28) took
121.0 minutes, over its 120: the three live trim runs took 111.6 to 115.4 minutes against 107.5
to 110.9 in the run before, because the model bench (two ngspice runs at a time), the flow (two
threads) and the drawn leaves' configurations, which now run beside the converter's, added
runnable threads to a full machine, while the four trim runs with a stopped bias held four of
the eight slots for 22 to 23.5 minutes doing nothing useful. The trim bench now reads vb after
its 2 us settle and stops when it is under 0.1 V (0.009 to 0.029 V in those four runs, 0.24 to
0.41 V in running ones, checked with `signoff sim` at tt with its samples, ss_cold and
ff_hot). Only the trim bench asks for it: the demo's schematic deck at tt also settles with
the bias stopped (vb 0.021 V), and its conversions, with every count at 0, do not need it. This
has not been through a whole CI run. Starting the model, flow and drawn-leaf
runs at a lower priority was tried and taken out again before any run: with eight or more
normal-priority runs on the eight cores, a niced run gets about a tenth of a core and would
pass its time-out.

## LSB half, bridge and the choice of counts (this round)

**The new LSB-side reset made the LSB half light.** The branch version's trim runs at tt and on
the four samples pointed at the new LSB-side reset or the one-cycle frame. Frames of every bit at
cal_count 0, run in a scratch session on those runs' own netlists, read each bit's error against
the bits below it: +0.18 LSB for every bit at tt, and 0.10 to 0.41 LSB on sample 2, with
ordinary MIM scatter. The same error on every bit is an LSB half that is light, and no node of
the reset followed a different path on the samples. The sampler alone, in hold with the LSB-side
plate stepped to the levels of a frame, takes 3.99 fF falling and 2.92 fF rising against 1.47 fF
and 2.58 fF with the old switch: the gates of the well pull-down and the vmax hold invert when
the plate falls, and the 3 um switch adds its junction. The model's plate matrix of the merged
tree gives 5.0 fF of non-MIM capacitance on the LSB-side node against 2.77 fF, and an LSB half
0.176 LSB light at tt against 0.054 LSB heavy before; its bench stopped at tt when one seed's
bit 9 needed a count of 17. The trim matches every MSB bit to the bits below it, so once bit 5's
centre passes half a count the counts run away (0, 1, 2, 3 and 7 on samples 2 and 3, which is why
those two converted to nearly the same codes), and because the input is still sampled on the raw
array the trimmed DAC's full scale comes out short by up to 8 LSB. The bridge side goes from
2.025 um to 2.03 um. Bit 5 against the LSB half then reads +0.017 LSB at tt and -0.067 to
+0.182 LSB on the samples in the same scratch session, the model's LSB-half error is +0.03 LSB,
and the sampler bench's untrimmed bridge error is -0.065, 0.100 and -0.009 LSB at tt, ss_cold and
ff_hot. With the old choice of counts the trim runs of that tree (`signoff sim` at tt with its
four samples) gave DC code errors of 1, 1, 3, 2 and 2 LSB and residuals of up to 0.485 LSB. A
5 nm step of the side moves the LSB half by about 0.15 LSB, so the side has to be set again
whenever the LSB-side node changes. Note that `Session.at` reads each plate to about 10 uV, so
the scratch session read the P - N difference as one vector.

**The joint choice copied an LSB-half error into the MSB bits.** The comparator cannot tell an
LSB half that is light by e from MSB bits that are each heavy by 2^(b-5) e, because both give
the same flips. The joint choice of counts assumed an exact LSB half, so it trimmed the MSB bits
down and the top codes moved by about 30 e. The bridge mismatches about as much as one MSB unit,
so the likeliest split of the errors is the one that leaves the array's total error at zero, and
`dansar/trim.py` now splits them that way before it picks the counts (`lsb_half_error`). In the
model at tt over 40 seeds the worst DC code error after trim (offset removed) went from 2.37 to
1.49 LSB with the new bridge, and from 8.9 LSB to four seeds over 2 LSB with the old one. The
residual rows are unchanged by it, since the relative residual includes the LSB half's share.
`tests/test_trim.py` has a light and a heavy LSB half (0.2 and 0.3 LSB) for which the chained
counts give 5 and 13 LSB of code error and the chosen ones at most 1.

**The search itself ran away past half a packet of LSB-half error.** Each bit was searched with
the rounded counts of the bits below it written, and an LSB-half error doubled along them. In
the behavioural model of `tests/test_trim.py` an LSB half 0.22 LSB light took bit 9's search to
31 half counts and a count of 16, outside the pins. This round left it, judging the risk from
the nominal error at tt, 0.03 LSB. That judgement was wrong: at ss_cold the LSB half is already
about 0.1 LSB light and the packet is the smallest of the three corners, so an ordinary bridge
mismatch of about 0.1 LSB more starts the chain. The section on trims that stopped, below, has
the rates and the fix.

**The sequencer's self-check assumed two sampling cycles.** After the merge the self-checking
bench reported 1680 failures: its rules (`dansar/sequencer.py`) still switched to S1 in cycle 3,
and the frames that the testbench cuts by cal_dir, cal_bit, cal_en and reset were cut a cycle
late, so the bit-8 frame cut by cal_bit had already decided. The rules now switch in cycle 2
with one sampling cycle, each cut comes a cycle earlier, and the short log case in `tests/cases`
was taken again from the new testbench. The bench then reports 0 failures, the Icarus reset test
0 unknown outputs and the flow 0 violations with slack 0.569 ns slow and 0.157 ns fast.

**The comparator's output latch flipped after an equal-input decision.** At ss, 85 C and 1.62 V
(a crossed corner) the comparator check made one wrong decision. It was not one of the small
inputs: in the 0 mV cycle the output latch held the right state at the end of the decision and
lost it just after the next rising edge, in the pass with the converter's 50 ns step limit. The
set and clear devices sat at the output end of the NAND stacks, the set device's falling gate had
left the stack node at -0.19 V, and its rising edge in reset (0 to 1.5 V within one 1 ns
trapezoidal step) joined the held-high output to that node, which pulled it to 0.49 V and let
the latch regenerate the wrong way. With 20 ps steps the same edge moves the output by under
25 mV, so it is mostly the integration, but the converter runs with these settings. The set and
clear devices now sit at the ground end of the stacks, with no size changed, and the check
bench now holds the outputs apart over the whole hold window instead of at three instants. The
comparator makes no wrong decision at the three corners and the five crossed ones (schematic),
its noise (181, 151 and 226 uV), offset (4.44 mV at 3 sigma) and kick (0.042, 0.066 and
0.064 LSB at tt, ss_cold and ff_hot) are as before, and its current moves by 0.5 nA.

**ci_bias has a low state at a crossed corner.** At ff, 85 C and 1.62 V with low resistors
and capacitors (`benches/crossed.toml`, ff_hot_low) the ci_packet bench, which starts from the
operating point, found vb at 0.027 V and a unit packet of 0.010 LSB. The held start
(`startup_held`) at the same corner runs in 5.4 us, so the static start-up path starts a core
released from zero current, but the operating point there is a low state that the bench's
10 us does not leave. The same deck's operating point is vb = 0.233 V in plain ngspice and
0.030 V with signoff's `.spiceinit` (`set ngbehavior=hsa`), so the core has a second,
low-current operating point at that corner which the start-up path does not remove. It is
listed in `signoff/pending` and not mended yet. At the same crossed
corners the unit packet of the drawn array is 0.333 LSB at ss, 85 C and 0.361 LSB at ff, 85 C
with high resistors and capacitors, under the 0.37 LSB row.

**CI time with every trim run alive.** With the static start-up every one of the seven trim runs
goes on to its DC conversions (about 185 us each), and with the three mid-scale runs (about
92 us each) that makes ten long runs for eight cores. In the CI run of the round before, with
one run a core, signoff started the model and the seven trim runs first and the mid-scale runs
as slots freed, so a mid-scale run that waited for a trim run to end would have finished about
two hours in. `.ci/run` now runs the converter's configuration with two more runs than cores.
In the CI run of this round all ten long runs started within the first five minutes: the trim
runs took 85.9 to 88.8 minutes, the mid-scale runs 49.3 to 49.5 minutes, and the whole run
96.0 minutes (695 CPU-minutes), against 121.0 minutes in the round before with four trim runs
stopped early.

**The ripple rows see firing cells for the first time, and miss at ff_hot.** On main the mid-scale
runs settled with ci_bias stopped (4.0 uA at tt against 5.7 uA with the bias alive), so their
ripple rows read 0 and 0 without a single cell firing. With the static start-up the bias runs
in every mid-scale run (6.75, 5.69 and 12.0 uA at tt, ss_cold and ff_hot in the CI run of this
round), the counts of plus and minus 8 fire in every conversion, and the eight rippled codes
spread: 515 to 516 at tt and ss_cold (shift 0.25 LSB, spread 0.66 LSB) and 515 to 517 at ff_hot
(quiet 516, shift 0.25 LSB, spread 0.83 LSB against 0.7). Which block turns the 40 mV ripple
into about a code of movement at ff_hot (the packets through vb, the comparator or the
reference) has not been looked into yet.

**The held trim on this tree.** `make model-held` (model, block parameters from a tt run of the
model bench on this round's tree, outside CI) gave a worst residual of 0.340 LSB, SNDR 59.13 dB
and SFDR 73.40 dB over 20 seeds and four held points, against 0.357 LSB, 59.13 dB and 72.58 dB
on the tree of the round before.

## Trims that stopped on a light LSB half (this round)

**The trim stopped on dies with an LSB half light by more than half a packet.** At ss_cold (the
smallest unit packet of the three corners, 0.394 LSB in the ci_packet bench of run A of the
datasheet, and an LSB half about 0.1 LSB light nominally) the model bench, run with a new figure
that trims seeds 1 to 200 without noise (`signoff sim signoff/dansar.toml model` at each corner,
block parameters from the schematic with the extracted core), stopped on seed 166 with `bit 9:
count 16 (window centre 31 half counts) is outside -16..15`, and on none at tt and ff_hot. Seeds
1 to 20, which the model's other rows use, all trimmed, which is why those rows passed. New
cases in `tests/test_trim.py` (LSB half 0.2 and 0.3 LSB light at a 0.36 LSB packet, two offsets)
stopped the same way, while the joint choice, had it been reached, would have picked counts near
zero. The searched counts were written one bit at a time, so the range check of each bit ended
the trim before the joint choice.

**Fix: search with zero counts, choose afterwards.** Both modes fire counts by the same
accumulation rule, so the flip centre of a bit searched with every count at zero and the counts
written later add linearly, and a bit's relative residual is its centre less its count plus the
counts of the smaller bits. The procedure now searches all five bits with zero counts on the
pins and writes the five counts once, after the joint choice. The counts that the old procedure
would have written (the chained counts) are worked out from the centres and offered to the
choice as before, so from the same centres the new procedure picks the counts that the old one
did wherever the old one finished. A die stops only when no counts within the pins keep every
estimated relative residual within 1.35 counts, which is 0.5 LSB at the plan's smallest packet
of 0.37 LSB. A first version stopped whenever no choice kept the estimated relative residual
within the joint choice's 0.75-count bound, and that stopped the case of an LSB half 0.3 LSB
light at a 0.36 LSB packet with an offset of -1.9 LSB (every centre near one count), although
zero counts leave about 0.3 LSB there. The stop therefore sits at 1.35 counts, where no packet
of the plan meets the 0.5 LSB row. Where the chained counts leave the pins, the choice moves the
need to the bits around the one out of range: a bit-8 error of 8 LSB (17.8 counts) trims with
every residual within 0.45 LSB and the DC codes within 1 LSB in the test model, where it stopped
before.

**Open after the fix.** A review of the change (Z-1 to Z-5 in the design review) found that the
joint choice puts its 0.75-count bound on the relative residual ahead of the code error, so at a
0.37 LSB packet a bit just over the bound forces counts that grow up the chain (6.8 % of the
reviewer's dies above 2 LSB of DC error), and that the bound lets a residual reach one count,
0.55 LSB at a 0.55 LSB packet. Both belong to the choice of the rounds before and are not
changed here. In the model bench's own dies the DC error with the offset removed stays within 2
LSB (see below).

**Runs after the fix.** The model bench at the three corners (same settings as above): no trim
of seeds 1 to 200 stops, and the largest residual over them is 0.410, 0.383 and 0.414 LSB. The
noiseless counts of seeds 1 to 20 and with them the SNDR and SFDR rows are unchanged (59.40,
59.86 and 58.75 dB; 73.20, 73.46 and 72.87 dB). The residual of the trim with noise moved from
0.395, 0.359 and 0.416 LSB to 0.395, 0.466 and 0.416 LSB, because the noise draws now fall on a
different sequence of measurements. In scratch runs of the same model over seeds 1 to 200, 2, 2
and 4 of the trims with noise at tt, ss_cold and ff_hot end above 0.5 LSB, against 3, 1 and 1
with the old procedure, and the DC code error with the offset removed stays within 1, 2 and 1
LSB with either procedure. The model's trims take 39.6 measurements on average at tt (at most
46) against 41.0 (at most 57) before. On transistors (CI run on commit c2c6f15, schematic with
the extracted core) the seven trim runs chose zero counts everywhere but bit 9 of sample 1 (-1)
and gave the same residuals as the CI run of the round before (0.037, 0.128 and 0.060 LSB at tt,
ss_cold and ff_hot; 0.238, 0.265, 0.192 and 0.174 LSB on samples 1 to 4) and DC code errors (1
LSB at the three corners; 1, 2, 2 and 1 LSB on the samples), with 42 to 46 trim measurements a
run. `make model-held` on this tree (model, outside CI) gives the same held figures as before:
0.340 LSB, 59.13 dB and 73.40 dB.

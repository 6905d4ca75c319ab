# Design notes

These notes keep each design failure that we met while bringing up the first
transistor-level Caurex, with its cause and its fix. Figures name the run that
made them. Unless a note says otherwise, they come from the schematic (no
layout exists yet).

## Bias pin left open

The first whole-macro operating point failed in both gmin and source stepping.
One cause was in the bias block: the IBIAS port was not connected to the
reference diode, so the NMOS gate line that feeds the 15 tails floated.

- Fix: the IBIAS pin is now the diode's drain and gate, and the slices take
  that net as their NMOS bias line.

## Whole-macro operating point

With the bias fixed, the whole macro still found no DC operating point
(dynamic and true gmin stepping, source stepping and the transient op all
failed, about 30 s each). A single slice with the same clock generator, bias
and ladder converges by dynamic gmin stepping. The 15 slices add a large
number of nodes that see only capacitors at DC (Cs top plates, the latch side
of Cc, the bootstrap plates).

- Fix: decks of the whole macro set `.option rshunt=1e9`. A 1 Gohm shunt
  leaks under 1 nA from a Cs top plate, which moves 150 fF by about 12 uV over
  a 2.6 ns P2, so no figure moves measurably.
- A transient started with `uic` is no substitute. The bias line carries about
  4 pF of tail gates and decoupling, and 10 uA charges it in about 200 ns, so
  the first conversions ran with the preamplifiers off.

## Hold-over delay too long

The first clock generator built t_d from four inverter pairs of L = 0.8 um. In
a clock-generator-only run at typical (loads of 15 slices as capacitors) they
gave t_d = 2.7 ns, longer than the low half of the clock, so P2 shrank to about
0.3 ns and the preamplifiers never tracked VIN.

- Fix: L = 0.4 um in the delay pairs. The same run then gave t_d = 1.0 ns, P2 of
  2.15 ns, P1S of 0.49 ns and P1E of 3.37 ns at 160 MS/s.

## Saturated slices kept their previous decision

The first whole-converter run at typical returned codes up to 5 LSB from the
ideal quantizer, with a pattern that followed the previous sample. A six-cycle
run of the whole macro with two slices probed showed the cause: the latch input
stage had fully discharged both of its nodes before the regeneration tail was
on, so the regeneration stage started from equal nodes and fell back on its
own memory. strobeb was one inverter behind a slow strobe, because both lines
carry the load of 16 latches and their wire (about 250 fF and 180 fF). A
one-slice fixture did not show it, because its clock lines were light.

- Fix: strobeb is now driven from CLK through one stage and strobe through two,
  so the regeneration tail is on before the input stage starts to discharge.
  The same six-cycle run then decided every slice correctly.

## Shared input bootstrap too weak at the slow corner

One bootstrap drives the NMOS gates of all 15 P2 switches. With the devices of
the per-slice cell, the switch bench measured P2 at up to 11 kohm near 0.6 V at
the slow corner (597 to 725 ohm at typical). The 600 fF capacitor recharged
only to 0.94 V in a half period, and the gate was still 0.22 V below its
source 1 ns after the edge.

- Fix: the bootstrap cell takes a width factor, and the shared cell uses six
  times the per-slice widths.

The switch bench (`make switch`, on-resistance at the fourth switch phase at
160 MS/s, source swept from 0.35 to 0.85 V) gives after both fixes below:

| Switch | typical | slow |
|---|---|---|
| P1, bootstrapped 2/2 um | 432 to 460 ohm | 572 to 654 ohm |
| P2, shared bootstrap | 616 to 739 ohm | 940 to 1341 ohm |
| P1E at 0.70 V | 1283 ohm | 2129 ohm |

Both bootstrapped gates stay within a factor of 1.5 over the input range at
the slow corner, so the P2 tracking delay moves by well under the 0.4 ns that
the plain gate would have given.

## P1E clamps too weak

The PMOS-dominant clamps to VCM (0.5 um NMOS, 1.5 um PMOS) measured 5.2 kohm at
typical and 8.6 kohm at the slow corner at 0.70 V. They sit in series with Cs
while the reference is sampled, so (P1 + tap + P1E) x Cs came to about 1.45 ns
at the slow corner, against about 0.4 ns that P1E allows.

- Fix: the sampler clamps are now 2 um and 6 um, the latch-side clamps of the
  coupling block 1 um and 3 um, and the P1E drivers were scaled up for the
  larger gate load. The switch bench now gives 2.13 kohm at 0.70 V at the slow
  corner, so (P1 + tap + P1E) x Cs is about 0.48 ns, seven time constants
  within P1E.

## Preamplifier gain at low supply, fast and hot

The operating-point probe of the pair at ff, 85 C gave gm/gds of 13.8 at
VDS = 0.3 V (W = 40 um, L = 0.35 um), well below the 21 that the sizing first
assumed. The gain then depends on the voltage across the pair, which is least
at ff, 1.08 V, 85 C, a crossing that none of the locked corners combines.

- Fix: PMOS bleed sources carry half of each load current, so RL is 20 kohm
  for a drop of about 0.37 V. The preamp bench gave 6.81 at ff, 1.08 V, 85 C,
  speed 1, and 7.15 at speed 0. The crossing is kept as the row
  preamp_gain_low_supply.

## Whole-converter run time

A run of the whole converter with reltol = 1e-4 took about 30 ms of CPU a time
point and about 1000 points a 6.25 ns cycle, which puts 129 conversions near
an hour. Two settings cut it about fourfold in a 2-conversion comparison at
typical. The encoder's XSPICE devices make ngspice lower trtol from 7 to 1 for
the whole deck, and `set xtrtol=7` restores the analog default. The converter
deck also runs at reltol = 1e-3 with a 200 ps largest step, which is ample for
a 31.25 mV LSB.

In the whole `signoff run` (eight runs at a time on eight cores) the four
converter runs took about 12.6 min each from deck to post script, against a
target of 12 min, and the spec check took 1077 s in all.

## Ladder kickback at the slow and fast corners

The kickback bench (VIN alternating between the rails each conversion, taps
read just before the sampling edge) gave 1.98 mV at typical and 2.28 mV at the
slow and fast corners with the 1.6 kohm ladder. The residue is bow-shaped
across the ladder and largest at tap 8, and it decays with about 0.85 ns, not
the 0.5 ns of the plan, because each tap carries the P1 bootstrap, the switch
junctions and the bottom-plate parasitics of Cs as well as its wire. Most of
the kick comes at the start of P1 whatever the previous sample was (tap 8 dips
by 134 to 269 mV), so a smaller P1 bootstrap capacitor did not help (2.50 mV
at slow with 5.2 um x 5.2 um).

- Fix: 8 um wide segments, 1.2 kohm in all. The slow-corner run gave 1.22 mV.
  The end taps now move inward by about 8 mV with the 20 ohm references, and
  the ladder takes 0.42 mA.
- The bench reads each tap 0.3 ns before P1EB rises, because P1EB leads P1E by
  one gate and its own edge lifts VCM by about 22 mV and the taps with it. The
  value at the P1E crossing is printed as edge_error_mv (3.7 mV at slow with
  the 1.2 kohm ladder). That edge term is the same every cycle, so it acts as a
  fixed threshold shift and is carried by the threshold bench, not by this row.

## One-slice fixture start-up

The one-slice fixture of the threshold and decision benches did not find its
operating point by itself either, or needed source stepping at the slow
corner, because the preamp inputs and the latch side of Cc float at DC.

- Fix: those four nets start at VCM through `.ic`, the deck uses
  `.option rshunt=1e9 noopiter`, and the operating point is then the end of a
  P2 that tracked VIN, so the first autozero after the first edge is a real one.

## Threshold sigma far above the budget (open)

With mismatch on, three seeds of the threshold bench at typical gave +9.1,
+7.4 and -13.4 mV at speed 1 (+8.2, +6.6 and -12.7 mV at speed 0), a sigma near
12 mV against the specification's 3 mV. Two terms of the error budget are off:

- The sampling divider is 0.40, not 0.72. The preamp pair (40 um x 0.35 um a
  side, sized for gm/ID near 19 at the fast corner) has about as much gate
  capacitance as Cs, Miller included. The gain from VIN to the latch input is
  then only about 3.2 at typical.
- The latch offset is near 40 mV, not 7 mV. In seed 3 at 40 MS/s the latch
  input sat 45 mV from balance at the measured threshold. The 4 um x 0.3 um
  input pair alone is about 5 mV, so the regeneration stage (minimum-length
  devices of 1 and 2 um) dominates, because the input stage integrates for so
  short a time that it gives little gain ahead of it.

Both belong to the mismatch closure that follows this first cut. The row
threshold_sigma stays on the pending list until then.

## Preamp still slewing at the strobe at the slow corner (open)

At ss, 1.08 V, -20 C and 160 MS/s the latch input was still moving when the
strobe fired (-65, -33 and -4.6 mV at 9.3, 9.5 and 9.6 ns, strobe at 9.57 ns),
so the threshold depended on the previous conversions. The threshold bench gave
+15.4 mV of error there, and in continuous running the decision bench saw THERM
miss a +1 mV toggle, so decision_time misses at the slow corner and speed 1. P2
is about 2.2 ns at typical (not yet measured at the slow corner), against the six
tracking time constants that the plan asks for. This stays open with
decision_time and threshold_sigma.

## Threshold bench run time

The threshold bench takes 17 s of CPU a run at speed 1 and about 21 s at
speed 0 (typical, 9 bisection steps, one-slice fixture of 219 MOS devices),
against targets of 12 s and 20 s. Each step needs its own operating point and
three busy clock edges. A 200 ps largest step is already set, reltol = 1e-3
saved only 7%, and starting in autozero moved the threshold by 2.4 mV, so it
was not taken. `make threshold` (typical, speed 1, one thread) took 13 s after
the reference-end capacitors went in; in the whole `signoff run` the median run
was 12 s at speed 1 and 16 s at speed 0.

## Reference ends without capacitance

In the whole `signoff run` of the threshold row, three mismatch samples at the
slow corner (sample 23 at speed 1, samples 4 and 25 at speed 0) stopped with a
time step too small at the reference node, 0.6 to 0.8 ns after a rising CLK
edge while the latch resolved near balance. The ladder's end nodes had no
capacitance of their own: 20 ohm to the source and the rppd segment, so their
time constant was femtoseconds against the picoseconds of the rest. The
netlist had also left out the wire from the reference pins to the ladder ends.

- Fix: 20 fF of wire on VREFP and VREFN in the macro and in the one-slice
  fixture, like each tap. Run on their own decks, all three samples then ran
  all nine bisection steps. The fixture's closed tap branch also went from
  1 mohm to 1 ohm, about the tap's own wire, which alone had let sample 23 run
  but not the other two.

## CI ran one bench at a time

An `export OMP_NUM_THREADS := 1` in the Makefile, meant to keep each ngspice
run on one thread, also made `nproc` print 1, so `make signoff` passed `-j 1`
and the clean-clone CI ran its 180 threshold runs one after another (120 of
them in 24 min before it was stopped). signoff already gives each run one core
and sets its OpenMP threads to match.

- Fix: the export is gone, and `make signoff` no longer passes `-j`, so
  signoff takes every core that the process may run on.

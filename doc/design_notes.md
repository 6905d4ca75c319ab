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
160 MS/s, source swept from 0.35 to 0.85 V) was run again on the netlists of
the P1E clamp change, where P1E is the sampler's NMOS clamp on the clamp
boost's line:

| Switch | typical | slow |
|---|---|---|
| P1, bootstrapped 2/2 um | 448 to 486 ohm | 615 to 711 ohm |
| P2, shared bootstrap | 727 to 911 ohm | 1226 to 1870 ohm |
| P1E at 0.70 V | 592 ohm | 951 ohm |

The first table of this note gave P2 616 to 739 ohm at typical and 940 to
1341 ohm at slow, and P1E 1283 and 2129 ohm as the plain PMOS-dominant gate.
The netlists just before the clamp change also read 1222 to 1866 ohm for P2 at
slow, so the earlier P2 figures do not hold for today's bootstrap.

Both bootstrapped gates stay within a factor of about 1.5 over the input
range at the slow corner (1.53 for P2), so the P2 tracking delay moves by
well under the 0.4 ns that the plain gate would have given.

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

## Threshold sigma far above the budget

The first cut gave a threshold sigma of 8.7 mV at typical and 14.1 mV at fast
(30 samples, tap 8, speed 1) against the specification's 3 mV. Two terms of the
error budget were off:

- The sampling divider was 0.40, not 0.72. The preamp pair (40 um x 0.35 um a
  side) had about as much gate capacitance as Cs, Miller included.
- The latch offset was near 40 mV. A sweep of the first latch alone at 1 mV of
  input showed its outputs leaving ground after only 43 mV of fall on dip at
  typical. The 1 um pull-downs that dip and din drive lost to the cross-coupled
  PMOS long before the input stage had integrated, so the regeneration stage's
  own mismatch decided.

Fix, each step measured with `make budget` (design/budget.toml) and the
threshold bench:

- Latch. The pull-downs driven by dip and din went to 6 um x 0.5 um, the
  cross-coupled devices to 3 um (NMOS) and 6 um (PMOS) at 0.3 um, and the input
  pair to 8 um x 0.4 um. The latch offset referred to the preamp output, through
  Cc from 14 kohm, went from 20.7 mV to 4.7 mV at typical (30 samples). For
  power the second stage was then trimmed to 4 um x 0.4 um pull-downs and 2 um and
  4 um cross-coupled devices at 0.25 um, which gives 5.1, 4.7 and 6.3 mV at
  typical, slow and fast.
- Preamp. The pair is 10 um x 0.45 um a side, 110 uA of tail at speed 1 (30 uA
  at speed 0), two thirds of each side from PMOS bleed sources, RL = 20 kohm.
  The gain from VIN to the latch input at the strobe (G) is 5.1, 5.0 and 3.3 at
  typical, slow and fast (slicewave bench).
- The threshold sigma (threshold bench, 30 samples, schematic) is now 1.45,
  1.28 and 1.90 mV at typical, slow and fast at speed 1, and 1.06, 0.92 and
  1.50 mV at speed 0.

## Error budget, term by term

`make budget` runs each term of the threshold budget on the final netlists
(schematic, tap 8, speed 1) through design/budget.toml. The latch offset is
taken at the preamp output, through Cc from 14 kohm, and is referred to VIN by
alpha_c / G, with alpha_c from the preamp bench (0.83, 0.84, 0.81). The sigma
in the last line is the threshold bench's, 30 samples.

| Term | Run | Typical | Slow | Fast | Target at fast |
|---|---|---|---|---|---|
| latch offset at the preamp output, sigma | latchoffset, 30 samples | 5.67 mV | 5.39 mV | 6.66 mV | |
| G, VIN to the latch input at the strobe | slicewave, +-1 mV about the tap | 4.15 | 4.52 | 3.36 | 4.5 |
| latch term referred to VIN | the two above | 1.13 mV | 1.00 mV | 1.61 mV | 1.8 mV |
| latch input at the strobe with VIN on the tap, sigma, referred to VIN (switch injection, stored-offset residual) | slicewave, 30 samples | 0.70 mV | not run | not run | 0.8 mV |
| ladder tap, sigma | threshold bench, 30 samples | 0.21 mV | 0.21 mV | 0.21 mV | 0.3 mV |
| shift from settling, latch input at the strobe over G with VIN on the tap | slicewave | -0.20 mV | -1.08 mV | -0.15 mV | 0.5 mV |
| latch input moving in the last 0.5 ns before the strobe | slicewave | 1.5 mV | 13.9 mV | 0.5 mV | |
| memory, threshold after a sample at 0.35 V and at 0.85 V | memory | -0.47, +0.12 mV | -1.05, -1.17 mV | 0, +0.12 mV | 0.5 mV |
| threshold sigma | threshold bench, 30 samples | 0.98 mV | 1.12 mV | 1.21 mV | 2.5 mV |

G at fast stays under the 4.5 of the plan, but the latch offset is lower than
the plan's 8 mV, so the latch term meets its share. The memory term at slow is
twice its target. It comes from the shorter autozero there (P1E 2.24 ns against
1.17 ns of autozero time constant) and is a shift that depends on the previous
sample, so it belongs to the model's memory term and to SNDR at slow, not to
the threshold sigma. The settling shift at slow is the same every cycle.

## Bleed sources in triode at the fast corner

With the smaller pair the preamp gain at ff, 85 C fell to 4.9 (preamp bench).
An operating point there showed why: the PMOS bleed sources of L = 1 um had only
0.24 V across them and 37 uS of gds, more than the load itself (69 uS) and the
pair (29 uS).

- Fix: bleed sources of L = 2 um in 8 um fingers, with the PMOS diode of the
  bias block matched to them, a pair of L = 0.45 um for its gds, and a drop of
  about 0.3 V. The gain is now 8.1, 9.3 and 6.7 at typical, slow and fast
  (speed 1) and 6.65 at ff, 1.08 V, 85 C.

## P2 too short at the slow corner

At ss, 1.08 V, -20 C the first cut started P2 only 0.86 ns before the strobe.
With the dummy-side switches in, the slice waveform (slicewave bench, VIN 1 mV
above tap 8) still left -34 mV on the latch input at the strobe. Three causes
were found on the waveform, one after the other:

- The hold-over delay of four long-channel pairs stretched at the slow corner.
  It is two pairs now (one for a while, until kickback at slow asked for a
  longer P1E).
- With that shorter hold, P1E and P1 both ended on the done path after the
  falling CLK edge, at the same instant, so t_e was lost and P1E was still half
  on when P1 opened. P1 is now P1E or P1E two gates later, so it always ends
  t_e after P1E.
- P1E ended only when the replica latch had precharged and four gates later,
  1.8 ns after the falling CLK edge at slow. It now ends t_d after that edge
  whichever comes first, through a gate on the clock and its delayed copy.

After these three fixes P2 started 1.71, 2.19 and 2.43 ns before the strobe at
slow, typical and fast, and P1E lasted 2.23, 2.55 and 2.72 ns. On the final
netlists (slicewave runs of the error budget) they are 1.68, 2.14 and 2.36 ns,
and 2.24, 2.61 and 2.80 ns.

## Input bootstrap slow to boost

The same waveform showed the shared P2 gate line taking 0.6 ns to rise at the
slow corner, so the P2 switch conducted through its PMOS alone at first. The
main bottom plate, at 0.5 V after the P1 charge injection, then recovered more
slowly than the dummy's at VCM, and the preamp saw -25 mV of differential kick.
The capacitor's bottom plate floated as the gate line took charge from it, fell
to -0.27 V, and the follower only turned on once the gate cleared VIN by a
threshold.

- Fix: a plain NMOS on the positive phase lifts the bottom plate towards IN at
  once (three devices more in every bootstrap, with an inverter for the phase),
  and the precharge PMOS is twice as wide. The gate line now rises in 0.35 ns,
  and the latch input at the strobe is -5 mV with VIN on the tap at slow
  (gain 5.0), against -37 mV before.

## Latch input still moving at the strobe (slow corner)

After those fixes the latch input still moves by 14 mV over the last 0.5 ns
before the strobe at the slow corner, speed 1 (2.3 mV at typical). The preamp
tracks with about 0.57 ns there (preamp bench), and P2 leaves 1.7 ns. Referred
to VIN that is a shift of about 1 mV, the same every cycle, so it moves the
mean threshold and not its sigma.

## Latch reset kicked the taps at the sampling edge

With the shorter hold-over, the kickback bench gave 13.5 mV at typical and
25.6 mV at fast (1.7 mV at slow) against 2 mV. The waveform at typical showed
the taps moving at the falling CLK edge, 0.4 ns before P1E opened. Two things
happened there:

- The 16 latches reset with the falling CLK edge. The precharge of dip and din
  couples through the 8 um x 0.4 um input pairs into latp and latn, and the
  clamps pass that charge into VCM. VCM rose by 38 mV, the Cs top plates with
  it, and tap 8 by 17 mV through Cs.
- The bench stepped VIN rail to rail in 100 ps at the falling CLK edge, which
  now lay within 0.5 ns of the reference sampling edge and coupled through the
  open P2 switches. A band-limited input near Nyquist has about 40 times less
  slope. The bench now steps VIN a quarter period after the rising CLK edge,
  still inside P1, so every conversion still samples the opposite rail. With
  VIN held, the first of the two effects alone gave the same 13.5 mV.

Two fixes were tried.

- The strobe held until P1E had opened, so the latches reset during P2 with
  their inputs floating. Kickback fell to 1.5 mV at typical, but the threshold
  sigma rose from 1.45 to 1.88 mV at typical and to 2.46 mV at fast (30
  samples), because the mismatch of each latch's own kick then stayed on its
  inputs. Not taken.
- The strobe ends two long-channel pairs after integration done, so the latches
  reset early in P1, while every clamp holds, and the kick has more than 1.5 ns
  to settle. P1E is now set by done and reset by the hold through a NAND latch,
  because done falls with the early strobe. This was taken, with the ladder
  lowered to 1.0 kohm (9.6 um segments) because the P1 kick itself left 3 mV at
  slow.

## Code error of 2 LSB after the revision

With the revised slice the whole converter (converter bench, 128 conversions
of a -0.5 dBFS sine near Nyquist, 160 MS/s, schematic) kept its SNDR at 25.4
to 25.8 dB but gave a largest code error of 2 LSB at typical and fast. The
effective sampling delay that the post script fits was -0.29, -0.12 and
-0.39 ns at typical, slow and fast (-0.14, +0.07 and -0.17 ns for the first
cut). At the sine's steepest slope, 3.7 LSB/ns, a quarter of a nanosecond is
an LSB. The larger bleed sources and latch input pair had raised the preamp's
tracking time constant from about 0.35 to 0.55 ns, and the code followed VIN
that much later.

Four delays in the strobe path were run at all three corners (160 MS/s, code
error in LSB and fitted delay in ns at typical, slow and fast):

| Strobe delay | Typical | Slow | Fast |
|---|---|---|---|
| none | 2, -0.29 | 1, -0.12 | 2, -0.39 |
| RC of rppd and cap_cmim, about 0.35 ns, and two inverters | - | 2, +0.39 | 1, -0.14 |
| six inverters | 1, -0.12 | 2, +0.23 | 2, -0.28 |
| eight inverters | 1, -0.04 | 2, +0.29 | 1, -0.19 |

Every delay grows at the slow corner, where the converter already samples
latest, and the passives of the RC are at their slow corner there too, so no
delay alone centres all three. The fix takes part of the lag out of the preamp
and the rest from a short delay:

- Bleed sources of L = 1.5 um (from 2 um) and a latch input pair of
  6 um x 0.3 um (from 8 um x 0.4 um). The tracking time constant at fast fell
  from 0.60 to 0.46 ns, the gain there stayed at 6.7, and the threshold sigma
  at fast went from 1.69 to 1.58 mV, because the lighter latch passes more of
  Cc.
- Four inverters between CLK and the strobe gates.

The same three runs then gave 1 LSB at every corner, delays of -0.02, +0.19
and -0.12 ns and an SNDR of 25.9 dB.

## Threshold read before the decision at the slow corner

With the strobe four inverters after CLK, the decision bench at the slow corner
stopped with THERM missing its first toggle, at both speeds. The waveform at
40 MS/s showed THERM rising about 2 ns after the second CLK edge, after the
bisection had read it at 1.5 ns, so the search took a late decision for a 0
and placed the threshold 1 to 2 mV too high. The threshold bench read at the
same time, and its sigma at slow had risen to 2.25 mV. Both benches and the
memory bench now read THERM 2 ns after the edge. The decision itself stays
within 1.06 ns of the strobe, and the slow sigma is 1.12 mV.

## Power bench started in a wrong state

After the strobe was ended by a latch on integration done, the power bench gave
3.90 mW at 160 MS/s where the netlist draws about 3.6 mW. Its operating point
is found with CLK high, and the new P1E latch holds its state there, so the
solver picked one with P1E off, the top plates of Cs low, the preamp tails at
zero current and a latch in a crowbar state. The tails then ran 25 % above
their mirror ratio through the whole 16-conversion window while the bias lines
settled. The power and kickback benches now start the P1E latch set with .ic,
as the clock generator is in autozero while CLK is high. The converter and the
slice benches start with CLK low, where the hold resets the latch anyway.

## Slice layout: three attempts, extraction not yet usable

layout/slice.py draws the slice with the kit's PCells, reading every device size
from ip/, and signoff/slice.toml judges it. All three attempts below pass DRC,
LVS and C-only extraction and the own LU.b and wide-metal check. None gives an
extracted slice that holds its threshold, so signoff/caurex.toml still
simulates the slice's schematic, and the rows stay pending.

| Attempt | Layout | Extracted slice, typical | Decisions row (typical, slow, fast) |
|---|---|---|---|
| 1 | rows, every net through channel tracks and column-long trunks, 45.5 x 227.6 um | threshold -9.2 mV from the tap (schematic -1 mV); at slow no threshold within 80 mV | 0, 4, 0 wrong |
| 2 | the same, mirrored about the column axis and shielded, 41.1 x 255.2 um | +21.7 mV | 0, 4, 4 wrong |
| 3 | blocks reordered so that each feeds the next, pair nets on local mirrored tracks, 42.2 x 220.5 um | +6.1 mV (+15.8 slow, +8.0 fast), decision 1.18 ns (schematic 0.70 ns) | 4, 0, 4 wrong |

The figures of attempt 3 are from the clock generator before the early latch
reset. The cause is the same in all three: wire. Attempt 2 carried 78 fF on
each preamp output, 40 fF on each latch input (against Cc = 50 fF) and 47 fF on
each latch output. Attempt 3 halved that (45, 17 and 15 fF), but the latch and
SR nodes still carry 10 to 15 fF each, the latch resolves slowly, and p/n
differences of 1 to 2 fF on dip, din and the latch inputs move the threshold
by several mV. With every wire capacitor removed from the extraction the
threshold returns to the schematic's -1.1 mV, so the devices and the matching
structures are sound. What remains is hand-drawn Metal1 and Metal2 inside the
latch, its done gate and the SR stage, in place of the generic tracks.

## Slice layout: attempt 4, mirrored half-cells

The fourth drawing draws the latch and the SR stage as one block of
half-cells. The p-side half-cell holds four rows (latch PMOS, latch NMOS, SR
NMOS, SR PMOS) and is placed a second time mirrored about the column axis, so
every n-side device and wire is the image of its p-side twin. The latch's
input pair sits on the axis as A B B A between dummies, and each tail is split
in two halves, one in each half-cell. The latch rows share one channel of
Metal4 straps and the SR rows a second one. Each net has a strap at a level
written in the script, each pair runs between two VSS straps, and sources on a
supply join a Metal1 rail along their row instead of a strap. The
cross-coupled NMOS sit in the SR stage's NMOS row beside the axis, and the
decide nodes reach that channel on two mirrored Metal5 lines. The buffer on
qint is beyond the n side's end.

The sampler, preamp, Cc and clamp rows are unchanged and still go through the
channel and trunk router, and latp and latn reach the block on the router's
trunks. The input pair is not yet a cross-quad.

The slice is 42.45 x 200.1 um, against 42.15 x 213.4 um for attempt 3 at
the same circuit. `signoff run signoff/slice.toml` passes DRC, LVS and extraction,
and `make rules` passes LU.b and the wide-metal check. The decisions row gives
0 wrong decisions at typical and fast and 4 at slow, where THERM stays at 1.
Attempt 3 passes that row at all three corners.

The table gives the extracted capacitance on each node, the sum of every
capacitor on the net in the extraction of `signoff run signoff/slice.toml`.

| Net | Attempt 3 (fF) | Attempt 4 (fF) |
|---|---|---|
| dip / din | 16.0 / 14.5 | 17.7 / 16.9 |
| decidep / decidem | 15.2 / 14.6 | 16.8 / 17.3 |
| qbar / qint | 9.4 / 13.3 | 9.6 / 12.3 |
| n1 / n2 | 3.6 / 4.0 | 3.8 / 3.9 |
| qbuf | 8.8 | 4.7 |
| done | 14.2 | 17.0 |
| latp / latn | 17.3 / 15.9 | 19.1 / 17.9 |
| outp / outn | 45.5 / 44.5 | 45.5 / 44.5 |

The totals miss the 5 fF targets as widely as before, but the p/n
differences inside the latch have shrunk. Dip and din now differ by 0.84 fF
where they differed by 1.49 fF, and layout/symmetry.py (its fF comparison,
before the change to mV at VIN) finds none of the latch's couplings over its
limit. The six that remain over it are on inp/inm, the preamp's midpoints and
latp/latn against the preamp outputs, all in the rows the router still joins.
The excess wire comes from the channels. Every terminal reaches its strap on a
stub across the channel, so the drain, source and gate stubs of a device run
side by side for up to about 10 um. Moving the supply sources onto rails took
about 2 fF off dip and off each decide node, and moving the cross-coupled NMOS
beside the SR stage another 9 fF off each decide node. The 5 fF targets need
Metal1 and Metal2 between neighbouring devices in place of the straps.

A cross-quad of the input pair was also drawn and extracted. It put one unit
of xminp in an NMOS corner of the latch's PMOS row beside the axis and one of
xminn under it in the NMOS row, with the mirror image on the other side. Dip
and din came out equal within 0.02 fF, but at 23.6 fF each, with the decide
nodes at 20.3 fF and the slice 44.9 um wide, and the threshold bench below
gave -1.7 and -2.3 mV at typical for two orders of the latch channel's straps
and no threshold within 10 mV at slow. The drawing keeps A B B A for now.

The threshold bench ran on the extracted slice with `signoff sim` of a copy of
signoff/caurex.toml that lists the slice's layout, at tap 8, speed 1 and
without mismatch. Its error_mv is -0.78 mV at typical and at fast and
+4.84 mV at slow. Attempt 3 on the same runs gives +3.28 mV at typical,
+4.53 mV at fast and no threshold within 10 mV at slow. The decision bench on the extracted slice at slow, speed 1, misses the
toggle at the fourth rising edge with either drawing.

The failing decisions row points at the rows still joined by the router. Its
deck at slow, run again with latp and latn saved, shows the latch input at the
strobe for VIN 5 mV below the tap at -28 mV on the schematic, +7.1 mV on
attempt 3 and +6.8 mV on attempt 4 (+20, +30 and +29 mV with VIN above). Both
drawings shift the latch input by about 22 mV against the schematic there and
pass on only half of the schematic's step. Attempt 3's latch still resolved
+7 mV as a 0, through an offset of its own the other way, and the more
symmetric latch of attempt 4 no longer does.

Attempt 4 fails the decisions row at slow, which attempt 3 meets, so it
did not land on its own. Attempt 5 below keeps its latch and SR block.

## Slice layout: attempt 5, preamp outputs drawn short

layout/slice.py now draws the preamp's output side as a second block of
half-cells. The half-cell holds, from the top, the output ends of the two
load arrays, a PMOS row with the bleeds and the bypass, an NMOS row with the
pair device beside the axis and the tail halves further out, the two Cc units
of its side with a dummy unit at the outer end, and the latch-side clamps
under Cc. It is drawn once left of the column axis, where it is the n side,
and placed again mirrored about the axis (DTrans M90) as the p side, whose
input inm comes from the sampler rows on the right. Every wire of one side is thus the image
of its twin. The equalizer devices sit on the axis, each as one finger with
outn on its left strip and outp on its right, so that each is its own mirror
image.
Every wire inside the block is written in the script as Metal1 and Metal2
coordinates. Metal1 bars at the top of each row join the drains, Metal1 rails
under the rows carry the supplies, one Metal2 line joins the PMOS row's drains
to the NMOS row's, and a Metal5 tab above Cc takes outp from the pair's drain
to the bottom plates. The loads' output ends are the segments next to the
drains, 2.1 um from the axis. The block's ports leave it from Metal3 pins
that the channel below picks up, except the pair's gates, which rise on
Metal3 to the sampler's channel above the block. The sampler's clamps are now
a row of their own and stay on the router with the rest of the sampler.

The matching structures changed with the mirroring. Each load array
alternates A B A B, interdigitated and its own mirror image with the two
resistors swapped, but no longer common-centroid. Cc is A A beside B B
between dummy units, and the preamp pair is two mirrored devices beside the
axis, without A B B A or dummies. The joints of the two resistors in an array
cross, so those of B run 0.6 um further out than those of A. These are the
only wires of the block that are not mirrored.

The slice is 42.45 x 192.9 um. `make layout` and `make rules` pass, and
`signoff run signoff/slice.toml` passes DRC, LVS and extraction and gives 0
wrong decisions at typical, slow and fast. Attempt 4 had 4 wrong at slow.

The table gives the sum of every capacitor on each net in the extraction of
that run.

| Net | Attempt 4 (fF) | Attempt 5 (fF) |
|---|---|---|
| outp / outn | 45.5 / 44.5 | 11.57 / 11.57 |
| latp / latn | 19.1 / 17.9 | 15.78 / 16.54 |
| dip / din | 17.7 / 16.9 | 17.76 / 16.92 |
| decidep / decidem | 16.8 / 17.3 | 16.82 / 17.33 |
| inp / inm | 17.5 / 15.7 | 17.08 / 16.44 |

The outputs are equal to within 0.01 fF and every coupling of outp has its
twin on outn, but they still carry 11.6 fF, not 5. Of this, 2.60 fF is to
VSS, 2.43 fF to VDD, 1.81 fF between the two outputs, 1.32 fF to latp
outside the Cc device and 0.96 fF to pbiasfast.
The fF comparison of layout/symmetry.py, before its change to mV, finds three
couplings over its limits on the extracted netlist: inp/inm to VSS (2.05 fF
apart) and to the sampler's bottom plates (1.10 fF apart), both in the
sampler rows, and latp/latn to VDD (1.36 fF apart, which attempt 4 also
showed, at 0.61 fF). The mV version gives a sum of -0.03 mV at VIN (-0.17 mV
for attempt 4) and still counts 6 couplings and 8 nets over their fF limits.

The threshold bench ran on the extracted slice with
`signoff sim build/caurex_layout.toml threshold --samples 0 --at speed=1`,
where build/caurex_layout.toml is a copy of signoff/caurex.toml with a
[[cell]] entry that gives the slice its layout, at tap 8 and without
mismatch. Its error_mv is +4.22 mV at slow, -0.16 mV at
typical and +0.16 mV at fast, where attempt 4 gave +4.84, -0.78 and -0.78 mV.
Two earlier states of this drawing show where the inputs go. With the pair's
gates on pins in the channel below, the input trunks had to pass Cc. With Cc
0.4 um nearer the axis they ran round the array, the left one beside the port
trunks, inp had 0.10 fF more to p1eh than inm, and the bench gave +6.41 mV at
slow and +1.09 mV at typical. With Cc moved out they passed beside the axis,
the inputs carried 23.4 and 22.7 fF, and the bench gave +5.78, +0.16 and
+0.47 mV at slow, typical and fast.

The slow deck of that bench was run again in ngspice with edited copies of
the extracted netlist. With every wire capacitor removed it gives -0.78 mV,
and with every p/n coupling replaced by the mean of the two +4.53 mV, so the
shift at slow comes from wire load common to both sides. Removing only the
wire on latp and latn gives +2.03 mV, only that on outp and outn +4.53 mV,
and only that on the latch and SR nodes -6.09 mV. The bench resolves
0.31 mV.

Not done: the outputs are at 11.6 fF against the 5 fF target, the
threshold at slow is 5.0 mV from the wire-free drawing, and τ_track, τ_AZ and
the converter bench on extracted slices were not run.

## Crossings

`make crossings` runs the shortest benches at the crossings that the
specification's ranges allow and no locked corner combines (design/budget.toml,
schematic, speed 1). It was run again on the final netlists of the P1E clamp
change, and every block works at every crossing:

| Crossing | Preamp gain | Decision | Threshold error, no mismatch | Kickback |
|---|---|---|---|---|
| ss, 1.32 V, -20 C | 9.39 | 0.68 ns | +1.09 mV | 0.66 mV |
| ss, 1.08 V, 85 C | 7.26 | 1.16 ns | +1.41 mV | 1.49 mV |
| ff, 1.08 V, -20 C | 8.23 | 0.68 ns | +0.78 mV | 0.29 mV |
| ss, 1.08 V, -20 C, rppd and cap_cmim at their fast corner | 8.13 | 1.12 ns | +2.03 mV | 0.72 mV |
| ff, 1.32 V, 85 C, rppd and cap_cmim at their slow corner | 7.78 | 0.53 ns | +0.78 mV | 0.46 mV |

Kickback at ss, 1.08 V, 85 C was 2.00 mV before the clamp change, on the
limit, because the slow process and the warm ladder both stretch its
settling. It is 1.49 mV now, within the 1.8 mV that a 10% margin allows. No
locked row holds the crossings, so they are recorded here. The decision at
ss, 1.08 V, 85 C is the slowest at 1.16 ns.

## The SPEED fault crashed the preamp bench

The planted fault that drives the load bypass with the wrong polarity of SPEED
leaves the preamp with a gain of 0.2 to 0.5 at speed 1, and no -3 dB point
below 10 GHz. The preamp bench stopped there with an error, so signoff counted
those runs as giving no value, not as failing the row, and CI failed on the
faults check. The bench now prints the gain and notes the missing bandwidth.

## Threshold bench run time

The threshold bench takes 17 s of CPU a run at speed 1 and about 21 s at
speed 0 (typical, 9 bisection steps, one-slice fixture of 219 MOS devices),
against targets of 12 s and 20 s. Each step needs its own operating point and
three busy clock edges. A 200 ps largest step is already set, reltol = 1e-3
saved only 7%, and starting in autozero moved the threshold by 2.4 mV, so it
was not taken. `make threshold` (typical, speed 1, one thread) took 13 s after
the reference-end capacitors went in; in the whole `signoff run` the median run
was 12 s at speed 1 and 16 s at speed 0.

With the threshold sigma near 1 to 2 mV the bisection now spans 20 mV about
the ideal tap in 6 steps, which leaves the same 0.31 mV bracket, and a search
that ends without both decisions fails the run. Measured on one run each
(signoff sim, typical, old fixture), the CPU fell from 17.6 to 11.5 s at
speed 1 and from 21.1 to 14.9 s at speed 0, with the same thresholds.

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

## Model characterisation

The model takes its parameters from the transistors inside each model bench
(linearity, yield, agreement), on the netlists that signoff hands the bench:

- the ladder's operating point with the references behind their 20 ohm
  sources, which gives every tap, with the ends moved inward by 7.9 to 9.3 mV;
- at taps 1, 8 and 15, the slice threshold with VIN held and the decision
  time at 1 and 10 mV, which gives the latch time constant, each run from a
  fresh start with the whole clock running (the threshold searches are
  described under CI time of the threshold searches). The agreement
  bench, whose sine moves far between samples, also finds the threshold
  after a sample at VREFN and after one at VREFP (the memory term). The
  linearity and yield benches leave those two searches out, since a clocked
  ramp's previous sample is within an LSB of the present one, hold the
  model's memory term at zero and say so in their output;
- the preamplifier's output noise from .noise with its real load, referred to
  the input by its low-frequency gain, counted twice for output offset
  storage, plus four kT/C samples of Cs. This is an estimate (0.36 to 0.51 mV
  rms), not a measured figure.

Offsets and memory terms of slices 2 to 7 and 9 to 14 are interpolated
linearly in the tap index between the characterised taps. The memory term is
taken as linear in the previous sample's distance from the tap, reaching the
measured value at the rail.

## Mismatch ladder runs simulated the nominal ladder

The first yield run found no ladder mismatch at all (0 % a segment). The
runner started ngspice on the deck's bare file name in the bench's own folder,
so each mismatch folder's ladder log came from the nominal deck of the
characterisation, while the threshold runs (named differently) were right.

- Fix: ngspice gets the deck's full path and runs in the deck's folder. The
  seeded header also keeps the other options of signoff's seed line (it had
  dropped method=gear).

## Model noise repeated the same draw in Verilator

Verilator 5.046 leaves the seed of `$random(seed)` unchanged, so every
Gaussian draw of the model was the same number and the noise became a fixed
offset. Icarus advances it, so the two simulators also disagreed.

- Fix: the model draws from a 32-bit xorshift of its own. tests/test_model.py
  checks the spread of the decisions at one sigma from the tap and that
  Verilator and Icarus give the same codes.

## Memory term at tap 1 after a sample at VREFP (slow corner)

The model characterisation measures the threshold after a sample at either
rail at taps 1, 8 and 15. At typical and fast every term is within 0.7 mV,
and at slow most are within 1.2 mV, but slice 1 after a sample at VREFP moves
by -5.7 mV at speed 1 (linearity and yield runs, slow). The review's target
is 0.5 mV.

The waveform (slice 1 at slow, VIN at the threshold after a sample at
0.85 V, against a steady VIN) shows the cause. When P1 puts the bottom plate
back on the tap, the top plate falls by about 0.3 V, and the P1E clamps must
pull it back to VCM. Near VCM the NMOS clamp has 0.38 V of gate drive at
1.08 V and is off, and the PMOS clamp has 0.7 V and little overdrive at -20 C,
so the last tens of mV settle with about 0.9 ns and 5 mV is left on the
preamp input when P1E ends. The preamp output is still following it, so the
stored offset misses. A kick upward (tap 15 after VREFN) leaves the PMOS clamp
with its source at the higher top plate and settles fast, which is why only
the bottom taps after a high sample are hit.

The fix took three attempts, each judged by the memory bench of the error
budget (design/budget.toml, schematic, threshold from a steady input and
after a sample at each rail) and by design/benches/memwave.sp, which saves
the preamp inputs, outputs and latch inputs of a steady run and a run after
a rail sample, and prints each run's p/n differences as the clamps start to
open and at the strobe.

1. The NMOS clamps of the sampler took a boosted gate line, p1eh, from a new
   block, ip/clampboost.sp: the bootstrap cell of the P1 and P2 switches,
   resting on its own copy of VCM behind a resistor and 2.4 pF, so that its
   draw and its short path to VSS at the release land on the copy. The top
   plate then settled within 0.1 mV, and slice 1 after VREFP moved by
   0 mV, but the memory moved elsewhere: -1.29 and +0.70 mV at tap 8 and
   -1.52 mV at tap 15 after VREFN (slow, speed 1). The waveforms showed the
   preamp outputs still 7 to 10 mV apart between the two runs at the end of
   P1E. The 0.4 ns P1S left about 7 mV of a decision's swing, which then
   decayed only with tau_AZ, and the latch-side clamps (1 um NMOS off at
   VCM, 3 um PMOS) settled slowly after the latch reset kicked latp and latn
   by about 100 mV.
2. The equalizer PMOS went from 3 to 8 um, P1S from two to three slow stages
   (0.6 ns), and the latch-side NMOS clamps joined p1eh. With the PMOS
   clamps kept beside the boosted NMOS, the memory at slow, speed 1 came to
   -0.23 and +0.52 mV at tap 1, -0.14 and +0.23 mV at tap 8 and -0.23 and
   +0.05 mV at tap 15. The slice fixture, whose stand-ins now carry real
   clamps, then showed the steady thresholds of the end taps 10.7 and 8.2 mV
   below their taps at typical (2.5 mV at tap 8). The PMOS clamps open first,
   on p1eb, and lift VCM by 21 mV while the boosted NMOS still holds every top
   plate to it; the taps near the reference ends do not follow VCM, so each
   end slice stores the kick. Narrower PMOS clamps (6, 4, 2 and 1 um) gave
   -10.7, -7.8, -4.2 and -2.2 mV at tap 1.
3. The sampler clamps are NMOS alone on p1eh. The latch-side clamps keep a
   3 um PMOS, on a new line p1ebd that rises two gates after p1eb, so its kick
   onto VCM comes when no top plate samples it, and the input clamps'
   injection is stored on Cc with the offset. The P1S drivers were sized for
   the wider equalizer.

P1S trades the memory term against the offset storage. Threshold sigma at
slow, speed 1 (threshold bench, 30 samples, schematic) was 1.33, 1.50 and
1.85 mV with two, three and four slow stages in P1S, and the latch input at
the strobe after VREFN against steady at tap 15 (memwave, slow) differed by
4.0, 1.4 and 0.1 mV. Three stages were kept. The release order of the
latch-side PMOS (1.88 mV) and the equalizer width (1.76 mV with 3 um, four
stages) hardly moved the sigma.

A trial on the way put the dummy P1 NMOS, which sits at VCM and gets only
0.65 V of drive from tap 1's bootstrap at slow, on p1eh as well. It settled
the dummy plate faster in autozero, but the dummy switch then opened with the
clamps, before the tap side's P1, and their release kicks no longer matched.
The preamp input carried -25 mV at the start of P2 and the threshold at ss,
1.08 V, 85 C moved by +27.7 mV (make crossings). The dummy P1 NMOS is back on
its tap's bootstrap line, as review case 13 asks.

The steady thresholds of the final circuit sit +0.52, +0.90, +1.02 mV from
taps 1, 8 and 15 at typical, +0.46, +1.87, +0.86 mV at slow and +1.28, +1.05, +1.57 mV at
fast (memory bench, speed 1, schematic). The memory term at every corner and
both speeds is in the table below (memory bench, schematic, threshold after a
sample at VREFN and at VREFP minus the steady threshold, in mV, bisection
brackets of 0.03 and 0.02 mV). Every term is within 0.27 mV, against the
0.5 mV target.

| Corner | Speed | Tap 1 | Tap 8 | Tap 15 |
|---|---|---|---|---|
| typical | 1 | -0.01, -0.06 | -0.04, -0.06 | -0.04, +0.01 |
| typical | 0 | -0.01, -0.01 | -0.01, +0.04 | -0.04, +0.04 |
| slow | 1 | -0.15, +0.27 | -0.04, +0.08 | +0.27, +0.01 |
| slow | 0 | -0.01, +0.06 | -0.06, +0.01 | -0.08, +0.04 |
| fast | 1 | +0.01, -0.04 | +0.01, +0.01 | -0.01, +0.06 |
| fast | 0 | +0.01, +0.04 | -0.04, +0.01 | -0.01, +0.04 |

The kickback bench now also prints each tap against VCM at the reference
sampling edge, taken where p1eh falls through VDD, against the same
difference at rest. The design target is 2 mV at every tap. In the sign-off
run below (Run CI, schematic) it is 1.4 to 8.9 mV at typical, 0.3 to 5.2 mV at
slow and 4.6 to 12.0 mV at fast, smallest near tap 8 and largest at the end
taps, which the low-impedance reference ends hold while VCM moves. The release
of the NMOS clamps pulls VCM down by 8 to 19 mV through their gate overlap
within about 0.1 ns, and the reading falls inside that move, so it is an upper
bound of what Cs stores rather than the stored error itself. The fixture's
slice thresholds at taps 1, 8 and 15 sit within 1.9 mV of their taps (memory
bench, above) and the converter keeps 25.97 to 26.05 dB, but the target is not met
as the bench reads it, and it stays on the pending list. A decoupling
capacitor on VCM inside the macro would shrink the move; it is not built.

The clamp change cost two rows some margin (Run CI against Run S, schematic,
speed 1): threshold sigma at slow rose from 1.12 to 1.50 mV, which meets the
1.5 mV stretch row by 0.003 mV, and the decision at slow went from 1.05 to
1.20 ns against the 1.5 ns limit. The sigma follows the shorter offset
storage after the longer P1S (above). The cause of the slower decision was not
separated. The first suspect is the common mode of the latch inputs, which
the release of the boosted clamps leaves 10 to 25 mV below VCM in P2 in the
fixture's waveforms, so the latch pair starts with less overdrive.

## Slice fixture stand-ins and VCM

The one-slice fixture loaded each other tap with its 150 fF sampling
capacitor tied straight to VCM. That loads the taps, but not VCM or the P1E
lines as the slices do, and it hid the kick of the clamps onto VCM at the
reference sampling edge (21 mV with PMOS clamps, about 0.2 mV in the old
fixture). Each stand-in is now Cs from its tap to a top plate with the
sampler's own NMOS clamp to VCM and 50 fF for the preamp input. The other
clamps of 14 slices on VCM (the dummy side, the dummy P1 switch and the latch
side) are one lumped device of each kind, with drain and source on VCM, so
VCM and the clamp lines take their gate charge. The stand-in on the
simulated slice's own tap is left floating, so VCM and p1eh carry one slice's
top-plate clamp more than the macro.

The stand-ins' top plates float at DC. Without an initial condition they
started at 0 V, the first autozero pulled all fourteen up to VCM through
their Cs and kicked every tap, and the threshold bench, which reads the
decision after that first autozero, found no threshold within 10 mV of tap 8
at slow. They now start at VCM like the slice's own inputs.

## Symmetric done gate

The integration-done NOR stacked two PMOS, so dip drove the device at VDD and
din the one at the output, and their loads differed. On the extracted slice
of the first layout that difference moved the threshold by about 0.9 mV. The
NOR now has two PMOS stacks in parallel with their gate order swapped, each
device half as wide, so the pull-up strength and the total gate load are
unchanged and dip and din see the same load in every slice and in the
replica.

## Power after the clamp fix

The power bench of Run CI (typical, schematic, all supplies and references,
16 conversions) re-bases the power table of the plan. The preamp tails are
their design currents, and the rest of VDD is switched capacitance and bias.

| Part | 160 MS/s | 40 MS/s |
|---|---|---|
| VDD, all of it | 3.355 mW | 0.868 mW |
| of which preamp tails, 15 x 105 and 15 x 25 uA at 1.2 V | 1.89 mW | 0.45 mW |
| of which the rest (latches, SR stages, clock lines, bootstraps, clamp boost, switch gates) | 1.47 mW | 0.42 mW |
| ladder, VREFP and VREFN | 0.276 mW | 0.245 mW |
| VCM, which now also feeds the clamp boost's copy | 0.086 mW | 0.022 mW |
| IBIAS | 0.004 mW | 0.004 mW |
| total | 3.72 of 4.0 mW | 1.138 of 1.2 mW |
| reserve | 0.28 mW | 0.062 mW |

Before the clamp fix the totals were 3.58 and 1.10 mW. The clamp boost, the
wider equalizer and its drivers and the longer P1S added to VDD, while the
sampler's PMOS clamps, and with them most of the P1E driver, went. The
reserve at 40 MS/s stays above the 0.05 mW kept for the drawn slices.

## CI time with the model benches

With the model, encoder and flow benches and the ladder and bubble faults,
`make signoff` took 57 min on 8 cores (243 CPU minutes), with the spec check
of signoff/caurex.toml at 42 min and its faults at 14 min. A clean-clone
`.ci/run` with an empty HOME then took 51 min (spec check 37 min, faults
13 min). The plan's target is 30 to 40 min.

- The threshold bench's 180 mismatch runs come first (7 min), and the four
  converter runs take about 20 min each when eight runs share the machine.
- The agreement bench starts only when the first model benches free a core,
  about 17 min in, and then runs its own converter deck (21 min) and the
  characterisation (4 min), so it ends last.
- signoff runs the ladder fault's six linearity runs two at a time, one
  corner after the other, so the faults add 14 min after the spec check.
- The model benches miss their CPU targets when eight runs share the
  machine: linearity 3.6 to 5.4 min (target 3), yield 8.7 and 11.8 min
  (target 8) and agreement 24 min (target 15). The speed 0 runs are the
  longer ones, since each search step simulates 25 ns periods.
- The encoder sits beside 1000 transistors in the converter deck, but the
  deck with the encoder removed ran exactly as long (17 periods: 161 s
  against 164 s), so the time is the transistors' own.

This is not fixed in this issue. A faster converter deck or a shorter
linearity characterisation is the next step, and each change to a bench must
be run again at every corner.

## CI time after the bench cuts

The CI benches were cut in run count and length, never in tolerance:

- the threshold bench spans 20 mV about the ideal tap in 6 steps (9 steps
  over 160 mV before), with the same 0.31 mV bracket;
- the linearity and yield characterisations leave out the two searches after
  a rail sample, which only the agreement bench needs, and keep the decision
  runs;
- the agreement bench runs its converter deck beside its characterisation,
  one ngspice thread each in its own folder, and stops the converter when the
  characterisation fails;
- the converter deck solves with KLU, which left all 128 codes unchanged at
  160 and 250 MS/s at typical and cut its CPU by 18 % on one run.

A clean-clone `bash .ci/run` with an empty HOME at commit 3f69391 (Run CI)
took 32.6 min on 8 cores and 170.7 CPU minutes (user and system time of
/usr/bin/time around the whole run), with the spec check of
signoff/caurex.toml at 1570 s and its faults at 337 s. Before the cuts it took
51 min and about 230 CPU minutes. The table sums each bench's runs from the
first file of a run folder to its last, which is wall time while eight runs
shared the machine, about the CPU time.

| Bench | Runs | Minutes in all | Each run | Plan's target a run |
|---|---|---|---|---|
| converter | 4 | 56.1 | 14.0 min | 12 min |
| threshold | 180 | 46.3 | 15.4 s | 12 s (160 MS/s), 20 s (40 MS/s) |
| yield | 2 | 15.0 | 7.5 min | 8 min |
| agreement | 1 | 14.0 | 14.0 min | 15 min |
| linearity | 6 | 11.4 | 1.9 min | 3 min |
| ladder_segment fault (linearity) | 6 | 10.8 | 1.8 min | 3 min |
| power | 2 | 5.5 | 2.8 min | 3 min |
| kickback | 3 | 5.3 | 1.8 min | 2 min |
| decision | 6 | 2.2 | 22 s | 40 s |
| flow | 1 | 1.5 | 1.5 min | 5 min |
| encoder, preamp, speed_polarity and encoder_bubble faults | 16 | 0.3 | | 1 min, 5 s |

Neither target is met: 32.6 of 30 minutes and 170.7 of 120 CPU minutes. The
converter's four runs and the threshold bench's 180 runs take 102 minutes
between them, and the fixture's stand-ins, which now carry their clamps, add
eighteen devices to each threshold run. ci_time stays on the pending list.


## Device voltages over the kit's rating

The process specification (section 2, Process Control Parameters) rates the
sg13_lv devices at a VGS of at most 1.65 V. The devvolt bench checks every MOS
device of the one-slice fixture against it: the ladder, bias, clock generator,
replica, input bootstrap, clamp boost, the 14 stand-ins and the slice on the
tap set by tapindex, 282 devices in all. VIN sits at 0.35 V for the start-up
and three conversions and then at 0.85 V for three more, stepped in 100 ps
through the fixture's 50 ohm a quarter period after a rising CLK edge. The
record ends after the P1 that follows the last P2. The post script flattens
the run's netlist and prints the largest |Vgs|, |Vgd| or |Vds| of any device
over the whole record as max_v, with the worst devices listed by terminal
pair, signed value and time. The own row device_voltage holds max_v to
1.65 V at fast.

Runs on the schematic, `signoff sim
signoff/caurex.toml devvolt --corner fast --samples 0 --out
build/devvolt_fast` and the same at slow:

| Corner | Speed | Tap | max_v | Worst device | Next |
|---|---|---|---|---|---|
| fast | 1 | 15 | 1.850 V | slice P1 bootstrap xmtop, Vgs | clamp boost xmtop, Vgs 1.768 V; input bootstrap xmtop, Vgd 1.639 V |
| fast | 0 | 15 | 1.850 V | slice P1 bootstrap xmtop, Vgs | clamp boost xmtop, Vgs 1.795 V; input bootstrap xmtop, Vgd 1.639 V |
| fast | 0 | 1 | 1.795 V | clamp boost xmtop, Vgs | input bootstrap xmtop, Vgd 1.640 V |
| fast | 1 | 1 | 1.773 V | clamp boost xmtop, Vgs | input bootstrap xmtop, Vgd 1.638 V |
| slow | 1 | 15 | 1.724 V | slice P1 bootstrap xmtop, Vgs | clamp boost xmtop, Vgs 1.592 V; input bootstrap xmtop, Vgd 1.548 V |
| slow | 0 | 15 | 1.721 V | slice P1 bootstrap xmtop, Vgs | clamp boost xmtop, Vgs 1.632 V; input bootstrap xmtop, Vgs 1.548 V |
| slow | 0 | 1 | 1.636 V | clamp boost xmtop, Vgs | input bootstrap xmtop, Vgd 1.548 V |
| slow | 1 | 1 | 1.609 V | clamp boost xmtop, Vgs | input bootstrap xmtop, Vgd 1.549 V |

- Every device over the rating is the boosting PMOS xmtop of a bootstrap,
  whose gate sits on phib and whose source and bulk sit on the boosted plate.
  The slice's P1 bootstrap on tap 15 (0.82 V) reads 1.85 V at fast and
  1.72 V at slow, and the clamp boost reads 1.77 to 1.80 V at fast. The
  shared input bootstrap stays just under the rating at fast (1.64 V with
  VIN at 0.85 V).
- The row fails at fast at all four combinations, and tap 15 also fails at
  slow. The cause is in the bootstrap cell that all three uses share, and
  the row keeps failing until that cell is changed.
- Outside the bootstraps the largest reading is 1.55 V, in the clock
  generator's first long-channel inverter of the t_d delay (xclockgen.xtd1).
  Its output is kicked about 0.22 V above VDD by the input edge at fast.
- A peak may fall in the first conversion after the operating point (the
  clamp boost at speed 1 read its largest Vgs at 6.9 ns at fast), so the
  start-up is kept in the record.

Each run took 11.4 to 16.3 CPU seconds (user and system time of
/usr/bin/time around `signoff sim` with one combination, -j 1, post
included): 11.4 to 11.9 s at speed 1 and 15.2 to 16.3 s at speed 0, against a
target of one CPU minute. The deck saves every node, so the binary raw file
holds 14 to 28 MB with the PSP models' inner nodes. The post script deletes
it once read, which leaves about 50 kB in each run folder.

## CI time of the threshold searches

Every threshold in CI is found by a search on VIN in which each run starts
afresh from its own operating point and decides at one VIN: the threshold
bench (180 runs), the steady search of each characterised slice in the model
benches, and the yield bench's 20 mismatch draws. A run's decision therefore
depends on its own VIN alone, and any search that brackets the same grid cell
returns the same threshold. A plain bisection over 20 mV in 64 cells of
0.3125 mV takes 6 runs whatever the slice does, although the thresholds lie
within a few cells of the tap.

- The threshold bench and the steady search of the characterisation now cut
  the same span into the same 64 cells, and take as the next VIN the cell
  edge that halves what is left of a logistic prior, 0.5 mV above the tap
  with a scale of 1.2 mV (the schematic's offsets are 0.5 to 1.7 mV and its
  sigmas 0.8 to 1.5 mV). For thresholds spread like the schematic's this
  takes 4.1 to 4.7 runs on average. A threshold at the far end of the span
  takes up to 14 runs, and one outside it still fails the run.
- Each VIN is computed by halving from the span ends, exactly as the
  bisection computes it, so the printed VIN of a cell edge and the reported
  threshold are the same numbers to the last digit.
- The rail searches of the agreement bench keep their plain bisection
  (7 runs over 24 mV), since a sample at VREFP can move a threshold by 6 mV.
- A search's step count now depends on the slice, so threshold_post.py and
  the characterisation judge the final bracket instead (at most one cell, plus
  1.5 uV for the six digits that VIN is printed with). tests/ run both decks
  on stand-in slices with known thresholds, and check the cell found, the run
  count, a threshold outside the span, and which CLK edge each search reads.

The runs below were made with `signoff sim` on one thread each, two at a
time, from a copy of the tree before the change and from the tree after it,
with the same fixed seeds (run folders build/base_* and build/cut_*, not
kept in git). CPU is user plus system time of /usr/bin/time around the
whole `signoff sim`.

| Bench (schematic) | Corner | Speed | Runs | CPU before (s) | CPU after (s) | Searches before / after | Figures |
|---|---|---|---|---|---|---|---|
| threshold, 3 mismatch samples | typical | 1 | 3 | 56.1 | 32.7 | 6 / 4 runs | error_mv 0.4690, 0.7815, 0.1565 both |
| threshold, 3 mismatch samples | typical | 0 | 3 | 54.7 | 41.2 | 6 / 4 runs | 0.4690, 0.4690, -0.4685 both |
| threshold, 3 mismatch samples | slow | 1 | 3 | 49.5 | 32.9 | 6 / 4 runs | 0.1565, 1.0940, 0.7815 both |
| threshold, 3 mismatch samples | slow | 0 | 3 | 56.7 | 38.9 | 6 / 4 runs | 0.1565, 0.4690, -0.7810 both |
| threshold, 3 mismatch samples | fast | 1 | 3 | 48.5 | 37.3 | 6 / 4 runs | 0.4690, 0.4690, 0.1565 both |
| threshold, 3 mismatch samples | fast | 0 | 3 | 65.7 | 37.0 | 6 / 4 runs | 0.7815, 0.7815, -0.4685 both |
| linearity | typical | 1 | 1 | 118.3 | 91.6 | 6 / 4 runs a tap | all 13 printed figures equal (dnl 0.0154, inl 0.0096 LSB) |
| linearity | typical | 0 | 1 | 167.9 | 120.6 | 6 / 4 runs a tap | all 13 equal |
| linearity | slow | 1 | 1 | 111.0 | 88.8 | 6 / 4 runs a tap | all 13 equal (dnl 0.0269, inl 0.0426 LSB) |
| linearity | slow | 0 | 1 | 146.4 | 115.4 | 6 / 4 runs a tap | all 13 equal |
| linearity | fast | 1 | 1 | 118.3 | 94.8 | 6 / 4 runs a tap | all 13 equal |
| linearity | fast | 0 | 1 | 155.4 | 117.8 | 6 / 4 runs a tap | all 13 equal |
| yield | slow | 1 | 1 | 424.4 | 329.0 | 6 / 4 or 5 runs a draw | all 16 equal (offset sigma 1.275 mV, yield 100.0 %) |
| agreement's slice deck, tap 1 (rail searches and decision runs included) | typical | 1 | 1 | 92.0 | 85.3 | 6 / 4 steady, 7 / 7 rail | offset 0.4695 mV, memory terms 0.0940 mV, decision 0.6923 and 0.5991 ns, both |
| agreement's slice deck, tap 8 | typical | 1 | 1 | 86.6 | 86.6 | 6 / 4 steady, 7 / 7 rail | offset 0.7875 mV, memory terms 0.0935 mV, decision 0.6931 and 0.5990 ns, both |

Every search of these runs ended in the cell that the bisection had found,
and every VIN that both searches tried was decided alike. Scaled to the last
landing's CPU by bench, the threshold bench saves about 34 % of its 46.3
minutes (16 minutes), the linearity bench and its ladder_segment fault 23 %
of 22.2 minutes (5 minutes), the yield bench 22 % of 15.0 minutes (3 minutes)
and the agreement bench well under a minute (two runs of 20 in each slice
deck, about 7 s, which is within the 10 to 15 % by which timings scatter
here), about 24 CPU minutes in all.
This is an estimate from single runs. The speed 0 yield run and the whole
agreement bench were not run before and after, and a whole CI run has not
been made with the change. Mismatch samples far from the tap take more than
4 runs (5 of the 20 yield draws took 5), so the threshold bench's 180 runs
will save somewhat less than these 18 did. The ladder_segment fault is still
caught: with its patch on a copy of the tree, the linearity bench at slow
(speed 1) gave a DNL of 0.7706 LSB against the limit of 0.5 LSB, in 91 s of
CPU, the same as the good ladder's run.

Tried and dropped:

- Reading the characterisation's steady search at the second rising CLK edge,
  as the threshold bench and the mismatch draws do, and not at the third. It
  cut the linearity bench by 17 to 22 % with every figure unchanged at
  typical and fast (speed 1), but at slow (speed 1) slice 1 read 0.39056 V at the second
  edge against 0.38962 V at the third, three cells apart, and its decision run
  then missed its toggle. The third edge stays.
- A largest time step of 800 ps at speed 0 in the threshold deck: 26 % fewer
  time points and 11 % fewer Newton iterations on one search run at typical,
  but no less CPU, since the points it removes lie in quiet phases and take one
  iteration each.
- A higher Newton iteration limit a time point (itl4 = 40): the same 114
  rejected points of 429 on one search run at typical (speed 1), since they are rejected for
  truncation error and not for want of convergence.
- The decision bench's search (7 runs over 50 mV) was left as it is. The
  bench takes 2.2 CPU minutes in CI, and the same prior over its wider span
  would take up to 33 runs for a threshold at a span end.

## Ladder current at 40 MS/s

At 40 MS/s the plan's power budget left 0.062 mW of reserve (power bench,
typical, schematic, 1.138 mW of 1.2), and the top-level wire estimates
still assumed a 25 um slice pitch. The drawn slice is 42.2 um wide, so each
line that runs along the 15 slices carries about 127 fF (0.2 fF/um), not
80 fF. Both ip/caurex.sp and the slice fixture now use 127 fF for VIN, VCM
and the nine clock lines, which costs about 0.02 mW at 40 MS/s and 0.09 mW at
160 MS/s. The preamp current is fixed by the specification, so the ladder's
0.245 mW at SPEED = 0 was the lever.

The ladder is now two strings between the same reference pins:

- a tap string of 16 segments of about 150 ohm (4.5 um x 2.33 um, 10.5 um2),
  on at both speeds, 2.4 kohm with its end devices;
- a fast string of 16 segments of about 75 ohm (8 um x 2.04 um, 16.3 um2),
  switched in at SPEED = 1 by a 400 um NMOS at VREFN and a 600 um PMOS at
  VREFP, so the two strings make 0.8 kohm at 160 MS/s;
- the fast string is tied to tap 8 without a switch and to taps 1 to 3 and
  13 to 15 through 24 um NMOS and 48 um PMOS switches. At SPEED = 0 it hangs
  from tap 8 alone and carries no current;
- the tap string's ends pass through MOS that stay on (200 um NMOS with its
  gate at VDD, 300 um PMOS with its gate at VSS), half the width of the fast
  string's end switches, because that string carries half the current. Both
  strings then lose the same fraction of the span at their ends, and their
  nodes agree at every corner.

No switch sits in the tap string. Its end devices are always on and only
scale the span, and the tap switches carry no current at DC, so their
resistance does not reach the tap voltages. An operating point of the ladder
alone with the 20 ohm references (the circuit of the model's ladder deck, at
typical, slow and fast and both speeds) puts every tap within 1e-4 LSB of a
straight line. Without the end devices on the tap string, the fast string's
end switches alone bent the taps by 0.015 LSB of INL at speed 1. The NMOS
and PMOS end devices do not drop the same voltage, so the whole line sits
0.77 mV low at tap 8 at typical (0.22 mV at slow, 0.74 mV at fast, either
speed), and at speed 1 tap 1 moves inward by 11.4 to 12.1 mV (7.9 to 9.3 mV
before, with the 20 ohm references alone), at speed 0 by 4.6 to 5.6 mV. Both
are an offset and a gain of the whole ladder, which the endpoint fit of dnl
and inl leaves out and the model reads from the same operating point.

A series switch in every fast segment cannot work at the slow corner. At
ss, 1.08 V, -20 C a 10 um NMOS with its gate at VDD has 14 kohm at 0.55 V and
a 20 um PMOS with its gate at VSS 11 kohm (operating point of one device), so
every switch in the middle of the span is nearly off, and in series with a
75 ohm segment it would undo the tap ratios. That form was not simulated as
a ladder. A fast string joined to every tap through a switch keeps the
ratios, but the half-on switches in the middle left a slow tail on the
taps. The kickback bench (160 MS/s, schematic, 80 fF wires, no VCM
capacitor) gave these figures on the way:

| Fast string tied to the taps by | typical | slow |
|---|---|---|
| transmission gates 4 um / 8 um at every tap | 1.06 mV | 4.14 mV |
| tap 8 direct, transmission gates 12 um / 24 um at the others | 1.17 mV | 2.91 mV |
| the same, 16 um / 48 um, PMOS well on its tap | | 3.10 mV |
| tap 8 direct, no other switch | | 2.44 mV |
| tap 8 direct, switches at taps 1 to 3 and 13 to 15 | | 2.21 mV |

The residue at slow was bow-shaped and followed VCM, which moves by 10 to
20 mV in P1 and is still 2.5 mV low at the sampling edge. With the VCM
capacitor of the next section (20 pF) and the fast string at 1.2 kohm rather
than 1.7 kohm, slow came to 1.30 mV in a design run (80 fF lines), and the final netlists
give the figures below.

| Kickback bench, schematic | typical | slow | fast |
|---|---|---|---|
| 160 MS/s, speed 1, before (Run CI) | 0.32 mV | 1.43 mV | 0.22 mV |
| 160 MS/s, speed 1, split ladder and VCM capacitor | 0.65 mV | 1.04 mV | 0.13 mV |
| 40 MS/s, speed 0, split ladder and VCM capacitor | 0.09 mV | 0.10 mV | |


## Power with the split ladder

Power bench, typical, schematic, 16 conversions, with the split ladder, the
127 fF lines and the VCM capacitor:

| Part | 160 MS/s | 40 MS/s |
|---|---|---|
| VDD, all of it | 3.443 mW | 0.890 mW |
| of which preamp tails, 15 x 105 and 15 x 25 uA at 1.2 V | 1.89 mW | 0.45 mW |
| ladder, VREFP and VREFN | 0.323 mW | 0.110 mW |
| VCM | 0.098 mW | 0.026 mW |
| IBIAS | 0.004 mW | 0.004 mW |
| total | 3.868 of 4.0 mW | 1.029 of 1.2 mW |
| reserve | 0.132 mW | 0.171 mW |

At 40 MS/s the ladder gives back 0.135 mW and the wider pitch takes 0.022 mW
of VDD. At 160 MS/s the fast string adds 0.047 mW and the pitch 0.088 mW.
The reserve at 40 MS/s is what the review asks to keep for the extracted
slices' own wire.

## VCM held inside the macro

The kickback bench reads each tap against VCM where p1eh falls through VDD.
At fast, before the capacitor (kickback bench, fast, speed 1, schematic,
with VCM, p1eh, p1eb, p1ebd, the clamp boost's copy and taps 1, 8 and 15
saved):

- VCM is never at its rest level in P1. It rises by up to 32 mV as P1
  starts, then sits 2 to 3 mV low and recovers slowly. At 0.1 ns before the
  edge it is still 1.1 mV low. The clamp boost recharges its copy of VCM
  through 520 ohm, and the copy averages 0.63 V, so VCM carries about
  0.14 mA through the bench's 20 ohm and sits 2.7 mV low on average;
- from the rise of P1EB to the p1eh crossing (70 ps) VCM falls by another
  14.8 mV, and the pin's 20 ohm delivers about 29 fC in that time and 70 fC
  within 150 ps;
- taps 1 and 15 move by 4.8 mV and tap 8 by 12.8 mV, with VCM, so over the
  four edges the end taps read 12.0 mV against VCM and tap 8 4.6 mV.

Holding 30 to 70 fC to 2 mV or less takes 15 to 35 pF. The capacitor sits in
the ladder block, which both ip/caurex.sp and the slice fixture instantiate,
so the fixture's VCM is loaded as the macro's. Three attempts were made
(kickback bench, 160 MS/s, speed 1, schematic):

1. 10 pF at the VCM pin with the split ladder of the second row above (slow):
   0.8 to 2.8 mV against VCM, kickback 2.72 mV.
2. 30 pF the same way (slow): 0.5 to 4.3 mV, kickback 2.40 mV. VCM now
   holds, and the middle taps move by themselves at the edge.
3. 20 pF (four cap_cmim of 57.7 um x 57.7 um, 13,300 um2) in the ladder
   block, with the final ladder: 0.40 to 2.20 mV at fast, 0.32 to 2.90 mV at
   typical and 0.22 to 3.49 mV at slow, against 4.6 to 12.0, 1.4 to 8.9 and
   0.3 to 5.2 mV before. At 40 MS/s, speed 0, it reads 1.0 to 5.3 mV at
   typical and 1.2 to 5.8 mV at slow.

The 2 mV target is met at fast except at tap 1 (2.20 mV) and tap 15
(2.08 mV), and missed in the middle of the ladder at typical and slow. Two
terms are left. VCM sits 4.0 mV below its rest level at the edge at every
corner (edge_vcm 0.6960 V). Of that, 2.8 mV is the pin's mean current
(0.14 mA at 160 MS/s, power bench) through the bench's 20 ohm, which no
capacitor changes. It is common to every slice, and the dummy side of each
samples the same VCM, so we expect it to leave the thresholds alone, but
that was not measured on its own. The taps themselves move by up to 5.8 to
7.6 mV at the edge (edge_error_mv) while VCM holds, most in the middle of
the ladder, whose impedance at 40 MS/s is the tap string's alone. vcm_edge
stays on the pending list.

The threshold bench at tap 8 (speed 1, no mismatch, bisection bracket
0.31 mV) gives the slice's threshold against its tap. At slow the
re-based wire loads move it, not the ladder or the capacitor (design runs
are the bench's own deck with one part swapped):

| Threshold bench, tap 8, speed 1, slow | 80 fF lines | 127 fF lines |
|---|---|---|
| old ladder, no VCM capacitor | +0.79 mV (HEAD before these changes) | +3.60 mV (design run) |
| split ladder, no VCM capacitor | | +3.82 mV (design run) |
| old ladder with the VCM capacitor | | +2.66 mV (design run) |
| split ladder with the VCM capacitor | +0.07 mV (design run) | +2.88 mV |

At typical the final netlists give 0.00 mV against the tap (+0.79 mV
before), and the tap itself sits 0.78 mV low (above).

## Slow-corner slice after the wire re-base

With the clock lines at 127 fF, the model characterisation of the linearity
bench fails at slow, speed 1: slice 8 misses the 1 mV decision step at the
third strobe ("THERM missed the step at rising edge 3", linearity bench,
slow, speed 1, schematic), so dnl and inl at slow, speed 1 are not measured.
At speed 0 the same run completes (dnl 0.016, inl 0.016 LSB, linearity
bench, slow, speed 0, schematic). The
threshold bench at tap 8 moves from +0.79 to +3.60 mV against its tap with
the old ladder and no capacitor (table above). The slice's steady threshold
from a fresh start and its threshold in continuous clocking then differ by
more than 1 mV.

The characterisation deck of slice 8 at slow, with one part swapped at a
time (split ladder and VCM capacitor in all of them):

| Lines at 127 fF | Steady threshold against the tap | 1 mV decision step |
|---|---|---|
| none | +1.1 mV | met |
| p1eh and p1ebd | +1.1 mV | met |
| p1s and p1sb | +1.1 mV | missed |
| strobe and strobeb | +1.1 mV | missed |
| all but p1eh and p1ebd | +3.9 mV | met |
| all | +4.2 mV | missed |
| all, with 1 pF of cap_cmim on every tap | +3.3 mV | met |

The old ladder without the capacitor misses the step as well with all lines
at 127 fF (+5.0 mV), and meets it with the netlists of HEAD (+1.8 mV). No single
line explains it. The loads slow the P1S and strobe edges at slow, and the
slice's continuous-clocking threshold is that close to the 1 mV step. The
drivers of those lines are in the clock generator, outside the macro's top
level, so this is open: the slow-corner linearity, yield and agreement runs
will fail until the clock lines are driven for the drawn pitch.

## Bootstrap within the device rating

The bootstrap cell now drives the gate of its top PMOS between VDD and the
bottom plate (phi through a PMOS to VDD and an NMOS to the plate, with a
weak hold from the boosted gate), so in the on phase that oxide carries the
capacitor's own voltage. The plate is held at VSS for one more gate (phibd)
after the top PMOS opens, and the gate is pulled down only once phib and
phibd are both high. The same cell serves the 15 P1 switches (k = 1), the
input bootstrap and the clamp boost (k = 4 each).

Runs behind the figures (schematic, `make devvolt` and the benches named):

| | before | after |
|---|---|---|
| devvolt, fast, largest of taps 1 and 15 and both speeds | 1.850 V (slice P1 xmtop) | 1.573 V (clamp boost xmtopoff Vds) |
| devvolt, slow | 1.724 V | 1.40 V (first cell, not rerun on the final one) |
| planted fault (old gate on phib), devvolt, fast, tap 15, speed 1 | | 1.775 V, caught |
| power bench, typical, 160 MS/s | 3.72 mW | 3.958 mW |

Failures met on the way, each with its cause and fix:

- Gate on the plate alone, same sizes. The top PMOS had only the plate
  voltage as drive, and at slow the input bootstrap's gate line rose in about
  1.4 ns instead of 0.4 ns. The precharge PMOS, whose gate is the switch
  gate, stayed on while the kick lifted the plate, and returned the
  capacitor's charge to VDD. slicewave at slow, tap 8, speed 1: the latch
  input moved 55.5 mV in the last 0.5 ns (13.5 mV before). Fix: the top PMOS
  twice as wide and the plate held at VSS until the gate has started to rise.
- Supply current. The first working cell (three phases, top PMOS three
  times wider) took 0.60 mW of the bootstraps at 160 MS/s against 0.27 mW
  before (separate supply sources per cell in a copy of the power deck),
  and power_160 read 4.14 to 4.20 mW. A single cell alone at 160 MHz used
  95 fJ a cycle against 44 fJ; no one device held the difference, the added
  phase inverters and the top PMOS gate node took most of it. Fix: the third
  phase removed, the pull-down and top PMOS narrower, and the clamp boost and
  input bootstrap at a width factor of 4 rather than 10 and 6.
- Width factor 4 in the clamp boost let its bottom plate follow the charging
  p1eh line to -0.35 V at fast before the kick (kicked on the third phase),
  and the top PMOS gate followed it: 1.69 V across xmtopoff. Fix: the kick
  on phi, as a weak pair in series, so the plate is lifted as soon as phibd
  lets it go (1.57 V).
- A gate on phib with a PMOS diode to limit its low level kept 1.40 V at
  fast, but at slow the diode's threshold left the input bootstrap without
  drive, and the gain at the strobe fell to 0.85.

The decision bench at slow, speed 1, is the most sensitive check of the
cell. It finds the threshold from a fresh start at the second rising edge
and then alternates 1 mV about it. With the nochain forms of the cell, a
single 0.5 um kick device, or the ladder's fast string at 1.7 kohm, the
threshold at the third edge sat 1 to 1.5 mV from the one found at the
second, and THERM missed the toggle. The final cell gave 1.155 ns there
(decision bench, slow, speed 1, schematic); the margin was small and is
recorded as such. The bench itself was then found at fault: its timed steps
stood about 0.1 mV over the steady threshold, not 1 mV (design notes, model
characterisation at slow, speed 1), and with its search read at the third
edge the same corner gives 1.052 ns.

## P2 settling at the slow corner

The latch input moved 13.5 mV in the last 0.5 ns before the strobe at slow
(slicewave, tap 8, speed 1, before this change), and 26.6 mV with the first
form of the new bootstrap. The kick is the same on both preamp inputs at
first: the P1 NMOS and the P2 PMOS switch while both bottom plates float,
and both fall by about 120 mV. It then recovers through the P2 switches,
whose sources differ (VIN near the tap on the Cs side, VCM on the dummy
side), so the two plates come back at unequal rates. With VIN at 0.6 V the
dummy's P2 PMOS conducts several times more than the Cs side's at
ss, 1.08 V, -20 C.

| Attempt | slicewave, tap 8, speed 1: slow / typical / fast | What else moved |
|---|---|---|
| 1. dummy plates on the tap in both phases | -0.11 / -0.41 / -0.18 mV, every corner and speed within 0.41 mV | kickback at slow 6.08 mV (limit 2.0): each tap carries a second Cs in P1E, and the ladder settles twice as slowly. Rejected |
| 2. P2 gates from a bootstrap on a quiet copy of VCM, dummies on VCM | +21.7 / -1.27 / -2.42 mV | the copy's recharge through 520 ohm pulls VCM, which the dummies see for about 1.25 ns. Rejected |
| 3. P2 opens as P1 closes (no gap), input bootstrap on VIN | +2.19 / -0.97 / -1.15 mV, and -0.10 / -1.33 / -1.45 mV with 1.2 pF of input capacitor after the wire re-base | kept |

Final netlists (slicewave, `make budget`'s runs, schematic), mV moved in the
last 0.5 ns at taps 1 / 8 / 15:

| corner | speed 1 | speed 0 |
|---|---|---|
| typical | -4.16 / -1.73 / +0.09 | -0.08 / -0.03 / -0.01 |
| slow | -12.1 / +9.14 / +8.54 | -0.29 / -0.20 / -0.11 |
| fast | -1.59 / -1.78 / -2.28 | +1.13 / -0.32 / -1.54 |

- The wire re-base to 127 fF made the input bootstrap the limit: with
  600 fF its gate line lost level and speed, and slow moved to +14.7 mV. Only
  p2h among the eleven lines did this (one line at a time back at 80 fF).
- The power row then took the input bootstrap back to 860 fF at k = 4, and
  slow at tap 8 went from -0.10 to +9.14 mV. The 1 mV target is met at
  speed 0 but not at speed 1 after three attempts; the best figures are the
  third attempt's above.
- Gain at the strobe (tap 8, speed 1): 4.40 / 4.90 / 3.53 at typical / slow
  / fast. The latch common mode at the strobe sits -7.0 / -6.1 / -27.3 mV from
  VCM at speed 1 and +2.2 / +10.3 / -27.4 mV at speed 0, so the 5 mV target
  is missed at fast and at slow, speed 0.
- The memory term (memory bench at taps 1, 8 and 15, every corner and both
  speeds) stays within 0.18 mV except slow, speed 1, tap 15 after a sample
  at VREFN: +1.14 mV against the 0.5 mV target.
- Decision at slow, speed 1: 1.155 ns (1.20 ns before; target 1.05 ns), on
  the bench's earlier search, whose timed steps were well under 1 mV at this
  corner; with the search read at the third edge, 1.052 ns (design notes,
  model characterisation at slow, speed 1).

The overlap joins the tap to VIN through two switches for about one gate
delay at the start of P2. The reference is already held on the top plates
since P1E, and the kickback bench (tap error before the next sampling
edge) reads 1.38 mV at slow.

## Power with the final netlists

Power bench, typical, schematic, on the final netlists:

| | 160 MS/s | 40 MS/s |
|---|---|---|
| total | 3.958 mW | 1.050 mW |
| reserve to the limit | 0.042 mW | 0.150 mW |

The 40 MS/s reserve is 0.14997 mW, 30 nW short of the 0.15 mW asked for the
drawn slices. The bootstraps' supply current, the wire at the drawn pitch
and the ladder's fast string (0.8 kohm at 160 MS/s) use the room at
160 MS/s, where the reserve was 0.28 mW before.

The tap string's segments were then drawn 2.56 um long rather than 2.33 um:
163 ohm a segment rather than 150 ohm (operating point of one rppd at
typical), 2.6 kohm for the string, and 0.82 kohm with the fast string at
SPEED = 1. The string's always-on end devices shrink in the same ratio
(184 um NMOS and 276 um PMOS), so both strings still lose the same fraction
of the span at their ends. The power bench (typical, schematic, design runs)
then gives:

| | 160 MS/s | 40 MS/s |
|---|---|---|
| total | 3.952 mW | 1.042 mW |
| reserve to the limit | 0.048 mW | 0.158 mW |

Kickback at 160 MS/s (design runs, schematic) reads 0.93 / 1.49 / 0.33 mV at
typical / slow / fast, against 0.84 / 1.38 / 0.29 mV before; the limit is
2 mV.

## Power with the encoder as load

The power bench left THERM[15:1] and DCLK open, so the charge that the SR
stages and the clock generator put into the encoder's inputs and their wire
was not counted, and power_160 passed with 0.048 mW to spare. The bench now
loads each THERM line with three NAND inputs of the encoder and 20 fF of
wire, and DCLK with the clock inputs of four flops and 30 fF, all on a supply
of their own that is not counted (benches/encoder_load.inc). With that load
the circuit of commit 895e5e7 gives 3.993 mW at 160 MS/s and 1.052 mW at
40 MS/s (power bench, typical, schematic, `signoff sim` at commit 6384079),
against 3.952 and 1.042 mW with the outputs open. The bench counts the power
that enters the pins. A 132-conversion run of the same deck with the
converter bench's sine (61/128 of the clock, -0.5 dBFS; design run, typical,
schematic) gives 3.994 mW over conversions 36 to 132 at the pins, and
4.017 mW counted as the sources deliver it, with the references' 20 ohm and
the whole 10 uA of IBIAS from VDD, over the 4 mW limit. With the fix below
the same runs give 3.934 and 3.957 mW.

The bench's 16 conversions (conversions 4 to 20 of a 7/16 sine) stand for
the settled circuit. A 100-conversion run of the same deck gave 3.9951 mW in
that window and 3.9970 to 3.9979 mW in each later window of 16 conversions
(design run, typical, schematic, an earlier form of the load with four
devices a NAND input, 2 uW above the final one).

Where VDD's 3.59 mW went at 160 MS/s (the same deck with a 0 V source in the
supply of each instance, before the fix, earlier form of the load):

| Part | mW |
|---|---|
| 15 preamps | 1.833 |
| clock generator | 0.671 |
| of which the drivers of p1b, strobe, strobeb, p1sb, p1ebd, p2b and p1s | 0.079, 0.075, 0.069, 0.067, 0.060, 0.059, 0.048 |
| 15 latches | 0.550 |
| 15 P1 bootstraps and switch gates (samplers) | 0.179 |
| clamp boost | 0.129 |
| input bootstrap | 0.099 |
| 15 SR stages with THERM | 0.067 |
| replica latch and SR stage | 0.049 |
| bias | 0.013 |

Each clock driver charges its line's switches and wire; its own drain and
gate are a few per cent of that, so smaller drivers would buy little and
slow the edges. The latches, SR stages and samplers are part of the drawn
slice. That leaves the ladder's fast string (about 0.21 mW at SPEED = 1) and
the preamp currents. Both were tried (power bench, typical, schematic, with
the load; kickback bench at slow, schematic):

| Change | power_160 | What else moved |
|---|---|---|
| fast string 1.35 kohm (segments 2.29 um long, end switches scaled) | -0.017 mW | kickback at slow 1.65 mV (1.49 mV before), VCM error at slow 4.53 mV (4.37) |
| fast string 1.4 kohm | -0.022 mW | kickback at slow 1.71 mV |
| fast string 1.5 kohm | -0.031 mW | kickback at slow 1.82 mV, VCM error at slow 4.68 mV |
| bias diode 4.12 um rather than 4 um | -0.060 mW | power_40 -0.016 mW; preamp gain at fast 6.52 / 8.44 (6.66 / 8.55 before), at ff, 1.08 V, 85 C 6.43 / 7.53 (6.52 / 7.59), at typical 7.88 / 9.80 (8.01 / 9.89), speed 1 / speed 0 |

The ladder would spend most of the kickback margin for half the saving, so
the bias diode is now 4.12 um. The tails carry 24 and 78 uA and the bleeds
7.8 and 24 uA, 97 % of their width ratios to the 10 uA of IBIAS. The plan
keeps the preamp current off the list of power levers at SPEED = 0, where the
specification fixes it at a quarter of the 160 MS/s current. The diode sets
both speeds, so the quarter holds.

The drawn slice carries two listed misses, so the change was also run with
the extraction of the present slice layout in place of every slice's
schematic (build/caurex_layout.toml, a copy of signoff/caurex.toml with a
[[cell]] entry for the slice's layout; `signoff sim` at commit 6384079 and
with the diode change, no mismatch, speed 1):

| Drawn slices | Before | After |
|---|---|---|
| threshold bench, error at typical / slow / fast | -0.16 / +4.22 / +0.16 mV | -0.16 / +4.53 / +0.16 mV |
| decision bench, typical / slow / fast | 1.086 / 1.728 / 0.826 ns | 1.087 / 1.726 / 0.827 ns |
| kickback bench, typical / fast (at slow p1eh never rises above VDD and the bench finds no edge) | 3.00 / 3.39 mV | 2.96 / 3.39 mV |
| converter bench, SNDR at slow / typical / fast | 7.74 / 18.96 / 25.95 dB | 7.75 / 18.95 / 25.95 dB |
| converter bench, largest code error at slow / typical / fast | 10 / 2 / 1 LSB | 10 / 2 / 1 LSB |
| converter bench at 250 MS/s, typical, SNDR and largest code error | 8.59 dB, 9 LSB | 8.53 dB, 9 LSB |
| power bench, 160 / 40 MS/s | 5.461 / 1.433 mW | 5.401 / 1.417 mW |

The threshold at slow moved by one step of the bench's 0.31 mV resolution,
7 % of its distance from the tap, and nothing else moved by more than 2 %.

## The drawn slice in the converter

The documents described the fifth drawing by its threshold in the threshold
fixture, whose other 14 slices are stand-ins with the schematic's line
loads, and said nothing of a converter built from it. With every slice drawn
(the drawn-slice runs of the previous section) the converter fails to
convert at slow (SNDR 7.75 dB, 10 LSB of code error) and misses SNDR and the
code error at typical (18.95 dB, 2 LSB). Kickback reads 2.96 and 3.39 mV at
typical and fast, and at slow the kickback bench finds no P1E edge, because
p1eh never rises above VDD there. Power is 5.40 and 1.42 mW.

The extraction of one slice carries 766 fF of wire, 44.2 fF of it on p1eh,
40.4 fF on p1b, 44.3 fF on strobe and 107 fF on VCM (sums of the wire
capacitors on each net in the cells.spice of those runs). Over 15 slices
p1eh carries 0.66 pF of wire where the schematic's top level has 127 fF, so
at slow the clamp boost no longer lifts it above VDD. That leaves the NMOS
clamps at most 0.38 V of gate drive at VCM, where the schematic's line gives
them about 0.8 V. The drawn slices also couple onto the lines that all
slices share, and their switched wire costs power. README, datasheet and
signoff/pending now say that the drawn slice is not yet usable.

## CI time with the encoder as load

The clean-clone `bash .ci/run` at commit ce9d83b (8 cores, empty HOME) ended
in SIGNOFF PASS for both configurations and took 73.0 min and 330 CPU
minutes (19652 s user, 127 s system). The spec check of signoff/caurex.toml
took 3686 s and its faults 577 s. For its first 40 minutes two 132-conversion
power runs and one drawn-slice converter run of this session shared the
machine, so the run was not measured alone, and how much of the rise over
the 269 CPU minutes at 7de304c comes from the sharing was not measured. The
power deck carries 34 MOS devices more than before (the encoder's inputs).

## Model characterisation at slow, speed 1

The clean-clone CI run at commit 4493b8c met every row except dnl, inl and
yield at slow, speed 1, which got no value. The linearity and yield benches
first characterise slice 8 at the corner: a steady threshold search from a
fresh start that reads the third rising edge, then a run that holds VIN 1 mV
below that threshold and steps it to 1 mV above at the falling edge after
the second, so THERM must rise after the third strobe. At slow, speed 1 THERM
missed that step.

- The same miss was met on the earlier circuit once the line loads went to
  127 fF, with the P1S or the strobe lines alone at the new load (design
  notes, slow-corner slice after the wire re-base).
- Final strobe, strobeb, P1S and P1SB drivers a third wider, and the earlier
  non-overlapping P1 and P2, each left the miss in place (linearity, slow,
  speed 1, schematic). Neither change was kept.

The waveform then gave the cause. A copy of the characterisation deck of
slice 8 (slow, speed 1, schematic) held VIN at the threshold that the search
had found (0.600252 V) for seven conversions and printed the latch input
difference 20 ps before each strobe:

| Strobe | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|
| latp - latn | -0.24 mV | +2.02 mV | -2.43 mV | -2.80 mV | -2.85 mV | -2.86 mV | -2.92 mV |

From the third strobe on, the latch input moves by 0.5 mV in all (0.1 mV at
VIN with a gain of 4.9), so the third edge reads the steady threshold. The
second strobe follows the first autozero from the deck's initial condition,
and its P2 overshoots (+10 mV on the latch input against +4 mV in later
cycles): it sits 4.5 mV, about 0.9 mV at VIN, above the steady reading. With
VIN only 1 mV below the threshold, the second strobe then decided 1, and
THERM was already high when the timed strobe came. The converter and every
other bench run in steady clocking, where this start-up does not occur.

Fix, in the characterisation deck only: the two samples ahead of the timed
ones are held 10 mV below the threshold rather than 1 mV below (the deck's
rail source carries the extra 9 mV and lets go at the same falling edge as
the step). The timed decisions are unchanged: +1 mV after the step and -1 mV
one conversion later, and the 10 mV run is as before. The linearity bench
(design runs, schematic) then gives dnl 0.0159 and inl 0.0341 LSB at slow,
speed 1, with slice 8's 1 mV decision at 1.057 ns, and at typical, speed 1
dnl 0.0098 and inl 0.0106 LSB, the figures of the clean-clone run before the
change (0.010 and 0.011 LSB). Both runs were made before the tap string was
lengthened (power section above).

The decision bench had the same flaw in a worse form. Its search read the
second edge, and its timed steps went 1 mV either side of that reading, so
at slow, speed 1 the step at the third strobe stood only about 0.1 mV over
the steady threshold. The 1.155 ns of the clean-clone run at 4493b8c was
therefore the delay at well under 1 mV, and the bench sat on a knife edge:
with the final ladder and KLU it missed the toggle altogether ("THERM missed
the toggle at rising edge 3", decision bench, slow, speed 1, schematic). Its
search now reads the third edge, and its two warm-up samples sit 10 mV below
the threshold, as in the characterisation deck. The decision bench at every
corner and speed (design run, schematic, final netlists):

| decision_time | typical | slow | fast |
|---|---|---|---|
| speed 1 | 0.699 ns | 1.052 ns | 0.543 ns |
| speed 0 | 0.695 ns | 1.035 ns | 0.529 ns |

The later search reads cost the bench about 60 % more CPU (search runs of
2.5 rather than 1.5 periods).

The extracted slice's decisions row of signoff/slice.toml (eight cycles at
5 mV either side of the tap, 160 MS/s) gave no wrong decision at any corner
in a run of `signoff run signoff/slice.toml` on a clean clone at the final
commit, so it left signoff/pending. The check deck now includes the clamp
boost, which the fixture instantiates.

## CI time of this landing

The clean-clone `bash .ci/run` at commit 4493b8c (8 cores, empty HOME)
took 44.0 min and 228 CPU minutes (13612 s user, 78 s system), against
32.6 min and 170.7 CPU minutes at the previous landing. About half of it
ran beside design runs of this session's own on the same machine, so the
wall time and, through shared caches, part of the CPU time are high. The run
ended in SIGNOFF FAIL for signoff/caurex.toml on the rows above, before they
were listed as pending, so signoff/slice.toml was run on its own afterwards
(SIGNOFF PASS, 27 s).

## CI time of the final circuit

Two single-bench comparisons show where CI's CPU went with this issue's
circuit. Each pair ran at the same time on the same machine, one ngspice
thread each (`signoff sim`, user plus system time of /usr/bin/time):

| Bench, typical, schematic | Commit 3f69391 (previous landing) | This circuit |
|---|---|---|
| converter, 160 MS/s, speed 1 (the transient alone; both runs lacked the encoder's cosim library) | 1183 s | 1313 s |
| threshold, 3 mismatch samples, speed 1 | 65.2 s for 18 search runs, 3.6 s a run | 60.4 s for 16 search runs, 3.8 s a run |

The converter deck costs 11 % more and each threshold run 5 % more: the
bootstrap cell has twice the devices, and the split ladder and the VCM
capacitor add their own.

KLU, which the converter deck already used, was then tried on the other
transistor decks, each pair again side by side (same tree, with and without
`klu` on the deck's .option line):

| Bench, schematic | Without KLU | With KLU | Figures |
|---|---|---|---|
| threshold, typical, speed 1, 3 samples | 60.4 s | 52.0 s | the same to every printed digit |
| linearity (model slice decks), typical, speed 1 | 131.9 s | 124.7 s | the same |
| kickback, typical | 170.1 s | 139.6 s | the same |
| decision, typical, speed 1 | 32.2 s | 29.0 s | the same |
| devvolt, fast, four runs | 72.8 s | 70.5 s | the same |
| power, typical | 495.5 s | failed | the 40 MS/s run's operating point failed (timestep too small) |

KLU is kept on every deck of the table but the power bench.

The clean-clone `bash .ci/run` at commit 7de304c (8 cores, empty HOME, no
other run on the machine) ended in SIGNOFF PASS for both configurations and
took 52.2 min and 269 CPU minutes (16062 s user, 102 s system). The spec
check of signoff/caurex.toml took 2562 s and its faults 482 s. The table sums
each bench's runs from the first file of a run folder to its last, which is
wall time while up to eight runs shared the machine:

| Bench | Runs | Minutes in all | Each run | Same sum at 3f69391 |
|---|---|---|---|---|
| converter | 4 | 100.1 | 25.0 min | 56.1 |
| threshold | 180 | 60.0 | 20.0 s | 46.3 |
| agreement | 1 | 26.2 | 26.2 min | 14.0 |
| yield | 2 | 19.9 | 10.0 min | 15.0 |
| linearity | 6 | 16.1 | 2.7 min | 11.4 |
| ladder_segment fault (linearity) | 6 | 15.9 | 2.7 min | 10.8 |
| power | 2 | 9.2 | 4.6 min | 5.5 |
| kickback | 3 | 6.9 | 2.3 min | 5.3 |
| decision | 6 | 5.2 | 52 s | 2.2 |
| flow | 1 | 1.7 | 1.7 min | 1.5 |
| devvolt and its bootstrap_gate fault | 8 | 2.8 | 21 s | |
| encoder, preamp, speed_polarity and encoder_bubble faults | 16 | 0.7 | | 0.3 |

Side by side on a lightly loaded machine the converter deck costs 11 % more
than at 3f69391 (table above), but in CI each converter run took 79 % longer.
The runs of CI share the machine's caches and memory with seven others, and
the larger netlists (bootstraps, split ladder) suffer more from it; that was
not measured on its own. The agreement bench starts last and ends last, so
it sets CI's wall time. CI's CPU rose against both the previous landing
(171 CPU minutes) and the first run of this issue (228 CPU minutes at
4493b8c, with design runs beside it); ci_time stays pending.

## Symmetry in mV at VIN

layout/symmetry.py now refers each p/n coupling difference of the extracted
slice to VIN. A row is the difference times the swing of the third net over
the window in which the pair floats, over the node's capacitance, over the
gain ahead of the node. The windows run from the end of P1E to the strobe for
inp/inm, from the end of P1E to the decision for outp/outn and latp/latn, and
from the strobe to the decision for dip/din and the decide nodes, which are
held until the strobe. The decision is the instant the decide nodes are VDD/10
apart on the run 1 mV above the tap. The sum over all pairs must stay within 1 mV. Quiet nets (those that
move less than 50 mV in the window) keep their fF limits, and so do dip/din
to the decide nodes. A net the script has no swing for is charged the largest
swing of the slice, 1.66 V on p1eh, and that bound is added to the sum.

The constants come from two schematic runs at typical, speed 1, tap 8:

- `signoff sim design/budget.toml slicewave --schematic --corner typical
  --samples 0 --at speed=1 --out build/sw`. The deck now also writes the latch,
  SR, clock and bootstrap nodes of the runs 1 mV above and below the tap, and
  `python3 design/symmetry_swings.py build/sw/spec/slicewave/typical_speed_1.0`
  prints each net's swing per window and the gain of each pair. P1E ends at
  13.44 ns, the strobe follows at 16.03 ns and the decision at 16.30 ns. The
  gains are 0.670 at inp, 5.31 at outp and 4.38 at latp at the strobe, and
  -22.4 at dip and 63.7 at the decide nodes at the decision. The largest
  swings are p1eh -1.66 V, tapgate -1.51 V and p2h +1.43 V.
- `signoff sim design/budget.toml nodecap --schematic --corner typical
  --samples 0 --at speed=1 --out build/nodecap`, a new bench that holds the
  slice at the integration state and reads each node's capacitance from the
  probe current at 10 MHz. It gives 208.4 fF at inp, 52.6 fF at outp, 68.7 fF
  at latp, 35.3 fF at dip and 56.0 fF at decidep, devices only.

On inp and latp the wire divides the signal as much as the disturbance, so a
difference there costs the same whatever the wire. On the preamp inputs 1 fF
against a net that swings 1 V is 7.2 mV at VIN, so p2h at 0.5 fF is 5.1 mV
(the plan estimated 5 mV). On latp/latn the strobe at 0.2 fF is 0.80 mV (the
plan estimated 1.0 to 1.3 mV). At today's dip node the same model gives
0.92 mV of threshold per fF of supply load difference, from a 1.04 V fall of
dip by the decision, where symmetrising the first drawing's extraction gave
about 1.25 mV.

Today's drawing (`make layout`, `signoff run signoff/slice.toml` with SIGNOFF
PASS, then `signoff extract signoff/slice.toml --to build/extracted` and
`python3 layout/symmetry.py`) fails, as expected before the redraw:

| Figure | Today's extraction | Target |
|---|---|---|
| sum at VIN | -2.30 mV | within 1 mV |
| inp/inm, outp/outn, latp/latn, dip/din, decide | +0.03, +0.61, -2.51, -0.16, -0.26 mV | |
| bound from nets of unknown swing (resistor joints on the preamp outputs that reach no named net) | 0.07 mV | |
| couplings over their fF limit | 12 | 0 |
| wire on dip, din, decidep, decidem | 16.0, 14.5, 15.2, 14.6 fF | 5 fF each |
| wire on qbar, qint, n1, n2, qbuf | 9.4, 13.3, 3.6, 4.0, 8.8 fF | 5 fF each |
| wire on outp, outn beyond devices and Cc | 45.5, 44.5 fF | 5 fF each |

Most of the sum is on latp/latn: its couplings to din and dip differ by 0.31
and 0.20 fF (-1.01 and -0.67 mV at VIN, dip and din fall about 1 V before the
decision), and the strobe reaches latn 0.16 fF more than latp (-0.63 mV). The
fF limits fail on inp to VSS (1.9 fF), inp to outp against inm to outn (1.3
fF), each input to the other side's bottom plate (1.1 fF), dip to VSS and VDD
(1.2 and 0.2 fF) and dip/din to the decide nodes (0.5 and 0.4 fF), among
others. The swings and gains are the schematic's at typical only. The slow
corner, where the plan judges the drawing first, has not been run for them.
The outp/outn rows take a disturbance as lasting to the decision, although
RL pulls the outputs back within the window, so they are an upper bound.

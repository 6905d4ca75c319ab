Design review
=============

The plan was reviewed before design work by working concrete cases through it
(headroom, range, stability and start-up at the worst corner, the logic's
sequences and the CPU time of the longest run). Each fault that could be shown
is listed below with its failing case, the fix and the run that covers it.
Findings 1 to 9 come from the first review of the plan. Cases 10 to 12 come
from a second reading of the plan and the specification, and were checked
against the first-cut circuit. Cases 13 to 18 come from the review of the
revised slice budget, case 13 from the slice waveform of the first cut.
Case 19 comes from the extracted slice of the first layout, and cases 20 to 24
from a review of the revised plan's layout, clamp, power and simulation
budget sections.

Status is one of: *met* (the covering run passes), *open* (the run exists and
misses, or has not been run yet, and the row is on the pending list), *not
built* (the covering bench or part does not exist yet, and is on the pending
list), *not needed* (the case concerns a part that was not built, because
the design met its row without it).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 22 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - Autozero memory. The preamp drives all of Cc with the latch side
       clamped, so the autozero time constant is about 0.75 ns, not 0.35
       ns. A 2.5 ns autozero phase leaves several mV of the previous
       sample on Cc, which a fresh-start bisection never sees.
     - serious
     - P1S shorts the preamp outputs at the start of P1, and P1E runs
       until t_d after the falling CLK edge.
     - memory bench of make budget at taps 1, 8 and 15, both speeds and
       every corner (design notes, memory term); the agreement bench
       measures the threshold after a sample at each rail at taps 1, 8
       and 15 and the model carries it; sndr and function at every
       corner
     - met
   * - 2
     - Switches dead at mid-scale at the slow corner. A plain
       transmission gate reaches 12.9 kohm at 0.55 V at ss, 1.08 V, -20
       C, so the P2 tracking delay moves with VIN by about 0.4 ns.
     - serious
     - P1 and P2 get a bootstrapped NMOS gate, and the bootstrap now
       lifts its bottom plate at once through a kick NMOS. P1E gates at
       VCM, first plain and PMOS-dominant, are now NMOS with a gate
       boosted from a copy of VCM (case 22).
     - switch bench at typical and slow (design notes); sndr and
       function at slow
     - met
   * - 3
     - Preamp gain below 6 at the fast corner, where gm/ID and RL are
       both lowest.
     - serious
     - Pair of L = 0.45 um, bleed sources of L = 1.5 um with about 0.3 V
       across, RL of 20 kohm.
     - preamp_gain at every corner and both speeds (6.7 at fast, speed
       1, schematic)
     - met
   * - 4
     - Threshold budget attenuation. With the pair, switch and wire
       capacitance counted, the capacitive dividers ahead of the latch
       are 0.66 to 0.81, so the latch term alone reaches 2.2 to 4 mV.
     - serious
     - Cs = 150 fF, latch offset of about 5 mV referred to the preamp
       output, budget taken at the fast corner with a design target of
       2.5 mV.
     - threshold_sigma (schematic); the error-budget runs of make budget
     - met
   * - 5
     - Clock drive under-budgeted. About 4 pF of switched gate and wire
       puts power_40 at 1.13 to 1.36 mW against 1.2 mW.
     - serious
     - Ladder of 1.0 kohm, switches sized to their loads, small
       VCM switches, every clock line budgeted from its netlist load,
       preamp tails of 105 and 25 uA.
     - power_160 and power_40, with each supply printed
     - met
   * - 6
     - Reference drop. 20 ohm sources against an 800 ohm ladder move the
       end taps by 10 mV, and a full-scale sine overloads the converter.
     - serious
     - Ladder of 1.0 kohm since the slice revision, for kickback (about
       10 mV at each end), sine at -0.5 dBFS, INL by endpoint fit.
     - kickback at every corner; sndr; dnl and inl of the linearity
       bench, which takes the taps from the ladder's operating point
     - met
   * - 7
     - CI time. The runs that rows, samples, corners and faults imply
       come to about 260 CPU minutes.
     - serious
     - Per-run CPU targets (threshold 12 s and 20 s, converter 12 min),
       one search per tap in the linearity bench, CI time recorded at
       each landing.
     - CI time in the closing note of each landing. With the model
       benches and all five faults a clean-clone CI run took 51 min on 8
       cores, and after the bench cuts of case 24 32.6 min and 170.7 CPU
       minutes (design notes, CI time after the bench cuts)
     - open
   * - 8
     - The decision bench could not measure. With a constant overdrive
       the SR stage toggles at most once, from an undefined start.
     - moderate
     - After two full cycles the overdrive alternates every cycle around
       the measured threshold, and a missing crossing fails the run.
     - decision_time, which now measures at all six runs
     - met
   * - 9
     - Hold time against latch integration. A gate-chain hold shrinks at
       1.32 V while the latch integration time grows.
     - moderate
     - P2 ends on the latch's integration-done signal, with the gate
       delay as a floor.
     - decision and threshold benches at ss, 1.32 V, -20 C (make
       crossings, design notes)
     - met
   * - 10
     - The integration-done signal never comes from a saturated slice,
       so P2 would not end.
     - serious
     - The done signal comes from one replica latch whose inputs are
       tied to VCM for good, followed by three gate delays, and it ends
       P2 for all 15 slices.
     - converter at every corner (every conversion has saturated slices)
     - met
   * - 11
     - The preamp runs out of headroom at fast, hot and low supply, a
       crossing that no locked corner combines.
     - serious
     - PMOS bleed sources carry about two thirds of each side's current.
     - own row preamp_gain_low_supply (ff, 1.08 V, 85 C, both speeds)
     - met
   * - 12
     - At 40 MS/s the code belongs to VIN more than 1 ns before the CLK
       edge, because the preamp output lags a moving input by its
       tracking time constant (about 1.5 ns with 4 RL).
     - moderate
     - The effective sampling instant is to be given for each speed in
       the port table and datasheet, measured with a near-Nyquist input
       at every corner.
     - the converter bench prints the effective sampling delay; make
       converter40 gave -0.81, -0.69 and -0.79 ns at typical, slow and
       fast at 40 MS/s, and the datasheet's port table gives both speeds
     - met
   * - 13
     - Only the Cs side has P1 and P2 switches, so their kick at the
       start of P2 reaches the preamp input as 30 to 44 mV differential,
       and at the slow corner the latch input still carries -39 mV at
       the strobe.
     - serious
     - Matched P1 and P2 switches on the dummy side. A hold-over of one
       long-channel pair, P1E ended by the hold, not by the done path,
       P1 ended two gates after P1E, and a bootstrap that lifts its
       bottom plate at once. The latch input now moves by a few mV in
       the last 0.5 ns at slow.
     - slicewave bench at slow (design notes); threshold_sigma and
       decision_time at slow; sndr at slow
     - met
   * - 14
     - The plan's minimums (alpha_s 0.8, gain 6, alpha_c 0.7) multiply
       to G = 3.36, which leaves the latch term over the design target.
     - serious
     - G at fast is traded against the latch offset, which is now about
       5 mV at the preamp output.
     - slicewave gain and latchoffset benches of make budget
     - met
   * - 15
     - No preamp pair meets alpha_s 0.8, gain 6 at ff, 1.08 V, 85 C and
       six output time constants in P2 at slow at once.
     - serious
     - The alpha_s floor is dropped. Pair of 10 um x 0.45 um with 105
       uA, bleeds of L = 1.5 um.
     - preamp_gain, preamp_gain_low_supply, power_160, power_40
     - met
   * - 16
     - No Cc meets alpha_c 0.7 and P1E of three autozero time constants
       at slow with a 19 kohm output.
     - serious
     - Preamp output resistance of about 16 kohm at slow, and a lighter
       latch input pair of 6 um x 0.3 um.
     - threshold_sigma at slow; the memory and slicewave runs of make
       budget
     - met
   * - 17
     - At slow the 1/1 um P1S equalizer conducts only through its NMOS,
       so a sample at a rail moves the next threshold by about 3 mV.
     - serious
     - Equalizer of 2 um NMOS and 8 um PMOS, which at the preamp's
       output level of about 0.75 V at slow conducts through its PMOS,
       and a P1S of three slow stages (0.6 ns).
     - memory bench of make budget (threshold after a sample at each
       rail)
     - met
   * - 18
     - The fallback's 0.7 mW does not buy a second stage, which needs
       about 1.3 mW at 160 MS/s.
     - moderate
     - The fallback is budgeted at 1.3 and 0.33 mW and is reviewed
       before it is built. One preamp met the threshold row, so it was
       not built.
     - none
     - not needed
   * - 19
     - The slice drawn from the netlist through channel tracks carries 15
       to 45 fF on the comparator's inner nets and p/n differences of 1 to
       2 fF. Extracted, tap 8 sits +6.4, +17.6 and +8.3 mV from its tap at
       typical, slow and fast, and 30 samples give 3.18 mV at slow. The
       done NOR, whose stacked PMOS loads dip and din unequally, hides
       about 0.9 mV of it.
     - serious
     - The done gate is two PMOS stacks in parallel with their gate order
       swapped (schematic, this landing). The comparator core is to be
       redrawn as a mirrored half-cell with cross-quad pairs and short
       latch and SR wiring.
     - layout/symmetry.py on the extraction; threshold_sigma and
       decision_time on the extracted slice at every corner and both
       speeds; the slice's decisions row
     - open
   * - 20
     - Symmetry targets in fF ignore how far the third net swings while
       the pair floats. 0.5 fF on the preamp inputs against p2h is about
       5 mV at VIN.
     - serious
     - symmetry.py is to report each p/n difference as mV at VIN, summed
       within 1 mV, with switching lines kept away from the pairs.
     - symmetry.py's sum; the extracted threshold within 1 mV of the
       schematic's at typical and slow
     - not built
   * - 21
     - 20 fF of wire on each preamp output lengthens the tracking and
       autozero time constants at slow and moves the effective sampling
       delay by about -0.25 ns.
     - serious
     - At most 5 fF of wire on each preamp output, Cc and the equalizer
       at the pair's drains, the strobe delay chosen again on extracted
       slices if the sampling delay moves.
     - function and sndr at every corner with extracted slices (with
       every slice drawn, the converter fails at slow and typical); the
       sampling delay in the datasheet
     - open
   * - 22
     - A fix of the P1E clamps adds charge onto VCM at the edge where Cs
       stores the tap against VCM, and the slice fixture loaded VCM with
       one slice's clamps, so only the converter saw it.
     - serious
     - Sampler clamps are NMOS alone, on a line boosted from their own
       copy of VCM (clamp boost). The latch-side PMOS clamps open two
       gates later, when no top plate samples VCM. The fixture's
       stand-ins carry the clamps, and a trial with PMOS clamps beside
       the boosted NMOS showed the end taps' thresholds 8 to 11 mV off
       through a 21 mV lift of VCM, which this form removes.
     - kickback bench (each tap against VCM at the sampling edge, 1.4
       to 12 mV against a 2 mV target, own pending row); the memory bench
       at taps 1, 8 and 15 (within 0.27 mV at every corner and speed);
       function and sndr
     - open
   * - 23
     - Power at 40 MS/s has 0.10 mW of reserve, and the redraw, the clamp
       fix and top-level wire estimates may add 1.75 to 2.45 pF switched
       a cycle.
     - serious
     - Power table re-based after the clamp fix; the P1E driver and the
       PMOS clamp lines shrank with the NMOS-only sampler clamps;
       top-level estimates are to keep only the wire between slices once
       the slices are extracted.
     - power_160 and power_40: met on the schematic; with every slice
       drawn, both rows are exceeded
     - open
   * - 24
     - CI's own per-run targets add up to about 190 CPU minutes against
       the 100 that a 2-core machine allows, and tolerances cannot close
       it.
     - serious
     - Fewer and shorter runs: the rail searches only in the agreement
       bench, a narrower threshold bisection, the agreement bench's
       converter beside its characterisation, KLU on the converter deck.
     - CI's time and CPU minutes in each closing note (32.6 min and
       170.7 CPU minutes); the ci_time row of signoff/pending until both
       are met
     - open
   * - 25
     - At ss, 1.08 V, -20 C the P2 kick leaves the latch input moving
       13.5 mV in the last 0.5 ns before the strobe.
     - serious
     - Three recorded attempts (design notes, P2 settling at the slow
       corner): dummy plates on the tap (rejected on kickback), P2 gates
       from a copy of VCM (rejected on VCM), and P2 opening as P1 closes
       (kept), with a larger input bootstrap capacitor.
     - slicewave at three corners, both speeds, taps 1, 8 and 15; the
       1 mV target is met at speed 0 and missed at speed 1 (tap 8:
       +9.1 mV at slow, -1.7 and -1.8 mV at typical and fast); decision
       at slow 1.052 ns once the decision bench timed its steps about
       the steady threshold (Run CI at 7de304c); σ at slow, speed 1,
       1.43 mV
     - recorded after three attempts; targets missed
   * - 26
     - The bootstrap's top PMOS carries the whole boosted plate across
       its gate oxide, up to 1.85 V at 1.32 V.
     - serious
     - The top PMOS gate follows the bottom plate in the on phase, the
       plate is held at VSS until the gate has started to rise, and a
       weak kick pair lifts it; a device-voltage bench with an own row
       at fast and a planted fault that restores the old gate.
     - device_voltage: 1.573 V at fast (1.850 V before); the fault reads
       1.775 V and is caught
     - met
   * - 27
     - Power at 40 MS/s has 0.062 mW of reserve before the drawn wire.
     - serious
     - A tap string alone at SPEED = 0 (2.6 kohm after the first
       landing's 2.4 kohm left the reserve 30 nW short) and a fast
       string switched in at SPEED = 1; top-level wire at the 42.2 um
       pitch.
     - power_40 1.042 mW (reserve 0.158 mW); power_160 3.952 mW (Run
       CI at 7de304c)
     - met
   * - 28
     - CI's CPU may not rise with the new bench and its fault.
     - serious
     - The threshold searches take their probes from a prior centred
       near the tap, with the same grid and figures, and KLU on every
       slice deck, with the same figures in 3 to 18 % less CPU.
     - Run CI at 7de304c: 52.2 min and 269 CPU minutes, against 32.6 min
       and 171 CPU minutes at 3f69391; ci_time in signoff/pending
     - open: CI's CPU rose
   * - 31
     - The power bench left THERM and DCLK open. With the encoder's
       inputs as load, power_160 read 3.993 mW.
     - moderate
     - Encoder inputs and wire as the bench's load; bias diode 4.12 um,
       preamp currents 97 %.
     - power_160 (Run CI)
     - met

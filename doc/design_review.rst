Design review
=============

The plan was reviewed before design work by working concrete cases through it
(headroom, range, stability and start-up at the worst corner, the logic's
sequences and the CPU time of the longest run). Each fault that could be shown
is listed below with its failing case, the fix and the run that covers it.
Findings 1 to 9 come from the first review of the plan. Cases 10 to 12 come
from a second reading of the plan and the specification, and were checked
against the first-cut circuit.

Status is one of: *met* (the covering run passes), *open* (the run exists and
misses, or has not been run yet, and the row is on the pending list), *not
built* (the covering bench or part does not exist yet, and is on the pending
list).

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
       clamped, so the autozero time constant is about 0.75 ns, not 0.35 ns.
       A 2.5 ns autozero phase leaves several mV of the previous sample on
       Cc, which a fresh-start bisection never sees.
     - serious
     - P1S shorts the preamp outputs at the start of P1, and P2 starts t_d
       after the falling CLK edge so that P1E is about 3.3 ns at 160 MS/s.
     - memory term in the linearity and agreement benches (not built); sndr
       and function at every corner (met: 24.3 dB and 1 LSB at worst)
     - not built
   * - 2
     - Switches dead at mid-scale at the slow corner. A plain transmission
       gate reaches 12.9 kohm at 0.55 V at ss, 1.08 V, -20 C, so the P2
       tracking delay moves with VIN by about 0.4 ns.
     - serious
     - P1 and P2 get a bootstrapped NMOS gate. P1E gates at VCM stay plain
       and PMOS-dominant.
     - switch bench at typical and slow (design notes); sndr and function at
       slow (met: 24.3 dB, 1 LSB)
     - met
   * - 3
     - Preamp gain below 6 at the fast corner, where gm/ID and RL are both
       lowest.
     - serious
     - Pair sized at ff, 85 C, rppd best case. Half of each load current
       comes from a PMOS bleed source so that RL can double for the same
       drop.
     - preamp_gain at every corner and both speeds
     - met
   * - 4
     - Threshold budget attenuation. With the pair, switch and wire
       capacitance counted, the capacitive dividers ahead of the latch are
       0.66 to 0.81, so the latch term alone reaches 2.2 to 4 mV.
     - serious
     - Cs = 150 fF, latch offset sigma at most 7 mV, budget taken at the
       fast corner with a design target of 2.5 mV.
     - threshold_sigma; design/size.py prints the budget from the netlist
     - open
   * - 5
     - Clock drive under-budgeted. About 4 pF of switched gate and wire puts
       power_40 at 1.13 to 1.36 mW against 1.2 mW.
     - serious
     - Ladder of 1.6 kohm in the plan (1.2 kohm since, for kickback),
       switches sized to their loads, PMOS-dominant VCM switches, every
       clock line budgeted from its netlist load.
     - power_160 and power_40, with each supply printed (met: 2.63 and
       0.83 mW at typical)
     - met
   * - 6
     - Reference drop. 20 ohm sources against an 800 ohm ladder move the end
       taps by 10 mV, and a full-scale sine overloads the converter.
     - serious
     - Ladder of 1.6 kohm in the plan, 1.2 kohm since (about 8 mV at each
       end), sine at -0.5 dBFS, INL by endpoint fit.
     - kickback at every corner (met: 1.87 mV at worst, with 1.2 kohm);
       sndr (met); linearity (not built)
     - not built
   * - 7
     - CI time. The runs that rows, samples, corners and faults imply come to
       about 260 CPU minutes.
     - serious
     - Per-run CPU targets (threshold 12 s and 20 s, converter 12 min), one
       search per tap in the linearity bench, CI time recorded at each
       landing.
     - CI time in the closing note of each landing; the converter takes
       about 12.6 min a run and the threshold bench 12 to 16 s, above the
       targets of 12 min and 12 s; the whole CI took 18 min on 8 cores on a
       clean clone at this landing
     - open
   * - 8
     - The decision bench could not measure. With a constant overdrive the SR
       stage toggles at most once, from an undefined start.
     - moderate
     - After two full cycles the overdrive alternates every cycle around the
       measured threshold, and a missing crossing fails the run.
     - decision_time (measures at five of six runs; at the slow corner and
       speed 1 THERM misses the toggle, and the run fails as it should)
     - open
   * - 9
     - Hold time against latch integration. A gate-chain hold shrinks at
       1.32 V while the latch integration time grows.
     - moderate
     - P2 ends on the latch's integration-done signal, with the gate delay as
       a floor.
     - decision and threshold benches once at ss, 1.32 V, -20 C, outside CI
     - not built
   * - 10
     - The integration-done signal never comes from a saturated slice. With
       VIN 0.25 V from a tap, one latch input sits far below its threshold,
       its input-stage node stays charged, and P2 would never end.
     - serious
     - The done signal comes from one replica latch whose inputs are tied to
       VCM for good, followed by three gate delays of margin, and it ends P2
       for all 15 slices.
     - converter at typical (every conversion has saturated slices)
     - met
   * - 11
     - The preamp runs out of headroom at fast, hot and low supply, a
       crossing that no locked corner combines.
     - serious
     - PMOS bleed sources carry half of each load current, which cuts the
       drop to about 0.37 V.
     - own row preamp_gain_low_supply (ff, 1.08 V, 85 C, both speeds)
     - met
   * - 12
     - At 40 MS/s the code belongs to VIN more than 1 ns before the CLK edge,
       because the preamp output lags a moving input by its tracking time
       constant (about 1.5 ns with 4 RL).
     - moderate
     - The effective sampling instant is to be given for each speed in the
       port table and datasheet, measured with a near-Nyquist input at every
       corner.
     - the converter bench prints the effective sampling delay
       (sampling_delay_ns); it has run at 160 MS/s only, and the 40 MS/s
       run with a near-Nyquist input is not made yet (own pending row)
     - open

# Caurex datasheet

Caurex is a 4-bit flash ADC macro on IHP SG13G2 for the coarse stage of a
pipelined or subranging converter. Fifteen slices compare the input with the
taps of a 16-segment rppd ladder. Every preamplifier is autozeroed once a
cycle with output offset storage, so the threshold error is set by the latch
offset over the preamplifier gain and by switch charge injection, and not by
the input pair. The macro runs from one 1.2 V supply on sg13_lv devices. The
SPEED pin selects 160 MS/s, or 40 MS/s at a quarter of the preamplifier
current. A registered thermometer-to-binary encoder with bubble correction
(rtl/encoder.sv) turns THERM into CODE.

## Block diagram

```
 VREFP ─┬─ R ─┬─ R ─ ... ─ R ─┬─ VREFN        CLK, SPEED ─▶ clockgen ─▶ STROBE P1 P1S P1E P2
        │    tap1           tap15              IBIAS ─▶ bias ─▶ tail and bleed gate lines
 slice k (15 of them):
   tap k ─P1*─┐    ┌─P1E─ VCM             ┌─P1S─┐
   VIN ──P2*──┴─Cs─┴─▶ preamp (+) ────────┴─────┴─▶ Cc ─┬─▶ double-tail latch ─▶ NOR SR ─▶ THERM[k]
   VCM ─────────Cs'─┴─▶ preamp (−)                       └─P1E─ VCM
   * transmission gates whose NMOS gate is bootstrapped
 replica latch on VCM ─▶ integration done ─▶ end of P2 for all slices
 P1E ─▶ clamp boost on its own copy of VCM ─▶ boosted gates of the NMOS P1E clamps
 THERM[15:1], DCLK ─▶ encoder (bubble correction, registered on DCLK) ─▶ CODE[3:0]
```

## Ports

| Port | Direction | Value | Description |
|---|---|---|---|
| VDD, VSS | supply | 1.2 V (1.08 to 1.32 V) | one supply for the analog blocks, latches and clocks |
| VIN | input | 0.35 to 0.85 V | single-ended input (1 LSB = 31.25 mV), characterised with a 50 ohm source |
| VREFP, VREFN | input | 0.85 V, 0.35 V | references, characterised with 20 ohm sources |
| VCM | input | 0.70 V | common mode of the preamplifier and latch inputs during autozero, characterised with a 20 ohm source; it carries a steady draw, so a weaker source pulls it low |
| IBIAS | input | 10 uA into the macro | reference current of the tail mirror |
| CLK | input | 160 or 40 MHz, 50 % duty | the rising edge strobes the latches (effective sampling delay below) |
| SPEED | input | 1 or 0 | 1 for 160 MS/s at full current, 0 for 40 MS/s at a quarter of the preamplifier current |
| THERM[15:1] | output | CMOS | SR outputs, valid from 2 ns after the rising CLK edge to the next rising edge on the schematic (the benches read THERM there), later with the drawn slice at the slow corner |
| DCLK | output | CMOS | rises at the falling CLK edge, while THERM is valid, and clocks the encoder |
| CODE[3:0] | output | CMOS | encoder output, registered on DCLK |
| RST_N | input | CMOS | encoder reset, active low, asynchronous |

The effective sampling instant is where the input best explains the codes of a
near-Nyquist sine (128 conversions, converter bench). A negative delay means
that the code belongs to VIN before the CLK edge. At 40 MS/s the preamplifier
tracks with a quarter of its current, so its output lags a moving input by
about 0.7 ns more than at 160 MS/s.

| Speed | typical | slow | fast | Run |
|---|---|---|---|---|
| 160 MS/s (SPEED = 1) | -0.01 ns | +0.22 ns | -0.13 ns | Run CI |
| 40 MS/s (SPEED = 0) | -0.81 ns | -0.69 ns | -0.79 ns | Run C40, before the P1E clamp change |

Each figure is the middle of the delays with the fewest squared code errors.
At 40 MS/s these delays span 0.13 ns at typical and 0.19 ns at slow, and the
next best delays score only one code error more, so the 40 MS/s figures carry
about 0.1 ns of uncertainty.

## Operating conditions

| Corner | Process | VDD | Temperature | rppd, cmim |
|---|---|---|---|---|
| typical | tt | 1.2 V | 27 C | typical |
| slow | ss | 1.08 V | -20 C | worst case |
| fast | ff | 1.32 V | 85 C | best case |

Every figure is after autozero and without trim. The crossings that no corner
combines (ss at 1.32 V and -20 C, ss at 1.08 V and 85 C, ff at 1.08 V and
-20 C, and the passives at the corner opposite the transistors) were run once
on each block's shortest bench; they are in the design notes.

## Performance

All figures are from Run CI unless the table names another run. "Schematic"
means hand-written netlists with junction areas and estimated wire loads at
the drawn 42.2 um pitch;
"model" means the real-number model with parameters from the schematic's own
slice benches inside the same bench; "logic" means the encoder's RTL; and
"routed" means the encoder after the stock OpenROAD flow. No figure comes from
an extracted layout (open items below).

| Row | Condition | typical | slow | fast | Limit | From |
|---|---|---|---|---|---|---|
| threshold_sigma | threshold bench, slice 8 with its tap, 30 mismatch samples, speed 1 | 1.12 mV | 1.45 mV | 1.37 mV | at most 3.0 mV | schematic |
| threshold_sigma | same, speed 0 | 0.79 mV | 0.69 mV | 1.04 mV | at most 3.0 mV | schematic |
| threshold_sigma_stretch | the same runs | 1.12 / 0.79 mV | 1.45 / 0.69 mV | 1.37 / 1.04 mV | at most 1.5 mV (stretch) | schematic |
| decision_time | decision bench, STROBE to THERM at 90 % for 1 mV at VIN, speed 1 | 0.70 ns | 1.06 ns | 0.54 ns | at most 1.5 ns | schematic |
| decision_time | same, speed 0 | 0.69 ns | 1.03 ns | 0.54 ns | at most 1.5 ns | schematic |
| preamp_gain | preamp bench, Cc and the latch as load, speed 1 | 7.88 | 9.00 | 6.52 | at least 6 V/V | schematic |
| preamp_gain | same, speed 0 | 9.80 | 11.00 | 8.44 | at least 6 V/V | schematic |
| preamp_gain_low_supply (own row) | ff, 1.08 V, 85 C; speed 1, speed 0 | | | 6.43 / 7.53 | at least 6 V/V | schematic |
| device_voltage (own row) | devvolt bench, largest Vgs, Vgd or Vds of any MOS, taps 1 and 15, both speeds, VIN at both rails | | | 1.573 V | at most 1.65 V | schematic |
| kickback | kickback bench, tap error before the reference sampling edge, VIN rail to rail, 160 MS/s | 0.93 mV | 1.46 mV | 0.33 mV | at most 2.0 mV | schematic |
| function_typical, function | converter bench, largest code error over 128 conversions of a -0.5 dBFS sine at 61/128 of 160 MHz | 1 LSB | 1 LSB | 1 LSB | at most 1 LSB | schematic |
| sndr | the same records | 25.75 dB | 26.16 dB | 25.76 dB | at least 23.5 dB | schematic |
| sndr_250_stretch | the same at 250 MS/s | 26.03 dB | | | at least 23.5 dB (stretch) | schematic |
| power_160 | power bench, all supplies and references, THERM and DCLK loaded by the encoder's inputs, 160 MS/s | 3.933 mW | | | at most 4.0 mW | schematic |
| power_40 | power bench, 40 MS/s | 1.036 mW | | | at most 1.2 mW | schematic |
| dnl | linearity bench, clocked ramp of 256 conversions an LSB, speed 1 / speed 0 | 0.013 / 0.014 LSB | 0.013 / 0.017 LSB | 0.016 / 0.019 LSB | at most 0.5 LSB | model |
| inl | the same ramps, endpoint fit, speed 1 / speed 0 | 0.012 / 0.021 LSB | 0.031 / 0.014 LSB | 0.014 / 0.030 LSB | at most 0.5 LSB | model |
| yield | yield bench, 1000 draws, no missing code and INL at most 0.5 LSB, speed 1 / speed 0 | | 100 / 100 % | | at least 99 % | model |
| model_agreement | agreement bench, model against the converter on the same 128 input samples, 160 MS/s | 0.176 dB | | | at most 1.0 dB | model and schematic |
| encoder_bench | Verilator bench around the model: every code, 240 single bubbles, reset | 0 failures | | | 0 | logic |
| encoder_reset | Icarus reset test, THERM at X, Z or toggling | 0 unknown bits | | | 0 | logic |
| encoder_setup_slack | flow bench, 4.0 ns DCLK, worst of the slow and fast Liberty with a 5 % derate | 0.98 ns | | | at least 0 | routed |
| encoder_hold_slack | the same | 0.10 ns | | | at least 0 | routed |
| encoder_route | detailed-router violations | 0 | | | 0 | routed |

The model benches print more than their row. At the worst draw of the yield
bench INL is 0.32 LSB (speed 1) and 0.14 LSB (speed 0). The agreement bench
gives 25.75 dB on transistors and 25.58 dB from the model, with 14 of 128
codes different. The encoder's slacks are those of the slow corner for setup
(0.98 ns; 1.59 ns at fast) and of the fast corner for hold (0.10 ns; 0.26 ns
at slow).

Runs:

- Run CI: a clean-clone `bash .ci/run` with an empty HOME at commit ce9d83b on 8 cores, 2026-12-27 (report in build/signoff/caurex), SIGNOFF PASS for signoff/caurex.toml and signoff/slice.toml.
- Run C40: `make converter40` (`signoff sim signoff/caurex.toml converter --at speed=0 --at fclk_mhz=40` at each corner), schematic, at commit e44961c, 2026-12-25, before the P1E clamp change; not run again since. It also gave SNDR 26.10, 25.87 and 25.94 dB and a largest code error of 1 LSB at typical, slow and fast at 40 MS/s.
- Run M: the memory runs of `make budget` (`signoff sim design/budget.toml memory --schematic` at taps 1, 8 and 15, both speeds, each corner), on the netlists of commit ba95fe8, 2026-12-26, before the tap string went to 2.6 kohm; the same runs at slow, speed 1 on the final netlists give 1.14 mV at tap 15 again.
- Run D: `signoff sim design/budget.toml overdrive --corner typical --at speed=1 --at overdrive=0.0003,0.001,0.003,0.01,0.03`, schematic, on the netlists of commit ce9d83b, 2026-12-27 (`make datasheet` on the clean clone of Run CI).

## Model

model/caurex.sv is a real-number SystemVerilog model of the converter with
its encoder, and runs in Verilator and Icarus. Slice k decides on the input
held at the rising CLK edge against

threshold(k) = tap(k) + offset(k) + memory(k, previous input) + noise(k) x N(0, 1),

and keeps its previous decision when its latch would need longer than half a
period, with decision time t(1 mV) + tau x ln(1 mV / |overdrive|). Each model
bench characterises the slice on the transistors first, at its own corner and
speed: the ladder's operating point for every tap, then at taps 1, 8 and 15
the threshold with a steady input and the decision time at 1 and 10 mV. Taps
in between are interpolated linearly. The agreement bench, whose sine moves
far between samples, also finds each threshold after a sample at either rail
and gives the model that memory term. The linearity and yield benches leave
it out, because a clocked ramp's previous sample is within an LSB of the
present one, and hold it at zero. The noise is an estimate from .noise of the
preamplifier with its real load plus kT/C of the sampling capacitor; it is
not a measured figure.

| Figure (Run CI, linearity bench) | typical s1 / s0 | slow s1 / s0 | fast s1 / s0 |
|---|---|---|---|
| tap 1 moved inward by the ladder's ends and the reference sources | 11.1 / 4.3 mV | 11.7 / 5.4 mV | 11.8 / 4.4 mV |
| offset at taps 1, 8, 15, speed 1 | -0.47, -0.46, -0.47 mV | -1.40, +0.48, +0.47 mV | -0.78, -1.09, -1.09 mV |
| offset at taps 1, 8, 15, speed 0 | -0.46, -1.06, -1.09 mV | -0.15, -0.43, -0.46 mV | -0.78, -1.68, -1.71 mV |
| decision time at 1 mV, tap 8 | 0.70 / 0.70 ns | 1.05 / 1.04 ns | 0.53 / 0.54 ns |
| latch time constant tau | 38 / 42 ps | 71 / 76 ps | 29 / 30 ps |
| input-referred noise estimate | 0.45 / 0.40 mV rms | 0.40 / 0.36 mV rms | 0.50 / 0.45 mV rms |
| largest memory term at taps 1, 8, 15 (Run M) | 0.08 / 0.06 mV | 1.14 / 0.08 mV | 0.06 / 0.04 mV |

The steady searches resolve 0.3 mV. Run M resolves the memory term to 0.03
mV; the agreement bench, at typical and speed 1, resolves it to 0.19 mV and
found 0.09 mV at each characterised tap. The yield bench adds mismatch from
20 seeded transistor runs of slice 8 with its tap (offset sigma 1.60 mV at
speed 1 and 0.79 mV at speed 0) and 20 seeded runs of the ladder (0.41 and
0.44 % a segment), and draws 1000 converters from them.

## Encoder

The encoder is a majority vote of each thermometer line with its neighbours,
a one-hot transition and a 4-bit register on DCLK with an active-low
asynchronous reset. It passes its Verilator bench (every code, all 240 single
bubbles, reset mid-stream) and the Icarus reset test, and the kit's stock
OpenROAD flow takes it to a routed block on sg13g2_stdcell at a 4.0 ns clock.

| Figure (Run CI, flow bench) | Value |
|---|---|
| clock | DCLK at 4.0 ns (250 MHz) |
| setup slack, slow Liberty (1.08 V, 125 C), 5 % derate | 0.98 ns |
| setup slack, fast Liberty (1.32 V, -40 C), 5 % derate | 1.59 ns |
| hold slack, fast / slow, 5 % derate | 0.10 / 0.26 ns |
| detailed-router violations | 0 |

THERM is constrained to arrive 2.0 ns after DCLK and CODE is given 1.2 ns to
the next stage. The flow's Liberty corners are those of the cell library
(125 C and -40 C), not the macro's, and the wiring is extracted at one
nominal corner only.

## Plots

![Output spectrum](plots/spectrum.png)

Output spectrum of 128 coherent conversions at 160 MS/s, typical, schematic
(Run CI, converter bench).

![DNL and INL](plots/linearity.png)

DNL and INL of the model's clocked ramp at every corner and speed (Run CI,
linearity bench).

![Threshold error](plots/threshold.png)

Threshold error of slice 8 over 30 mismatch samples at typical, both speeds,
schematic (Run CI, threshold bench).

![Decision time](plots/overdrive.png)

Decision time from STROBE to THERM at 90 % against the overdrive at VIN,
typical, speed 1, schematic (Run D).

![Slice layout](slice_layout.png)

The drawn slice, 42.45 x 192.9 um (layout/slice.py), with the preamp's
output side, the latch and the SR stage as mirrored half-cells. It passes
DRC, LVS and C-only extraction (signoff/slice.toml), but it is not yet
usable: with every slice drawn, the converter fails to convert at the slow
corner, misses SNDR, INL and the code error at typical and kickback at every
corner, and exceeds both power rows. No figure above comes from it.

## Open items

Every figure above is from the schematic or the model. The specification
holds threshold_sigma and decision_time on the extracted slice. In the
threshold fixture, whose other 14 slices are stand-ins that carry the
schematic's line loads, the fifth drawing's extraction puts slice 8's
threshold -0.16 / +4.53 / +0.16 mV from its tap at typical / slow / fast
(threshold bench on the extracted slice, speed 1, no mismatch, design runs
named in the design notes, power with the encoder as load), where the
schematic gives -0.2 to +0.5 mV. With every slice drawn the slice is not yet
usable: the converter fails to convert at the slow corner, misses SNDR, INL
and the code error at typical and kickback at every corner, and exceeds both
power rows. The clamp boost does not lift p1eh far enough with the drawn
slices' wire on that line, the drawn slices couple onto the lines that all
slices share, and their switched wire costs power. These two rows stand in
signoff/pending with the attempts in the design notes. Each tap against VCM
at the reference sampling edge reads 0.3 to 5.4 mV in the kickback bench
against a 2 mV design target, and CI's time is over its budget; both are
pending too. The macro holds 20 pF of cap_cmim on VCM (four 57.7 x 57.7 um
plates, 13,300 um2) in the ladder block.

# Caurex

Caurex is a 4-bit flash ADC macro on IHP SG13G2 for the coarse stage of a
pipelined or subranging converter. Every preamplifier is autozeroed once a
cycle with output offset storage, so the threshold error is set by the latch
offset divided by the preamplifier gain and by switch charge injection, not by
the input pair. It runs from one 1.2 V supply on sg13_lv devices, takes an
input of 0.35 to 0.85 V (1 LSB = 31.25 mV), and a SPEED pin selects 160 MS/s
or 40 MS/s at a quarter of the preamplifier current.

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
 THERM[15:1], DCLK ─▶ rtl/encoder.sv (bubble correction, registered) ─▶ CODE[3:0]
```

## Results

The table follows the datasheet (doc/datasheet.md), which also gives the
ports, the effective sampling delay at each speed, the model's characterised
figures and the plots. Every figure comes from one clean-clone CI run (Run
CI: `bash .ci/run` at commit ce9d83b on 8 cores, which ends in `signoff run`
on each configuration). "Schematic" means the hand-written netlists with
junction areas and estimated wire loads at the drawn 42.2 um pitch, "model"
the real-number model with parameters from the schematic's own slice benches,
"logic" the encoder's RTL and "routed" the encoder after the stock OpenROAD
flow. No figure comes from an extracted layout. The slice is drawn and
passes DRC, LVS and extraction, but it is not yet usable: with every slice
drawn, the converter fails to convert at the slow corner, misses SNDR, INL
and the code error at typical and kickback at every corner, and exceeds both
power rows (signoff/pending). "slow" is ss, 1.08 V, -20 C and "fast" is ff,
1.32 V, 85 C.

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

Every row of the specification is met on the schematic or the model at
every corner and speed (SIGNOFF PASS for both configurations in Run CI). The
specification holds threshold_sigma and decision_time on the extracted slice,
and signoff/caurex.toml does not simulate the drawn slice yet: the row
slice_extracted of signoff/pending says why. The
error budget of the threshold, term by term, and every design failure met
on the way are in doc/design_notes.md. Rows and figures that are not met yet
are listed with their reasons in `signoff/pending`, which CI prints.

## Getting started

```
make converter     # the whole converter on transistors at typical, with the encoder in d_cosim
make test          # pytest, then signoff run on each configuration, then the pending list
```

Each transistor bench also has its own target at typical (`make threshold`,
`make decision`, `make preamp`, `make kickback`, `make power`), `make devvolt` runs the device-voltage bench
at fast at both end taps and speeds, and `make switch` runs the switch bench
at typical and slow. The model benches run with
`make linearity` and `make agreement` (typical) and `make yield` (slow), and
the logic with `make encoder` and `make flow`. `make layout` draws the slice
into build/gds/slice.gds and `make rules` measures LU.b and the wide-metal
spacing rules on it. `make budget`, `make crossings` and `make converter40`
are design runs outside CI, through design/budget.toml, and `make datasheet`
draws the datasheet's plots from the last `make signoff` run.

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 with the IHP SG13G2 models and OSDI devices (under `PDK_ROOT`) | every transistor bench, and the characterisation inside the model benches |
| Verilator | the encoder in the converter bench (an ngspice d_cosim library built by `ngspice vlnggen`), the model benches and the encoder bench |
| Icarus Verilog | the encoder's reset test, and a cross-check of the model in the tests |
| OpenROAD flow scripts with sg13g2_stdcell (under `FLOW_HOME`) | the encoder's flow bench |
| yosys with read_slang | `make lint` |
| Python 3.11 with numpy, pytest, matplotlib and klayout | measurement code in `caurex/`, the layout script and rule check, the datasheet plots, and their tests |
| KLayout with the kit's PCells | the slice layout |
| `signoff` | the project's sign-off command; its last line is the verdict, and only SIGNOFF PASS is signed off |

`signoff run` judges every row of the specification at the typical, slow and
fast corners and prints a verdict as its last line. Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending
list, and SIGNOFF FAIL fails CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one hand-written subcircuit a file |
| `rtl/` | the encoder and its d_cosim wrapper |
| `model/` | the real-number model of the converter |
| `benches/` | ngspice decks and their post scripts, the model benches with their characterisation decks (`benches/model/`), and the encoder's testbenches |
| `flow/` | the encoder's OpenROAD flow script, configuration and constraints |
| `caurex/` | measurement code (SNDR, code error, histogram linearity, thresholds, characterisation, the model runner, encoder and flow reports) |
| `design/` | gm/ID sweeps, the sizing script and the design runs (error budget, crossings, overdrive) |
| `tests/` | pytest cases (`tests/cases/` are written by the project) |
| `signoff/` | configuration, the locked limits and the pending list |
| `layout/` | the slice layout script, its plot, the own rule check and the p/n symmetry check of the extraction |
| `doc/` | datasheet, design review, design notes, the plot script and its plots |

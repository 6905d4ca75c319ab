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
 THERM[15:1], DCLK ─▶ rtl/encoder.sv (bubble correction, registered) ─▶ CODE[3:0]
```

## Results

All figures below come from the schematic: hand-written netlists with junction
areas and estimated wire loads. The slice is drawn and passes DRC, LVS and
extraction, but its extraction does not hold the threshold yet, so no figure
here is from an extracted layout (signoff/pending). Each figure comes from one
`signoff sim` run of its bench on the final netlists, at the corner named,
with `--schematic`; the clean-clone CI run repeats every row. The limits are
the specification's. "slow" is ss, 1.08 V, -20 C and "fast" is ff, 1.32 V,
85 C.

| Figure | Condition | Value | Limit | Status |
|---|---|---|---|---|
| Threshold error sigma | threshold bench, 30 mismatch samples, tap 8; typical, slow, fast at speed 1 | 0.98 / 1.12 / 1.21 mV | at most 3 mV (stretch 1.5 mV) | met |
| Threshold error sigma | same at speed 0 | 0.82 / 0.64 / 1.02 mV | at most 3 mV (stretch 1.5 mV) | met |
| Decision time | decision bench, +-1 mV about the threshold, STROBE to THERM at 90%; typical, slow, fast at speed 1 | 0.70 / 1.05 / 0.53 ns | at most 1.5 ns | met |
| Decision time | same at speed 0 | 0.70 / 1.06 / 0.54 ns | at most 1.5 ns | met |
| Preamplifier gain | preamp bench, real load; typical, slow, fast at speed 1 | 8.01 / 9.12 / 6.66 V/V | at least 6 | met |
| Preamplifier gain | same at speed 0 | 9.89 / 11.06 / 8.55 V/V | at least 6 | met |
| Preamplifier gain | ff, 1.08 V, 85 C (own row); speed 1, speed 0 | 6.52 / 7.59 V/V | at least 6 | met |
| Ladder kickback | kickback bench, VIN alternating rail to rail; typical, slow, fast | 0.92 / 1.80 / 0.34 mV | at most 2 mV | met |
| Largest code error | converter bench, 128 conversions of a -0.5 dBFS sine at 61/128 of the clock, 160 MS/s; typical (slow and fast: met in the clean-clone CI run, values not kept) | 1 LSB | at most 1 LSB | met |
| SNDR | same records; typical (slow and fast: met in the CI run) | 25.9 dB | at least 23.5 dB | met |
| SNDR, stretch | typical, 250 MS/s, clean-clone CI run | 25.8 dB | at least 23.5 dB | met |
| Effective sampling delay | same records at typical (negative: before the CLK edge); -0.02, +0.19 and -0.12 ns at typical, slow and fast on these netlists with a one-pair hold-over, which leaves the strobe timing as it is (design notes) | -0.02 ns | none | 40 MS/s not run |
| Power | power bench, typical, 160 MS/s | 3.58 mW | at most 4.0 mW | met |
| Power | power bench, typical, 40 MS/s | 1.10 mW | at most 1.2 mW | met |

The error budget of the threshold, term by term, and every design failure met
on the way are in doc/design_notes.md. Rows that are not met yet, and parts
that are not built yet (the model, the encoder's flow and the planted faults
that go with them), are listed with their reasons in `signoff/pending`, which
CI prints.

## Getting started

```
make converter     # the whole converter on transistors at typical, with the encoder in d_cosim
make test          # pytest, then signoff run on each configuration, then the pending list
```

Each bench also has its own target at typical (`make threshold`, `make decision`,
`make preamp`, `make kickback`, `make power`), and `make switch` runs the
switch bench at typical and slow. `make layout` draws the slice into
build/gds/slice.gds and `make rules` measures LU.b and the wide-metal spacing
rules on it. `make budget`, `make crossings` and `make converter40` are design
runs outside CI, through design/budget.toml.

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 with the IHP SG13G2 models and OSDI devices (under `PDK_ROOT`) | every transistor bench |
| Verilator | the encoder, built into an ngspice d_cosim library by `ngspice vlnggen` |
| yosys with read_slang | `make lint` |
| Python 3.11 with numpy, pytest, matplotlib and klayout | measurement code in `caurex/`, the layout script and rule check, and their tests |
| KLayout with the kit's PCells | the slice layout |
| `signoff` | the project's sign-off command |

`signoff run` judges every row of the specification at the typical, slow and
fast corners and prints a verdict as its last line. Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending
list, and SIGNOFF FAIL fails CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one hand-written subcircuit a file |
| `rtl/` | the encoder and its d_cosim wrapper |
| `benches/` | ngspice decks and their post scripts |
| `caurex/` | measurement code (SNDR, code error, histogram linearity, thresholds) |
| `design/` | gm/ID sweeps and the sizing script |
| `tests/` | pytest cases (`tests/cases/` are written by the project) |
| `signoff/` | configuration, the locked limits and the pending list |
| `layout/` | the slice layout script, its plot, the own rule check and the p/n symmetry check of the extraction |
| `doc/` | design review, design notes and the slice layout plot |

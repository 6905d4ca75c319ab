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

All figures below come from the schematic (hand-written netlists with junction
areas and estimated wire loads; no layout exists yet). Unless a row says
otherwise they come from one whole run, `signoff run signoff/caurex.toml`
(verdict SIGNOFF OPEN), and are read from its report and run logs. The limits
are the specification's; "slow" is ss, 1.08 V, -20 C and "fast" is ff, 1.32 V,
85 C.

| Figure | Condition | Value | Limit | Status |
|---|---|---|---|---|
| Largest code error | whole converter, 128 conversions of a -0.5 dBFS sine at 61/128 of the clock, 160 MS/s; typical, slow, fast | 1 / 1 / 1 LSB | at most 1 LSB | met |
| SNDR | same records; typical, slow, fast | 26.1 / 24.3 / 26.1 dB | at least 23.5 dB | met |
| SNDR, stretch | typical, 250 MS/s | 7.2 dB | at least 23.5 dB | missed |
| Effective sampling delay | same records at 160 MS/s, typical, slow, fast (negative: before the CLK edge) | -0.137 / +0.067 / -0.172 ns | none | 40 MS/s not run |
| Power | typical, 160 MS/s | 2.63 mW | at most 4.0 mW | met |
| Power | typical, 40 MS/s | 0.83 mW | at most 1.2 mW | met |
| Threshold error sigma | 30 mismatch samples, tap 8; typical, slow, fast at speed 1 | 8.7 / 9.4 / 14.1 mV | at most 3 mV | missed |
| Threshold error sigma | same at speed 0 | 8.1 / 5.9 / 13.0 mV | at most 3 mV | missed |
| Threshold error, no mismatch | typical, speed 1, tap 8 (`make threshold`) | +1.09 mV | none | |
| Decision time | +-1 mV overdrive, STROBE to THERM at 90%; typical, slow, fast at speed 1 | 0.49 / no crossing / 0.33 ns | at most 1.5 ns | missed at slow |
| Decision time | same at speed 0 | 0.49 / 0.86 / 0.33 ns | at most 1.5 ns | met |
| Preamplifier gain | real load; typical, slow, fast at speed 1 | 9.09 / 10.22 / 7.97 V/V | at least 6 | met |
| Preamplifier gain | same at speed 0 | 10.11 / 11.40 / 8.90 V/V | at least 6 | met |
| Preamplifier gain | ff, 1.08 V, 85 C (own row); speed 1, speed 0 | 6.81 / 7.15 V/V | at least 6 | met |
| Ladder kickback | VIN alternating rail to rail; typical, slow, fast | 1.29 / 1.22 / 1.87 mV | at most 2 mV | met |

Every row of the specification is run by `signoff run signoff/caurex.toml`.
Rows that are not met yet, and parts that are not built yet (the model, the
encoder's flow, the slice layout and the planted faults), are listed with
their reasons in `signoff/pending`, which CI prints.

## Getting started

```
make converter     # the whole converter on transistors at typical, with the encoder in d_cosim
make test          # pytest, then signoff run on each configuration, then the pending list
```

Each bench also has its own target at typical (`make threshold`, `make decision`,
`make preamp`, `make kickback`, `make power`), and `make switch` runs the
switch bench at typical and slow.

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 with the IHP SG13G2 models and OSDI devices (under `PDK_ROOT`) | every transistor bench |
| Verilator | the encoder, built into an ngspice d_cosim library by `ngspice vlnggen` |
| yosys with read_slang | `make lint` |
| Python 3.11 with numpy, pytest and matplotlib | measurement code in `caurex/` and its tests |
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
| `doc/` | design review and design notes |

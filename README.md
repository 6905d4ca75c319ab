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
areas and estimated wire loads; no layout exists yet) and name the run that
made them. The limits are the specification's.

| Figure | Condition | Value | Limit | Run |
|---|---|---|---|---|
| SNDR | typical, 160 MS/s, -0.5 dBFS sine at 61/128 of the clock | 26.1 dB | at least 23.5 dB | `make converter` (converter bench, typical) |
| Largest code error | same record, 128 conversions | 1 LSB | at most 1 LSB | `make converter` |
| Power | typical, 160 MS/s | 2.58 mW | at most 4.0 mW | `make power` (power bench, typical, speed 1) |
| Power | typical, 40 MS/s | 0.78 mW | at most 1.2 mW | `make power` (power bench, typical, speed 0) |
| Preamplifier gain | typical, speed 1 / speed 0 | 9.09 / 10.11 V/V | at least 6 | `make preamp` |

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

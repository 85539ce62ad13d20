# Crossing runs

Before the corners were closed, each block's shortest bench was run once outside CI at the
crossings that the specification's ranges allow. The corners are defined in
`benches/crossings/macro.toml` and `benches/crossings/core.toml`, which include the two sign-off
configurations and add three corners to them:

| Corner | Process | VCC | Temperature | res, cap | hbt |
|---|---|---|---|---|---|
| slow_cold | ss | 3.0 V | -40 C | wcs | wcs |
| fast_hot_low | ff | 3.0 V | 125 C | bcs | bcs |
| slow_passives_fast | ss | 3.0 V | -40 C | bcs | wcs |
| fast_passives_slow | ff | 3.6 V | 125 C | wcs | bcs |

slow_cold is also a CI corner; it is listed here because the limiter and comparator block
benches do not run in CI. The commands were, for each corner C:

    signoff sim benches/crossings/macro.toml settle stability startup dac_settling dac limiter comparator --corner C --samples 0 --out build/crossings/macro_C
    signoff sim benches/crossings/core.toml core --corner C --out build/crossings/core_C

They ran on 2026-12-25 on the committed bias (five-unit PTAT and CTAT legs) with the drawn core
extracted. The comparator bench ran on the nominal netlist only, so its offset is the search
step of the bench (0.008 mV) and not a mismatch figure.

## Results

| Figure | Limit | slow_cold | fast_hot_low | slow_passives_fast | fast_passives_slow |
|---|---|---|---|---|---|
| Core gain, extracted (core) | 5 to 9 dB | 7.77 dB | 7.24 dB | 7.79 dB | 7.18 dB |
| Bias phase margin (stability) | 45 deg min | 71.6 deg | 69.5 deg | 69.3 deg | 72.4 deg |
| Settle error at 0.5 us (settle) | 1% max | 0.12% | 0.09% | 0.002% | 0.09% |
| Tail after the slow ramp (startup) | 2.0 mA min | 2.70 mA | 3.22 mA | 3.32 mA | 2.62 mA |
| Tail from zero current (startup) | 2.0 mA min | 2.70 mA | 3.22 mA | 3.32 mA | 2.62 mA |
| Tail with 1 Mohm leakage, 125 C (startup) | 2.0 mA min | 2.65 mA | 3.20 mA | 3.26 mA | 2.61 mA |
| DAC span, smaller side (dac) | 50 mV min | 53.3 mV | 52.1 mV | 54.1 mV | 51.8 mV |
| DAC step error at the latch (dac_settling) | 0.25 LSB max | 0.046 LSB | 0.005 LSB | 0.008 LSB | 0.075 LSB |
| LO swing at the quad, -3 to +3 dBm (limiter) | | 327 to 332 mV | 261 to 270 mV | 270 to 278 mV | 323 to 334 mV |
| LO duty cycle (limiter) | | 49.9% | 49.9% | 49.9% | 49.9% |
| Limiter HBT Vce max (limiter) | 1.5 V | 1.18 V | 1.01 V | 1.20 V | 1.08 V |
| Comparator preamp Vce max (comparator) | 1.5 V | 1.15 V | 0.95 V | 1.24 V | 0.83 V |

## What the crossings changed

The first pass, with three-unit PTAT and CTAT legs in the bias, missed the settle row at
fast_hot_low: the tail current was 1.22% low 0.5 us after the supplies were up. Five CTAT units
alone brought it to 0.97%, and seven to 0.95%, so the CTAT mirror was not the limit; five units in
each PTAT core leg and R1 brought it to 0.09%. That case is kept as a row: `settle_error_pct` now
runs at 3.0, 3.3 and 3.6 V at every corner. Every other figure above met its limit on the first
pass.

The DAC step figures are from a rerun of the dac_settling bench alone after its step cap was cut
to 50 ps and its code edges moved to PWL sources (same commands, bench dac_settling only).

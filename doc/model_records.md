# Model records

These figures come from `make model-records` on commit 7210162, 2026-12-21. Every figure is from the behavioural model, on parameters from the block simulations of the transistor schematics at that corner.

## Nominal devices

The SNDR is the lowest of eight fixed noise seeds at -6 dBFS and 156.25 kHz, 16,384 samples. The DAC2 shift is the largest change of the eight-seed mean SNDR when one C_v unit is made 1% large or small.

| Corner | SNDR (dB) | Mean SNDR (dB) | DAC2 shift (dB) | OTA1 gain (dB) | OTA2 gain (dB) | tau1 (ns) | tau2 (ns) | alpha |
|---|---|---|---|---|---|---|---|---|
| tt | 63.84 | 64.33 | 0.21 | 71.3 | 66.6 | 2.65 | 5.99 | 0.4996 |
| ss_hot | 63.96 | 64.40 | 0.52 | 66.8 | 57.9 | 3.69 | 6.91 | 0.5002 |
| ss_cold | 63.22 | 63.75 | 0.13 | 69.3 | 61.1 | 3.30 | 6.73 | 0.4743 |
| ff_cold | 63.40 | 64.28 | 0.11 | 74.0 | 71.8 | 1.91 | 4.60 | 0.4959 |

## Mismatch samples

Each sample draws the kit's mismatch for every capacitor unit and comparator, and the model runs on that draw.

| Corner | Samples run | Failed | Lowest SNDR (dB) | Median (dB) | Highest (dB) | Largest comparator offset (mV) |
|---|---|---|---|---|---|---|
| tt | 20 | 0 | 62.64 | 63.33 | 63.73 | 16.7 |
| ss_hot | 20 | 0 | 62.19 | 63.23 | 63.90 | 20.2 |
| ss_cold | 20 | 0 | 62.32 | 63.01 | 63.50 | 19.2 |
| ff_cold | 20 | 1 | 62.85 | 63.39 | 63.61 | 15.8 |

These samples gave no figure:

- ff_cold_sample_19: model_cmp: ngspice reports 'timestep too small'

## SNDR against input level

Mean of 4 noise seeds, nominal devices (doc/model_sndr_level.png).

| Level (dBFS) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| -60 | 7.3 | 7.4 | 3.8 | 4.8 |
| -57 | 10.2 | 10.4 | 7.7 | 7.2 |
| -54 | 14.6 | 14.3 | 11.5 | 11.4 |
| -51 | 18.4 | 18.3 | 15.9 | 16.0 |
| -48 | 22.2 | 22.0 | 19.1 | 19.4 |
| -45 | 25.1 | 25.2 | 22.3 | 22.7 |
| -42 | 28.5 | 28.1 | 26.4 | 26.7 |
| -39 | 31.4 | 31.6 | 30.2 | 30.2 |
| -36 | 34.8 | 33.9 | 33.8 | 33.8 |
| -33 | 37.5 | 37.1 | 36.7 | 36.6 |
| -30 | 40.4 | 40.5 | 39.0 | 39.3 |
| -27 | 43.2 | 43.5 | 42.1 | 42.5 |
| -24 | 45.5 | 45.4 | 45.4 | 45.5 |
| -21 | 49.9 | 50.1 | 49.0 | 49.0 |
| -18 | 51.9 | 52.2 | 51.6 | 52.0 |
| -15 | 55.4 | 55.5 | 54.6 | 55.0 |
| -12 | 58.7 | 58.7 | 57.9 | 58.5 |
| -9 | 61.7 | 61.3 | 61.4 | 61.2 |
| -6 | 64.6 | 63.9 | 64.3 | 64.2 |
| -3 | 66.6 | 66.9 | 66.6 | 66.8 |
| 0 | 52.5 | 52.3 | 53.3 | 52.0 |

## Overload recovery

A -6 dBFS sine is raised to +1 dBFS for 1000 clocks. Recovery counts the clocks after it returns until x1 and x2 stay within 1.25 times the largest values of a run without the burst.

| Corner | Recovery (clocks) | Largest x2 in the burst (FS) | Largest x2 without it (FS) |
|---|---|---|---|
| tt | 3 | 5.73 | 1.36 |
| ss_hot | 3 | 5.05 | 1.36 |
| ss_cold | 5 | 5.06 | 1.27 |
| ff_cold | 4 | 6.29 | 1.37 |

## Cost

The block simulations and model runs took 82.0 CPU minutes over the 83 runs that gave figures, and this script 0.2 CPU minutes. doc/model_spectrum.png shows the spectrum at ss_cold, the corner with the lowest nominal SNDR.

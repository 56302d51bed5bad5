# Crossings of the ranges

The sign-off corners put the slow process with low supply, cold and high passives, and the
fast process with high supply, hot and low passives. The crossings below are the other
combinations that the specification's ranges allow. Each block's short benches were run
once at each of them, outside CI, with the drawn array, preamplifier and latch extracted
and the other blocks as schematics, and then the whole converter at the crossing that was
worst for its blocks. Both runs were made by

    make crossings

which calls `signoff sim benches/crossings.toml` (that configuration includes
signoff/sar_adc.toml and adds the six crossings as corners) and leaves its tables in
build/crossings/blocks/spec/table.md and build/crossings/adc/spec/table.md. The figures
below were copied from those tables and run logs of the run recorded with this revision.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_passives_low | ss | 1.62 V | -40 C | low |
| ss_cold_passives_high | ss | 1.62 V | -40 C | high (the ss corner) |
| ff_hot_low_supply_passives_high | ff | 1.62 V | 105 C | high |
| ff_hot_low_supply_passives_low | ff | 1.62 V | 105 C | low |
| tt_passives_high | tt | 1.8 V | 27 C | high |
| tt_passives_low | tt | 1.8 V | 27 C | low |

## Blocks

The block benches were run on commit af0575d, with the drawn array, preamplifier and latch
extracted and the bootstrap, drivers, VCM, bias and decoupling as schematics, from
build/crossings/blocks (its spec/values.csv and each run's log).

| Crossing | Resolve time, 1 mV (ns) | Comparator stress (V) | Preamplifier gain at 1.62 V | Comparator noise (mV rms), at the crossing and at 105 C | Switch gate drive at 1.5 V (V) | Release lead, b10 (ns) | Bootstrap stress (V) | DAC settling (raw codes) | Top-plate leakage (raw codes) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_passives_low | no decision | no figure | 7.42 | 0.125, 0.177 | 1.366 | 3.41 | 1.624 | 0.0023 | 0.0031 |
| ss_cold_passives_high | 4.18 | 1.734 | 9.34 | 0.103, 0.147 | 1.415 | 4.18 | 1.598 | 0.0462 | 0.0023 |
| ff_hot_low_supply_passives_high | 2.65 | 1.702 | 7.27 | 0.160 | 1.406 | 2.83 | 1.538 | 0.0025 | 0.0019 |
| ff_hot_low_supply_passives_low | 2.07 | 1.680 | 6.77 | 0.179 | 1.354 | 2.35 | 1.539 | 0.0041 | 0.0031 |
| tt_passives_high | 2.08 | 1.874 | 8.74 | 0.125, 0.148 | 1.573 | 2.57 | 1.700 | 0.0038 | 0.0017 |
| tt_passives_low | 2.04 | 1.864 | 6.96 | 0.150, 0.176 | 1.518 | 2.10 | 1.690 | 0.0021 | 0.0075 |
| Limit | at most 8 | at most 1.98 | at least 5 | at most 0.6 at ss, 105 C; target 0.25 | at least 1.2 | at least 0 | at most 1.98 | at most 0.25 | at most 0.05 |

The comparator bench did not complete at ss_cold_passives_low. ngspice stopped at
218.75 ns, the clock edge of the 1 mV decision, with its timestep too small at the latch's
own supply source, so that crossing has neither a resolve time nor a stress figure. It is
not mended and stands on signoff/pending. The other benches ran at every crossing.

Over the power-up the largest voltages of the 1.8 V devices are 1.709 V for the bootstrap,
1.710 V for the drivers, 1.498 V for VCM, 1.268 V for the preamplifier and 0.864 V for the
bias, and 3.396 V for the thick-oxide devices against their 5 V rating, each at the worst
crossing. The bootstrap bench at -40 C reads at most 1.707 V and its thick devices 3.372 V.
Every other block works at every crossing and meets each row that its bench carries. The
highest comparator noise, 0.179 mV at ff, 105 C, 1.62 V with low passives, is within the
0.25 mV target of the noise budget. The leakage figure is an upper bound: it compares
each run with a reference whose top-plate switches are held at -0.3 V, and so it also
holds the small difference of their gate charge, which is why it reads higher at tt than
at 105 C.

The preamplifier gain once fell to 1.0 at ff, 105 C with high resistors. That crossing
(ff, 105 C, 1.62 V, passives high) is the one corner of signoff/sar_adc_crossing.toml,
whose row preamp_gain_ff_passives_high holds the gain to at least 5 in CI, and it reads
7.27 there.

## Whole converter

The adc bench ran from start 0 at ff_hot_low_supply_passives_high, where the attenuation
is highest and the supply lowest for the bootstrap, and the planted-error run with it
(build/crossings/adc, commit af0575d).

| Figure | Start 0 | Planted errors |
|---|---|---|
| Clocks to READY | 114 | 114 |
| CAL_FAULT | 0 | 0 |
| Words b7, b8, b9, b10 | 0, 0, 0, 0 | 2, 4, -1, 1 |
| Codes of the eight DC points | 25, 256, 384, 511, 513, 640, 768, 998 | 26, 257, 385, 512, 514, 642, 770, 1001 |
| Middle codes against the end-point line | 0.5 LSB | 0.502 LSB |
| Window-edge codes against the line | 0.447 and 0.553 LSB | 0.079 and 0.079 LSB |
| Each eps against the simulated array's own error | | 0.991 raw code at most |
| Model with its noise off against the transistors | 1 LSB | 0 LSB |
| Driver banks, held 0.2 ns, unrounded | 1.8125 V | 1.8222 V |
| Offset, gain error (before any trim) | 0 LSB, 0.02 % | 2.00 LSB, 0.23 % |

Every row of the adc bench is met there.

# Crossings of the ranges

The sign-off corners put the slow process with low supply, cold and high passives, and the
fast process with high supply, hot and low passives. The crossings below are the other
combinations that the specification's ranges allow. Each block's short benches were run
once at each of them, outside CI, with the drawn and extracted capacitor array and the
other blocks as schematics, and then the whole converter at the crossing that was worst for
its blocks. Both runs were made by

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

| Crossing | Resolve time, 1 mV (ns) | Comparator stress (V) | Preamplifier gain | Comparator noise (mV rms), at the crossing and at 105 C | Switch gate drive at 1.5 V (V) | Bootstrap stress (V) | DAC settling (raw codes) | Top-plate leakage (raw codes) | Lowest top plate (V) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_passives_low | 1.155 | 1.65 | 7.48 | 0.145, 0.200 | 1.365 | 1.619 | 0.0024 | 0.0095 | -0.090 |
| ss_cold_passives_high | 1.143 | 1.65 | 9.44 | 0.117, 0.166 | 1.415 | 1.597 | 0.0478 | 0.0063 | -0.122 |
| ff_hot_low_supply_passives_high | 0.689 | 1.65 | 7.06 | 0.191 | 1.405 | 1.549 | 0.0015 | 0.0024 | -0.058 |
| ff_hot_low_supply_passives_low | 0.667 | 1.62 | 6.50 | 0.213 | 1.353 | 1.546 | 0.0007 | 0.0131 | -0.040 |
| tt_passives_high | 0.667 | 1.80 | 8.90 | 0.147, 0.173 | 1.572 | 1.700 | 0.0043 | 0.0039 | -0.100 |
| tt_passives_low | 0.662 | 1.80 | 7.08 | 0.180, 0.205 | 1.517 | 1.689 | 0.0003 | 0.0149 | -0.074 |
| Limit | at most 8 | at most 1.98 | | at most 0.6 at ss, 105 C; target 0.25 | at least 1.2 | at most 1.98 | at most 0.25 | at most 0.05 | |

The two bootstrap columns come from a rerun of the bootstrap bench alone at the six crossings
after its rail devices became thick oxide (`signoff sim benches/crossings.toml bootstrap`,
build/boot/crossings), and give the 1.8 V devices only. The other columns and the whole
converter below were not rerun after that change nor after the preamplifier was cut to a
third of its current and drawn, except the comparator at ff_hot_low_supply_passives_high,
which the configuration signoff/sar_adc_crossing.toml now runs in CI.

| Crossing | Thick-oxide bootstrap devices (V, rating 5) | Driver banks (V) |
|---|---|---|
| ss_cold_passives_low | 3.273 | 1.882 |
| ss_cold_passives_high | 3.316 | 2.013 |
| ff_hot_low_supply_passives_high | 3.051 | 2.033 |
| ff_hot_low_supply_passives_low | 3.018 | 1.885 |
| tt_passives_high | 3.373 | 2.230 |
| tt_passives_low | 3.331 | 2.048 |

The driver banks exceed 1.98 V wherever a floating bottom plate is pulled below ground at
the track edge, as at the sign-off corners (row driver_stress on signoff/pending).

Every block works at every crossing and meets each row that its bench carries. The
highest comparator noise, 0.213 mV at ff, 105 C, 1.62 V with low passives, is within the
0.25 mV target of the noise budget. The bootstrap's 1.8 V devices stay within 1.70 V at every
crossing. The leakage figure is an upper bound: it
compares each run with a reference whose top-plate switches are held at -0.3 V, and so it
also holds the small difference of their gate charge, which is why it reads higher at tt
than at 105 C.

The preamplifier gain once fell to 1.0 at ff, 105 C with high resistors. That crossing
(ff, 105 C, 1.62 V, passives high) is the one corner of signoff/sar_adc_crossing.toml,
whose row preamp_gain_ff_passives_high holds the gain to at least 5 in CI. With the leaner,
drawn preamplifier it reads 7.27 there (run build/comp/final_cross, extracted comparator).

## Whole converter

The adc bench ran from start 0 at ff_hot_low_supply_passives_high, where the attenuation
is highest and the supply lowest for the bootstrap, and the planted-error run with it.

| Figure | Start 0 | Planted errors |
|---|---|---|
| Clocks to READY | 114 | 114 |
| CAL_FAULT | 0 | 0 |
| Words b7, b8, b9, b10 | 0, 0, 0, 0 | 2, 4, -1, 1 |
| Codes of the eight DC points | 25, 256, 383, 511, 513, 640, 768, 998 | 26, 257, 385, 512, 514, 642, 770, 1001 |
| Middle codes against the end-point line | 0.5 LSB | 0.502 LSB |
| Window-edge codes against the line | 0.447 and 0.553 LSB | |
| Each eps against the simulated array's own error | | 0.991 raw code at most |
| Offset, gain error (before any trim) | 0 LSB, 0.02 % | |

Every row of the adc bench is met there.

# Measurements

The static and dynamic figures of the real-number model are computed by the Python package
signet_sar from code records that the model's testbench writes. DNL, INL and missing codes
come from the code density of a ramp (signet_sar/density.py), and SNDR, SFDR, THD and ENOB
from a coherent FFT of a tone (signet_sar/spectrum.py). The area report
(signet_sar/area.py) adds the drawn capacitor array, the logic area of the flow and an
estimate of every block that is not drawn yet. Every measurement raises MeasurementError
with its reason when its input cannot give a figure, and never returns a default value.

## Code records

A record is a text file read by `read_record(path)`, which returns the kind, the codes as
an integer array and the attributes of the first line. `write_record(path, kind, codes,
**attributes)` writes one.

| Line | Content |
|---|---|
| first | `signet record ramp N`, `signet record tone N cycles=J`, or `signet record points N` for DC points in the order converted |
| 2 to N + 1 | one code a line, an integer from 0 to 1023 |
| last | `signet end N` |

A record is refused when the file is missing or empty, when the first line is not of this
form, when the end line is missing (a truncated record) or repeats another count, when the
number of code lines differs from N, when a line is not an integer, and when a code lies
outside 0 to 1023. A tone record also needs J with 0 < J < N/2 and no factor shared with N.

## Code density

The ramp must overdrive both ends of the range, so codes 0 and 1023 collect the overdrive
and are left out. Codes 1 to 1022 form the interior. The DNL of an interior code is its
number of hits divided by the mean hits of the interior codes, less one. A missing code is
an interior code with no hit.

The INL of a code is the position of its centre, taken as the running sum of the DNL of
the codes below it plus half of its own, less the straight line through the centres of
codes 1 and 1022. It is positive when the code is reached at a higher input than that line
gives, which is the sign of the transition-level error. Mirroring a record (1023 − code)
keeps the DNL of each code at the mirrored code and reverses the sign of the INL.

The worst DNL and the worst INL are the values of largest magnitude over the interior,
reported with their sign and code. Among equal magnitudes the lowest code is reported.

| Field of CodeDensity | Meaning |
|---|---|
| hits, dnl, inl | arrays indexed by code, dnl and inl NaN at codes 0 and 1023 |
| missing_codes | interior codes with no hit, in rising order |
| worst_dnl, worst_dnl_code | signed DNL of largest magnitude (LSB) and its code |
| worst_inl, worst_inl_code | signed INL of largest magnitude (LSB) and its code |
| mean_hits | mean hits of codes 1 to 1022 |
| counting_error_lsb | 1/sqrt(mean_hits) |

The counting error is the standard deviation of one code's DNL when the samples fall at
random across the codes. A record of 524288 samples gives about 512 hits a code and
0.044 LSB. The worst of 1022 codes can reach three to four times that figure from counting
alone, which must be kept in mind against the 0.75 LSB DNL row. A record with fewer than 16
mean hits a code (0.25 LSB) is refused, and so is a ramp that never reaches code 0 or code
1023, because an end code of the interior could then not be told from a missing one.

## Coherent FFT

A tone record holds N samples, a power of two, and exactly J periods of the tone, with J
and N coprime, so every sample falls on its own phase and no window is used. The signal
occupies bin J alone. `coherent_cycles(samples, sample_rate, frequency)` gives the prime J
nearest the wanted frequency (the lower one of two at equal distance). At 1 MS/s near
480 kHz, N = 8192 gives J = 3931, a tone at 479.86 kHz.

The one-sided power of every bin from 1 to N/2 is taken in codes squared. DC is never
counted. The harmonics 2 to 9 are folded into 1 to N/2 (bin h J mod N, or N less that).

| Field of ToneSpectrum | Definition |
|---|---|
| signal_dbfs | power of bin J against a full-scale sine of amplitude 512 codes (a code span of 1024) |
| sndr_db | bin J against the sum of every other bin from 1 to N/2 |
| sfdr_db | bin J against the largest other bin, harmonic or not |
| spur_bin, spur_harmonic | that bin, and its harmonic order when it holds one of 2 to 9 |
| thd_db | sum of the folded harmonics 2 to 9 against bin J, in dBc |
| enob | (SNDR − 1.76)/6.02 |

The spectrum is refused when N is not a power of two, when J and N share a factor or J is
not below N/2, and when the largest bin is not J, which means that the tone is not where
the record says.

## Area report

    build/venv/bin/python -m signet_sar.area --gds build/gds/cdac.gds --flow-report FILE [--flow-format openroad-json]

The report needs gdstk from build/venv. It lists every block placed in sar_core (spice/sar_core.spice) with its number of
instances, its area in um2 and its source, and then the total.

| Source | Rule |
|---|---|
| drawn | bounding box of the top cell of the block's GDS, times its instances in sar_core (two for cdac, one each side) |
| from the flow | `finish__design__die__area` of the OpenROAD flow's final JSON metrics file (6_report.json), the footprint of the placed sar_logic with its core margins |
| estimate from devices | MOS 2 × W × L, res_high_po w × (l + 2 × 2.2 um) for the contact heads, MIM w × l |

The factor of two on the gate area allows for diffusion and contacts of the long and wide
devices that hold most of the estimated area. It underestimates minimum-length devices,
which add little. The decap places its MIM over its MOS capacitors, so that block counts
the larger of the two. Ideal capacitors in the decks stand for wire loads and take no
area. The rules are set once, at the top of signet_sar/area.py, and the report prints them.

The report fails with "no flow report" when the metrics file is not given or does not
exist, and fails when it has no positive `finish__design__die__area`. It also fails
without the GDS of cdac, on a GDS with more than one top cell, and on a device for which it
has no rule. The flow is not built yet, so the command cannot give a total at this
revision.

## Tests

tests/test_records.py, test_density.py, test_spectrum.py and test_area.py run with
`make unit`. The converter of tests/synthetic.py is a binary SAR of 11 raw bits, each
analog weight chosen freely while the readout takes bit i as 2^i, with comparator noise and
offset, read out as raw >> 1. The record cases in tests/cases/ are single faults of one
short ramp and one short tone. The known answers are these.

| Converter | Expected figure |
|---|---|
| ideal, ramp of 524288 samples | worst DNL and INL within 0.02 LSB, no missing code |
| ideal, −1 dBFS tone, N = 8192 | SNDR 60.96 dB ± 0.3 dB, ENOB 9.83 |
| b5 at 64 units instead of 32 | codes 16 to 31 of every 32 missing below code 1008, DNL +15.74 at code 15 of every 32 |
| b3 and b4 exchanged | codes 4 to 7 of every 16 missing, DNL +4.0 at code 11 of every 16 |
| b10 3 units heavy, or light | DNL +1.50 at code 511, or code 511 missing and −0.5 at 510 |
| b1 subtracted | every even code missing, DNL +2.0 at code 1 |
| input bowed by 2 LSB at a third of full scale | INL −2.0 near code 343, +2.0 near code 681 when mirrored |
| third harmonic at −70 dBc | SFDR 70 dB ± 0.5 dB at bin 3601 |
| white noise of 1.5 LSB rms | SNDR 46.5 dB ± 0.2 dB |

# Crossings

The three sign-off corners pair slow transistors with cold, low supply and high passives, and
fast transistors with hot, high supply and low passives. The specification's ranges also allow
the crossings below, so each block's shortest bench is run there once, outside CI, by
`make crossings` (configuration benches/crossings.toml).

| Crossing | Transistors | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_high_supply | ss | 1.98 V | 0 C | high |
| ff_hot_low_supply | ff | 1.62 V | 70 C | low |
| ss_low_passives | ss | 1.62 V | 0 C | low |
| ff_high_passives | ff | 1.98 V | 70 C | high |

The benches are clamp_loop at 20 kOhm and 2 MOhm, gain_ratio with one mismatch sample in each
range, convert at the six code-error resistances and power_down. gain_ratio also runs with 300
samples in each range at typical, because 30 samples pin a sigma only to about 13%. Every
verdict below is signoff's own, for the row named, at the crossing's values, and a miss would
stay in the table.

The runs below simulate the drawn blocks (ota, clamp, mirror, integrator, comparator and
reference) from their extracted layouts, with the bias and the drivers as schematic, which is
what signoff's "met on the schematic" refers to. Every row is met at every crossing. The
300-sample 3 sigma of the path gain error is 2.38% in range A and 1.54% in range B, beside
2.62% and 1.63% from the 30 samples of the sign-off run. An earlier run of the same groups with
every block as schematic, made before any block was drawn and without the 300-sample runs, met
every row as well. Its worst figures were 66.2 degrees of phase margin (ss_low_passives,
2 MOhm), a code error of -0.12% beyond 1 LSB (ss_cold_high_supply, range B, 200 kOhm), a peak
cell voltage of 56.3 mV (ff_high_passives, 2 MOhm) and 0.34 nA in power-down
(ff_high_passives).

<!-- crossings begin: written by scripts/crossings.py -->

Written by scripts/crossings.py on 2026-12-24 from the runs

    signoff sim benches/crossings.toml clamp_loop --corner ss_cold_high_supply,ff_hot_low_supply,ss_low_passives,ff_high_passives -j 2 --out build/crossings/loop --at rcell=20k,2meg
    signoff sim benches/crossings.toml gain_ratio --corner ss_cold_high_supply,ff_hot_low_supply,ss_low_passives,ff_high_passives -j 2 --out build/crossings/ratio --at range_b=0,1 --samples 0
    signoff sim benches/crossings.toml convert --corner ss_cold_high_supply,ff_hot_low_supply,ss_low_passives,ff_high_passives -j 2 --out build/crossings/convert_a --at range_b=0 --at rcell=20k,63k,200k
    signoff sim benches/crossings.toml convert --corner ss_cold_high_supply,ff_hot_low_supply,ss_low_passives,ff_high_passives -j 2 --out build/crossings/convert_b --at range_b=1 --at rcell=200k,630k,2meg
    signoff sim benches/crossings.toml power_down --corner ss_cold_high_supply,ff_hot_low_supply,ss_low_passives,ff_high_passives -j 2 --out build/crossings/power_down
    signoff sim benches/crossings.toml gain_ratio --corner tt -j 2 --out build/crossings/ratio_300_a --at range_b=0 --samples 300
    signoff sim benches/crossings.toml gain_ratio --corner tt -j 2 --out build/crossings/ratio_300_b --at range_b=1 --samples 300

| Corner | Bench | Values | Figures |
|---|---|---|---|
| ss_cold_high_supply | clamp_loop | rcell=20k | pm_deg 88.958, ugb_hz 72998 |
| ss_cold_high_supply | clamp_loop | rcell=2meg | pm_deg 70.533, ugb_hz 1.161e+05 |
| ff_hot_low_supply | clamp_loop | rcell=20k | pm_deg 88.883, ugb_hz 72171 |
| ff_hot_low_supply | clamp_loop | rcell=2meg | pm_deg 69.278, ugb_hz 1.1318e+05 |
| ss_low_passives | clamp_loop | rcell=20k | pm_deg 88.695, ugb_hz 89897 |
| ss_low_passives | clamp_loop | rcell=2meg | pm_deg 66.663, ugb_hz 1.4094e+05 |
| ff_high_passives | clamp_loop | rcell=20k | pm_deg 89.111, ugb_hz 58488 |
| ff_high_passives | clamp_loop | rcell=2meg | pm_deg 72.864, ugb_hz 92676 |
| ss_cold_high_supply | gain_ratio | range_b=0.0 | error_pct 0.06673 |
| ss_cold_high_supply | gain_ratio | range_b=1.0 | error_pct 0.084697 |
| ff_hot_low_supply | gain_ratio | range_b=0.0 | error_pct 0.063879 |
| ff_hot_low_supply | gain_ratio | range_b=1.0 | error_pct 0.075721 |
| ss_low_passives | gain_ratio | range_b=0.0 | error_pct 0.05827 |
| ss_low_passives | gain_ratio | range_b=1.0 | error_pct 0.063694 |
| ff_high_passives | gain_ratio | range_b=0.0 | error_pct 0.075944 |
| ff_high_passives | gain_ratio | range_b=1.0 | error_pct 0.11317 |
| ss_cold_high_supply | convert | range_b=0.0 rcell=20k | code 221, ideal 220.73, error_pct -0.33056, peak_cell_v 0.055159 |
| ss_cold_high_supply | convert | range_b=0.0 rcell=63k | code 70, ideal 70.073, error_pct -1.3231, peak_cell_v 0.055533 |
| ss_cold_high_supply | convert | range_b=0.0 rcell=200k | code 22, ideal 22.073, error_pct -4.1999, peak_cell_v 0.05569 |
| ff_hot_low_supply | convert | range_b=0.0 rcell=20k | code 163, ideal 163.15, error_pct -0.52078, peak_cell_v 0.053283 |
| ff_hot_low_supply | convert | range_b=0.0 rcell=63k | code 52, ideal 51.794, error_pct -1.5325, peak_cell_v 0.053618 |
| ff_hot_low_supply | convert | range_b=0.0 rcell=200k | code 16, ideal 16.315, error_pct -4.1984, peak_cell_v 0.053753 |
| ss_low_passives | convert | range_b=0.0 rcell=20k | code 163, ideal 163.22, error_pct -0.47477, peak_cell_v 0.052706 |
| ss_low_passives | convert | range_b=0.0 rcell=63k | code 52, ideal 51.818, error_pct -1.5776, peak_cell_v 0.052969 |
| ss_low_passives | convert | range_b=0.0 rcell=200k | code 16, ideal 16.323, error_pct -4.1507, peak_cell_v 0.053098 |
| ff_high_passives | convert | range_b=0.0 rcell=20k | code 220, ideal 220.63, error_pct -0.16608, peak_cell_v 0.05576 |
| ff_high_passives | convert | range_b=0.0 rcell=63k | code 70, ideal 70.042, error_pct -1.3672, peak_cell_v 0.056109 |
| ff_high_passives | convert | range_b=0.0 rcell=200k | code 22, ideal 22.063, error_pct -4.2452, peak_cell_v 0.056311 |
| ss_cold_high_supply | convert | range_b=1.0 rcell=200k | code 220, ideal 220.73, error_pct -0.12249, peak_cell_v 0.055689 |
| ss_cold_high_supply | convert | range_b=1.0 rcell=630k | code 70, ideal 70.073, error_pct -1.3231, peak_cell_v 0.05576 |
| ss_cold_high_supply | convert | range_b=1.0 rcell=2meg | code 22, ideal 22.073, error_pct -4.1999, peak_cell_v 0.055796 |
| ff_hot_low_supply | convert | range_b=1.0 rcell=200k | code 163, ideal 163.15, error_pct -0.52078, peak_cell_v 0.053757 |
| ff_hot_low_supply | convert | range_b=1.0 rcell=630k | code 52, ideal 51.794, error_pct -1.5325, peak_cell_v 0.053819 |
| ff_hot_low_supply | convert | range_b=1.0 rcell=2meg | code 16, ideal 16.315, error_pct -4.1984, peak_cell_v 0.053852 |
| ss_low_passives | convert | range_b=1.0 rcell=200k | code 163, ideal 163.22, error_pct -0.47477, peak_cell_v 0.053075 |
| ss_low_passives | convert | range_b=1.0 rcell=630k | code 52, ideal 51.818, error_pct -1.5776, peak_cell_v 0.053151 |
| ss_low_passives | convert | range_b=1.0 rcell=2meg | code 16, ideal 16.323, error_pct -4.1507, peak_cell_v 0.053184 |
| ff_high_passives | convert | range_b=1.0 rcell=200k | code 220, ideal 220.63, error_pct -0.16608, peak_cell_v 0.056288 |
| ff_high_passives | convert | range_b=1.0 rcell=630k | code 70, ideal 70.042, error_pct -1.3672, peak_cell_v 0.056393 |
| ff_high_passives | convert | range_b=1.0 rcell=2meg | code 22, ideal 22.063, error_pct -4.2452, peak_cell_v 0.056444 |
| ss_cold_high_supply | power_down | - | idd_na 0.21622 |
| ff_hot_low_supply | power_down | - | idd_na 0.25393 |
| ss_low_passives | power_down | - | idd_na 0.13748 |
| ff_high_passives | power_down | - | idd_na 0.33787 |

signoff's verdicts over those runs:

| Row | Verdict | Worst figure (limit) | Where |
|---|---|---|---|
| clamp_phase_margin | met | 66.6632 deg (at least 55) | ss_low_passives rcell=2meg; 8 values from 66.663 to 89.111 |
| code_error_a | met on the schematic | -0.166075 % of reading beyond 1 LSB (at most 3) | ff_high_passives range_b=0.0 rcell=20k; 12 values from -4.2452 to -0.16608 |
| peak_cell_a | met on the schematic | 0.0563107 V (at most 0.12) | ff_high_passives range_b=0.0 rcell=200k; 12 values from 0.052706 to 0.056311 |
| code_error_b | met on the schematic | -0.122487 % of reading beyond 1 LSB (at most 3) | ss_cold_high_supply range_b=1.0 rcell=200k; 12 values from -4.2452 to -0.12249 |
| peak_cell_b | met on the schematic | 0.0564444 V (at most 0.12) | ff_high_passives range_b=1.0 rcell=2meg; 12 values from 0.053075 to 0.056444 |
| power_down_current | met on the schematic | 0.337867 nA (at most 100) | ff_high_passives; 4 values from 0.13748 to 0.33787 |
| gain_ratio_a | met | 2.376803 % (at least -4, at most 4) | tt range_b=0.0, 3sigma of 300 samples; 2 values from -2.2629 to 2.3768 |
| gain_ratio_b | met | 1.544022 % (at least -4, at most 4) | tt range_b=1.0, 3sigma of 300 samples; 2 values from -1.4609 to 1.544 |

<!-- crossings end -->

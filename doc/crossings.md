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

The runs below simulate the whole front end from the drawn macro's extraction (clamp_loop,
convert and power_down) and the mirror from its own (gain_ratio), with the controller as RTL in
d_cosim, or in power_down as its routed kit cells. They ran on the tree of commit acc0bb4, and
power_down again on commit fb01706, which made the flow change below. Every row is met at every
crossing. The 300-sample 3 sigma of the path gain error is 2.53% in range A and 1.66% in range
B, beside 2.16% and 1.48% from 30 samples (`make mismatch` on commit 20ff450).

The first power_down run drew 786.8 nA at ss_cold_high_supply, against 100 nA. The flow had
put a dlygate4sd3_1 as a hold buffer on the controller's always-on reset release, and that cell
holds a pfet_01v8_hvt of 0.42/0.5 whose model at ss has a negative Pclm and Dsub. With the model
checks off, as in sign-off, the operating point took a second solution in which that device,
off, passed 786 nA. The flow no longer uses the cell (`scripts/logic_flow.sh`), the crossing then
drew 0.61 nA, and `tests/test_device_bins.py` now checks the routed controller's cell
geometries with the model checks on as well.

<!-- crossings begin: written by scripts/crossings.py -->

Written by scripts/crossings.py on 2026-12-25 from the runs

    signoff sim benches/crossings.toml clamp_loop --corner ss_cold_high_supply,ff_hot_low_supply,ss_low_passives,ff_high_passives -j 2 --out build/crossings/loop --at rcell=20k,2meg
    signoff sim benches/crossings.toml gain_ratio --corner ss_cold_high_supply,ff_hot_low_supply,ss_low_passives,ff_high_passives -j 2 --out build/crossings/ratio --at range_b=0,1 --samples 0
    signoff sim benches/crossings.toml convert --corner ss_cold_high_supply,ff_hot_low_supply,ss_low_passives,ff_high_passives -j 2 --out build/crossings/convert_a --at range_b=0 --at rcell=20k,63k,200k
    signoff sim benches/crossings.toml convert --corner ss_cold_high_supply,ff_hot_low_supply,ss_low_passives,ff_high_passives -j 2 --out build/crossings/convert_b --at range_b=1 --at rcell=200k,630k,2meg
    signoff sim benches/crossings.toml power_down --corner ss_cold_high_supply,ff_hot_low_supply,ss_low_passives,ff_high_passives -j 2 --out build/crossings/power_down
    signoff sim benches/crossings.toml gain_ratio --corner tt -j 2 --out build/crossings/ratio_300_a --at range_b=0 --samples 300
    signoff sim benches/crossings.toml gain_ratio --corner tt -j 2 --out build/crossings/ratio_300_b --at range_b=1 --samples 300

| Corner | Bench | Values | Figures |
|---|---|---|---|
| ss_cold_high_supply | clamp_loop | rcell=20k | pm_deg 88.938, ugb_hz 75632 |
| ss_cold_high_supply | clamp_loop | rcell=2meg | pm_deg 67.62, ugb_hz 1.1843e+05 |
| ff_hot_low_supply | clamp_loop | rcell=20k | pm_deg 88.866, ugb_hz 73779 |
| ff_hot_low_supply | clamp_loop | rcell=2meg | pm_deg 66.553, ugb_hz 1.1395e+05 |
| ss_low_passives | clamp_loop | rcell=20k | pm_deg 88.687, ugb_hz 89819 |
| ss_low_passives | clamp_loop | rcell=2meg | pm_deg 64.16, ugb_hz 1.3861e+05 |
| ff_high_passives | clamp_loop | rcell=20k | pm_deg 89.089, ugb_hz 61584 |
| ff_high_passives | clamp_loop | rcell=2meg | pm_deg 69.947, ugb_hz 96293 |
| ss_cold_high_supply | gain_ratio | range_b=0.0 | error_pct 0.11735 |
| ss_cold_high_supply | gain_ratio | range_b=1.0 | error_pct 0.086787 |
| ff_hot_low_supply | gain_ratio | range_b=0.0 | error_pct 0.11483 |
| ff_hot_low_supply | gain_ratio | range_b=1.0 | error_pct 0.07516 |
| ss_low_passives | gain_ratio | range_b=0.0 | error_pct 0.10938 |
| ss_low_passives | gain_ratio | range_b=1.0 | error_pct 0.091218 |
| ff_high_passives | gain_ratio | range_b=0.0 | error_pct 0.12653 |
| ff_high_passives | gain_ratio | range_b=1.0 | error_pct 0.1124 |
| ss_cold_high_supply | convert | range_b=0.0 rcell=20k | code 221, ideal 220.73, error_pct -0.33056, peak_cell_v 0.054964 |
| ss_cold_high_supply | convert | range_b=0.0 rcell=63k | code 70, ideal 70.073, error_pct -1.3231, peak_cell_v 0.055378 |
| ss_cold_high_supply | convert | range_b=0.0 rcell=200k | code 22, ideal 22.073, error_pct -4.1999, peak_cell_v 0.055586 |
| ff_hot_low_supply | convert | range_b=0.0 rcell=20k | code 163, ideal 163.15, error_pct -0.52078, peak_cell_v 0.052819 |
| ff_hot_low_supply | convert | range_b=0.0 rcell=63k | code 52, ideal 51.794, error_pct -1.5325, peak_cell_v 0.053133 |
| ff_hot_low_supply | convert | range_b=0.0 rcell=200k | code 16, ideal 16.315, error_pct -4.1984, peak_cell_v 0.053278 |
| ss_low_passives | convert | range_b=0.0 rcell=20k | code 163, ideal 163.22, error_pct -0.47477, peak_cell_v 0.051984 |
| ss_low_passives | convert | range_b=0.0 rcell=63k | code 52, ideal 51.818, error_pct -1.5776, peak_cell_v 0.052217 |
| ss_low_passives | convert | range_b=0.0 rcell=200k | code 16, ideal 16.323, error_pct -4.1507, peak_cell_v 0.052367 |
| ff_high_passives | convert | range_b=0.0 rcell=20k | code 221, ideal 220.63, error_pct -0.28717, peak_cell_v 0.055605 |
| ff_high_passives | convert | range_b=0.0 rcell=63k | code 70, ideal 70.042, error_pct -1.3672, peak_cell_v 0.056114 |
| ff_high_passives | convert | range_b=0.0 rcell=200k | code 22, ideal 22.063, error_pct -4.2452, peak_cell_v 0.056345 |
| ss_cold_high_supply | convert | range_b=1.0 rcell=200k | code 220, ideal 220.73, error_pct -0.12249, peak_cell_v 0.055584 |
| ss_cold_high_supply | convert | range_b=1.0 rcell=630k | code 70, ideal 70.073, error_pct -1.3231, peak_cell_v 0.055686 |
| ss_cold_high_supply | convert | range_b=1.0 rcell=2meg | code 22, ideal 22.073, error_pct -4.1999, peak_cell_v 0.055733 |
| ff_hot_low_supply | convert | range_b=1.0 rcell=200k | code 163, ideal 163.15, error_pct -0.52078, peak_cell_v 0.053278 |
| ff_hot_low_supply | convert | range_b=1.0 rcell=630k | code 52, ideal 51.794, error_pct -1.5325, peak_cell_v 0.053345 |
| ff_hot_low_supply | convert | range_b=1.0 rcell=2meg | code 16, ideal 16.315, error_pct -4.1984, peak_cell_v 0.053382 |
| ss_low_passives | convert | range_b=1.0 rcell=200k | code 163, ideal 163.22, error_pct -0.47477, peak_cell_v 0.052371 |
| ss_low_passives | convert | range_b=1.0 rcell=630k | code 52, ideal 51.818, error_pct -1.5776, peak_cell_v 0.052437 |
| ss_low_passives | convert | range_b=1.0 rcell=2meg | code 16, ideal 16.323, error_pct -4.1507, peak_cell_v 0.052469 |
| ff_high_passives | convert | range_b=1.0 rcell=200k | code 220, ideal 220.63, error_pct -0.16608, peak_cell_v 0.056344 |
| ff_high_passives | convert | range_b=1.0 rcell=630k | code 70, ideal 70.042, error_pct -1.3672, peak_cell_v 0.056447 |
| ff_high_passives | convert | range_b=1.0 rcell=2meg | code 22, ideal 22.063, error_pct -4.2452, peak_cell_v 0.056498 |
| ss_cold_high_supply | power_down | - | idd_na 0.6081 |
| ff_hot_low_supply | power_down | - | idd_na 1.1041 |
| ss_low_passives | power_down | - | idd_na 0.3611 |
| ff_high_passives | power_down | - | idd_na 1.7087 |

signoff's verdicts over those runs:

| Row | Verdict | Worst figure (limit) | Where |
|---|---|---|---|
| clamp_phase_margin | met | 64.1604 deg (at least 55) | ss_low_passives rcell=2meg; 8 values from 64.16 to 89.089 |
| code_error_a | met | -0.287165 % of reading beyond 1 LSB (at most 3) | ff_high_passives range_b=0.0 rcell=20k; 12 values from -4.2452 to -0.28717 |
| peak_cell_a | met | 0.0563454 V (at most 0.12) | ff_high_passives range_b=0.0 rcell=200k; 12 values from 0.051984 to 0.056345 |
| code_error_b | met | -0.122487 % of reading beyond 1 LSB (at most 3) | ss_cold_high_supply range_b=1.0 rcell=200k; 12 values from -4.2452 to -0.12249 |
| peak_cell_b | met | 0.056498 V (at most 0.12) | ff_high_passives range_b=1.0 rcell=2meg; 12 values from 0.052371 to 0.056498 |
| power_down_current | met on the schematic | 1.70867 nA (at most 100) | ff_high_passives; 4 values from 0.3611 to 1.7087 |
| gain_ratio_a | met | 2.532044 % (at least -4, at most 4) | tt range_b=0.0, 3sigma of 300 samples; 2 values from -2.2021 to 2.532 |
| gain_ratio_b | met | 1.659245 % (at least -4, at most 4) | tt range_b=1.0, 3sigma of 300 samples; 2 values from -1.5153 to 1.6592 |

<!-- crossings end -->

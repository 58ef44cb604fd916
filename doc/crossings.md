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
verdict below is signoff's own, for the row named, at the crossing's values; misses stay in the
table.

<!-- crossings begin: written by scripts/crossings.py -->
<!-- crossings end -->

# Crossing runs

The five sign-off corners move transistors, supply, temperature and passives
together. We also ran every bench of the channel at the crossings of those ranges,
outside CI, with `make crossings` (configuration `review/review.toml`).
Each printed figure was compared with its row's limit in the specification, and
no crossing gates CI. The decks are the sign-off benches themselves.

| Crossing | Process | VDD | Temp | Passives |
|---|---|---|---|---|
| x_ss_lowrc_hot | ss | 1.62 V | 85 C | low |
| x_ss_lowrc_cold | ss | 1.62 V | -40 C | low |
| x_ff_highrc_cold | ff | 1.98 V | -40 C | high |
| x_ff_highrc_hot | ff | 1.62 V | 85 C | high |
| x_tt_cold_high_supply | tt | 1.98 V | -40 C | typical |
| x_tt_hot_low_supply | tt | 1.62 V | 85 C | typical |

## Results

Run: `make crossings` at commit 9287811, on the schematics of every block (the
drawn core's extracted netlist was not yet in the crossing configuration). Every
bench of the channel was run at every crossing. Baseline is the worst of the three
termination references, tau the worse of the 1 mA and full-scale decays, and PM
the least of the five loops (the replica's at every crossing).

| Crossing | x1 swing (V) | charge (%) | rise (ns) | steering (%) | x8 recovery (ns) | INL (%FS) | noise (mV) | baseline (mV) |
|---|---|---|---|---|---|---|---|---|
| x_ss_lowrc_hot | 1.003 | 98.58 | 16.3 | 39.9 | 186 | 0.054 | 1.25 | -0.86 |
| x_ss_lowrc_cold | 1.050 | 99.32 | 16.3 | 38.7 | 165 | 0.124 | 1.06 | -0.27 |
| x_ff_highrc_cold | 0.646 | 99.59 | 19.4 | 25.7 | 159 | 0.036 | 0.72 | 0.67 |
| x_ff_highrc_hot | 0.614 | 98.83 | 19.6 | 28.6 | 34 | 0.054 | 0.89 | -0.46 |
| x_tt_cold_high_supply | 0.813 | 99.55 | 17.8 | 29.7 | 158 | 0.046 | 0.84 | 0.42 |
| x_tt_hot_low_supply | 0.774 | 98.77 | 17.6 | 33.9 | 180 | 0.050 | 1.04 | -0.64 |

| Crossing | tau (us) | start-up tau (us) | least PM (deg) | x8/x1 | power (mW) | oxide (V) | SUM min (V) | second pulse (%FS) |
|---|---|---|---|---|---|---|---|---|
| x_ss_lowrc_hot | 1.71 | 1.71 | 67.8 | 8.003 | 3.75 | 1.867 | -0.002 | 0.41 |
| x_ss_lowrc_cold | 1.67 | 1.67 | 49.8 | 8.000 | 3.35 | 1.744 | -0.027 | 0.45 |
| x_ff_highrc_cold | 2.20 | 1.91 | 56.0 | 7.981 | 5.14 | 1.932 | 0.046 | 0.41 |
| x_ff_highrc_hot | 2.25 | 2.08 | 66.2 | 7.994 | 4.05 | 1.816 | 0.013 | 0.38 |
| x_tt_cold_high_supply | 1.73 | 1.73 | 54.4 | 7.988 | 4.95 | 1.938 | 0.040 | 0.57 |
| x_tt_hot_low_supply | 1.89 | 1.89 | 66.9 | 8.001 | 3.89 | 1.841 | 0.003 | 0.41 |

## Findings

- Every figure holds its row's limit at every crossing, the overload rows and the
  pair-steering row included. The x1 peak INL at slow transistors with low
  passives at -40 C, 0.636 %FS on the first cut, is 0.124 %FS. The cause was the
  integrator's recovery after the pulse: the pair's steering back exceeded the
  rest current of the fold cascode MC2, which cut off, so INT overshot and the
  channel gathered 101.6% of the resistive share. The larger fold current and tail
  of the integrator's third pass (design notes) keep MC2 on.
- Power reaches 5.14 mW at 1.98 V and -40 C with high passives. The power row
  bounds the typical corner only (4.41 mW there), so this is no miss, but the
  margin at high supply is small.
- The replica loop's margin is the least of the five loops at every crossing,
  49.8 degrees at slow transistors with low passives at -40 C. It fell when the
  leak and replica moved to low-threshold devices, and the replica amplifier's
  wider loads brought it back above 45 degrees (design notes).
- The earlier fallback to a transient operating point at ff, 1.98 V, -40 C with
  high passives does not recur: every bench that starts at rest gives Newton the
  rest levels as a `.nodeset` (`benches/channel.spice`).

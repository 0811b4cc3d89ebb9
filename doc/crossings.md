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

Run: `make crossings` at commit 1b5bcb5, with the core drawn and extracted (the
configuration lists ilmint_core with its layout) and the other blocks as
schematics. Every bench of the channel was run at every crossing. Baseline is the
worst of the three termination references, and tau the worse of the 1 mA and
full-scale decays. The phase margins are in their own section (Phase margins).

| Crossing | x1 swing (V) | charge (%) | rise (ns) | steering (%) | x8 recovery (ns) | INL (%FS) | noise (mV) | baseline (mV) |
|---|---|---|---|---|---|---|---|---|
| x_ss_lowrc_hot | 0.993 | 98.30 | 15.8 | 41.1 | 186 | 0.068 | 1.24 | -0.86 |
| x_ss_lowrc_cold | 1.040 | 99.09 | 16.0 | 40.1 | 165 | 0.136 | 1.06 | -0.27 |
| x_ff_highrc_cold | 0.641 | 99.47 | 19.3 | 26.2 | 159 | 0.031 | 0.72 | 0.67 |
| x_ff_highrc_hot | 0.609 | 98.67 | 19.1 | 29.0 | 34 | 0.051 | 0.88 | -0.46 |
| x_tt_cold_high_supply | 0.806 | 99.40 | 17.6 | 30.5 | 159 | 0.054 | 0.83 | 0.42 |
| x_tt_hot_low_supply | 0.768 | 98.56 | 17.1 | 34.7 | 180 | 0.044 | 1.03 | -0.64 |

| Crossing | tau (us) | start-up tau (us) | x8/x1 | power (mW) | oxide (V) | SUM min (V) | second pulse (%FS) |
|---|---|---|---|---|---|---|---|
| x_ss_lowrc_hot | 1.72 | 1.72 | 8.004 | 3.74 | 1.856 | -0.046 | 0.36 |
| x_ss_lowrc_cold | 1.69 | 1.69 | 8.001 | 3.33 | 1.735 | -0.066 | 0.46 |
| x_ff_highrc_cold | 2.23 | 1.92 | 7.981 | 5.18 | 1.939 | 0.040 | 0.39 |
| x_ff_highrc_hot | 2.27 | 2.09 | 7.995 | 4.07 | 1.811 | -0.010 | 0.34 |
| x_tt_cold_high_supply | 1.75 | 1.75 | 7.988 | 4.95 | 1.955 | 0.024 | 0.55 |
| x_tt_hot_low_supply | 2.13 | 1.91 | 8.001 | 3.89 | 1.833 | -0.030 | 0.38 |

## Findings

- Every figure holds its row's limit at every crossing, the overload rows and the
  pair-steering row included. The x1 peak INL at slow transistors with low
  passives at -40 C, 0.636 %FS on the first cut, is 0.136 %FS. The cause was the
  integrator's recovery after the pulse: the pair's steering back exceeded the
  rest current of the fold cascode MC2, which cut off, so INT overshot and the
  channel gathered 101.6% of the resistive share. The larger fold current and tail
  of the integrator's third pass (design notes) keep MC2 on.
- Power reaches 5.18 mW at 1.98 V and -40 C with high passives. The power row
  bounds the typical corner only (4.41 mW there), so this is no miss, but the
  margin at high supply is small.
- At 1.62 V the catcher lets SUM fall to -0.066 V at five times full scale before
  it holds, which keeps SUM's junctions short of conduction. The largest oxide
  voltage, 1.955 V, is at typical transistors, 1.98 V and -40 C.
- The earlier fallback to a transient operating point at ff, 1.98 V, -40 C with
  high passives does not recur: every bench that starts at rest gives Newton the
  rest levels as a `.nodeset` (`benches/channel.spice`).

## After the decay change

The replica, its bias and the leak's gate drive changed after the run above
(design notes, Replica bias), so the benches that they bear on were run again at
the crossings: decay and stability at all six with `signoff sim review/review.toml
cross_decay` and `cross_stability` on commit f8b9760 (circuits of commit
09554d3), and overload at the two crossings with the highest leak gate on commit
09554d3's circuit with the sink at 4.52 um instead of 4.56 um. The other benches
were not rerun. The phase margins are in the next section.

| Crossing | tau, 1 mA (us) | tau, full scale (us) | oxide (V) |
|---|---|---|---|
| x_ss_lowrc_hot | 1.739 | 1.891 | not rerun |
| x_ss_lowrc_cold | 1.679 | 1.873 | not rerun |
| x_ff_highrc_cold | 2.039 | 2.202 | 1.952 (leak gate) |
| x_ff_highrc_hot | 2.160 | 2.271 | not rerun |
| x_tt_cold_high_supply | 1.839 | 2.017 | 1.957 (leak gate) |
| x_tt_hot_low_supply | 1.942 | 2.070 | not rerun |

Every figure holds its row. The leak's gate at 1.98 V and -40 C, 23 mV under the
oxide limit, is the thinnest margin of these runs.

## Phase margins

Run: `signoff sim review/review.toml cross_stability` at the six crossings on
commit 339b2d0, whose circuits are those of the decay change. The bench breaks
each op-amp loop at its amplifier's inverting-input gate by double injection, and
the servo's loop at the integrator's VPLUS gate by a series source.

| Crossing | integrator (deg) | servo (deg) | x1 (deg) | x8 (deg) | replica (deg) |
|---|---|---|---|---|---|
| x_ss_lowrc_hot | 60.9 | 79.4 | 60.4 | 64.7 | 74.6 |
| x_ss_lowrc_cold | 52.4 | 80.8 | 59.8 | 65.5 | 60.8 |
| x_ff_highrc_cold | 45.7 | 84.0 | 62.0 | 71.0 | 67.3 |
| x_ff_highrc_hot | 57.6 | 83.0 | 64.4 | 73.4 | 78.1 |
| x_tt_cold_high_supply | 47.2 | 82.6 | 60.8 | 68.8 | 64.9 |
| x_tt_hot_low_supply | 58.9 | 81.5 | 62.6 | 69.4 | 76.5 |

Every loop holds 45 degrees at every crossing. The integrator has the least
margin at five crossings, and its margin is thinnest at 1.98 V and -40 C:
45.7 degrees with fast transistors and high passives, and 47.2 degrees with
typical transistors.

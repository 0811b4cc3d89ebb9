# Crossing runs

The five sign-off corners move transistors, supply, temperature and passives
together. We also ran the channel's shorter benches at the crossings of those
ranges, outside CI, with `make crossings` (configuration `review/review.toml`).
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

Run: `make crossings` at commit 83d591e. Baseline is the worst of the three
termination references, tau the worse of the 1 mA and full-scale decays.

| Crossing | x1 swing (V) | charge (%) | rise (ns) | INL (%FS) | noise (mV) | baseline (mV) | tau (us) | least PM (deg) |
|---|---|---|---|---|---|---|---|---|
| x_ss_lowrc_hot | 0.994 | 98.32 | 16.5 | 0.217 | 1.13 | -0.86 | 1.81 | 68.6 |
| x_ss_lowrc_cold | 1.065 | 101.63 | 17.6 | 0.636 | 0.96 | -0.27 | 1.76 | 60.6 |
| x_ff_highrc_cold | 0.641 | 99.60 | 19.4 | 0.103 | 0.65 | 0.67 | 2.04 | 55.1 |
| x_ff_highrc_hot | 0.610 | 98.74 | 19.6 | 0.119 | 0.81 | -0.46 | 2.23 | 66.2 |
| x_tt_cold_high_supply | 0.807 | 99.55 | 17.8 | 0.134 | 0.75 | 0.41 | 1.84 | 56.2 |
| x_tt_hot_low_supply | 0.768 | 98.56 | 17.6 | 0.172 | 0.94 | -0.63 | 2.05 | 67.1 |

## Findings

- Slow transistors with low passives at -40 C give the largest swing that slow
  devices must carry (INT up to 1.37 V at 1.62 V), and the x1 peak INL there is
  0.636 %FS, over the 0.5 %FS row. The pulses up to 5 mA lie on a line, and the
  full-scale point lies 1.9% above it. The full-scale bench there reads a charge
  share of 101.6%, so the integrator gathers more than the resistive share only
  when the pulse is large, as it does to a smaller degree at ff_cold (100.2%).
  The case is listed in `signoff/pending` as
  `crossing-inl-slow-low-passives-cold` until the integrator's large-signal
  behaviour is mended.
- At ff, 1.98 V, -40 C with high passives the baseline bench's second operating
  point fell back to a transient one, so the bench refused its figures. Every
  bench that starts at rest now gives Newton the rest levels as a `.nodeset`
  (`benches/channel.spice`), and the operating points converge there.
- Every other figure of these six benches holds its row at every crossing. The
  ratio, power and startup benches were not run at the crossings.

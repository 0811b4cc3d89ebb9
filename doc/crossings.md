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

CROSSING_TABLE

## Findings

- Slow transistors with low passives at -40 C give the largest swing that slow
  devices must carry (INT up to 1.37 V at 1.62 V), and the x1 peak INL there is
  0.636 %FS, over the 0.5 %FS row. The charge share reads 101.6%, so INT
  overshoots after the pulse, as it does to a smaller degree at ff_cold. The case
  is listed in `signoff/pending` as `crossing-inl-slow-low-passives-cold`
  until the integrator's settling after a full-scale pulse is mended.
- At ff, 1.98 V, -40 C with high passives the baseline bench's second operating
  point fell back to a transient one, so the bench refused its figures. Every
  bench that starts at rest now gives Newton the rest levels as a `.nodeset`
  (`benches/channel.spice`), and the operating points converge there.
- Every other row holds at every crossing.

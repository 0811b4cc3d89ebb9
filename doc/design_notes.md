# Design notes

Each block is described as built, and then by the failures met while designing it,
each with its cause and fix. The sign-off figures are kept in the channel's
results (ilmint, Results) and are named here by their rows. Every other figure
names the run or commit that measured it. Runs at commit 30a50ae are the review
targets of the Makefile on the circuits of commit 1b5bcb5, with the core drawn and
extracted unless a run says otherwise.

## Network

The anode current divides between the 50 ohm termination and R1 + R2, and C_tap
at the tap spreads the pulse before it reaches SUM.

- R1 is 200 ohm (res_high_po, 5.73 um wide and 2.25 um long), the widest bar
  because it carries the 1 mA peak.
- R2 is 250 ohm (5.73/3.13). R_net of 450 ohm sets the share of one tenth.
- C_tap is 33 pF, 18 MIM units of 30 x 30 um with the bottom plate on VSS, which
  gives tau_s of 4.1 ns at tt.
- The wire-load estimates are 150 fF at IN, which includes the pad, and 20 fF at
  the tap and at SUM.

We weighed a larger C_tap against the pair's range (see Channel) and left the
network as it was.

## Integrator

A two-stage op-amp with a folded-cascode first stage, a class-AB output and a
Miller T-network. Its input pair is low-threshold, because pfet_01v8 cannot work
at 0.3 V inputs from 1.62 V.

- Input pair M1, M2: pfet_01v8_lvt 240/1 in 24 fingers each, bodies at VDD,
  gm/Id near 8.5 per volt. The tail MT (360/1), 90 times its 10 uA diode MPB1,
  carries 0.87 mA, which holds the full-scale steering near 40%.
- Fold: an NMOS mirror MN1, MN2 (165/4, 1:1 at 0.58 mA, long for 1/f noise)
  under NMOS cascodes MC1, MC2 (120/0.35), which are biased from MBC. The PMOS
  sources MP1 (532/2) and MP2 (340/2, 93 uA at tt) feed D1 and GN through the
  cascodes MPC1, MPC2 (128/0.5). MP2's current keeps MC2 on while INT is stopped
  after a full-scale pulse. MP1 carries MP2's current plus the class-AB branch,
  so the noise of their shared bias PBL cancels.
- Class-AB stage: MPF (192/2, 50 uA) with its cascode MPFC (192/1) feeds GP. The
  control pair MFN (16/0.25) and MFP (32/0.35, body to source), both
  low-threshold, sits between GP and GN at about 30 uA. Its gate biases VBN2 and
  VBP2 come from replica stacks (MPB3, MFNR, MNOR and MPOR, MFPR, MB3), where
  MPOR is 1/14.5 of MPO and MNOR 1/32 of MNO.
- Output: MPO (pfet_01v8_lvt 800/1), saturated at INT = 1.40 V with VDD at
  1.62 V, and MNO (nfet_01v8_lvt 160/1).
- T-network: CC1 (ten 30 x 30 um MIM units) from INT to CM, CC2A and CC2B (two
  units each) from GP and GN to CM, and RM (res_high_po 2/5) from CM to VSS,
  which sets the zero. CC1 has ten units for margin at the cold corners.
- Bias: MB0 takes the 10 uA of IB_INT. MB1, MB2, MB4 and MB5 copy 10 uA and MB3
  20 uA into the PMOS bias diodes and the class-AB stacks, and MPB2 feeds the
  NMOS cascode bias MBC.

| Run at commit 30a50ae | Corner | Result |
|---|---|---|
| `make review-openloop`, core children from their schematics | ff_hot | A0 82.0, 89.4 and 76.3 dB at INT 0.30, 0.80 and 1.40 V, f_t 54 to 57 MHz |
| `make review-headroom` | ss_cold | tail Vds 0.370 V (margin 0.162 V), MN1 and MN2 margins 0.118 and 0.116 V, MB3 margin 0.080 V, the least in the integrator |

### Failures met

- Charge share of 89.8% at tt in the first folded cascode. The 40 uA fold branches
  could not absorb the pair's swing of about 95 uA, so a cascode cut off. The fold
  branches now carry about 150 uA.
- Top PMOS cascodes in triode at ff_hot. A low-voltage PMOS mirror needs Vt above
  Vov plus Vdsat, and the lvt threshold is near 0.3 V there. The mirror moved to
  the NMOS side and the top devices became plain cascoded sources.
- The floating class-AB pair did not fit under VDD less the output PMOS's Vsg
  (0.45 V at ff_hot). The folded cascode now drives the NMOS output gate only, and
  a separate 60 uA branch feeds the PMOS gate.
- First-stage gain stuck at 52 dB, because the uncascoded branch into GP loaded
  GN. A long-channel source with its own cascode (MPF, MPFC) added 5 dB.
- The class-AB replica stacks did not fit at ss_cold. Bodies to source and wider
  devices helped, but the first cut left MB3 in triode there. After the second
  pass the headroom review (`make review-headroom`, commit c52663a) read MB3
  0.08 V into saturation at ss_cold, the least margin of any tail or load.
- Output quiescent current of 1.51 mA, from DIBL in the output PMOS at 1.5 V.
  The replica ratio was cut to 1/17.
- Second pass, for noise and linearity:
  - Input pair of 800/0.5 with only 0.18 V across it, because its body on TAIL
    kept TAIL low. The pair's body now goes to VDD.
  - Fold mirror of 160/4 cost phase margin (56 degrees at ff_hot), because its
    gate area lowered the mirror pole. It is 100/4 now, with short-L cascodes.
  - Output PMOS at L = 0.5 um lost about 11 dB of A0 from its output
    conductance. It stays at L = 1 um and is wider (800/1).
  - INL stayed at 0.30 to 0.47% after the output PMOS was widened. The summing
    node swings to about -80 mV during a full-scale pulse, which compresses the
    input pair. The tail went up to 0.55 mA.
  - A tail of 0.66 to 0.88 mA dropped the phase margin to 40 to 46 degrees at
    the cold corners, because the crossover rose. CC1 doubled and the tail was
    set back to 0.55 mA.
  - More T-network capacitance with less output quiescent current overshot
    after the pulse (102% share and 0.89% INL at ff_cold). The T-network was
    left as it was. A smaller RM removed the overshoot but put ff_hot INL at
    0.47% and ss_hot rise at 21 ns.
  - A 40 uA fold source brought the overshoot back at ff_cold, because the
    pull-up at GN could not stop INT. It carries 50 uA.
  - Cutting the class-AB branch to 30 uA raised the output quiescent current and
    cost 5 degrees of margin. It stays at 50 uA.
- Third pass, for the input pair's linear range at full scale. The fullscale
  bench prints `pair_steering_pct`, the largest |I1 - I2| of the input pair over
  the tail current of the same instant up to 1 us, and `sum_excursion_mv`, the
  largest departure of SUM from its rest level over the same window.
  - Pair steering of 46 to 60% at full scale (commit b12ade7): 58.5% at ff_hot
    and 59.9% at ss, 1.62 V, 85 C with low passives. The steered current is the
    Miller network's current, about the INT slope times 5 pF, so steering is set
    by the tail against the compensation and hardly by the pair's gm. The tail
    went from 0.55 to 0.87 mA and the pair from 500/0.8 to 240/1, which takes
    gm/Id from 13.4 to 8.5 per volt and holds gm (3.7 mS) and the crossover.
    The worst steering then read 40.1% (commit 381e766), and the pair_steering
    row holds it since.
  - A 0.9 mA tail on a 300/1 pair raised gm and left the integrator 53.0
    degrees at ss_cold. A 360/1.5 pair, for less 1/f noise, gave 54.5 degrees
    there and saved only 0.04 mV of noise. Neither was kept.
  - At 0.58 mA and 150/4 the fold mirror kept only 0.108 V of saturation
    margin at ss_cold (0.127 V before). MN1 and MN2 are 165/4, which holds
    their current density and gave 0.119 V (`make review-headroom`, commit
    da13226). The tail's margin there fell from 0.26 to 0.16 V, because the
    narrower pair needs more Vsg. MB3 kept the least margin, 0.08 V as before.

## Feedback element

Cf is ten 30 x 30 um MIM units (18 pF) from SUM to INT. The leak across it is a
string of 11 nfet_01v8_lvt units of 2.5/2 in series, about 107 kohm, matched one
to one with the replica's string. Its gate LG is fed from VG through R_big, a
res_high_po serpentine 0.35 um wide and 12600 um long, and from INT through
C_boot, two 30 x 30 um units. C_lg (two 30 x 24.5 um units) returns LG to VSS.

The drive ratio k, the share of the INT swing that C_boot puts on LG, is near
0.51 after the leak's own gate capacitance. The leak's conductance stays flat
with INT only for k near (1 + delta)/2, about 0.58, where delta is the string's
body-effect slope. k is held below that by LG's peak with INT at the rail at
five times full scale, which must stay under 1.98 V (1.924 V at ff_cold and
1.957 V at tt, 1.98 V and -40 C, overload bench on commit 09554d3's circuit with
the sink at 4.52 um). The replica's level shift puts VG about 30 mV
lower than before, which pays for part of the rise from 0.465. The doubled
C_boot and C_lg and the doubled R_big give LG a time constant near 65 us at ff
and 100 us at ss, thirty times the decay, so LG's boost holds through it.

### Failures met

- With nfet_01v8 and k = 0.40 the full-scale decay constant was 2.71 us at
  ss_cold (decay bench), and with k = 0.43 it was 2.62 us. The 1 mA decay at
  ff_cold (1.52 us) fixes the low end, so the full-scale decay needs k near 0.48,
  while LG stays under 1.98 V with INT at the rail only for k below about 0.44.
  The low-threshold leak removes the conflict.
- A 12-unit replica to re-centre the decay put VG at 1.422 V at ss_hot, over
  VDD - 0.2 V. The leak went to 11 units instead, which leaves VG alone.
- The smaller C_boot and C_lg shortened the LG time constant to about 19 us at
  ff. R_big is 6300 um long now.
- The full-scale decay was 9 to 27% longer than the 1 mA decay (decay bench at
  commit 1d8ebbd, extracted core: 1.157 at tt, 1.176 at ss_cold, 1.085 at ss_hot,
  1.272 at ff_cold and 1.170 at ff_hot). Two causes were separated. A DC sweep of
  the string alone with an ideal gate drive (scratch runs on commit 1d8ebbd) gives
  a full-scale to 1 mA ratio of 1.06 to 1.13 at k = 0.48, because k sat below
  (1 + delta)/2. The rest, largest at ff_cold where R_big and C_lg are both low, is
  LG's boost draining through R_big during the decay. C_boot and C_lg went to
  two units each, with C_lg 20.7 um long for k near 0.55, and the decay bench
  read an amplitude ratio of 1.035 to 1.070 (commit b3cb931).
- At that k, LG reached 1.981 V at ff_cold with INT at the rail at five times
  full scale (overload bench, commit b3cb931), over the 1.98 V limit, as the
  change's review had found. R_big went to 12600 um so that less of the boost
  drains during the decay. At C_lg of 23.5 um LG peaked at 1.947 V at ff_cold
  but 1.971 V at the crossing of typical transistors, 1.98 V and -40 C (commit
  55c7961), so C_lg is 24.5 um (k near 0.51). The amplitude ratio then reads 1.05
  to 1.11. A ratio near 1 needs k near 0.58, which the gate oxide does not allow
  with the string's body at VSS. An isolated p-well for the string, with its
  body at VCM, would lower VG and take the body out of the oxide's account.
- INL at ff_hot reads 0.213 %FS on the linearity bench's eleven heights (CI run
  of commit 7fc6b8f), over the 0.2 %FS stretch and within the 0.5 %FS row. The
  old circuit read 0.168 %FS on the same heights. Within the first 400 ns the
  stronger gate drive makes the leak conduct slightly more at large INT at the
  fast corners (the model's fit at ff_cold gives -0.016 per volt), which
  compresses the top of the range. The decay's margins and the leak's oxide
  leave no room to set k per corner, so the stretch stays missed for now.

## Replica bias

The replica sets the gate of a string like the leak's so that it carries I_TAU
at VTAU - VCM = 50 mV, with its source at VCM as the leak's is at rest.

- I_TAU: IB_REP (10 uA) feeds MN0, a diode of 11 units of nfet_01v8 4/16. MN1
  and MN1b, two units of 4.52/16 in series, sink I_TAU (about 0.49 uA) from DREP.
  The sink sits at Vds = 0.30 V at every corner, so its error against the diode
  does not move with VDD and is taken up by the centring.
- Replica string: 11 units of 2.5/2 lvt from VTAU down to DREP, gate VGR. VTAU
  supplies I_TAU. In the drawn core its units alternate with the leak's in one
  row.
- Loop amplifier: a pfet_01v8_lvt pair M1, M2 (40/12, 480 um2 each for 0.5 mV of
  offset) on a 0.9 uA tail MP4 compares DREP with VCM, M1 on VCM and M2 on DREP.
  Its loads M3, M4 (56/14) sit deep in weak inversion. M5 (40/5) drives VGR
  against MP5 (4/1, 0.9 uA), which is sized for 0.2 V of headroom at ss_hot. Cc
  (one 30 x 30 um unit) from X to VGR sets the loop's crossover near 100 kHz.
- Level shift: Rdt (res_high_po 0.35/70) and Rdb (0.35/2100) divide VGR - VCM,
  so VG, the leak's gate bias, sits about 30 mV below VGR. The replica loses
  (1 + delta) x 25 mV of gate drive to its own Vds, which the leak at rest does
  not, and the shift gives it back. It draws about 0.4 uA from VGR.

### Failures met

- I_TAU 8% low, because the mirror units were drawn with fingers rather than as
  separate identical instances. They are now separate units.
- Replica loop amplifier offset sigma of 1.09 mV from a small pair and loads. The
  pair is now 480 um2 and the loads 14/14.
- With the lvt chain, the replica's loop read as positive feedback at 10 Hz at
  ff_hot (stability bench, pm_replica not measured). DREP followed VTAU with a
  gain of 1.002, because the lvt pair had only 60 mV of Vds over Vdsat and turned
  the loop amplifier's output swing back into input offset. The loads went from
  14/14 to 56/14 and M5 from 10/5 to 40/5, which lowers X and Y. The gain became
  0.9998 and the margin 52 to 72 degrees on the schematic (51.6 at ff_cold, down
  from 62, commit 8f96ef2).
- I_TAU moved 9% between ss_cold and ff_cold (434.5 nA against 475.0 nA, scratch
  runs of the bias cell and the replica on commit 1d8ebbd). Every mirror on its
  way (the bias cell's NMOS and PMOS mirrors at L = 2 um, MN0 to MN1, and the
  PMOS mirror MP1 to MP2 into DREP) had an output whose drain voltage moves with
  VDD, so channel-length modulation made I_TAU grow with VDD. The PMOS mirror is
  gone: the string now hangs from VTAU and an NMOS sink holds its foot at VCM.
  The bias mirrors went to L = 8 um (Bias).
- The leak at rest conducted 7% (hot) to 15% (cold) more than the replica (DC
  runs of the string alone on commit 1d8ebbd), because the replica's 50 mV of Vds
  costs it half that as gate drive and Vov is lowest when cold. The 1 mA decay
  at ff_cold was 1.542 us against the 1.5 us limit. The level shift above fixed
  it. A first divider of 99 um overshot, so the leak at rest conducted 3 to 5%
  less than the replica, as the change's review found; the top resistor is 70 um
  now.

### Spread of the decay constant

The decay constant is Cf times the leak's rest resistance, times the full-scale
to 1 mA ratio where the worse of the two is judged. The sources, one at a time:

| Source | Old design (commit 1d8ebbd) | Now (commit 09554d3) |
|---|---|---|
| Cf's MIM corner (Cf alone, .ac at each corner) | 16.08 pF (ff) to 20.40 pF (ss), -11.6 to +12.2% | unchanged, the replica cannot see it |
| Leak's rest resistance (1 mA decay over Cf, decay bench) | 95.9 kohm (ff_cold) to 105.7 kohm (ss_hot), +/-5% | 101.5 kohm (ff_cold) to 107.4 kohm (ff_hot), +/-2.8% |
| Full-scale to 1 mA ratio (decay bench) | 1.085 to 1.272 | 1.050 (ss_hot) to 1.106 (ff_cold) |
| 20 mismatch samples, worse of the two decays (decay bench) | 2.31 to 2.63 us at ss_cold, 1.47 to 1.63 us at ff_cold | 2.199 to 2.379 us at ss_cold, 1.588 to 1.709 us at ff_cold |

The leak's rest resistance now spans 2.8% each way, because the two-unit sink's
ratio to its diode moves about 4% with temperature (D4 in the review record). The
span that binds runs from ff_cold at 1 mA to ss_cold at full scale, cold at both
ends, so Cf's corner and the full-scale ratio set it. I_TAU is centred between
those two.

The mismatch of each device group comes from DC runs of the bias cell, the
replica and the leak at rest (scratch, commit 55c7961), with mismatch in every
device and then with one group replaced by an ideal part: an ideal IB_REP for the
bias mirrors, an ideal I_TAU sink, and an ideal loop that holds DREP at VCM. A
group's share is the root of the difference of squares, 40 samples each, sigma of
the decay constant:

| Group | tt | ss_cold | ff_cold |
|---|---|---|---|
| Every device | 1.66% | 1.80% | 1.78% |
| Loop amplifier (every device against an ideal loop) | 1.43% | 1.52% | 1.61% |
| I_TAU sink against its diode | 0.89% | 0.99% | 0.96% |
| Bias mirrors | 0.48% | 0.67% | 0.49% |
| Leak and replica strings alone | 0.36% | 0.52% | 0.53% |

The loop amplifier's pair (0.72 mV of offset sigma against 50 mV) leads. Its gate
capacitance sits on DREP and sets the loop's second pole, so the pair was not made
larger. The decay bench with 20 samples at each cold corner gives the rows
decay_mismatch_ss_cold and decay_mismatch_ff_cold.
## Servo

The servo integrates INT against VCM on C_S and moves VPLUS through a follower
and a divider, so that errors after C_S are nulled by the loop.

- OTA: a pfet_01v8_lvt pair MA1, MA2 (8/20) in weak inversion, I/gm near 40 mV,
  on a 3 to 6 nA tail MPT (1/20). NMOS mirrors MNA to MND (4/20) carry
  cascodes MNE to MNH gated from IBIAS, and the PMOS mirror MPA, MPB (4/20) feeds
  C_S.
- C_S is 50 pF (28 units of 30 x 30 um) returned to VCM, so VPLUS rises with the
  references at power-up.
- The follower MSF (nfet_01v8_lvt 10/0.5) runs at 20 uA from its sink MNS
  (16/1). The divider RA (20 kohm) and RB (1.05 kohm, to VCM) gives k = 1/20 and
  1 kohm at VPLUS.
- Start-up assist: MAB sets G one Vgs above VCM, and MAA beats the threshold
  current of MPR (four times MPW) once INT is 50 mV below VCM. MAO then charges
  C_S upward only. MAD is off in operation.
- Bias: MN0 takes 10 uA, and MNN sends 1 uA into MPN, a wide diode in weak
  inversion.

| Run at commit 30a50ae | Corner | INT offset | Net current on C_S | VPLUS - VCM |
|---|---|---|---|---|
| `make review-slow-loops` | tt | 0.024 mV | -0.92 pA | -0.55 mV |
| | ss_cold | -0.151 mV | -0.37 pA | -0.49 mV |
| | ss_hot | 0.001 mV | -0.43 pA | -0.65 mV |
| | ff_cold | 0.045 mV | -1.23 pA | -0.38 mV |
| | ff_hot | 0.020 mV | -0.57 pA | -0.50 mV |

### Failures met

- Servo systematic offset of 2 to 4 mV, from Vds-dependent current in the
  weak-inversion mirrors. Cascodes gated from IBIAS now sit on both sides of both
  NMOS mirrors.

## x1 and x8

Both are inverting two-stage Miller amplifiers with res_high_po gain resistors of
10 kohm units (2 um wide, 60.4 um long), their inputs at bench references
(VREF1 0.80 V, VREF8 0.4111 V) and a 1 pF MIM load each.

- x1: Rin and Rf are two units each, with CF (14 x 14 um, about 0.4 pF) across
  Rf, which matches x1's lag to x8's for the ratio. The nfet_01v8_lvt pair M1, M2
  (64/1.25) sits on a 40 uA tail MT (32/1) with a pfet_01v8_lvt mirror M3, M4
  (32/2). The second stage is M5 (pfet_01v8_lvt 60/0.5, 225 uA) against the sink
  M6 (160/1), with RZ (2/2) and CC (20 x 20 um, about 0.8 pF) for a crossover
  near 27 MHz. M6's gate line is filtered by RB1 to RB5 (five units) and the MOS
  capacitor MCB (20/20), a pole near 1 MHz.
- x8: Rin is one unit and Rf eight, with CF (8 x 8 um, about 0.13 pF) across the
  distributed Rf. The pfet_01v8_lvt pair M1, M2 (96/2, body to VDD) sits on a
  40 uA tail MT (64/1) with an NMOS mirror M3, M4 (24/3). The second stage is M5
  (nfet 80/1, 130 uA) against the source M6 (240/1, 150 uA), with RZ (2/5) and CC
  (10 x 10 um, about 0.2 pF) for a crossover near 16 MHz.
- Each takes 10 uA into its own bias diode (MB), and x8 adds MBN and MBP for
  its PMOS bias.

### Failures met

- x8 input pair in triode at tt and ff_hot. The NMOS load's Vgs was too high and
  the lvt pair's Vsg falls when warm. The load W/L went to 8 and the pair's body
  was tied to VDD.
- x1 output PMOS in triode at ss_cold, because a load Vsg of 0.97 V left it a
  Vdsat of 0.27 V. The load W/L went to 16.
- x8 A0 of 66 dB at ff_hot from output conductance. The pair moved to L = 2 um and
  the second stage to L = 1 um.
- x8 overshot by 9% and the ratio read 8.79. A 40 fF capacitor across the
  distributed Rf left a notch in the feedback factor. It is now about 0.13 pF.
- x1 overshot by 2% with 0.2 pF across Rf, because the load mirror's pole sits
  near 40 MHz. CF went to 0.4 pF and CC to 0.8 pF. CF also matches x1's lag to
  x8's, so the ratio holds near 8.0.
- x1 noise of 0.33 mV at ff_hot from the bias diode, mirrored about 22 times into
  the output sink. A 50 kohm and MOS-capacitor filter now sits on that gate line.

## Bias

IREF (10 uA) enters the diode MN0 (nfet_01v8 16/8 in two fingers), and MN1
copies it into the pfet_01v8_lvt diode MP0 (40/8 in two fingers). MP1 to MP5
give 10 uA to each block (IB_INT, IB_X1, IB_X8, IB_SERVO and IB_REP). The
replica's copy sets I_TAU, so tau follows IREF.

### Failures met

- At L = 2 um the replica's copy moved 5.7% between ss_cold and ff_cold (9.91 uA
  against 10.49 uA, scratch runs on commit 1d8ebbd), because MN1's and MP5's
  drains move with VDD while the diodes' do not. At L = 8 um and the same W/L it
  moves 2.3% (9.97 against 10.21 uA), and every block's current at tt is within
  2% of what it was.

## Overload catcher

A pulse far over full scale makes the integrator slew. SUM then falls below ground
within a few nanoseconds, well before INT reaches the rail, so the input pair's
gate (body at VDD) and the leak's junction on SUM are stressed first. The catcher
(`ilmint_clamp`) holds SUM instead of INT. It needs no bias port and draws no
current from SUM above its trip point.

| Port | Use |
|---|---|
| SUM | summing node, sensed by MB and fed by MC |
| VDD | supply, and the drain of MC |
| VSS | ground |

- A pfet_01v8 pair with a 1:4 width ratio (MA 4/0.5, MB 16/0.5) and a 16 uA tail
  (MPT) compares SUM with VSS. The catcher tripped (E halfway down) at
  SUM = 0.083 V at ss_cold, 0.102 V at ff_cold, 0.130 V at tt, 0.152 V at ff_hot
  and 0.163 V at ss_hot (scratch runs, commit 7f442b3).
- MB's current is mirrored five times into E (MD 2/0.25, MN 20/0.25), where MPY
  (20/1) cancels it up to half the tail. E therefore stays at VDD until the
  trip, and nothing after it conducts.
- Past the trip, MPE (2/0.15) and MPG (16/0.15) drive into MGD (6/0.15), which
  sets the gate of MC (100/0.15). MC is a follower from VDD onto SUM. MN and MPY
  are 20 um wide, so E falls twice as fast past the trip as in the first cut, at
  the same ratio.
- Bias comes from RB (res_high_po 0.35/120) into MNB, about 8 uA at tt. The cell
  draws 40 uA at tt and 47 uA at ff_cold when SUM rests at 0.3 V (commit
  1cc293d).
- RS lifts the sources of the NMOS mirrors to VL, about 80 mV, and MGS (0.84/4)
  holds G there at rest. G then stays above VSS when SUM's fall pulls it down
  through MC's gate capacitance, and MC never sees more than VDD from gate to
  drain.

### Failures met

- The first detector mirrored MB in subthreshold with L = 0.15 um. DIBL gave the
  mirror a gain of about 21 instead of 5, so E sat at the trip with SUM at rest.
  MD and MN are now 0.25 um long, and the dead zone sits at E, where the currents
  are five times larger.
- With G floating at rest, SUM's fall coupled G down through MC, and at 85 C the
  leakage into G held it at 0.4 to 0.5 V, so MC passed 30 nA to 2 uA during a
  full-scale pulse. MGS now holds G. A pfet_01v8_lvt pair for MPE and MPG leaked
  enough at 85 C to lift G to 0.5 V, so they are pfet_01v8.
- SUM reached -0.10 to -0.14 V at 5x full scale because D rose too slowly (6 uA
  into the gates of MD and MN at L = 0.5 um). A smaller pair, L = 0.25 um for MD
  and MN and a 16 uA tail brought ff_cold to +0.02 V.
- MC's gate against its drain read 2.02 V at ff_cold (overload bench), because
  G went 40 mV below VSS while VDD was 1.98 V. VL fixed it, and the worst oxide
  moved to the input pair's gate against VDD, 1.960 V at ff_cold on the
  schematic.
- The catcher rang for two or three cycles at 3 ns. With SUM held by a 1 mA sink
  at ff_cold, its loop had 21 degrees of margin (loop broken at MB's gate). MGD
  went from 2/0.15 to 3/0.15, which gives 54 degrees and a clean catch. A 60 fF
  feed-forward capacitor from SUM to E helped the margin but slowed the catch.
- SUM fell to +0.6 mV at ff_cold on the drawn core (overload oxide 1.978 V, the
  pair's gate against VDD), against +18 to +38 mV on the schematic. D and E ran
  on neighbouring metal 2 tracks for about 72 um with 6.5 fF between them, and
  the two nets move in opposite directions through MN's gain. MD and MN now sit
  in their own ring with MN's source and drain swapped, so E's track ends where
  D's begins (1.3 fF). Extraction also gave G 33 fF, E 27 fF and D 18 fF against
  estimates of 5, 3 and 2 fF. MN and MPY were doubled, and MPG with MGD. SUM's
  lowest level and the oxide at ff_cold are now those given with the
  overload_oxide row.
- The wider MPG's leakage overcame MGS at 85 C, and the current into SUM held at
  0.185 V at ff_hot rose from 0.22 to 17 nA. MGS is 0.84/4, and the current is
  0.28 nA again.

### Checks outside the benches

These come from scratch decks and configurations around the same netlists and
decks, outside the sign-off configuration. Both commits lie before MN, MPY, MPG
and MGD were doubled and MGS widened, so the figures are those of the first
catcher sizes. The crossing record (Crossing runs, Results) gives the crossings
of the current circuits.

| Check | Corner | Commit | Result |
|---|---|---|---|
| catcher current with SUM held at 0.185 V, nominal | ff_hot | 7f442b3 | 26 nA |
| same, 40 mismatch samples | ff_hot | 7f442b3 | up to 563 nA (sigma 89 nA) |
| catcher current with SUM held at 0 V | ss_cold, ff_cold | 7f442b3 | 2.2 mA, 10.4 mA |
| loop margin, SUM held by a 0.5, 1 and 2 mA sink, loop broken at MB's gate | ff_cold | 7f442b3 | 54, 54 and 89 deg |
| same at 0.5 and 1 mA (0.5 and 2 mA at ss_hot) | tt, ss_cold, ff_hot, ss_hot | 7f442b3 | 88 deg or more, or a loop gain below 1 |
| overload bench at the six crossings, oxide_v and second_pulse_error_pct_fs | crossings | 052adb1 | 1.962 V at most (x_tt_cold_high_supply), 0.28 to 0.58 %FS |
| cross_decay and the replica's margin in cross_stability | crossings | 052adb1 | 1.67 to 2.25 us, 49.8 deg at least (x_ss_lowrc_cold) |

The mismatch figure is open. The trip moves by about 0.6 mV/K. Part of that is
DIBL in MN, whose gain over MD is 6.2 at ss_cold and 7.6 at ss_hot, and the rest
is the pair's slope in moderate inversion. Near 0.185 V at 85 C a few millivolts
of offset move the catcher's current by a decade. Lowering the trip at 85 C alone
would need a trip that does not follow temperature. A gate on VL for MA, a cascode
on MN and a 1:1 or 1:2 pair were tried, and each left 70 to 90 mV between the cold
and hot trips. The integrator's steering fix did not raise SUM's full-scale
minimum at ff_hot (the fullscale bench's sum_excursion_mv is still about 113 mV
there, commit f1fa534), so the case stays open. A catcher leaking 0.5 uA for the
30 ns that SUM spends near its minimum takes about 15 fC, 0.1% of the full-scale
share, at the top of the range only.

## Channel

Failures met only with the blocks together.

- The replica's loop gain read as positive feedback below 1 Hz at ff_hot
  (stability bench). The servo's integrating loop reaches the replica's source
  through VCM's 10 ohm, so the drive on VTAU no longer sees the replica's loop
  alone. The replica's sweep then started at 10 Hz, where its own loop
  dominates. Since commit 339b2d0 the loop is broken at the replica amplifier's
  gate, which sees that loop alone, and the sweep starts at 0.1 Hz.
- x1 output noise of 1.44 to 2.27 mV against 1.5 mV (noise bench, first whole
  run, commit 1d960c7). The integrator's fold mirror gave most of it as 1/f
  noise. The mirror went to L = 4 um at a 1:1 ratio, so the bias noise of the
  tail and the fold sources now cancels, and the noise row has held since.
- INL of 0.497% FS at ff_hot, against 0.5% (linearity bench, first whole run).
  INT itself was compressed at full scale: the summing node's swing during the
  pulse compressed the input pair, and A0 fell from 86 dB at rest to 73 dB at
  INT = 1.40 V when VDD is 1.62 V. A larger tail and a wider output PMOS brought
  the INL inside the inl row. A0 at 1.40 V is still 76.3 dB at ff_hot
  (`make review-openloop` at commit 30a50ae), short of the 90 dB that the plan
  asked for.
- The charge share read 100.2% at ff_cold in the run of commit c52663a. The
  second integrator of the T-network returns slightly more charge than it
  diverted within the first microsecond. The charge_share row asks only for at
  least 97%.
- x1 peak INL of 0.636 %FS at ss, 1.62 V, -40 C with low passives (crossing
  run, commit 83d591e). The full-scale point lay 1.9% above the line of the
  smaller pulses, so the error is an expansion, and three candidates could be
  ruled out:
  - x1 followed INT within 0.1% at every pulse height, so x1's own swing at
    1.37 V is not the cause.
  - A lack of output headroom or a saturating leak would both lower the
    full-scale point. Instead INT peaked 1.9% high and 15 ns early, and then
    fell faster than at 5 mA, so the bootstrapped leak conducted more, not less.
  - The charge share read 101.6% at full scale against 99.4% at 5.2 mA. SUM
    rose 38 mV above its rest for about 30 ns after the pulse and drew the
    extra charge. During that time the fold cascode MC2 was cut off, because
    the pair's recovery steering (about 110 uA) exceeded MC2's rest current of
    83 uA. GN then rose only on the 40 uA of MP2, so INT could not be stopped.

  The fix is more fold current. MP2 went from 170/2 to 340/2 (93 uA at tt) and
  MP1 from 362/2 to 532/2, so it still carries MP2 plus the class-AB branch and
  the PBL noise still cancels. MC2 now rests at 143 uA and fell to 19 uA at
  that crossing, SUM rose by at most 27 mV, and the INL there read 0.172 %FS
  (commit 381e766). The larger tail alone made the case worse (38.8% steering,
  but 102.4% charge and 0.854 %FS), because it does not change the current that
  the recovery asks of MC2.
- The levers for the pair's range were weighed as follows:
  - Spreading at the tap. R1 = 200 ohm and R2 = 250 ohm already give the
    largest tau_s = C_tap (R1 + 50) R2 / (R_net + 50) for a 450 ohm network,
    so only C_tap is left. For the Gaussian pulse through a single pole,
    doubling C_tap lowers the peak current into SUM by only 18% and puts the
    ss_hot rise near 28 ns, which gives up the 20 ns stretch. The network was
    left as it was.
  - A smaller Miller network raises the crossover, and the integrator had
    57.6 degrees at ff_cold against the 55 that we design for.
  - A larger tail with gm held, and more fold current, were taken. They cost
    0.77 mW (3.58 to 4.35 mW at tt) and 0.16 mV of noise at ff_hot (1.09 to
    1.25 mV), from the smaller pair area and the larger fold currents. The
    pair's offset sigma rises from 0.55 to 0.70 mV.
- The integrator's, x1's and x8's phase margins read 6 to 14 degrees high
  (stability bench, CI runs of commits 7fc6b8f and d2ac400). An AC drive on an
  amplifier's reference input gives T/(1 + T) only when both inputs reach the
  output by the same path, and in these amplifiers they do not. The bench now
  breaks each loop at its amplifier's inverting-input gate by double injection
  (commit 339b2d0). Its first cut gave no integrator margin, because below about
  1 kHz the servo takes the loop gain at that gate under unity, and the sweep
  started there at 0.1 Hz. The integrator's sweep now starts at 1 MHz, and the
  servo's loop has its own break at VPLUS.
- The fullscale bench read the pair's drain currents by device name
  (@m.xch.xcore.xamp.xm1 and its kin), and an extracted core renames its
  devices. The bench now reads each side's current from a copy of its device
  driven with the drawn pair's own terminal voltages (commit 9c68947).

## Drawn core

`layout/ilmint_core.tcl` draws the integrator, feedback element, replica and
catcher as one cell. It places the kit's devices with Magic's own generators, one
guard ring a device group, and draws the wires from its own size tables, which
follow the schematics by device name.

- The MIM arrays lie at the top. The feedback array puts C_boot and C_lg in the
  places nearest its centre and Cf around them, with a ring of dummies tied to
  VSS. The compensation block holds CC1, CC2A, CC2B and the replica's Cc, five
  units to a row. Every net runs on metal 5 lines in the gaps between unit rows,
  and each top plate is reached by a narrow metal 4 strap.
- Twelve device rows follow from the top down: the input pair, four PMOS rows and
  two NMOS rows of the integrator, the leak and replica strings in one row with
  their units alternating, three rows of the replica's bias and loop amplifier,
  and a row for R_big and RM. The input pair is twelve units of M1 and twelve of
  M2 in ABBA order with dummies.
- Each row's pins drop to metal 2 tracks in a channel below the row, and nets used
  in more than one place run on metal 3 trunks at the left.
- The catcher is one row right of the input pair, top-aligned with it, with its
  own channel and short trunks. MC's halves are stacked metal 2 to metal 4 plates
  joined to metal 4 bars that carry SUM and VDD to the core's left edge.

### Failures met

- Every device shorted to the substrate in the first LVS. The ring around a
  group was sized from the script's wires only and cut through the devices. Each
  placed cell now adds its own outline to the group's size.
- Metal 1 spacing of 0.125 um at MBC, a single 0.6 um finger. The generator moves
  a narrow finger's contacts off the gate's centre line, and the vias sat on the
  centre line. Vias now sit at each contact's own centre.
- Metal 3 below its minimum area on trunks used once. Every trunk is now at least
  0.6 um long.
- Extracted INT rested at 0.24 V instead of 0.30 V. The dummy MIM units had their
  plates tied to each other and to nothing else, the operating point had no
  solution, and ngspice fell back to a transient one. The dummies are tied to VSS.
- Extracted Cf about 4% high (19.01 pF for 18.20 pF). The kit's Magic rules keep
  the MIM top plate out of the metal 3 to metal 4 plane order, so metal 4 over
  the whole plate was counted against the bottom plate at the metal 4 to metal 3
  rate, about 81 fF a unit. The top plate is now reached by a narrow metal 4
  strap down its centre, and the array's lines run on metal 5 in the gaps between
  unit rows. Cf extracted at 18.26 pF (commit 79a5421). The remaining 6.5 fF a
  unit is the strap itself over the bottom plate, which Magic always counts.
- LVS failed on MT, M1, M2, MN1, MN2 and MP1 after the integrator's third pass
  resized them. The script's size tables and the pair's unit count (12 units a
  side in ABBA order) follow the schematic again.
- The script stopped at MGS (0.42/4) when the catcher was added. The kit's
  generator does not centre so narrow a device on its origin, so its drain and
  source contacts were read as gate contacts. Contacts are now told apart by the
  gate's vertical span.
- INT, IB_REP and VSS shorted in LVS. The catcher's horizontal offset was still
  applied after its row, and the core's trunks were drawn over the rows. The
  offset is cleared after the catcher's channel.
- VDD shorted to VSS. A group that ends in a resistor chain was sized to the
  centre of its last segment, so the guard ring cut through RB's VDD end. The
  chain now adds its full width to the group's size.
- The catcher's follower MC carries peaks above 10 mA from VDD into SUM, so its
  halves are stacked metal 2 to metal 4 plates joined to metal 4 bars (2.4 um for
  SUM, 3.0 um for VDD) with about 70 via1 cuts each. SUM and VDD are labelled on
  those bars. The bars over the input pair raise SUM's wiring capacitance from
  327 to 421 fF (commit f1fa534). The pm_integrator row gives the integrator's
  margin on the drawn core.
- LVS lost the catcher's two resistors when the feedback array grew by one net
  line (decay change). Magic reported "no room for contacts" on three via2 cuts,
  each 0.275 um tall instead of 0.28 um: the catcher's rows moved by 10.2 um, and
  a via whose centre fell half-way between grid points was rounded down at one
  edge and up at the other. Each square's centre is now snapped to the grid with
  the row's offset included, so every cut keeps its full size.

## Model

model/ilmint_channel.va models the whole channel with the channel's ports, in
continuous time and with no events. The model bench (`python3 -m ilmint.model`)
runs three block decks at each corner (model/network.sp, model/loop.sp and
model/amplifiers.sp, through signoff's header and netlist, so the core is the
extracted one), fits every parameter with ilmint/fit.py, writes the fitted
`.model` card, and then runs the channel on transistors and the model at the
same eight pulse heights, the model also at 101 heights. A second bench,
model_ratio (`python3 -m ilmint.model ratio`), repeats the block runs and the fit
and runs the model at one tenth of full scale alone, so that a fault in x8 reruns
the block runs and not the transistor sweep. The loop run measures the op-amp's gain as V(INT)/(V(VPLUS) - V(SUM)) with
the loop closed in the channel, which is exact for any load, and the feedback
element's admittance with what the network takes subtracted through a 0 V
source, which keeps Cf flat to 0.1% from 10 kHz to 4 MHz.

Failures met while building it:

- **No DC path at C_S.** The first model had the servo's OTA as a pure
  transconductance into C_S, and ngspice reported a singular matrix at that node.
  Fix: the OTA's output conductance, which the servo run gives (2.5 pS at tt).
- **Run records overwritten.** The loop run and the transistor channel both wrote
  op.txt in the same folder, so the fit read the channel's record. Fix: the loop
  run writes loop_op.txt.
- **Model 1.16 %FS low at full scale at tt with a linear leak.** The first fit took
  the leak's conductance from the admittance near 100 kHz (10.15 uS at tt), but
  after a full-scale step the leak carries only 8.4 uS per volt over the first
  400 ns, so the transistors' peak grows faster than linearly and the model's does
  not. Fix: a conductance g/(1 + k|v|), with k from the decay after a step of a
  tenth of the full-scale charge injected at SUM (0.26 /V at tt).
- **Catcher knee too soft.** With a fixed 20 mV knee the model's catcher passed
  several uA while SUM dipped at full scale and took 1% of the charge at ff_hot.
  Fix: the knee's width fitted to the catcher's DC sweep (10 mV), which leaves it
  at tens of nA there.
- **Steering too strong.** A tanh input stage compressed the differential current
  by 5% at the 40% steering of ff_hot, where a square-law pair compresses by 2%.
  Fix: the square-law pair's characteristic, which steers its whole tail at
  sqrt(2) Vov with zero slope at the joint. With these fixes the agreement came to
  0.33 to 0.73 %FS over the five corners (signoff sim of the model bench at commit
  7c15a1e).
- **Leak conductance rising with voltage.** After the decay change raised the
  leak's gate drive, the model bench refused ff_cold: 150 to 400 ns after a large
  step the leak conducted 1.5% more than at rest (1.035e-5 S against 1.02e-5 S,
  CI run of commit eaee090). The fit took only a falling conductance. Fix: the
  fit and the model take a fall down to -0.3 per volt, which keeps
  1 + fall |v| above 0.4 over INT's range. ff_cold then fits -0.016 per volt and
  agrees within 0.32 %FS (model bench at commit 7fc6b8f).

## Sign-off run time

The channel's benches were trimmed for CI time with every figure held. The table
gives the time of one run at tt (ngspice's own run, from `signoff sim ... --corner
tt --samples 0 -j 1` on a machine shared with other jobs, so each time is good to
about 20%) at commit 1d8ebbd and after the trim at commit 98615a9, and the number
of runs in a whole sign-off run, fault reruns included.

| Bench | Runs | Before (s) | After (s) |
|---|---|---|---|
| baseline | 205 | 54 | 5 (about 20 at ss_cold) |
| ratio | 45 | 58 | 11 |
| noise | 5 | 28 | 4 |
| power | 1 | 29 | 7 |
| stability | 5, and 10 for the x8 compensation fault | 66 | 7 |
| startup | 5 | 711 | 126 |
| overload | 5 | 209 | 199 |
| model | 5 | 569 | 257 |
| model_ratio | 5, and 10 for the x8 resistor fault | | 94 |
| decay | 85 | 90 | 23 |
| fullscale | 5 | 319 | 264 |
| linearity (8, then 11 heights) | 5 | 304 | 204 |

The decay bench's two records went from 8 us at a 4 ns step limit to 6 us at 50 ns
(commit b3cb931), and decay, fullscale and linearity then took the rest levels too
(commit 76dcf90). Their figures at tt were unchanged to the printed digit.

In the whole `.ci/run` on a clean clone of commit 7fc6b8f (23 min 35 s on 8 cores,
157 CPU minutes), the channel's spec took 1146 s, its faults 157 s and the drawn
core's configuration about 90 s. The runs of each bench, from its run folders
(first to last file of each run, one ngspice thread a run):

| Bench | Runs | CPU (s) | Longest run (s) |
|---|---|---|---|
| baseline | 205 | 1660 | 27 |
| model | 5 | 1526 | 348 |
| decay | 85 | 1095 | 31 |
| fullscale | 5 | 1037 | 227 |
| overload | 5 | 969 | 204 |
| linearity | 5 | 809 | 188 |
| ratio | 45 | 643 | 19 |
| startup | 5 | 612 | 125 |
| model_ratio | 5 | 423 | 104 |
| stability | 5 | 60 | 29 |
| noise | 5 | 32 | 13 |
| power | 1 | 6 | 6 |

What the time went to, and what was done:

- An operating point took 2300 to 2800 Newton iterations of gmin stepping (7 to
  10 s), and a tran, ac or noise analysis computes its own, so an op before it
  was a second one. The benches now include benches/rest_levels_channel.spice
  (or rest_levels_blocks.spice, where the blocks sit at the top), nodesets at
  the levels of the corner whose supply is nearest the run's. An operating point
  then converges in 8 to 12 iterations at tt, ss_hot, ff_hot and ff_cold, and
  without gmin stepping in the mismatch samples tried at tt and ff_cold. At ss_cold it still needs gmin stepping (about 1400
  iterations), because the 1.62 V corners differ by temperature alone, which a
  nodeset cannot see, and no single set converges at both ends. Every net is
  released before the solution, so the levels move a figure only within Newton's
  tolerance. A stale file costs time and nothing else: `make rest-levels` after
  a change to the circuits.
- `reset` parses the deck and the PDK's models again (about 2 s). The baseline's
  reference skews move the termination probe's value instead, and the model's
  sweeps set the pulse height through Vheight (model/pulse.spice).
- The start-up bench held breakpoints every nanosecond from the pulse to the end,
  33000 of its 40000 samples. They now stop after the pulse's tail, and
  breakpoints every 20 ns carry the decay.
- The leak run of the model read 150 to 400 ns of a 3 us record. The x8 fault
  now reruns the model_ratio bench, the block runs and one model pulse, and not
  the transistor sweep.
- ngspice's DC sweep starts gmin stepping afresh at every point of the catcher
  run (about 1000 iterations each, about 60 s for 25 points), whatever the step.
  It is left as it is.
- The overload bench keeps its 4 ns step over 40 us. With 40 ns, SUM's sampled
  minimum moved from 0.91 to 0.52 mV at tt, because the dip lasts a few
  nanoseconds. A 20 ns step with breakpoints every nanosecond over each pulse
  cut the run from 194 to 142 s at tt but moved second_pulse_error_pct_fs from
  0.145 to 0.025 %FS, so it was not kept either.

# Design notes

Failures met while designing the channel, each with its cause and fix. Block
figures come from scratch runs of single blocks, and channel figures from the
project's benches (named where they matter).

## Integrator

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
  pass the headroom review (`make review-s4`, commit c52663a) reads MB3 0.08 V
  into saturation at ss_cold, the least margin of any tail or load.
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

## x1 and x8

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

## Slow loops

- I_TAU 8% low, because the mirror units were drawn with fingers rather than as
  separate identical instances. They are now separate units.
- Replica loop amplifier offset sigma of 1.09 mV from a small pair and loads. The
  pair is now 480 um2 and the loads 14/14.
- Servo systematic offset of 2 to 4 mV, from Vds-dependent current in the
  weak-inversion mirrors. Cascodes gated from IBIAS now sit on both sides of both
  NMOS mirrors.

## Channel

- The replica's loop gain read as positive feedback below 1 Hz at ff_hot
  (stability bench). The servo's integrating loop reaches the replica's source
  through VCM's 10 ohm, so the drive on VTAU no longer sees the replica's loop
  alone. The replica's sweep now starts at 10 Hz, where its own loop dominates.
- x1 output noise of 1.44 to 2.27 mV against 1.5 mV (noise bench, first whole
  run, commit 1d960c7). The integrator's fold mirror gave most of it as 1/f
  noise. The mirror went to L = 4 um at a 1:1 ratio, so the bias noise of the
  tail and the fold sources now cancels. The run of commit c52663a reads 0.71 to
  1.09 mV.
- INL of 0.497% FS at ff_hot, against 0.5% (linearity bench, first whole run).
  INT itself was compressed at full scale: the summing node's swing during the
  pulse compressed the input pair, and A0 fell from 86 dB at rest to 73 dB at
  INT = 1.40 V when VDD is 1.62 V. With a larger tail and a wider output PMOS
  the run of commit c52663a reads 0.09 to 0.24%. A0 at 1.40 V is still 77 dB
  at ff_hot, short of the 90 dB that the plan asked for.
- The charge share reads 100.2% at ff_cold (run of commit c52663a). The second
  integrator of the T-network returns slightly more charge than it diverted
  within the first microsecond. The row asks only for at least 97%.

Design review
=============

The channel's plan was reviewed before design work, with only the requirements
and the plan as input. Concrete cases were worked through it by hand calculation,
and only faults that a case could show were kept. The plan was fixed, and each
finding below has a test or a run in the project. A second set of cases, found
later by reading the plan and the specification, is at the end.

Results name the run that made them. A ``make review-...`` run is a bench of
``review/review.toml``, run outside CI on the circuits of commit c52663a, and a
row result comes from the sign-off run of that commit.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - S1
     - Servo OTA at 1.4 nS on 50 pF: 1% branch mismatch gives 70 mV at INT, each pA
       of leakage on C_S at 85 C gives 0.7 mV
     - serious
     - OTA at ordinary gm/I, follower and res_high_po divider referred to VCM onto
       VPLUS (Thevenin at most 1 kohm)
     - baseline and baseline_mismatch rows at every corner; review servo run at
       ss_hot and ff_hot (``make review-s1``): net current on C_S -0.44 pA and
       -0.58 pA, offset at INT 0.002 mV and 0.022 mV
   * - S2
     - Charge share 96.6 to 96.9% at ff_cold and ff_hot with 500 MHz and 85 dB
     - serious
     - Loop gain in band raised (f_t Cf R_tot, or a second integrator below the
       crossover), A0 at least 90 dB to INT = 1.40 V, Miller capacitor in MIM
     - charge_share row at every corner, worst 98.04% (ff_hot); review open loop
       at ff_hot (``make review-s2``): A0 82.4, 89.7 and 76.6 dB at INT 0.3, 0.8
       and 1.40 V, f_t 54 to 57 MHz. The 90 dB is not reached, but the share and
       the INL that it protects are met
   * - S3
     - Replica gate needs 1.49 to 1.58 V when hot at 1.62 V; a half-swing drive
       lifts the gate above VDD
     - serious
     - Vov near 0.35 V, VTAU - VCM = 0.05 V with I_TAU = IREF/22, leak gate fed
       through a large res_high_po and C_boot, only gates, MIM and poly on it
     - decay and startup rows; review replica run at every corner
       (``make review-s3``): VG 1.236 to 1.379 V, VDD - VG at least 0.240 V
       (ss_hot); leak gate peak 1.950 V in the ff_hot full-scale run
   * - S4
     - pfet_01v8 input pairs at 0.3 to 0.41 V leave their tails 0.03 to 0.2 V at
       ss_cold
     - serious
     - Low-threshold input pairs, tails at Vds of at least 0.15 V at ss_cold
     - review operating point at ss_cold (``make review-s4``): tail Vds of
       0.469 V (integrator), 0.217 V (x1), 0.354 V (x8), 0.639 V (servo), 0.556 V
       (replica); every tail and load saturated, the least margin 0.08 V (MB3 in
       the integrator's class-AB bias)
   * - S5
     - Early pulse meets a railed integrator; a transient fallback operating point
       gives a false pass in .noise
     - serious
     - C_S returned to VCM, one-sided assist, every bench checks its operating
       point and prints no figure on a fallback
     - startup row with its settling time, 0.66 to 2.18 ms over the corners;
       review noise run with a forced fallback (``make review-s5``) prints no
       figure
   * - M1
     - x8 recovery timed against the pre-pulse level reads 3600 ns or never settles
     - moderate
     - Timed against the x8 output predicted from INT
     - x8_recovery row, 0 ns at every corner (x8 stays linear to about 0.05 V);
       unit tests with a known 200 ns lag and with no recovery
   * - M2
     - The servo's kick after a large pulse stacks in a one-transient sweep
     - moderate
     - Each sweep point starts from its own operating point
     - linearity bench, each of the eight points from its own operating point;
       INL 0.094 to 0.238 %FS over the corners
   * - M3
     - Charge by subtraction multiplies simulator error by nine
     - moderate
     - R2 current integrated directly, cross-checked with the termination,
       reltol 1e-5, 0.1 ns step
     - unit test with a known 97.0% share; fullscale prints both figures;
       tt at reltol 1e-5 and 0.1 ns against 1e-4 and 0.25 ns
       (``make review-m3``): 99.093% both
   * - M4
     - Body effect leaves 0.16 to 0.25%FS of INL with a half-swing drive
     - moderate
     - Drive ratio set on the linearity bench
     - inl row at every corner: 0.094 %FS at ff_cold and 0.116 %FS at ss_cold,
       0.238 %FS worst (ff_hot)
   * - m1
     - Rise stretch missed at ss_hot with 40 pF at the tap
     - minor
     - C_tap near 33 pF
     - rise and rise_stretch rows: 16.6 to 19.5 ns, the stretch met with 0.5 ns
       to spare at ss_hot
   * - m2
     - Full-scale swing reaches 1.10 V at ff_cold
     - minor
     - Output ranges sized for 1.15 V
     - fullscale and linearity at every corner; at the crossing of slow
       transistors with low passives at -40 C (``make crossings``) the x1 swing is
       1.065 V with INT at 1.37 V, inside the 1.15 V ranges, but INL is 0.636 %FS
       and stands in the pending list

Second set of cases
-------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - R1
     - A 5 mV difference between the termination's reference and VCM needs more
       VPLUS range than the offset alone, and every bench held both at 0.3 V
     - serious
     - We allow 5 mV between the two references. The servo's VPLUS range covers
       that plus the integrator's 3 sigma offset, in both directions
     - project rows baseline_reference_low and baseline_reference_high at every
       corner: -0.74 to 0.56 mV (sign-off run of commit c52663a)
   * - R2
     - The leak's gate relaxes to VG during a full-scale decay, so tau can leave
       1.5 to 2.5 us while the 1 mA decay passes
     - serious
     - Gate time constant of at least 20 us at the low-resistance,
       low-capacitance corners, and tau measured on the full-scale pulse too
     - decay row holds the worse of the 1 mA and the full-scale tau; full-scale
       tau 1.65 to 2.31 us over the corners (sign-off run of commit c52663a)
   * - R3
     - The rise row that the specification wants extracted is judged on a
       schematic only
     - serious
     - The drawn core's kind-analog configuration must judge the full-scale INT
       rise at all five corners with the extracted core, the real network,
       termination, x1 and x8
     - not built yet: stands in the pending list under core-layout
   * - R4
     - The x8 recovery fit over the end of the run absorbs an output that never
       recovers
     - moderate
     - Rest levels from before the pulse, gain from an unclipped pulse at the same
       corner
     - unit tests with an output stuck 60 mV low (no recovery) and with a 3%
       gain error (slow recovery)

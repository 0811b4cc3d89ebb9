Design review
=============

The channel's plan was reviewed before design work, with only the requirements
and the plan as input. Concrete cases were worked through it by hand calculation,
and only faults that a case could show were kept. The plan was fixed, and each
finding below has a test or a run in the project. A second set of cases, found
later by reading the plan and the specification, follows, then a third found in
runs of the first cut, and the review of the overload change.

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
       ss_hot and ff_hot (``make review-slow-loops-hot``): net current on C_S
       -0.44 pA and -0.58 pA, offset at INT 0.002 mV and 0.022 mV
   * - S2
     - Charge share 96.6 to 96.9% at ff_cold and ff_hot with 500 MHz and 85 dB
     - serious
     - Loop gain in band raised (f_t Cf R_tot, or a second integrator below the
       crossover), A0 at least 90 dB to INT = 1.40 V, Miller capacitor in MIM
     - charge_share row at every corner, worst 98.04% (ff_hot); review open loop
       at ff_hot (``make review-openloop``): A0 82.4, 89.7 and 76.6 dB at INT
       0.3, 0.8 and 1.40 V, f_t 54 to 57 MHz. The 90 dB is not reached, but the
       share and the INL that it protects are met
   * - S3
     - Replica gate needs 1.49 to 1.58 V when hot at 1.62 V; a half-swing drive
       lifts the gate above VDD
     - serious
     - Vov near 0.35 V, VTAU - VCM = 0.05 V with I_TAU = IREF/22, leak gate fed
       through a large res_high_po and C_boot, only gates, MIM and poly on it
     - decay and startup rows; review replica run at every corner
       (``make review-slow-loops``): VG 1.236 to 1.379 V, VDD - VG at least
       0.240 V (ss_hot); leak gate peak 1.950 V in the ff_hot full-scale run
   * - S4
     - pfet_01v8 input pairs at 0.3 to 0.41 V leave their tails 0.03 to 0.2 V at
       ss_cold
     - serious
     - Low-threshold input pairs, tails at Vds of at least 0.15 V at ss_cold
     - review operating point at ss_cold (``make review-headroom``): tail Vds of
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
       review noise run with a forced fallback (``make review-noise-fallback``)
       prints no figure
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
       (``make review-fullscale-loose``): 99.093% both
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

Third set of cases
------------------

These cases came from runs of the first cut (commit b12ade7) beyond what its
benches measured. Results come from ``.ci/run`` on a clean clone of commit
1b5bcb5 (``make signoff``, the core drawn and extracted) unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - T1
     - The integrator's input pair steers 46 to 60% of its tail at full scale, so
       the share is partly handed back after the pulse by the compensation's low
       frequency integrator. At ss, 1.62 V, -40 C with low passives the fold
       cascode MC2 cuts off during the recovery, the channel gathers 101.6% of
       the share and the x1 INL is 0.636 %FS
     - serious
     - Tail from 0.55 to 0.87 mA on a 240/1 pair (gm held), fold sources and
       mirror widened so that MC2 rests at 143 uA
     - project row pair_steering (at most 50%) at every corner: 30.7 to 39.6% (ff_hot);
       ``make crossings`` at commit 1b5bcb5: steering at most 41.1%, INL at that
       crossing 0.136 %FS
   * - T2
     - C_boot lifts the leak gate by 0.62 of the INT swing and nothing bounds it:
       2.12 V at 1.5 times full scale at ff_hot, 2.27 V at five times full scale
       at ff_cold, and SUM falls to -0.65 V
     - serious
     - The overload change below: a catcher on SUM and a low-threshold leak with
       a drive ratio near 0.48
     - overload bench at every corner, project rows overload_oxide and
       overload_second_pulse: oxide 1.748 to 1.950 V (ff_cold, the input
       pair's gate against VDD), second pulse 0.33 to 0.54 %FS
   * - T3
     - x8_recovery_ns started its timer when the prediction re-entered at 0.15 V,
       but x8 bottoms out near 0.01 V, so any recovery shorter than the
       prediction's climb (140 to 280 ns) read 0
     - moderate
     - The timer starts when the prediction crosses the run's own lowest x8 level
       plus 11 mV
     - unit test with a clip at 10 mV and a 60 ns lag; x8_recovery row:
       138 to 207 ns (ss_hot)
   * - T4
     - The startup bench passed with INT up to 25 mV from VCM at the pulse, where
       the plan asks for 1 mV
     - moderate
     - INT must lie within 1 mV of VCM when the pulse comes, and the x1 baseline
       error after start-up is printed
     - startup row at every corner; unit tests with INT 2 mV off in both
       directions: INT 0.001 to 0.151 mV from VCM at the pulse, tau 1.54 to 2.16 us

Overload change
---------------

The overload clamp changed the architecture, so the change was reviewed by a
reviewer who had only the specification and the changed plan. The plan then put
a feedback clamp from INT to SUM with a replica-biased threshold, and a drive
ratio near 0.40. The reviewer worked the cases with single-device ngspice runs
of the kit and a behavioural model of the network and the op-amp.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - O1
     - An INT-level clamp must pass at most 50 nA at INT = 1.40 V at 85 C and
       about 4.5 mA before 1.55 V, about 30 mV a decade, while a kit PMOS gives
       70 to 180 mV a decade. Sized for 5 mA it leaks 0.14 to 0.77 mA at full
       scale
     - serious
     - No INT clamp. A catcher whose sharp turn-on comes from gain: a pfet_01v8
       pair (1:4) compares SUM with VSS, and past its trip a current drives a
       100/0.15 NMOS follower from VDD onto SUM
     - charge_share and inl rows at every corner: charge 97.76 to 99.42%
       (ff_hot), INL 0.042 to 0.144 %FS (ff_cold)
   * - O2
     - At five times full scale the op-amp slews on the rising edge, so SUM
       crosses 0 V while INT is still 0.67 to 0.92 V, below any usable clamp
       level. The pair's gate then sees 2.25 to 2.36 V
     - serious
     - The catcher holds SUM itself, tripping at 0.08 to 0.16 V over the corners
     - overload bench: SUM's lowest level -0.030 V (ss_hot) to +0.029 V
       (ff_cold), so its junctions stay short of conduction
   * - O3
     - Whatever holds SUM at five times full scale must supply 3.5 to 5.4 mA,
       more than the op-amp's output stage was sized for
     - moderate
     - The catcher takes that current from VDD, not from the op-amp. It supplies
       2.2 mA at SUM = 0 V at ss_cold and 10.4 mA at ff_cold (scratch run on the
       schematic, design notes)
     - overload bench, as above
   * - O4
     - With INT at 1.98 V at ff_cold the leak gate is 1.245 + 1.68 k V, so the
       drive ratio k must stay below about 0.43. At k = 0.40 to 0.43 on
       nfet_01v8 the full-scale decay constant reached 2.62 to 2.71 us at
       ss_cold
     - minor
     - Leak and replica in nfet_01v8_lvt, which lowers VG by 0.13 to 0.15 V, with
       k near 0.48 (C_boot one unit, C_lg 30 x 27 um) and 11 leak units
     - overload bench, leak gate peak: 1.748 to 1.868 V; decay row: 1.54 to
       2.46 us
   * - O5
     - INT cannot return within 8 mV of rest 10 us after five times full scale
     - minor
     - The return times are printed as information, and the second pulse is
       judged against the level just before it
     - overload bench, int_return_us: 10.6 to 13.8 us

Design review
=============

The channel's plan was reviewed before design work, with only the requirements
and the plan as input. Concrete cases were worked through it by hand calculation,
and only faults that a case could show were kept. The plan was fixed, and each
finding below has a test or a run in the project. A second set of cases, found
later by reading the plan and the specification, follows, then a third found in
runs of the first cut, and the review of the overload change.

The last column of each table names what covers the finding: a row of the
sign-off configuration, a unit test, or a review run. Row figures are kept only in
the channel's results (ilmint, Results). A ``make review-...`` run is a bench of
``review/review.toml``, run outside CI, and every figure in the last column comes
from those runs at commit 30a50ae. Its circuits are those of commit 1b5bcb5. The
core is drawn and extracted in every run except the open loop, which takes the
core's children from their schematics.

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
     - baseline and baseline_mismatch rows; ``make review-slow-loops-hot``
       at 30a50ae: net current on C_S -0.43 pA (ss_hot) and -0.57 pA (ff_hot),
       offset at INT 0.001 mV and 0.020 mV
   * - S2
     - Charge share 96.6 to 96.9% at ff_cold and ff_hot with 500 MHz and 85 dB
     - serious
     - Loop gain in band raised (f_t Cf R_tot, or a second integrator below the
       crossover), A0 at least 90 dB to INT = 1.40 V, Miller capacitor in MIM
     - charge_share row; ``make review-openloop`` at 30a50ae, ff_hot: A0 82.0,
       89.4 and 76.3 dB at INT 0.30, 0.80 and 1.40 V, f_t 54 to 57 MHz. The
       90 dB is not reached, but the charge_share and inl rows that it
       protects are met
   * - S3
     - Replica gate needs 1.49 to 1.58 V when hot at 1.62 V; a half-swing drive
       lifts the gate above VDD
     - serious
     - Vov near 0.35 V, VTAU - VCM = 0.05 V with I_TAU = IREF/22, leak gate fed
       through a large res_high_po and C_boot, only gates, MIM and poly on it
     - decay and startup rows; ``make review-slow-loops`` at 30a50ae: VG
       1.086 V (ff_cold) to 1.235 V (ss_hot), VDD - VG at least 0.384 V
       (ss_hot); leak gate peak 1.648 V in its ff_hot full-scale run
   * - S4
     - pfet_01v8 input pairs at 0.3 to 0.41 V leave their tails 0.03 to 0.2 V at
       ss_cold
     - serious
     - Low-threshold input pairs, tails at Vds of at least 0.15 V at ss_cold
     - ``make review-headroom`` at 30a50ae, ss_cold: tail Vds of 0.370 V
       (integrator), 0.217 V (x1), 0.354 V (x8), 0.639 V (servo), 0.556 V
       (replica). Every tail, load and bias device is saturated. The least
       margins are 0.072 V (MNP, the catcher's bias mirror) and 0.080 V (MB3,
       the integrator's class-AB bias). Left out are the leak and replica
       strings, which work in triode, the catcher's MPY, MPE, MGS and MGD,
       which hold E at VDD and G at VL at rest, x1's MOS filter capacitor and
       the servo's assist
   * - S5
     - Early pulse meets a railed integrator; a transient fallback operating point
       gives a false pass in .noise
     - serious
     - C_S returned to VCM, one-sided assist, every bench checks its operating
       point and prints no figure on a fallback
     - startup row; ``make review-noise-fallback`` at 30a50ae, tt: INT
       settles within 1 mV of VCM 1.09 ms after power-up, and the noise bench
       with a forced fallback refuses its operating point and prints no
       figure
   * - M1
     - x8 recovery timed against the pre-pulse level reads 3600 ns or never settles
     - moderate
     - Timed against the x8 output predicted from INT
     - x8_recovery row; unit tests with a known 200 ns lag and with no
       recovery
   * - M2
     - The servo's kick after a large pulse stacks in a one-transient sweep
     - moderate
     - Each sweep point starts from its own operating point
     - inl row, whose linearity bench starts each of its eight points from
       its own operating point
   * - M3
     - Charge by subtraction multiplies simulator error by nine
     - moderate
     - R2 current integrated directly, cross-checked with the termination,
       reltol 1e-5, 0.1 ns step
     - unit test with a known 97.0% share; fullscale prints both figures;
       ``make review-fullscale-loose`` at 30a50ae, tt: 99.040% at reltol 1e-5
       and 0.1 ns, and 99.040% at 1e-4 and 0.25 ns. The termination's
       cross-check reads 99.038% in both
   * - M4
     - Body effect leaves 0.16 to 0.25%FS of INL with a half-swing drive
     - moderate
     - Drive ratio set on the linearity bench
     - inl row at every corner, ff_cold and ss_cold included
   * - m1
     - Rise stretch missed at ss_hot with 40 pF at the tap
     - minor
     - C_tap near 33 pF
     - rise and rise_stretch rows, ss_hot included
   * - m2
     - Full-scale swing reaches 1.10 V at ff_cold
     - minor
     - Output ranges sized for 1.15 V
     - function_corners and inl rows; ``make crossings`` at commit 1b5bcb5
       for the crossing of slow transistors with low passives at -40 C, where
       every row holds (Crossing runs, Results)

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
       corner
   * - R2
     - The leak's gate relaxes to VG during a full-scale decay, so tau can leave
       1.5 to 2.5 us while the 1 mA decay passes
     - serious
     - Gate time constant of at least 20 us at the low-resistance,
       low-capacitance corners, and tau measured on the full-scale pulse too
     - decay row, which holds the worse of the 1 mA and the full-scale tau at
       every corner
   * - R3
     - The rise row that the specification wants extracted is judged on a
       schematic only
     - serious
     - The drawn core's kind-analog configuration must judge the full-scale INT
       rise at all five corners with the extracted core, the real network,
       termination, x1 and x8
     - rise and rise_stretch rows at every corner with the core extracted,
       because the channel's configuration lists the core with its layout.
       The core's own kind-analog configuration adds DRC, LVS and its
       core_step row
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
benches measured.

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
     - project row pair_steering at every corner; ``make crossings`` at commit
       1b5bcb5 for steering and INL at that crossing (Crossing runs, Results)
   * - T2
     - C_boot lifts the leak gate by 0.62 of the INT swing and nothing bounds it:
       2.12 V at 1.5 times full scale at ff_hot, 2.27 V at five times full scale
       at ff_cold, and SUM falls to -0.65 V
     - serious
     - The overload change below: a catcher on SUM and a low-threshold leak with
       a drive ratio near 0.48
     - overload bench at every corner, project rows overload_oxide and
       overload_second_pulse
   * - T3
     - x8_recovery_ns started its timer when the prediction re-entered at 0.15 V,
       but x8 bottoms out near 0.01 V, so any recovery shorter than the
       prediction's climb (140 to 280 ns) read 0
     - moderate
     - The timer starts when the prediction crosses the run's own lowest x8 level
       plus 11 mV
     - unit test with a clip at 10 mV and a 60 ns lag; x8_recovery row
   * - T4
     - The startup bench passed with INT up to 25 mV from VCM at the pulse, where
       the plan asks for 1 mV
     - moderate
     - INT must lie within 1 mV of VCM when the pulse comes, and the x1 baseline
       error after start-up is printed
     - startup row at every corner; unit tests with INT 2 mV off in both
       directions; the start-up run of ``make review-noise-fallback`` at
       30a50ae, tt: INT 0.024 mV from VCM at the pulse, x1 baseline error
       0.032 mV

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
     - charge_share and inl rows at every corner
   * - O2
     - At five times full scale the op-amp slews on the rising edge, so SUM
       crosses 0 V while INT is still 0.67 to 0.92 V, below any usable clamp
       level. The pair's gate then sees 2.25 to 2.36 V
     - serious
     - The catcher holds SUM itself, tripping at 0.08 to 0.16 V over the corners
     - overload bench at every corner with the overload_oxide row. SUM's
       lowest level, printed beside it, is given with the row (ilmint,
       Results)
   * - O3
     - Whatever holds SUM at five times full scale must supply 3.5 to 5.4 mA,
       more than the op-amp's output stage was sized for
     - moderate
     - The catcher takes that current from VDD, not from the op-amp
     - overload bench, as for O2; the catcher's current with SUM held at 0 V
       comes from scratch runs on the schematic (Design notes, Overload
       catcher)
   * - O4
     - With INT at 1.98 V at ff_cold the leak gate is 1.245 + 1.68 k V, so the
       drive ratio k must stay below about 0.43. At k = 0.40 to 0.43 on
       nfet_01v8 the full-scale decay constant reached 2.62 to 2.71 us at
       ss_cold
     - minor
     - Leak and replica in nfet_01v8_lvt, which lowers VG by 0.13 to 0.15 V, with
       k near 0.48 (C_boot one unit, C_lg 30 x 27 um) and 11 leak units
     - overload_oxide row, which includes the leak's gate against its
       channel; decay row
   * - O5
     - INT cannot return within 8 mV of rest 10 us after five times full scale
     - minor
     - The return times are printed as information, and the second pulse is
       judged against the level just before it
     - overload bench, whose int_return_us is printed as information at every
       corner; overload_second_pulse row

Design review
=============

The channel's plan was reviewed before design work, with only the requirements
and the plan as input. Concrete cases were worked through it by hand calculation,
and only faults that a case could show were kept. The plan was fixed, and each
finding below has a test or a run in the project. A second set of cases, found
later by reading the plan and the specification, follows, then a third found in
runs of the first cut, the review of the overload change, the review of the built
channel, the review of the decay change, the stability bench and the start-up
conditions.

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
     - inl row, whose linearity bench starts each of its eleven points from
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

Review of the built channel
---------------------------

The released channel (commit 1d8ebbd) was read by one reviewer, netlists,
benches, measurement code, model and configurations, looking for faults of the
circuit as built and for benches that cannot see what their rows claim. No
simulation was run in that review. The runs named below were made afterwards to
check each finding.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - R1
     - The catcher trips at 0.152 V at ff_hot, about 35 mV below SUM's lowest
       level at full scale, so mismatch might let it feed SUM during a
       full-scale pulse
     - moderate
     - None needed: not confirmed. The fullscale bench prints the catcher's
       charge into SUM (``catcher_fc``), and the project row catcher_charge
       holds it to at most 1 fC at every corner
     - catcher_charge row; ``make review-catcher-mismatch`` at commit
       41c7fef (core from its schematics, 16 samples each): catcher_fc -0.0191
       to -0.0184 fC at ff_hot and -0.0194 to -0.0190 fC at ss_hot, which is
       the output device's junction leakage out of SUM (at most 0.0005 fC above
       each sample's rest current), and SUM's lowest level 0.183 to 0.192 V
       and 0.215 to 0.222 V
   * - R2
     - The charge row integrates R2's current only, so charge fed into SUM by
       another path (the catcher) would not show in charge_pct
     - minor
     - None: the row measures the charge that enters the summing node from the
       network, as the specification names it. The catcher's own charge has
       its own row since R1
     - charge_share and catcher_charge rows
   * - R3
     - The best-fit line through 8 log-spaced heights gives the 10 mA point a
       leverage of 0.785, so a 1.4% loss at 10 mA alone reads 0.51 %FS. The
       model's fine sweep is log-spaced too
     - serious
     - Three more heights between 5 and 10 mA in the linearity bench, and the
       fine sweep run at linearly spaced heights as well, with inl_fine the
       worse of the two. The INL limit stays
     - unit test of a top-only loss on the bench's own heights (reads at least
       0.8 %FS); inl and inl_fine rows
   * - R4
     - The decay constant spans 1.54 us (ff_cold, 1 mA) to 2.46 us (ss_cold,
       full scale) over the corners, and 20 mismatch samples read 2.31 to
       2.63 us at ss_cold and 1.47 to 1.63 us at ff_cold
     - serious
     - Replica and feedback element redesigned (Decay change, below): I_TAU
       sunk at VCM by one NMOS mirror, bias mirrors at L = 8 um, a level shift
       between the replica's gate and the leak's, k near 0.52 with the LG time
       constant tripled
     - decay, decay_mismatch, decay_mismatch_ss_cold and
       decay_mismatch_ff_cold rows; the sources one at a time in the design
       notes (Replica bias, Spread of the decay constant)

Decay change
------------

The redesign of the replica, its bias and the leak's gate drive changed the
architecture, so it was reviewed by a reviewer who had only the specification and
the changed plan. The plan then had the replica's string hanging from VTAU with
an NMOS sink holding its foot at VCM, a divider of 99 and 2100 um between the
loop amplifier's output and VCM feeding the leak's gate bias, bias mirrors at
L = 8 um, and C_boot and C_lg of two units each with C_lg 20.7 um long. The
reviewer worked the cases with small ngspice decks of the kit's devices, an ideal
integrator and ideal bias currents.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - D1
     - With the leak's own gate capacitance, C_lg of 20.7 um gives k of 0.556
       to 0.562, and LG reaches 2.00 V at ff_cold with INT at the rail at five
       times full scale
     - serious
     - C_lg 24.5 um (k near 0.51)
     - overload_oxide row at every corner. The overload bench at ff_cold
       read LG at 1.981 V with 20.7 um (commit b3cb931) and 1.924 V with
       24.5 um (commit 09554d3's circuit with the sink at 4.52 um), and the
       overload crossing at typical transistors, 1.98 V and -40 C read 1.957 V
   * - D2
     - The divider gives 4.5% of VGR - VCM (36 to 44 mV), so the leak at rest
       conducts 3.0 to 4.7% less than the replica
     - moderate
     - Top resistor 70 um (3.3%), I_TAU recentred on the simulated span
     - decay rows; the leak's rest resistance over the corners in the design
       notes (Spread of the decay constant)
   * - D3
     - The loop amplifier's pair has 0.72 mV of offset sigma, not 0.5 mV, so
       the decay's mismatch sigma is 1.7 to 1.8% rather than 1.3%
     - minor
     - Budget taken as measured. The pair was not enlarged, because its gate
       capacitance on DREP sets the loop's second pole
     - decay_mismatch rows at tt, ss_cold and ff_cold; the share of each
       device group in the design notes (Spread of the decay constant)
   * - D4
     - The sink is two 4.72/16 units in series against 4/16 diode units, and
       I_TAU moves 4.4% over temperature
     - minor
     - None. A single sink unit with 19 identical diode units tracks within
       0.7% (scratch DC runs), but the binding pair of corners (ff_cold at
       1 mA against ss_cold at full scale) is cold at both ends, so the span
       does not narrow, while the sink's mismatch share rises from 0.9 to about
       1.4% and the diode needs a second row in the drawn core
     - decay rows
   * - D5
     - LG settles with R_big (C_boot + C_lg) after power-up, about 53 us at ss,
       so a pulse 300 us after the supply reads the decay 2.7% long
     - minor
     - The start-up bench fires its pulse only after INT has settled within
       1 mV of VCM, milliseconds after the supply (with R_big now 12600 um the
       LG time constant is about 100 us at ss)
     - startup row

Stability bench
---------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - B1
     - A reference drive, blind to the inputs' different paths, read
       integrator, x1 and x8 margins 6 to 14 degrees high (CI runs 7fc6b8f,
       d2ac400)
     - serious
     - Loops broken at the inverting-input gate by double injection
     - pm rows and the known-loop unit test

Start-up conditions
-------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - S1
     - A termination source already on through a 1 ms supply ramp leaves X1 at
       its rail for milliseconds, and the start-up figures assumed that it ramps
     - minor
     - Datasheet names the condition and its remedy
     - Datasheet, Operating conditions (no bench runs it)

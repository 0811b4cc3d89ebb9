# ilmint energy channel

ilmint integrates a fixed tenth of a photomultiplier's anode charge and presents
it at gains of 1 and 8 to 1 pF sampling loads. It is built on SKY130 with 1.8 V
devices and runs from 1.62 to 1.98 V, -40 to 85 C.

## Design

The anode current divides between the off-chip 50 ohm termination and an on-chip
network of about 450 ohm (R1 200 ohm, R2 250 ohm, both res_high_po). While the
summing node holds still, the share that enters it is 50/(50 + R_net), set by the
resistors alone. A 33 pF MIM capacitor at the network's tap spreads the pulse
before it reaches the integrator, so the op-amp's input pair steers less than
half of its tail at full scale (row pair_steering) and never slews. The share
therefore does not depend on the op-amp's speed at any corner.

The integrator is a folded-cascode op-amp with a class-AB output, a
low-threshold PMOS input pair and a Miller T-network, with 18 pF of MIM feedback
(Cf, ten units). Its charge decays through eleven long-channel low-threshold NMOS
in series. Their gate is set by a replica loop: a copy of the leak hangs from
VTAU, and the loop holds its foot at VCM while an NMOS mirror sinks I_TAU (about
IREF/20.5) from it, so the copy carries I_TAU at 50 mV. The leak's gate bias sits
about 30 mV below the copy's, a divider's share that gives back the gate drive
the copy loses to its own 50 mV. The decay constant then follows Cf and little
else (1.90 us at tt for a 1 mA pulse, decay bench in the CI run of commit
7fc6b8f). About half of the INT swing is coupled onto the leak's
gate through C_boot, and VG reaches that gate only through a large res_high_po,
so the leak stays close to linear up to full scale. A slow servo integrates INT's error
against VCM on a 50 pF MIM capacitor and feeds it back onto the op-amp's
non-inverting input through a follower and a res_high_po divider of about 1/20,
with unity gain near 1 kHz. It holds the output baseline against offsets that the
leak amplifies about 220 times. The baseline row is judged at rest. Under a pulse
train the servo holds INT's mean at VCM, so X1's rest between pulses rises by the
rate times the swing times the decay constant. That is about 1.5 mV per kHz of
full-scale pulses at tt (0.787 V times 1.90 us, fullscale and decay benches in the
CI run of commit d2ac400), and the row's 25 mV is reached near 17 kHz.

x1 and x8 are inverting two-stage Miller amplifiers with res_high_po gain
resistors in 10 kohm unit segments (two and two for x1, one and eight for x8),
referred to VREF1 and VREF8. X8 clips above an eighth of full scale and recovers.
Pulses far over full scale are caught at the summing node: a detector trips when
SUM falls to about 0.1 V and a follower from VDD holds it there, so at the five
sign-off corners no gate oxide in the core sees more than 1.98 V up to five times
full scale. At fast transistors, 1.98 V and 85 C, five times full scale takes the
leak's gate (LG) above 1.98 V against the substrate, because C_boot lifts LG while
INT is at its rail and VG is highest when hot. Such pulses lie outside the
0.1 to 10 mA range.

The integrator, feedback element, replica and catcher form ilmint_core, which is
drawn in Magic and simulated from its extraction (capacitance only). The network,
servo, amplifiers and bias are transistor-level schematics with estimated wire
loads.

## Block diagram

```
 PMT --+-- 50R -- 0.3 V (bench)
       |
      IN --R1--+--R2-- SUM --+--||-- Cf 18p --+-- INT --+-- x1 ---- X1 (1 pF)
               |             |                |         |
             C_tap           +-- leak NMOS ---+         +-- x8 ---- X8 (1 pF)
               |             |    gate <- R_big <- VG (replica: IREF, VTAU, VCM)
              VSS            |    gate <- C_boot <- INT
                             +-- catcher (trips below about 0.1 V, feeds SUM from VDD)
                             |
                           [-] integrator [+]-- VPLUS <- divider <- follower <- C_S <- servo OTA
```

| Cell | View | Contents |
|---|---|---|
| ilmint_network | xschem | R1, R2 and C_tap |
| ilmint_core | Magic layout, SPICE above | ilmint_integrator, ilmint_feedback, ilmint_replica, ilmint_clamp |
| ilmint_servo | xschem | OTA, C_S, follower and divider onto VPLUS |
| ilmint_x1, ilmint_x8 | xschem | inverting amplifiers |
| ilmint_bias | xschem | mirrors IREF to every block |
| ilmint_channel | SPICE | the whole channel |

## Ports

| Pin | Direction | Level or current | On the bench |
|---|---|---|---|
| IN | input | rests at 0.30 V, anode current 0.1 to 10 mA peak | PMT current source with 5 pF anode capacitance, 50 ohm termination to its own 0.30 V source |
| X1 | output | rests at 1.30 V, falls by the INT swing (rows function_typical and function_corners at full scale) | 1 pF MIM sampling load |
| X8 | output | rests at 1.30 V, falls by eight times the INT swing, clips above an eighth of full scale | 1 pF MIM sampling load |
| VCM | input | 0.30 V, low noise (see below) | source through 10 ohm, sets INT's rest |
| VREF1 | input | 0.80 V | source through 10 ohm, sets X1's rest at 1.30 V |
| VREF8 | input | 0.4111 V | source through 10 ohm, sets X8's rest at 1.30 V |
| VTAU | input | 0.35 V, VCM + 50 mV within 4 mV (see below), supplies about 0.5 uA | source through 10 ohm, sets the replica's drain voltage and so the decay constant |
| IREF | input | 10 uA into the pin, within 8% (see below) | current source from VDD, the master bias |
| VDD | supply | 1.62 to 1.98 V (row power at tt) | source through 0.5 ohm with 100 nF |
| VSS | supply | 0 V | ground |

The decay constant scales with (VTAU - VCM)/IREF. The decay row holds with exact
references, and its extremes in the CI run of commit d2ac400 set their tolerance.
A fall of 8% in that ratio takes
ff_cold's 1.632 us to the 1.5 us limit, and a rise of 9.6% takes ss_hot's
2.281 us to 2.5 us. VTAU - VCM must therefore be held within 4 mV with IREF exact,
or IREF within 8% with the two voltages exact, and the two errors add. The
mismatch rows leave less, 5.6% at ff_cold (1.588 us) and 5.1% at ss_cold
(2.379 us), which is 2.5 mV of VTAU - VCM.

The noise row assumes noiseless references, and no bench simulates reference
noise. The leak's gain of about 220 on any reference difference holds between the
servo's unity gain near 1 kHz and the leak's corner, 1/(2 pi tau) or 84 kHz with
the 1.90 us decay at tt above, inside the row's 10 kHz to 100 MHz band. Noise on
VCM, or on the termination's reference, therefore reaches X1 about 220 times
larger there, and both need a filtered or low-noise source.

## Operating conditions

| Quantity | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Anode pulse | near-Gaussian, 10 ns rise and fall (sigma 5.93 ns), with a 1% tail that decays in 60 ns and ends 300 ns after the peak; 0.1 to 10 mA peak, 155 pC at 10 mA |
| Full scale | 10 mA peak, x1 swing 0.8 V nominal |
| Termination | 50 ohm off chip, to 0.30 V |
| Loads | 1 pF on X1 and on X8 |

After power-up INT settles within 1 mV of its rest 0.66 to 2.26 ms after the
start of a 10 us ramp of the supply, the references, the termination's 0.30 V
source and IREF together, and 1.25 ms at tt (settle_ms of bench startup in the CI
run of commit d2ac400). With a 1 ms ramp of all of them it settles 1.36 ms after
the ramp's start at tt and 1.60 ms at ss_cold, and X1 stays within 31 mV of its
rest once the ramp has ended (bench startup with ramp=1m at those two corners
only, commit b4440d0).

If the termination's source is already at 0.30 V when a 1 ms supply ramp starts,
it holds SUM near 0.3 V while VCM is still rising, so INT sits below VCM and the
servo's start-up assist charges C_S during the ramp. X1 then stays at its low
rail for milliseconds after the ramp, until the servo's small current has brought
C_S back, and pulses in that time give no output. Bring the termination's source
up with the supply, or wait for X1 to reach its rest before taking data. The
startup bench ramps the termination's source with the rest and does not run this
case.

Every figure is judged at five corners:

| Corner | Process | VDD | Temperature | res_high_po and MIM |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical |
| ss_cold | ss | 1.62 V | -40 C | high |
| ss_hot | ss | 1.62 V | 85 C | high |
| ff_cold | ff | 1.98 V | -40 C | low |
| ff_hot | ff | 1.62 V | 85 C | low |

## Results

Every row of the specification, and the project's own rows, with the worst value
over the corners and over the mismatch runs where a row has them. The source
column says whether the figure comes from the model, or from transistors with the
core drawn and extracted and the other blocks as schematics. A row marked
stretch gates nothing. The phase margins are read with each op-amp loop broken
at its amplifier's inverting-input gate by a series voltage and a shunt current
(double injection), and the servo's with a series source at the integrator's
VPLUS gate (bench stability).

<!-- results table: generated by python3 -m ilmint.results, do not edit -->

From .ci/run on a clean clone of commit d2ac400.

| Row | Limit | Worst | Where | Range | Source | Status |
|---|---|---|---|---|---|---|
| function_typical | at least 0.72, at most 0.88 V | 0.78735 V | tt | 0.78735 | transistors, core extracted | met |
| function_corners | at least 0.55, at most 1.25 V | 0.61321 V | ss_hot | 0.61321 to 1.0323 | transistors, core extracted | met |
| x8_recovery | at most 500 ns | 208.59 ns | ss_hot | 146.43 to 208.59 | transistors, core extracted | met |
| inl | at most 0.5 %FS | 0.21324 %FS | ff_hot | 0.052043 to 0.21324 | transistors, core extracted | met |
| inl_stretch | at most 0.2 %FS | 0.21324 %FS | ff_hot | 0.052043 to 0.21324 | transistors, core extracted | missed (stretch) |
| charge_share | at least 97 % | 97.733 % | ff_hot | 97.733 to 99.446 | transistors, core extracted | met |
| rise | at most 30 ns | 18.661 ns | ss_cold | 15.72 to 18.661 | transistors, core extracted | met |
| rise_stretch | at most 20 ns | 18.661 ns | ss_cold | 15.72 to 18.661 | transistors, core extracted | met (stretch) |
| ratio | at least 7.84, at most 8.16 | 7.9884 | tt | 7.9884 to 8.0007 | transistors, core extracted | met |
| ratio_mismatch | at least 7.84, at most 8.16 | 7.9377 | tt sample 32 | 7.9377 to 8.036 | transistors, core extracted | met |
| baseline | at least -25, at most 25 mV | -0.72048 mV | ss_hot | -0.72048 to 0.56048 | transistors, core extracted | met |
| baseline_mismatch | at least -25, at most 25 mV | 6.8895 mV | ff_cold sample 38 | -6.3678 to 6.8895 | transistors, core extracted | met |
| noise | at most 1.5 mV | 1.2108 mV | ff_hot | 0.77767 to 1.2108 | transistors, core extracted | met |
| power | at most 5 mW | 4.3436 mW | tt | 4.3436 | transistors, core extracted | met |
| pm_integrator | at least 45 deg | 48.606 deg | ss_cold | 48.606 to 60.817 | transistors, core extracted | met |
| pm_x1 | at least 45 deg | 57.145 deg | ff_cold | 57.145 to 65.027 | transistors, core extracted | met |
| pm_x8 | at least 45 deg | 65.664 deg | ff_hot | 65.664 to 72.343 | transistors, core extracted | met |
| pm_servo | at least 45 deg | 79.318 deg | ff_hot | 79.318 to 84.058 | transistors, core extracted | met |
| pm_replica | at least 45 deg | 62.289 deg | ff_cold | 62.289 to 77.929 | transistors, core extracted | met |
| decay | at least 1.5, at most 2.5 us | 1.6322 us | ff_cold | 1.6322 to 2.2813 | transistors, core extracted | met |
| startup | at least 1.5, at most 2.5 us | 1.6313 us | ff_cold | 1.6313 to 2.1724 | transistors, core extracted | met |
| model_agreement | at most 1 %FS | 0.75857 %FS | ss_hot | 0.3235 to 0.75857 | model against transistors, core extracted | met |
| baseline_reference_low | at least -25, at most 25 mV | -0.73 mV | ss_hot | -0.73 to 0.56 | transistors, core extracted | met |
| baseline_reference_high | at least -25, at most 25 mV | -0.71 mV | ss_hot | -0.71 to 0.56 | transistors, core extracted | met |
| decay_mismatch | at least 1.5, at most 2.5 us | 1.8246 us | tt sample 25 | 1.8246 to 2.143 | transistors, core extracted | met |
| decay_mismatch_ss_cold | at least 1.5, at most 2.5 us | 2.3791 us | ss_cold sample 18 | 2.1987 to 2.3791 | transistors, core extracted | met |
| decay_mismatch_ff_cold | at least 1.5, at most 2.5 us | 1.5883 us | ff_cold sample 13 | 1.5883 to 1.7091 | transistors, core extracted | met |
| pair_steering | at most 50 % | 40.843 % | ff_hot | 31.38 to 40.843 | transistors, core extracted | met |
| catcher_charge | at most 1 fC | -0.00097459 fC | ss_cold | -0.019575 to -0.00097459 | transistors, core extracted | met |
| overload_oxide | at most 1.98 V | 1.9525 V | ff_cold | 1.8014 to 1.9525 | transistors, core extracted | met |
| overload_second_pulse | at least -1, at most 1 %FS | 0.15179 %FS | ff_cold | 0.10762 to 0.15179 | transistors, core extracted | met |
| inl_fine | at most 0.5 %FS | 0.047517 %FS | ss_hot | 0.004257 to 0.047517 | model | met |
| model_ratio | at least 7.84, at most 8.16 | 8.023 | ff_hot | 7.9973 to 8.023 | model | met |
| core_step | at least 42, at most 62 mV | 58.396 mV | ff_hot | 46.619 to 58.396 | extracted core | met |

<!-- end of results table -->

The rows inl_fine, model_ratio, baseline_reference_low and _high,
decay_mismatch, pair_steering, overload_oxide and overload_second_pulse are the
project's own. The core's own configuration adds the row core_step (the core
alone, extracted) and requires zero DRC errors and an LVS match.

## Model

model/ilmint_channel.va is a continuous-time Verilog-A model of the whole channel,
compiled by OpenVAF, with the channel's ports. It carries the network and its tap
capacitor, the op-amp's gain with two poles, a zero and a pole above the crossover,
the input pair's steering (a square-law pair that steers its whole tail at sqrt(2)
Vov), Cf and the leak with a conductance that moves with its voltage, the
catcher, the servo with its capacitor and divider, and x1 and x8 with their gains,
bandwidths and output ranges. The model bench (`python3 -m ilmint.model`, bench
`model`) runs the blocks at each corner, fits every parameter to them, then runs
the channel on transistors at the linearity sweep's eight log-spaced heights and the
model at the same heights and at 101 log-spaced and 101 linearly spaced heights
from 0.1 to 10 mA. The row model_agreement holds the largest difference of the x1
swings, and inl_fine the worse INL of the two fine sweeps.
The bench `model_ratio` (`python3 -m ilmint.model ratio`)
repeats the block runs and the fit and runs the model once, at one tenth of full
scale, for the row model_ratio.

The fitted parameters, from the model bench of the same run:

<!-- model parameters: generated by python3 -m ilmint.results, do not edit -->

From .ci/run on a clean clone of commit d2ac400.

| Parameter | Unit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Block run |
|---|---|---|---|---|---|---|---|
| r1 | ohm | 200.2 | 222.1 | 232.1 | 168.9 | 176.3 | network run, DC |
| r2 | ohm | 250 | 277.1 | 290.6 | 210.2 | 220.3 | network run, DC |
| c_tap | pF | 32.75 | 36.74 | 36.74 | 28.96 | 28.96 | network run, AC |
| a0 | dB | 94.32 | 100.2 | 89.56 | 97.12 | 82.36 | loop run, op-amp gain in the channel |
| f_p1 | kHz | 20.45 | 12.79 | 28.42 | 20.37 | 61.98 | loop run, op-amp gain in the channel |
| f_p2 | kHz | 445.3 | 306.6 | 328.1 | 605.2 | 652.2 | loop run, op-amp gain in the channel |
| f_z | MHz | 5.143 | 4.253 | 4.072 | 6.605 | 6.303 | loop run, op-amp gain in the channel |
| f_p3 | MHz | 48.55 | 48.36 | 41.14 | 57.85 | 43.12 | loop run, op-amp gain in the channel |
| v_steer | mV | 233.4 | 194.2 | 259.6 | 199.2 | 271.4 | loop run, pair at its operating point |
| int_high | V | 1.798 | 1.618 | 1.618 | 1.978 | 1.618 | loop run, SUM pulled down at DC |
| c_f | pF | 18.3 | 20.52 | 20.52 | 16.2 | 16.2 | loop run, admittance SUM to INT |
| g_leak | uS | 9.824 | 9.963 | 9.561 | 10.2 | 9.532 | loop run, admittance SUM to INT |
| leak_fall | 1/V | 0.1275 | 0.04843 | 0.1594 | -0.01582 | 0.1499 | loop run, decay after a step |
| catch_v | mV | 92.79 | 50.17 | 83.81 | 94.85 | 107.4 | loop run, SUM pulled down at DC |
| catch_g | mS | 77.84 | 67.2 | 57.85 | 154 | 73.39 | loop run, SUM pulled down at DC |
| catch_soft | mV | 9.643 | 9.019 | 12.23 | 5.311 | 10.5 | loop run, SUM pulled down at DC |
| servo_gm | nS | 46.13 | 34.13 | 45.57 | 45.99 | 52.71 | loop run, servo driven at INT and C_S |
| servo_go | pS | 2.492 | 6.231 | 4.805 | 1.235 | 0.3431 | loop run, servo driven at INT and C_S |
| servo_c | pF | 50.91 | 57.12 | 57.12 | 45.02 | 45.02 | loop run, servo driven at INT and C_S |
| servo_k |  | 0.03863 | 0.03965 | 0.0387 | 0.03861 | 0.03742 | loop run, servo driven at INT and C_S |
| x1_gain |  | 0.9975 | 0.9966 | 0.9947 | 0.9978 | 0.9929 | amplifier run, AC |
| x1_f3db | MHz | 21.31 | 15.63 | 14.58 | 31.82 | 27.24 | amplifier run, AC |
| x1_low | V | 0.01327 | 0.01009 | 0.01285 | 0.01347 | 0.01887 | amplifier run, DC sweep |
| x1_high | V | 1.598 | 1.582 | 1.571 | 1.6 | 1.574 | amplifier run, DC sweep |
| x8_gain |  | 7.987 | 7.988 | 7.982 | 7.988 | 7.969 | amplifier run, AC |
| x8_f3db | MHz | 13.8 | 10.93 | 10.08 | 20.26 | 19.12 | amplifier run, AC |
| x8_low | V | 0.008195 | 0.006178 | 0.01143 | 0.005562 | 0.01125 | amplifier run, DC sweep |
| x8_high | V | 1.791 | 1.613 | 1.612 | 1.969 | 1.61 | amplifier run, DC sweep |

<!-- end of model parameters -->

## Plots

Written by `make datasheet-plots` from make release at commit daad5da
(2026-12-21), which each plot names in its corner.

![Full-scale pulse at three corners](fullscale_pulse.png)

X1 and INT for a full-scale pulse at ss_hot, tt and ff_cold (bench fullscale).

![INL over the fine sweep](inl_fine.png)

x1 peak INL against a best-fit line, from the model over its two fine sweeps and
from the transistors at the model bench's eight heights (bench model). In the CI
run of commit 7fc6b8f the model's INL stays under 0.05 %FS, well under the
transistors', which reach 0.2 %FS near 5 mA at the fast corners, so the model does not reproduce that compression (design
notes, Feedback element). The model's x1 swing stays within the
model_agreement row at every point, and the transistor row inl remains the one
that binds.

![X1 noise density](noise_density.png)

X1 output noise density from .noise at each corner (bench noise).

![Layout of the core](ilmint_core.png)

ilmint_core as drawn by layout/ilmint_core.tcl (`make layout-picture`).

# ilmint energy channel

ilmint integrates a fixed tenth of a photomultiplier's anode charge and presents
it at gains of 1 and 8 to 1 pF sampling loads. It is built on SKY130 with 1.8 V
devices and runs from 1.62 to 1.98 V, -40 to 85 C.

## Design

The anode current divides between the off-chip 50 ohm termination and an on-chip
network of about 450 ohm (R1 200 ohm, R2 250 ohm, both res_high_po). While the
summing node holds still, the share that enters it is 50/(50 + R_net), set by the
resistors alone. A 33 pF MIM capacitor at the network's tap spreads the pulse
before it reaches the integrator, so the op-amp's input pair steers at most about
40% of its tail at full scale and never slews. The share therefore does not
depend on the op-amp's speed at any corner.

The integrator is a folded-cascode op-amp with a class-AB output, a
low-threshold PMOS input pair and a Miller T-network, with 18 pF of MIM feedback
(Cf, ten units). Its charge decays through eleven long-channel low-threshold NMOS
in series. Their gate is set by a replica loop, which forces a copy of the leak
to carry I_TAU = IREF/22 at VTAU - VCM = 50 mV, so the decay constant follows Cf
only (2 us nominal). A fraction of the INT swing is coupled onto the leak's gate
through C_boot, and VG reaches that gate only through a large res_high_po, so the
leak stays close to linear up to full scale. A slow servo integrates INT's error
against VCM on a 50 pF MIM capacitor and feeds it back onto the op-amp's
non-inverting input through a follower and a 1/26 divider, with unity gain near
1 kHz. It holds the output baseline against offsets that the leak amplifies about
220 times.

x1 and x8 are inverting two-stage Miller amplifiers with res_high_po gain
resistors in 10 kohm unit segments (one and one for x1, one and eight for x8),
referred to VREF1 and VREF8. X8 clips above an eighth of full scale and recovers.
Pulses far over full scale are caught at the summing node: a detector trips when
SUM falls to about 0.1 V and a follower from VDD holds it there, so no gate oxide
in the core sees more than 1.98 V up to five times full scale.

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
| X1 | output | rests at 1.30 V, falls by the INT swing (0.79 V at full scale, tt) | 1 pF MIM sampling load |
| X8 | output | rests at 1.30 V, falls by eight times the INT swing, clips above an eighth of full scale | 1 pF MIM sampling load |
| VCM | input | 0.30 V | source through 10 ohm, sets INT's rest |
| VREF1 | input | 0.80 V | source through 10 ohm, sets X1's rest at 1.30 V |
| VREF8 | input | 0.4111 V | source through 10 ohm, sets X8's rest at 1.30 V |
| VTAU | input | 0.35 V, VCM + 50 mV | source through 10 ohm, sets the replica's drain voltage and so the decay constant |
| IREF | input | 10 uA into the pin | current source from VDD, the master bias |
| VDD | supply | 1.62 to 1.98 V, 2.45 mA idle at tt | source through 0.5 ohm with 100 nF |
| VSS | supply | 0 V | ground |

## Operating conditions

| Quantity | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Anode pulse | near-Gaussian, 10 ns rise and fall (sigma 5.93 ns), with a 1% tail that decays in 60 ns and ends 300 ns after the peak; 0.1 to 10 mA peak, 155 pC at 10 mA |
| Full scale | 10 mA peak, x1 swing 0.79 V at tt |
| Termination | 50 ohm off chip, to 0.30 V |
| Loads | 1 pF on X1 and on X8 |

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
stretch gates nothing.

<!-- results table: generated by python3 -m ilmint.results, do not edit -->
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
Vov), Cf and the leak with a conductance that falls with its voltage, the
catcher, the servo with its capacitor and divider, and x1 and x8 with their gains,
bandwidths and output ranges. The model bench (`python3 -m ilmint.model`, bench
`model`) runs the blocks at each corner, fits every parameter to them, then runs
the channel on transistors at the linearity sweep's eight pulse heights and the
model at the same heights and at 101 heights from 0.1 to 10 mA. The row
model_agreement holds the largest difference of the x1 swings, and inl_fine the
INL over the fine sweep.

The fitted parameters, from the model bench of the same run:

<!-- model parameters: generated by python3 -m ilmint.results, do not edit -->
<!-- end of model parameters -->

## Plots

Written by `make datasheet-plots` from the run named in each caption.

![Full-scale pulse at three corners](fullscale_pulse.png)

X1 and INT for a full-scale pulse at ss_hot, tt and ff_cold (bench fullscale).

![INL over the fine sweep](inl_fine.png)

x1 peak INL against a best-fit line, from the model over 101 heights and from the
transistors at the linearity sweep's eight (bench model).

![X1 noise density](noise_density.png)

X1 output noise density from .noise at each corner (bench noise).

![Layout of the core](ilmint_core.png)

ilmint_core as drawn by layout/ilmint_core.tcl (`make layout-picture`).

# ilmint

ilmint is the energy channel of a photomultiplier readout chip for a lead-glass
calorimeter, on SKY130 at transistor level. The anode current divides between the
off-chip 50 ohm termination and an on-chip network of 450 ohm, so a tenth of the
charge reaches an integrator with 18 pF of feedback. The network is tapped, with a
MIM capacitor to ground at the tap, so the pulse is spread before it reaches the
integrator. The op-amp's input pair stays in its linear range at full scale, so the
share is set by resistors rather than by amplifier speed. The integrator decays
through a string of long-channel low-threshold NMOS whose gate a replica loop sets
for a 2 us time constant, a slow servo on the op-amp's non-inverting input holds
the baseline, and two inverting amplifiers present the result at gains of 1 and 8
to 1 pF sampling loads. Pulses far over full scale are caught at the summing node:
a detector trips when SUM falls to about 0.1 V and a follower from VDD holds it
there, so no gate oxide in the core sees more than 1.98 V up to five times full
scale.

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

## Results

Figures from `.ci/run` (`make signoff`) on a clean clone of commit 1b5bcb5
(2026-12-21), at the five corners
tt, ss_cold, ss_hot, ff_cold and ff_hot. The core (integrator, feedback element,
replica and overload catcher) is simulated from its drawn layout, extracted with
capacitance only. The network, servo, x1, x8 and bias are transistor-level
schematics with estimated wire loads. No figure comes from the model yet. The
channel's verdict was SIGNOFF OPEN: every row is met except the model row, which
waits for the Verilog-A model. The core's own configuration passed (SIGNOFF PASS:
DRC, LVS, extraction, its step row and its layout fault). The worst value over the
corners, and over the mismatch samples where the row has them, is given.

| Row | Limit | Worst | Where |
|---|---|---|---|
| x1 swing, full scale, tt | 0.72 to 0.88 V | 0.789 V | tt |
| x1 swing, full scale, every corner | 0.55 to 1.25 V | 0.614 to 1.036 V | ss_hot, ff_cold |
| x8 recovery after clipping | at most 500 ns | 207 ns | ss_hot |
| x1 peak INL, 0.1 to 10 mA | at most 0.5 %FS (stretch 0.2) | 0.144 %FS | ff_cold |
| charge into SUM within 1 us | at least 97% | 97.76% | ff_hot |
| INT rise, 10 to 90% | at most 30 ns (stretch 20) | 18.9 ns | ss_hot |
| x8/x1 ratio at 1/10 full scale | 7.84 to 8.16 | 7.988 | tt |
| x8/x1 ratio, 40 mismatch runs at tt | 7.84 to 8.16 | 7.947 to 8.027 | tt |
| x1 baseline | within 25 mV | -0.73 mV | ss_hot |
| x1 baseline, 40 mismatch runs at every corner | within 25 mV | 5.99 mV | ff_cold |
| x1 baseline, termination reference 5 mV off VCM | within 25 mV | -0.74 mV | ss_hot |
| x1 output noise, 10 kHz to 100 MHz | at most 1.5 mV | 1.20 mV | ff_hot |
| supply power, idle | at most 5 mW | 4.41 mW | tt |
| phase margin: integrator, x1, x8, servo, replica | at least 45 deg | 56.1, 71.0, 77.5, 79.7, 49.4 deg | ss_cold, ff_cold, ff_hot, ff_hot, ff_cold |
| decay constant | 1.5 to 2.5 us | 1.54 to 2.46 us | ff_cold, ss_cold |
| decay constant after start-up from zero | 1.5 to 2.5 us | 1.54 to 2.16 us | ff_cold |
| decay constant, 40 mismatch runs at tt | 1.5 to 2.5 us | 1.76 to 2.25 us | tt |
| input pair steering at full scale | at most 50% | 39.6% | ff_hot |
| gate oxide, five times full scale | at most 1.98 V | 1.950 V | ff_cold |
| second pulse 10 us after five times full scale | within 1 %FS | 0.54 %FS | ff_cold |
| model against transistors | at most 1 %FS | not measured | the model is not built yet |

The rows on the termination reference, the decay's mismatch runs, the pair's
steering, the gate oxide and the second pulse are the project's own. The worst gate
oxide is the input pair's gate against its body at ff_cold, where SUM falls to
29 mV before the catcher holds it. At 1.62 V SUM reaches -0.03 V, short of
conduction in its junctions. The decay constant spans most of its window
(2.46 us at ss_cold, 1.54 us at ff_cold), because the leak's smaller drive lets
the full-scale decay run slower than the 1 mA one when cold.

The crossings of the corners' ranges are run outside CI (`doc/crossings.md`, with
the drawn core at commit 1b5bcb5), and every row holds there. What is not built yet stands in `signoff/pending`: the
Verilog-A model and its row, the circuit fault that waits for the model, and the
datasheet.

## Running it

On a fresh machine with the EDA tools and the SKY130 PDK under `$PDK_ROOT`, and
Python 3 with its venv module:

```
make sim     # full-scale pulse at typical: prints the x1 and x8 peaks, writes build/fullscale_tt.png
make test    # measurement tests (pytest); CI runs this, then signoff
```

Both make their own virtual environment in `build/venv` from `requirements.txt`
(numpy, scipy, pytest, matplotlib) the first time, and run from it. `.ci/run`
installs the system packages that it needs and calls `make netlists`, `make test`
and `make signoff`, which runs `signoff run` on each configuration in `signoff/`.

The project needs the sign-off command `signoff`, which is installed on the team's
machines. It simulates every bench at the five corners and judges each figure
against the specification's limits. Only a last line of `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics, netlisted by `make` into `build/xschem/` |
| `spice/` | `ilmint_core` and `ilmint_channel`, hand-written SPICE above the leaf cells |
| `layout/` | the Magic script that draws `ilmint_core` (`make layout`), and the script that writes its picture (`make layout-picture`) |
| `benches/` | ngspice decks, one for each bench, and the shared bench rig |
| `ilmint/` | measurement code behind the benches (numpy, scipy) |
| `tests/` | pytest tests of the measurement code, with inputs in `tests/cases/` |
| `signoff/` | sign-off configurations (the channel, and the drawn core alone), the locked limits and the pending list |
| `review/` | runs that the design review asked for, and the crossing runs, outside CI |
| `doc/` | design review record, crossing runs and design notes |

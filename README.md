# ilmint

ilmint is the energy channel of a photomultiplier readout chip for a lead-glass
calorimeter, on SKY130 at transistor level. The anode current divides between the
off-chip 50 ohm termination and an on-chip network of 450 ohm, so a tenth of the
charge reaches an integrator with 18 pF of feedback. The network is tapped, with a
MIM capacitor to ground at the tap, so the pulse is spread before it reaches the
integrator and the share is set by resistors rather than by amplifier speed. The
integrator decays through a long-channel NMOS whose gate a replica loop sets for a
2 us time constant, a slow servo on the op-amp's non-inverting input holds the
baseline, and two inverting amplifiers present the result at gains of 1 and 8 to
1 pF sampling loads.

```
 PMT --+-- 50R -- 0.3 V (bench)
       |
      IN --R1--+--R2-- SUM --+--||-- Cf 18p --+-- INT --+-- x1 ---- X1 (1 pF)
               |             |                |         |
             C_tap           +-- leak NMOS ---+         +-- x8 ---- X8 (1 pF)
               |             |    gate <- R_big <- VG (replica: IREF, VTAU, VCM)
              VSS            |    gate <- C_boot <- INT
                           [-] integrator [+]-- VPLUS <- divider <- follower <- C_S <- servo OTA
```

RESULTS_TABLE

## Running it

On a fresh machine with the EDA tools and the SKY130 PDK under `$PDK_ROOT`:

```
make sim     # full-scale pulse at typical: prints the x1 and x8 peaks, writes build/fullscale_tt.png
make test    # measurement tests (pytest); CI runs this, then signoff
```

Python packages are listed in `requirements.txt` (numpy, scipy, pytest, matplotlib).
`.ci/run` installs them into `build/venv`, builds the netlists from the schematics,
runs `make test` and then `signoff run` on each configuration in `signoff/`.

The project needs the sign-off command `signoff`, which is installed on the team's
machines. It simulates every bench at the five corners and judges each figure
against the specification's limits. Only a last line of `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics, netlisted by `make` into `build/xschem/` |
| `spice/` | `ilmint_core` and `ilmint_channel`, hand-written SPICE above the leaf cells |
| `benches/` | ngspice decks, one for each bench, and the shared bench rig |
| `ilmint/` | measurement code behind the benches (numpy, scipy) |
| `tests/` | pytest tests of the measurement code, with inputs in `tests/cases/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `review/` | runs that the design review asked for, outside CI |
| `doc/` | design review record and design notes |

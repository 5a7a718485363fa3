<!--
  ---------------------------------------------------------------------------
  README.md : blodrive driver lane
  ---------------------------------------------------------------------------
-->
# blodrive

blodrive is one lane of a linear differential driver for a DC-coupled InP
electro-absorption modulator (EAM), a hard macro on IHP SG13G2 from one 3.3 V
supply. Its offset stage steers a fixed current between the two output
back-terminations, so it sets the DC voltage across the EAM while the output
common mode stays put, and the modulator needs no bias-T and no second supply.
The macro has no logic.

```
                VCC                                   VCC -- coil 250 pH (lumped, outside the core)
                 |                                     |
            2 x 50 ohm                          2 x 50 ohm rppd
                 |                                     |
 INP, INN -------+-- EF -- diode -- BP, BN -- pair -- CP, CN -- cascode -- OUTP, OUTN -- 100 ohm || EAM
                     (VBN sources)           4 ohm   |          (VCB)
                                             || 1 pF  offset pair -- 20 mA tail
                                                       |      |
 VOFS -- offset_buffer (OA = OB + k (VOFS - V0)) ---- OA     OB
 IREF -- bias_mirror -- VBN, VCB, OB, IBUF
```

The drawn core will hold `output_stage`, `offset_stage` and `bias_mirror`. It
is not drawn yet, so every figure below is from the schematic.

## Results

Each figure is the worst over the four corners (tt, slow_cold, slow_hot,
fast_cold) and, for the offset rows, over eight mismatch samples. All come
from the run `make check` (`signoff run signoff/blodrive.toml`) on the
schematic with estimated wire loads, none from an extracted layout or the
model. The datasheet (`doc/datasheet.md`) has the curves and the headroom
table.

| Row | Limit | Figure | Run and source |
|---|---|---|---|
| gain_typ, Sdd21 at tt | at least 12 dB | 12.85 dB | `make check`, schematic |
| gain, Sdd21 | at least 10 dB | 12.34 dB (slow_hot) | `make check`, schematic |
| bandwidth | at least 18 GHz | 23.0 GHz (slow_hot) | `make check`, schematic |
| input_match, Sdd11 to 15 GHz | at most -10 dB | -12.6 dB (slow_hot) | `make check`, schematic |
| compression, 1 dB at 5 GHz | at least 1.0 Vppd | 1.29 Vppd (fast_cold) | `make check`, schematic |
| offset_high | at least +0.05 V | +0.157 V (slow_hot sample) | `make check`, schematic |
| offset_low | at most -0.4 V | -0.425 V (fast_cold sample) | `make check`, schematic |
| offset_gain_change | at most 0.3 dB | 0.069 dB (fast_cold sample) | `make check`, schematic |
| vce_max at 3.465 V, 0 C and 85 C | at most 1.6 V | 1.40 V (fast_cold, 0 C) | `make check`, schematic |
| power at tt | at most 440 mW | 264 mW | `make check`, schematic |
| pam4_typ, eye ratio at tt | at least 0.7 | 0.93 | `make check`, schematic |
| pam4, eye ratio | at least 0.5 | 0.92 (fast_cold) | `make check`, schematic |
| ef_peaking | at most 2 dB | 0 dB | `make check`, schematic |
| buffer_phase_margin | at least 45 deg | 55 deg (fast_cold) | `make check`, schematic |
| mirror_phase_margin (own row) | at least 45 deg | 98 deg (fast_cold) | `make check`, schematic |
| model_bandwidth | at most 10 % | not measured, pending | the model is not built |
| rlm (stretch) | at least 0.95 | not measured, pending | the model is not built |
| group_delay (stretch) | at most 7.5 ps | 7.92 ps (fast_cold), missed | `make check`, schematic |

Open items, each with its reason, are listed in `signoff/pending`, which
`make check` prints.

## Headroom and collector-emitter voltages

The stack between the pair's emitter and the output trough is the tightest
budget. This table is printed by the `headroom` bench of `make corners`, on
the schematic at VOFS = 1.2 V. The trough assumes 1.0 Vppd, and the room
subtracts the 45 mV emitter swing.

| Corner | Sum of three Vbe | Pair emitter | CP | Output CM | Worst trough | Room above pair emitter |
|---|---|---|---|---|---|---|
| tt | 2.557 V | 0.643 V | 1.155 V | 2.043 V | 1.688 V | 1.000 V |
| slow_cold | 2.656 V | 0.374 V | 0.893 V | 1.774 V | 1.440 V | 1.021 V |
| slow_hot | 2.454 V | 0.576 V | 1.010 V | 1.736 V | 1.375 V | 0.753 V |
| fast_cold | 2.590 V | 0.779 V | 1.336 V | 2.342 V | 1.986 V | 1.162 V |

The next table gives the range of V(c) - V(e) of each npn13G2 group over the
`vce` bench of `make corners`: 3.465 V, 0 C and 85 C, 1.0 Vppd at 5 GHz, at
VOFS 0.6 V and 1.8 V, on the schematic. Each corner's process and passives
are kept and its supply and temperature are replaced, so slow_cold and
slow_hot run the same four cases. The group names are the instance paths in
`spice/blodrive.spice` and the cells.

| Group | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| xcore.xbias.xqf | 0.84 to 0.90 | 0.72 to 0.78 | 0.72 to 0.78 | 0.96 to 1.02 |
| xcore.xbias.xqh | 1.01 to 1.06 | 0.93 to 0.95 | 0.93 to 0.95 | 1.09 to 1.14 |
| xcore.xbias.xqi | 0.51 to 0.66 | 0.47 to 0.61 | 0.47 to 0.61 | 0.55 to 0.71 |
| xcore.xbias.xqo | 1.15 to 1.22 | 1.19 to 1.26 | 1.19 to 1.26 | 1.10 to 1.18 |
| xcore.xbias.xqr | 0.43 to 0.60 | 0.35 to 0.52 | 0.35 to 0.52 | 0.52 to 0.70 |
| xcore.xbias.xqv | 1.11 to 1.20 | 0.96 to 1.02 | 0.96 to 1.02 | 1.25 to 1.39 |
| xcore.xbias.xqvf | 1.23 to 1.30 | 1.27 to 1.35 | 1.27 to 1.35 | 1.18 to 1.25 |
| xcore.xofs.xqoa | 0.70 to 1.10 | 0.60 to 1.00 | 0.60 to 1.00 | 0.79 to 1.20 |
| xcore.xofs.xqob | 0.80 to 1.06 | 0.71 to 0.96 | 0.71 to 0.96 | 0.88 to 1.16 |
| xcore.xofs.xqot | 0.27 to 0.48 | 0.30 to 0.51 | 0.30 to 0.51 | 0.25 to 0.46 |
| xcore.xout.xqcn | 0.46 to 1.34 | 0.41 to 1.29 | 0.41 to 1.29 | 0.53 to 1.40 |
| xcore.xout.xqcp | 0.32 to 1.25 | 0.29 to 1.19 | 0.29 to 1.19 | 0.38 to 1.32 |
| xcore.xout.xqpn | 0.39 to 0.59 | 0.35 to 0.57 | 0.35 to 0.57 | 0.42 to 0.61 |
| xcore.xout.xqpp | 0.40 to 0.61 | 0.37 to 0.59 | 0.37 to 0.59 | 0.43 to 0.63 |
| xcore.xout.xqtn | 0.70 to 0.95 | 0.66 to 0.90 | 0.66 to 0.90 | 0.74 to 0.99 |
| xcore.xout.xqtp | 0.70 to 0.95 | 0.66 to 0.90 | 0.66 to 0.90 | 0.74 to 0.99 |
| xin.xqdn | 0.80 to 0.87 | 0.81 to 0.88 | 0.81 to 0.88 | 0.78 to 0.86 |
| xin.xqdp | 0.80 to 0.87 | 0.81 to 0.88 | 0.81 to 0.88 | 0.78 to 0.86 |
| xin.xqen | 0.84 to 1.02 | 0.85 to 1.04 | 0.85 to 1.04 | 0.82 to 1.01 |
| xin.xqep | 0.84 to 1.02 | 0.85 to 1.04 | 0.85 to 1.04 | 0.82 to 1.01 |
| xin.xqsn | 1.07 to 1.31 | 0.99 to 1.24 | 0.99 to 1.24 | 1.14 to 1.38 |
| xin.xqsp | 1.07 to 1.31 | 0.99 to 1.24 | 0.99 to 1.24 | 1.14 to 1.38 |

## Use

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, xschem,
GNU make, Python 3 with numpy, scipy and pytest (`requirements.txt`), and the
sign-off tool `signoff`. Only a `signoff run` whose last line is SIGNOFF PASS
is signed off. `make plots` also needs matplotlib.

```
make typ      # every bench at tt, with the operating-point table
make check    # pytest and the whole signoff run, then signoff/pending
```

`make corners` runs every bench at the four corners, the offset rows with
their eight mismatch samples, and prints the headroom table and the
collector-emitter voltages of every npn13G2. `make offset` sweeps VOFS at tt
and prints the offset and the gain at each setting. `make netlist` writes the
cells' netlists from xschem into `build/`. The targets `make layout extract`
and `make model eye` of the specification do not exist yet.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: input_ef, output_stage, offset_stage, bias_mirror, offset_buffer |
| `spice/` | core, top level, coil and the EAM load |
| `benches/` | ngspice decks, one for each bench |
| `blodrive/` | measurement code (Sdd21, Sdd11, group delay, compression, eye, RLM) |
| `signoff/` | configuration, locked limits and `pending` |
| `tests/` | pytest cases, `cases/`, `faults/` |
| `doc/` | datasheet, design review table, design notes, plots |

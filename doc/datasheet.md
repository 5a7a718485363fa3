<!--
  ---------------------------------------------------------------------------
  datasheet.md : blodrive driver lane datasheet
  ---------------------------------------------------------------------------
-->
# blodrive datasheet

## 1 Description

blodrive is one lane of a linear differential driver for a DC-coupled InP
electro-absorption modulator (EAM), a hard macro on IHP SG13G2 that runs from
one 3.3 V supply. An offset stage steers a fixed 20 mA between the two output
back-terminations, so the macro sets the DC voltage across the EAM itself and
the modulator needs no bias-T and no second supply. The output common mode
does not move with the offset.

The input enters through on-chip 50 ohm terminations to VCC. Emitter
followers with a diode level shift drive a degenerated cascode pair, whose
collectors feed 50 ohm rppd back-terminations to VCC through lumped 250 pH
shunt-peaking coils. A mirror with emitter degeneration biases every stage
from the 1 mA reference current, and sets the cascode bases a fixed drop
below VCC. A two-stage buffer maps the offset control onto the offset stage.

Every figure in this datasheet comes from the schematic (xschem netlists of
the five cells with estimated wire loads), simulated in ngspice 45 with the
kit's models. No figure comes from an extracted layout or from a model yet.

## 2 Ports

The macro has the following ports.

| Port | Direction | Description |
|---|---|---|
| VCC | supply | 3.3 V, 3.135 V to 3.465 V |
| VSS | ground | substrate and return |
| INP, INN | input | CML data, 50 ohm to VCC on chip, 0.1 Vppd to 0.4 Vppd |
| OUTP, OUTN | output | EAM drive, DC coupled, 50 ohm back-terminated to VCC through the coils |
| VOFS | input | offset control, 0.6 V to 1.8 V, about 80 kohm input resistance |
| IREF | input | 1 mA reference current sunk by the macro |

A rising VOFS makes V(OUTP) - V(OUTN) more negative. The driver does not
invert: a rising INP raises OUTP. The macro has no logic.

## 3 Operating conditions

The corners below are those of the sign-off. The bench loads OUTP and OUTN
with 100 ohm in parallel with the EAM model (10 ohm in series with 83 fF), and
puts a 30 fF pad on each RF pin.

| Corner | Process | Passives and HBT | VCC | Temperature |
|---|---|---|---|---|
| tt | tt | typical | 3.3 V | 27 C |
| slow_cold | ss | wcs | 3.135 V | 0 C |
| slow_hot | ss | wcs | 3.135 V | 85 C |
| fast_cold | ff | bcs | 3.465 V | 0 C |

## 4 Electrical characteristics

The table gives the worst value over the four corners, and over eight
mismatch samples for the offset rows, from `make check` (`signoff run
signoff/blodrive.toml`), on the schematic. The collector-emitter row runs at
3.465 V, 0 C and 85 C at every corner.

| Parameter | Limit | Worst value | At |
|---|---|---|---|
| Sdd21 at 1 GHz, typical | at least 12 dB | 12.85 dB | tt |
| Sdd21 at 1 GHz | at least 10 dB | 12.34 dB | slow_hot |
| 3 dB bandwidth | at least 18 GHz | 23.0 GHz | slow_hot |
| Sdd11 up to 15 GHz | at most -10 dB | -12.6 dB | slow_hot |
| Output 1 dB compression, 5 GHz, VOFS 1.2 V | at least 1.0 Vppd | 1.29 Vppd | fast_cold |
| Highest DC offset | at least +0.05 V | +0.157 V | slow_hot, sample |
| Lowest DC offset | at most -0.4 V | -0.425 V | fast_cold, sample |
| Sdd21 change over the offset range | at most 0.3 dB | 0.069 dB | fast_cold, sample |
| npn13G2 collector-emitter voltage | at most 1.6 V | 1.40 V | fast_cold, 0 C |
| Supply power | at most 440 mW | 264 mW | tt |
| PAM-4 eye ratio, 28 GBaud, typical | at least 0.7 | 0.93 | tt |
| PAM-4 eye ratio, 28 GBaud | at least 0.5 | 0.92 | fast_cold |
| Emitter-follower peaking | at most 2 dB | 0 dB | every corner |
| Offset buffer phase margin | at least 45 degrees | 55 degrees | fast_cold |
| Mirror beta-helper phase margin (own row) | at least 45 degrees | 98 degrees | fast_cold |
| Group delay deviation to 18 GHz (stretch) | at most 7.5 ps | 7.9 ps, missed | fast_cold |

The compression at the two VOFS ends is printed and not bound. From `make
corners` it is 1.27 Vppd to 1.41 Vppd at VOFS 0.6 V and 1.32 Vppd to
1.44 Vppd at VOFS 1.8 V over the corners. The model rows (model bandwidth and
the RLM stretch row) are not measured yet, because the model is not built.

The curves below are from `make corners` followed by `make plots`
(`doc/plots.py` writes them), on the schematic.

![Sdd21 at the four corners](plots/sdd21.png)

![DC offset against VOFS, eight mismatch samples at each corner](plots/offset.png)

![28 GBaud PAM-4 eye at tt, 0.18 Vppd at the input pins](plots/eye.png)

## 5 Offset control

The buffer sets OA = OB + k (VOFS - V0) with k = 0.25, where OB is a
Vbe-referenced level of about 1.22 V and V0 is about 0.92 V at tt. The offset
pair has 4 ohm of degeneration per side and a 20 mA tail, so the full steering
range is about +/-0.5 V. At VOFS = 1.2 V the offset is about -0.2 V at tt.
Sdd21 changes by less than 0.07 dB across the offset range, because the offset
current enters at the cascode emitters and never passes through the pair.

## 6 Headroom

The stack between the pair's emitter and the output trough is the tightest
budget. The table is printed by the `headroom` bench of `make corners`, on
the schematic at the nominal offset (VOFS = 1.2 V). The trough assumes
1.0 Vppd, and the room subtracts the 45 mV emitter swing.

| Corner | Sum of three Vbe | Pair emitter | CP | Output CM | Worst trough | Room above pair emitter |
|---|---|---|---|---|---|---|
| tt | 2.557 V | 0.643 V | 1.155 V | 2.043 V | 1.688 V | 1.000 V |
| slow_cold | 2.656 V | 0.374 V | 0.893 V | 1.774 V | 1.440 V | 1.021 V |
| slow_hot | 2.454 V | 0.576 V | 1.010 V | 1.736 V | 1.375 V | 0.753 V |
| fast_cold | 2.590 V | 0.779 V | 1.336 V | 2.342 V | 1.986 V | 1.162 V |

The lowest collector-emitter voltages at the nominal offset are the pair's
(0.43 V at slow_hot) and the tails' (0.35 V at slow_cold). In the vce bench
at 3.465 V the lowest is the offset tail's, 0.25 V at fast_cold with VOFS at
0.6 V. The highest, 1.40 V, is a cascode at the output crest at fast_cold and
0 C.

## 7 Blocks

The leaf cells are xschem schematics in `xschem/`. The levels above are SPICE
(`spice/core.spice`, `spice/blodrive.spice`), and the coil is a lumped model
(`spice/coil.spice`) because the kit has no inductor.

| Cell | Contents | Current |
|---|---|---|
| input_ef | 50 ohm terminations, followers and level-shift diodes of ten Nx=2 each, ten 1 mA sources per side | 2 x 10 mA |
| output_stage | pair of ten Nx=2 per side, 4 ohm and 1 pF between the emitters, split tails of ten Nx=3, cascodes of three Nx=10, 50 ohm back-terminations | 2 x 15 mA |
| offset_stage | pair of ten Nx=2 per side with 40 ohm each, tail of ten Nx=4 | 20 mA |
| bias_mirror | degenerated reference with beta helper, VCB follower, OB follower, IBUF sink | about 4.4 mA |
| offset_buffer | two-stage Miller op-amp in sg13_hv MOS with an rppd attenuator | 0.3 mA |

## 8 Verification status

`make check` runs the pytest cases of the measurement package and the whole
`signoff run signoff/blodrive.toml`. Every binding row is met on the
schematic at every corner. The run ends open, not signed off, because the
model, the drawn core and its extraction are not built yet. Those items are
listed in `signoff/pending`, with the group delay stretch row, which is
missed by 0.4 ps at fast_cold.

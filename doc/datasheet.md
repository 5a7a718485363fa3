<!--
  ---------------------------------------------------------------------------
  datasheet.md : blodrive driver lane datasheet
  ---------------------------------------------------------------------------
-->
# blodrive datasheet

## 1 Description

blodrive is one lane of a linear differential driver for a DC-coupled InP
electro-absorption modulator (EAM), a hard macro on IHP SG13G2 that runs from
one 3.3 V supply. An offset stage steers a fixed 24 mA between the two output
back-terminations, so the macro sets the DC voltage across the EAM itself and
the modulator needs no bias-T and no second supply. The output common mode
does not move with the offset.

The input enters through on-chip 50 ohm terminations to VCC. Emitter
followers with a diode level shift drive a degenerated cascode pair, whose
collectors feed 50 ohm rppd back-terminations to VCC through lumped 250 pH
shunt-peaking coils. A mirror with emitter degeneration biases every stage
from the 1 mA reference current, and sets the cascode bases a fixed drop
below VCC. A two-stage buffer maps the offset control onto the offset stage.
The macro has no logic, so it has no logic bench, flow script or logic
fault.

The blocks and the nets between them are shown below.

```
INP, INN ---> input_ef ---BP, BN---> output_stage ---> OUTP, OUTN
(50 ohm to VCC)   ^                    ^        ^      (50 ohm and coil to VCC)
                  | VBN       VBN, VCB |        | CP, CN
                  |                    |   offset_stage <--OA-- offset_buffer <--- VOFS
                  |                    |        ^                     ^
IREF -------> bias_mirror -------------+--------+---------------------+
                               VBN and OB to offset_stage, OB and IBUF to the buffer
```

The core (output stage, offset stage and bias mirror) is drawn and
extracted. Every figure of sections 4 to 8 comes from ngspice 45 runs of the
whole lane with the extracted core and the schematics of the input stage and
the offset buffer, unless it says otherwise. The headroom table comes from
the schematic. The figures of section 9 come from the Verilog-A model, fitted
at each corner to the same lane, and say so.

## 2 Ports

The macro has the following ports.

| Port | Direction | Description |
|---|---|---|
| VCC | supply | 3.3 V, 3.135 V to 3.465 V |
| VSS | ground | substrate and return, one point on the core's spine between the tail rows |
| INP, INN | input | CML data, 50 ohm to VCC on chip, 0.1 Vppd to 0.4 Vppd |
| OUTP, OUTN | output | EAM drive, DC coupled, 50 ohm back-terminated to VCC through the coils |
| VOFS | input | offset control, 0.6 V to 1.8 V, about 80 kohm input resistance |
| IREF | input | 1 mA reference current sunk by the macro |

A rising VOFS makes V(OUTP) - V(OUTN) more negative. The driver does not
invert: a rising INP raises OUTP.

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
mismatch samples for the offset rows, from `make corners` (the benches of
`signoff run signoff/blodrive.toml` through `signoff sim`) on the extracted
core. The collector-emitter row runs at 3.465 V, 0 C and 85 C at every
corner. `make check` holds the same rows in CI.

| Parameter | Limit | Worst value | At |
|---|---|---|---|
| Sdd21 at 1 GHz, typical | at least 12 dB | 13.09 dB | tt |
| Sdd21 at 1 GHz | at least 10 dB | 12.55 dB | slow_hot |
| 3 dB bandwidth | at least 18 GHz | 21.3 GHz | slow_hot |
| Sdd11 up to 15 GHz | at most -10 dB | -12.4 dB | slow_hot |
| Output 1 dB compression, 5 GHz, VOFS 1.2 V | at least 1.0 Vppd | 1.25 Vppd | slow_hot |
| Highest DC offset | at least +0.05 V | +0.192 V | slow_hot, sample 3 |
| Lowest DC offset | at most -0.4 V | -0.477 V | slow_cold, sample 1 |
| Sdd21 change over the offset range | at most 0.3 dB | 0.24 dB | slow_hot, sample 8 |
| npn13G2 collector-emitter voltage | at most 1.6 V | 1.39 V | fast_cold, 0 C |
| Supply power | at most 440 mW | 281 mW | tt |
| PAM-4 eye ratio, 28 GBaud, typical | at least 0.7 | 0.93 | tt |
| PAM-4 eye ratio, 28 GBaud | at least 0.5 | 0.90 | slow_hot |
| Emitter-follower peaking | at most 2 dB | 0 dB | every corner |
| Offset buffer phase margin | at least 45 degrees | 53.3 degrees | fast_cold |
| Mirror beta-helper phase margin (own row) | at least 45 degrees | 72.8 degrees | fast_cold |
| Core bandwidth alone into the EAM load | at least 18 GHz | 23.5 GHz | slow_hot |
| Group delay deviation to 18 GHz (stretch) | at most 7.5 ps | 8.3 ps, missed | fast_cold |
| Model bandwidth against the transistors (model) | at most 10 % | 1.22 % | fast_cold |
| Model's lowest DC offset (model, own row) | at most -0.4 V | -0.544 V | slow_cold |
| RLM, 28 GBaud PAM-4, 0.8 Vppd (model, stretch) | at least 0.95 | 0.952 | fast_cold |

The three model rows come from the `model` bench at the four corners
(`signoff sim signoff/blodrive.toml model --corner
tt,slow_cold,slow_hot,fast_cold`, run once on the final design, and the same
bench in `make corners` and `make check`). Section 9 gives the model.

The core's own bandwidth is the `core_ac` bench of `signoff/core.toml`,
driven through two diode-connected npn13G2 per side that stand for the
followers' 5 ohm source impedance. The next table gives each corner, from
the same run.

| Corner | Sdd21 | Bandwidth | Sdd11 | Group delay | P1dB at VOFS 1.2 / 0.6 / 1.8 V | Power | Eye | Buffer / mirror margin |
|---|---|---|---|---|---|---|---|---|
| tt | 13.09 dB | 27.0 GHz | -14.1 dB | 7.11 ps | 1.34 / 1.34 / 1.28 Vppd | 281 mW | 0.93 | 57.2 / 77.3 deg |
| slow_cold | 13.10 dB | 24.4 GHz | -13.0 dB | 7.48 ps | 1.40 / 1.41 / 1.26 Vppd | 264 mW | 0.92 | 61.5 / 78.5 deg |
| slow_hot | 12.55 dB | 21.3 GHz | -12.4 dB | 6.73 ps | 1.25 / 1.37 / 1.04 Vppd | 270 mW | 0.90 | 64.5 / 84.4 deg |
| fast_cold | 13.39 dB | 31.0 GHz | -15.1 dB | 8.30 ps | 1.28 / 1.27 / 1.30 Vppd | 293 mW | 0.93 | 53.3 / 72.8 deg |

The highest and lowest collector-emitter voltages at 3.465 V, over 1.0 Vppd
at 5 GHz and both VOFS ends, are given below (`vce` bench of the same run).
The highest is a VCB sink of the mirror, the lowest the P cascode at the
VOFS 1.8 V crest, where the offset is about -0.53 V.

| Corner | 0 C, highest / lowest | 85 C, highest / lowest |
|---|---|---|
| tt | 1.30 / 0.29 V | 1.27 / 0.22 V |
| slow_cold, slow_hot | 1.36 / 0.28 V | 1.34 / 0.21 V |
| fast_cold | 1.39 / 0.27 V | 1.36 / 0.24 V |

The output common mode hardly moves over the offset range, because the
offset stage steers a fixed current between the sides. The table gives it at
the ends and the middle of the control range, from the transistor `dc` runs
of the `model` bench (extracted core, nominal devices), with the supply
current at VOFS 1.2 V.

| Corner | Output CM at VOFS 0.6 / 1.2 / 1.8 V | Offset at VOFS 0.6 / 1.2 / 1.8 V | Supply current |
|---|---|---|---|
| tt | 1.909 / 1.906 / 1.902 V | +0.292 / -0.183 / -0.568 V | 85.2 mA |
| slow_cold | 1.628 / 1.625 / 1.621 V | +0.327 / -0.131 / -0.540 V | 84.3 mA |
| slow_hot | 1.576 / 1.573 / 1.569 V | +0.241 / -0.198 / -0.569 V | 86.2 mA |
| fast_cold | 2.230 / 2.227 / 2.222 V | +0.317 / -0.188 / -0.555 V | 84.5 mA |

The curves below come from the `make corners` run of the final design on the
extracted core, drawn by `make plots` (`doc/plots.py`).

![Sdd21 at the four corners](plots/sdd21.png)

![Sdd11 at the four corners](plots/sdd11.png)

![Group delay at the four corners](plots/group_delay.png)

![Sdd21 at 1 GHz against VOFS, eight mismatch samples at each corner](plots/gain_vofs.png)

![Output against source amplitude at 5 GHz, tt, three offset settings](plots/compression.png)

![28 GBaud PAM-4 eye at tt, 0.18 Vppd at the input pins](plots/eye.png)

The group delay deviation is set by the rise below about 1 GHz, not by the
upper end of the band.

## 5 Offset control

![DC offset against VOFS, eight mismatch samples at each corner](plots/offset.png)

The buffer sets OA = OB + k (VOFS - V0) with k = 0.25, where OB is a
Vbe-referenced level of about 1.28 V. The offset pair has 4 ohm of
degeneration per side and a 24 mA tail of ten Nx=6 units, so the full
steering range is about +/-0.6 V. At VOFS = 1.2 V the offset is about
-0.18 V at tt. Sdd21 changes by 0.051 dB or less across the offset range at
three corners, because the offset current enters at the cascode emitters and
never passes through the pair. At slow_hot it falls by up to 0.24 dB as the
offset approaches -0.4 V, where the P cascode carries about 37 mA at low Vce.

The offset bench was also run over 30 mismatch samples at every corner
(`make corners`, the `offset` bench with `--samples 30`, extracted core). The
table gives the worst sample at each end, and the margin to the limits.

| Corner | Highest offset, worst sample | Lowest offset, worst sample | Largest Sdd21 change |
|---|---|---|---|
| tt | +0.244 V (194 mV margin) | -0.505 V (105 mV margin) | 0.031 dB |
| slow_cold | +0.279 V (229 mV margin) | -0.472 V (72 mV margin) | 0.051 dB |
| slow_hot | +0.190 V (140 mV margin) | -0.500 V (100 mV margin) | 0.241 dB |
| fast_cold | +0.273 V (223 mV margin) | -0.497 V (97 mV margin) | 0.039 dB |

## 6 Headroom

The stack between the pair's emitter and the output trough is the tightest
budget. The table is printed by the `headroom` bench of `make corners`, on
the schematic at the nominal offset (VOFS = 1.2 V). The trough assumes
1.0 Vppd, and the room subtracts the 45 mV emitter swing.

| Corner | Sum of three Vbe | Pair emitter | CP | Output CM | Worst trough | Room above pair emitter |
|---|---|---|---|---|---|---|
| tt | 2.555 V | 0.645 V | 1.149 V | 1.906 V | 1.565 V | 0.875 V |
| slow_cold | 2.655 V | 0.376 V | 0.887 V | 1.625 V | 1.310 V | 0.889 V |
| slow_hot | 2.452 V | 0.578 V | 1.002 V | 1.573 V | 1.223 V | 0.600 V |
| fast_cold | 2.589 V | 0.781 V | 1.332 V | 2.227 V | 1.883 V | 1.057 V |

Every current source is compared with its idle current in the next table,
from the same bench at VOFS 0.6 V, 1.2 V and 1.8 V. Only the offset tail
moves with VOFS, and its lowest Vce is at VOFS 0.6 V. The ratio is the
collector current over the design current (0.5 mA per Nx, and 0.4 mA per Nx
for the offset tail).

| Source | Lowest Vce | Ratio to design | Current at lowest Vce over idle |
|---|---|---|---|
| Output tails | 0.35 V (slow_cold) | 0.992 to 1.017 | 1.000 |
| Follower sources | 0.47 V (slow_cold) | 0.999 to 1.018 | 1.000 |
| Offset tail | 0.27 V (fast_cold) | 1.011 to 1.090 | 0.994 to 0.996 |
| Reference units | 0.36 V (slow_hot) | 0.990 to 0.998 | 1.000 |

The offset tail runs up to 9 % over its 24 mA at slow_hot, because its
density is below the reference's and the difference of their Vbe grows with
temperature. That widens the offset range and lowers the output common mode
at the hot corner.

## 7 Crossed corners

The benches were run once, outside CI, at six crossings of the
specification's ranges (`make crossed`, configuration `signoff/crossed.toml`,
extracted core). The collector-emitter row runs at 3.465 V, 0 C and 85 C at
each crossing's process, so crossings with the same process share it. The
offset figures are the worst of eight samples.

| Crossing | Process, HBT, passives | VCC, temperature |
|---|---|---|
| fast_slowpass_cold | ff, bcs, wcs | 3.465 V, 0 C |
| fast_slowpass_hot | ff, bcs, wcs | 3.465 V, 85 C |
| slow_fastpass_cold | ss, wcs, bcs | 3.135 V, 0 C |
| slow_fastpass_hot | ss, wcs, bcs | 3.135 V, 85 C |
| fast_hot_lowvdd | ff, bcs, bcs | 3.135 V, 85 C |
| slow_cold_highvdd | ss, wcs, wcs | 3.465 V, 0 C |

The figures at each crossing are given below. Every row of the lane holds
except the Sdd21 change at fast_slowpass_hot.

| Crossing | Sdd21 | Bandwidth | Sdd11 | P1dB at VOFS 1.2 / 1.8 V | Offset, highest / lowest | Sdd21 change | Vce highest / lowest | Eye | Buffer / mirror margin |
|---|---|---|---|---|---|---|---|---|---|
| fast_slowpass_cold | 14.64 dB | 29.4 GHz | -14.1 dB | 1.45 / 1.23 Vppd | +0.326 / -0.537 V | 0.028 dB | 1.34 / 0.14 V | 0.94 | 58.1 / 71.9 deg |
| fast_slowpass_hot | 13.98 dB | 26.0 GHz | -13.7 dB | 1.15 / 1.14 Vppd | +0.212 / -0.560 V | 0.41 dB, missed | 1.34 / 0.14 V | 0.83 | 59.0 / 78.8 deg |
| slow_fastpass_cold | 11.83 dB | 26.6 GHz | -14.1 dB | 1.24 / 1.26 Vppd | +0.246 / -0.477 V | 0.032 dB | 1.42 / 0.27 V | 0.93 | 55.6 / 77.9 deg |
| slow_fastpass_hot | 11.25 dB | 24.2 GHz | -13.6 dB | 1.21 / 1.19 Vppd | +0.159 / -0.492 V | 0.028 dB | 1.42 / 0.27 V | 0.93 | 57.1 / 82.5 deg |
| fast_hot_lowvdd | 12.58 dB | 28.3 GHz | -14.8 dB | 1.22 / 1.18 Vppd | +0.170 / -0.523 V | 0.038 dB | 1.39 / 0.24 V | 0.93 | 54.2 / 77.7 deg |
| slow_cold_highvdd | 13.19 dB | 24.8 GHz | -13.0 dB | 1.44 / 1.30 Vppd | +0.290 / -0.494 V | 0.026 dB | 1.36 / 0.21 V | 0.94 | 60.3 / 78.9 deg |

At fast_slowpass_hot the slow back-terminations and the hot offset tail
lower the output common mode while the fast HBTs keep CP high, so the P
cascode runs out of room as the offset nears -0.4 V. One sample of eight
(sample 8) loses 0.41 dB of Sdd21 there, and the P cascode reaches 0.14 V at
the VOFS 1.8 V crest at 85 C. The same sample gives the 0.24 dB of slow_hot.
The case is listed in `signoff/pending`, because moving VCB or the offset
current trades it against the pair's room and the -0.4 V margin at the
locked corners (design notes section 11). The power-up bench settled at every
crossing.

## 8 Power-up

The `powerup` bench of `make corners` ramps VCC over 20 ns and the reference
current from 60 ns to 80 ns, then runs again with IREF absent. The levels are
averaged over 380 ns to 400 ns.

| Corner | VBN | VCB | Output CM | Offset | IREF absent: VCB, CM | Highest Vce in the ramps |
|---|---|---|---|---|---|---|
| tt | 0.871 V | 2.030 V | 1.906 V | -0.183 V | 2.81 V, 3.300 V | 3.30 V |
| slow_cold | 0.907 V | 1.801 V | 1.625 V | -0.131 V | 2.59 V, 3.135 V | 3.14 V |
| slow_hot | 0.837 V | 1.857 V | 1.573 V | -0.198 V | 2.75 V, 3.135 V | 3.14 V |
| fast_cold | 0.881 V | 2.217 V | 2.227 V | -0.188 V | 2.93 V, 3.465 V | 3.47 V |

With IREF late every level settles to its operating point. With IREF absent
VBN stays at 0 V, every source is off and the outputs sit at VCC. The off
devices then see up to the full supply, which is above the model's 1.6 V flag
(BVceo) and below BVcbo (3.8 V minimum in the process specification), with
their bases held low by the mirror. This case is listed in `signoff/pending`.

## 9 Model

`model/blodrive.va` is a Verilog-A model of the lane with the macro's ports,
compiled by `make model` with OpenVAF into `build/model/blodrive.osdi`. It
uses only continuous-time operators. The coil keeps the lumped values of
`spice/coil.spice`, the back-termination is 50 ohm, and every other
parameter is fitted at each corner by `model/fit.py` to transistor runs of
the lane with the extracted core. The bench around it (source, pads, EAM
load) is the transistors' own, so both see the same load.

The model's equations are given in the next table, with x = V(INP) - V(INN)
and y the output of the pole pair.

| Part | Equation | Fitted from |
|---|---|---|
| Input | r_in from INP and from INN to VCC, c_in from each to VSS | Sdd11, 10 MHz to 15 GHz |
| Core | y'' + (w0/Q) y' + w0^2 y = w0^2 x, w0 = 2 pi f0, Q from 0.3 to 2 | Sdd21 magnitude and phase, 0.5 GHz to 40 GHz |
| Compression | i_sig = i_sat tanh(gm y / i_sat), steered from OUTP to OUTN | 5 GHz steps at VOFS 1.2 V, up to the first step compressed by 1 dB |
| Offset | i_off = i_os tanh((V(VOFS) - v_0) / v_s) + i_0, steered like i_sig | DC sweep of VOFS from 0.6 V to 1.8 V |
| Output | i_cm / 2 sunk at each output, c_out to VSS, 50 ohm and the coil to VCC | output common mode, Sdd21 |
| Control | (V(VOFS) - v_ofs) / r_ofs into VOFS | VOFS current of the sweep |
| Bias | V(IREF) / r_ref into IREF, i_q from VCC to VSS | V(IREF) and the supply current at VOFS 1.2 V |

Sdd21 is fitted with 1 dB of magnitude weighted like 33 degrees of phase. The
core's response would fit two equal real poles just as well, so it is one
pole pair. c_out is a fitted value that also absorbs the emitter MIM's zero,
which is why it falls to 9 fF at fast_cold. The tanh is fitted only up to
1 dB of compression, because the degenerated pair stays linear longer and
then compresses harder than a tanh.

The fitted parameters at each corner are given below, from the `model`
bench at the four corners (`signoff sim signoff/blodrive.toml model --corner
tt,slow_cold,slow_hot,fast_cold`).

| Parameter | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| r_in (ohm) | 50.0 | 54.3 | 54.6 | 45.7 |
| c_in (fF) | 50.7 | 54.7 | 58.0 | 46.0 |
| gm (S) | 0.178 | 0.171 | 0.160 | 0.194 |
| f0 (GHz) | 57.5 | 52.3 | 44.6 | 69.2 |
| Q | 0.78 | 0.89 | 0.87 | 0.56 |
| c_out (fF) | 101 | 156 | 202 | 9 |
| i_sat (mA) | 41.2 | 41.6 | 39.3 | 37.6 |
| i_os (mA) | -34.5 | -41.8 | -37.7 | -29.2 |
| v_0 (V) | 0.998 | 1.037 | 0.969 | 1.006 |
| v_s (V) | 1.048 | 1.329 | 1.253 | 0.817 |
| i_0 (mA) | -0.72 | -0.04 | -1.00 | -0.72 |
| i_cm (mA) | 55.2 | 59.8 | 61.9 | 49.1 |
| r_ofs (kohm) | 79.6 | 87.1 | 88.5 | 71.3 |
| v_ofs (V) | 1.379 | 1.455 | 1.405 | 1.339 |
| r_ref (kohm) | 2.13 | 2.23 | 2.10 | 2.11 |
| i_q (mA) | 25.0 | 19.7 | 19.4 | 30.3 |

The fit's residuals in the same run are given next. The Sdd21 figures are
the largest errors from 0.5 GHz to 40 GHz.

| Residual | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| Sdd11, largest difference | 0.021 | 0.025 | 0.032 | 0.014 |
| Sdd21 magnitude | 0.16 dB | 0.20 dB | 0.20 dB | 0.10 dB |
| Sdd21 phase | 0.8 deg | 1.6 deg | 3.5 deg | 1.5 deg |
| Compression steps (steps fitted) | 0.6 % (6) | 1.3 % (7) | 0.6 % (6) | 0.9 % (6) |
| Offset | 5.7 mV | 3.8 mV | 3.3 mV | 10.2 mV |
| Output common mode | 3.6 mV | 3.4 mV | 3.5 mV | 3.6 mV |

The model's figures are compared with the transistors' below, from the same
run. The transistor columns are the lane with the extracted core and nominal
devices. The model's figures are the row figures `bw_error_pct`, `rlm`,
`p1db_vppd` and `offset_min_v`.

| Corner | Bandwidth, transistors / model | Error | P1dB, transistors / model | Lowest offset, model | Highest offset, model | Eye ratio, model | RLM, model |
|---|---|---|---|---|---|---|---|
| tt | 26.99 / 26.99 GHz | 0.004 % | 1.335 / 1.331 Vppd | -0.574 V | +0.289 V | 0.973 | 0.957 |
| slow_cold | 24.36 / 24.19 GHz | 0.70 % | 1.404 / 1.333 Vppd | -0.544 V | +0.325 V | 0.975 | 0.957 |
| slow_hot | 21.29 / 21.21 GHz | 0.41 % | 1.251 / 1.250 Vppd | -0.573 V | +0.240 V | 0.954 | 0.952 |
| fast_cold | 31.00 / 31.38 GHz | 1.22 % | 1.275 / 1.233 Vppd | -0.566 V | +0.312 V | 0.964 | 0.952 |

The eye and RLM come from 8191 symbols of PRBS13Q (IEEE 802.3 clause
120.5.11.2.1, the register started from all ones) at 28 GBaud on the model,
after 16 settling symbols, with the source sized so that the fitted linear
gain gives 0.8 Vppd at the output. The four levels are the means of every
symbol of each level at the best common sampling phase, and RLM follows IEEE
802.3 clause 120D.3.1.2 from them. The picture below is `make model eye`,
with the transistors' 64-symbol eye at tt beside the model's.

![PAM-4 eye at tt, transistors with the extracted core and the model](plots/eye_model.png)

## 10 Layout

The core (output stage, offset stage and bias mirror) is one cell, 280.0 um
by 244.5 um, drawn by `layout/core.tcl` in Magic from the kit's KLayout
PCells (`layout/devices.py`). It is split about a vertical axis, P side on
the left, in the bands below. Every matched group is interleaved in one row
with a dummy at each end, and the mirror's two reference units sit in slots
on the axis of the two tail rows, at the same Vce, density and temperature
as the tails. The picture is `make extract`'s `doc/plots/layout.png`.

![Drawn core, 280 um by 244.5 um](plots/layout.png)

The bands are listed from the bottom up.

| Band | y (um) | Contents |
|---|---|---|
| Bias | 0 to 45 | reference helper, OB and VCB followers, IBUF sink, the two MIMs |
| Row T2 | 50 to 72 | offset tail, ten Nx=5 with dummies, reference unit XQR2 on the axis |
| Row T1 | 76 to 98 | split tails, ten Nx=3 per side interleaved, reference unit XQR1 on the axis |
| Offset | 102 to 127 | offset pair, ten Nx=2 per side interleaved, degeneration, OT straps |
| Buses | 129 to 137 | CP and CN on TopMetal1, 3 um each |
| Pair | 140 to 182 | pair, ten Nx=2 per side interleaved, R_EE and its 1 pF MIM on the axis |
| Cascode | 182 to 202 | three Nx=10 per side |
| Output | 206 to 245 | back-terminations, LP, OUTP, OUTN and LN on TopMetal2 to the top edge |

The layout scripts state each wire's current and rating, sized for 35 mA DC
per side at 85 C by the process specification's current densities. The
budgets as drawn are given in the next table. Resistances and drops are
computed in the scripts from the drawn lengths, sheet resistances and cut
counts, because the extraction holds capacitance only. Capacitances come from
`signoff extract signoff/core.toml core`.

| Budget | Limit | As drawn |
|---|---|---|
| Back-termination current density | 1.2 mA/um | 1.17 mA/um at 35 mA (30 um wide) |
| Output path rating | 35 mA DC | 40 mA or more (the OUTP line pad, 40 mA, is under the 44 mA crest) |
| Emitter wiring to R_EE | 0.2 ohm per side | 0.148 ohm (EP), 0.179 ohm (EN), R_EE shortened to 3.674 ohm |
| EP and EN lengths | equal within 10 % | EP 6 % longer |
| Tail and reference feet to the VSS pin | within 0.3 mV | spread 0.22 mV (T1), 0.11 mV (T2), 0.13 mV (bias star), spine 0.09 mV to 0.21 mV |
| VSS strap width | under 30 um | 20 um to 22 um |
| OUTP, OUTN wiring | 25 fF | 51.4 fF each, missed (listed) |
| BP, BN | 30 fF | 29.7 fF and 32.8 fF, BN missed (listed) |

The output nets' capacitance is mostly the three cascodes' own collector
straps (about 10 fF each, strapped for 12 mA per device), and the extracted
bandwidth at slow_hot still stands at 21.3 GHz. The emitter MIM's bottom
plate, about 8 fF to the substrate, loads EN alone. EP and EN carry 323 fF
and 302 fF, of which 124 fF lies between them, in parallel with the 1 pF MIM.

## 11 Blocks

The leaf cells are xschem schematics in `xschem/`. The levels above are SPICE
(`spice/core.spice`, `spice/blodrive.spice`), and the coil is a lumped model
(`spice/coil.spice`) because the kit has no inductor.

| Cell | Contents | Current |
|---|---|---|
| input_ef | 50 ohm terminations, followers and level-shift diodes of ten Nx=2 each, ten 1 mA sources per side | 2 x 10 mA |
| output_stage | pair of ten Nx=2 per side, 3.67 ohm and 1 pF between the emitters, split tails of ten Nx=3, cascodes of three Nx=10, 50 ohm back-terminations 30 um wide | 2 x 15 mA |
| offset_stage | pair of ten Nx=2 per side with 40 ohm each, tail of ten Nx=6 | 24 mA |
| bias_mirror | degenerated reference with beta helper, VCB follower, OB follower, IBUF sink | about 4.4 mA |
| offset_buffer | two-stage Miller op-amp in sg13_hv MOS with an rppd attenuator | 0.3 mA |

## 12 Verification status

`make check` compiles the model, runs the pytest cases of the measurement
package and the model fit, then `signoff run signoff/core.toml` (DRC, LVS,
extraction, the core's bandwidth at every corner and the planted layout
fault) and `signoff run signoff/blodrive.toml` (every row on the extracted
core, the model rows and the two planted circuit faults). `bash .ci/run` on
a fresh clone ran all of it in 14 minutes, and both runs ended in SIGNOFF
PASS. Both circuit faults were caught at all four corners and the layout
fault by LVS. Every binding row is met at every corner. The stretch row
`rlm` is met with 0.002 to spare at fast_cold, and the stretch row
`group_delay` is missed by 0.8 ps at fast_cold. `signoff/pending` lists that
miss, the cases listed from the design review (the cascode trough at the
VOFS 1.8 V crest, the off devices with IREF absent, one crossed corner), the
two layout capacitance budgets missed, and the second lane, which is later
work.

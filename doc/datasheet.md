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
shunt-peaking coils. A 400 ohm bleed from VCC into each cascode emitter
carries 5 mA past the back-termination, which lifts the output common mode
by about 0.25 V. A mirror with emitter degeneration biases every stage from
the 1 mA reference current. It drives the cascode bases from a replica of
a third of one output, fed by copies of the pair's half tail and half the
offset tail less a copy of the bleed, so the output common mode less VCB
stays within a few mV over the supply, temperature and every device
corner. A two-stage buffer with an
output follower maps the offset control onto the offset stage. The macro
has no logic, so it has no logic bench, flow script or logic fault.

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
at each corner to the same lane, apart from the transistors' PRBS13Q table,
and each says which it is.

## 2 Ports

The macro has the following ports.

| Port | Direction | Description |
|---|---|---|
| VCC | supply | 3.3 V, 3.135 V to 3.465 V |
| VSS | ground | substrate and return, one point on the core's spine between the tail rows |
| INP, INN | input | CML data, 50 ohm to VCC on chip, 0.1 Vppd to 0.4 Vppd |
| OUTP, OUTN | output | EAM drive, DC coupled, 50 ohm back-terminated to VCC through the coils |
| VOFS | input | offset control, 0.6 V to 1.8 V, about 90 kohm input resistance |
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
core. The highest collector-emitter voltage runs at 3.465 V, 0 C and 85 C at
every corner, and the lowest signal-path Vce at each corner's own supply, at
0 C and 85 C. `make check` holds the same rows in CI.

| Parameter | Limit | Worst value | At |
|---|---|---|---|
| Sdd21 at 1 GHz, typical | at least 12 dB | 12.73 dB | tt |
| Sdd21 at 1 GHz | at least 10 dB | 12.46 dB | slow_hot |
| 3 dB bandwidth | at least 18 GHz | 21.3 GHz | slow_hot |
| Sdd11 up to 15 GHz | at most -10 dB | -12.0 dB | slow_hot |
| Output 1 dB compression, 5 GHz, VOFS 1.2 V | at least 1.0 Vppd | 1.30 Vppd | fast_cold |
| Output 1 dB compression, VOFS 0.6 V (own row) | at least 1.0 Vppd | 1.29 Vppd | fast_cold |
| Output 1 dB compression, VOFS 1.8 V (own row) | at least 1.0 Vppd | 1.22 Vppd | fast_cold |
| Highest DC offset | at least +0.05 V | +0.156 V | slow_hot, sample 5 |
| Lowest DC offset | at most -0.4 V | -0.488 V | slow_cold, sample 7 |
| Sdd21 change over the offset range | at most 0.3 dB | 0.004 dB | fast_cold, sample 7 |
| npn13G2 collector-emitter voltage | at most 1.6 V | 1.35 V | fast_cold, 0 C |
| Lowest signal-path Vce at the 1.0 Vppd trough (own row) | at least 0.3 V | 0.322 V | fast_cold, 85 C |
| Supply power | at most 440 mW | 305 mW | tt |
| PAM-4 eye ratio, 28 GBaud, typical | at least 0.7 | 0.97 | tt |
| PAM-4 eye ratio, 28 GBaud | at least 0.5 | 0.92 | slow_hot |
| Emitter-follower peaking over the DC level | at most 2 dB | 0.11 dB | tt |
| Offset buffer phase margin | at least 45 degrees | 53.2 degrees | fast_cold |
| Mirror beta-helper phase margin (own row) | at least 45 degrees | 75.2 degrees | fast_cold |
| Output common-mode overshoot, 2 mA step (own row) | at most 10 % | 4.4 % | fast_cold |
| npn13G2 with an open base, IREF late or absent (own rows) | none | none | every corner |
| Core bandwidth alone into the EAM load | at least 18 GHz | 26.5 GHz | slow_hot |
| Group delay deviation to 18 GHz, read from `.ac` (stretch) | at most 7.5 ps | 5.80 ps, see section 4.2 | fast_cold |
| Group delay deviation to 18 GHz, thermal tail from a step (own, stretch) | at most 7.5 ps | 7.31 ps | fast_cold |
| Model bandwidth against the transistors (model) | at most 10 % | 1.94 % | slow_hot |
| Model's lowest DC offset (model, own row) | at most -0.4 V | -0.510 V | slow_cold |
| RLM, 28 GBaud PAM-4, 0.8 Vppd (model, stretch) | at least 0.95 | 0.955 | fast_cold |

The three model rows come from the `model` bench of the same run, and
section 9 gives the model. The core's own bandwidth is the `core_ac` bench
of `signoff/core.toml` (`signoff sim signoff/core.toml core_ac --corner
tt,slow_cold,slow_hot,fast_cold`), driven through two diode-connected
npn13G2 per side that stand for the followers' 5 ohm source impedance.

The pair runs in four Nx=10 devices a side and R_EE is 6.0 ohm, which cut
the pair's thermal tail (design notes section 34). The gain at tt fell from
13.13 dB to 12.73 dB with the larger R_EE, and the bandwidth at slow_hot rose
from 20.1 GHz to 21.3 GHz against the last landing. The replica at a third
of one output (section 6) raised the supply power from 279 mW to 305 mW.

The next table gives each corner, from the same run.

| Corner | Sdd21 | Bandwidth | Sdd11 | Group delay, `.ac` / step | P1dB at VOFS 1.2 / 0.6 / 1.8 V | Power | Eye | Buffer / mirror margin | CM overshoot |
|---|---|---|---|---|---|---|---|---|---|
| tt | 12.73 dB | 27.6 GHz | -13.7 dB | 3.40 / 4.01 ps | 1.37 / 1.37 / 1.32 Vppd | 305 mW | 0.97 | 56.7 / 79.5 deg | 2.4 % |
| slow_cold | 13.03 dB | 25.5 GHz | -12.6 dB | 3.12 / 3.09 ps | 1.44 / 1.43 / 1.41 Vppd | 288 mW | 0.96 | 59.0 / 80.6 deg | 0.8 % |
| slow_hot | 12.46 dB | 21.3 GHz | -12.0 dB | 1.58 / 1.15 ps | 1.40 / 1.40 / 1.36 Vppd | 293 mW | 0.92 | 60.0 / 86.2 deg | 0.4 % |
| fast_cold | 12.73 dB | 32.0 GHz | -14.7 dB | 5.80 / 7.31 ps | 1.30 / 1.29 / 1.22 Vppd | 318 mW | 0.95 | 53.2 / 75.2 deg | 4.4 % |

The collector-emitter voltages of the `vce` bench of the same run are given
below, over 1.0 Vppd at 5 GHz and both VOFS ends. The highest is taken at
3.465 V, and it is a cascode at the output crest. The lowest signal-path Vce
(followers, pair, cascodes and offset pair) is taken at each corner's own
supply.

| Corner | Highest at 3.465 V, 0 C / 85 C | Lowest signal-path, 0 C / 85 C |
|---|---|---|
| tt | 1.28 / 1.21 V | 0.405 / 0.338 V |
| slow_cold, slow_hot | 1.32 / 1.26 V | 0.394 / 0.367 V |
| fast_cold | 1.35 / 1.35 V | 0.389 / 0.322 V |

The output common mode hardly moves over the offset range, because the
offset stage steers a fixed current between the sides. The table gives it at
the ends and the middle of the control range, from the transistor `dc` runs
of the `model` bench (extracted core, nominal devices), with the supply
current at VOFS 1.2 V.

| Corner | Output CM at VOFS 0.6 / 1.2 / 1.8 V | Offset at VOFS 0.6 / 1.2 / 1.8 V | Supply current |
|---|---|---|---|
| tt | 2.203 / 2.200 / 2.196 V | +0.224 / -0.194 / -0.526 V | 92.5 mA |
| slow_cold | 1.936 / 1.933 / 1.929 V | +0.255 / -0.149 / -0.508 V | 91.7 mA |
| slow_hot | 1.892 / 1.888 / 1.884 V | +0.174 / -0.208 / -0.526 V | 93.5 mA |
| fast_cold | 2.504 / 2.501 / 2.496 V | +0.252 / -0.197 / -0.516 V | 91.7 mA |

The bleed does not add to the supply current, because the tails fix the
total. It only moves 10 mA from the back-terminations to the bleed
resistors, which lifts the output common mode by about 0.25 V.

### 4.1 Below 0.5 GHz

No figure is read from `.ac` below 0.5 GHz, because ngspice 45's `.ac`
takes the npn13G2 self-heating with the wrong sign there (design notes
section 25). On one Nx=2 device at 1.5 mA, DC and transient give 29.8 mS,
the isothermal device 27.9 mS and `.ac` below the thermal pole 25.9 mS.
Below 0.5 GHz the benches take DC sweeps of each source and small sines
settled in transients and projected over whole periods (design notes
section 36). The follower peaking is taken over the follower's DC level.
The offset buffer's loop crosses 0 dB at 15.5 MHz to 22.2 MHz, so its margin
comes from 10 uA sines at six frequencies from 8 MHz to 40 MHz. The mirror
loop crosses at 1.2 GHz to 2.4 GHz and is read from `.ac` above 0.5 GHz, and
its loop gain is 35 dB to 43 dB at DC. The table gives the lane's Sdd21
below 0.5 GHz from the `sparam` bench of the same run.

| Corner | Sdd21 at DC / 20 / 60 / 200 MHz | Sdd11 at DC |
|---|---|---|
| tt | 12.92 / 12.86 / 12.77 / 12.74 dB | -56.3 dB |
| slow_cold | 13.18 / 13.13 / 13.06 / 13.04 dB | -28.1 dB |
| slow_hot | 12.52 / 12.50 / 12.48 / 12.47 dB | -27.8 dB |
| fast_cold | 13.05 / 12.94 / 12.79 / 12.74 dB | -26.7 dB |

### 4.2 Group delay

The group delay deviation is set below about 0.3 GHz by the npn13G2
self-heating, not by the upper end of the band. The specification's stretch
row `group_delay` reads the `sparam` bench's `.ac` from 0.1 GHz as the row
defines it, so it carries the inverted thermal doublet and reads low (5.80 ps
against 7.31 ps at fast_cold). The `thermal_delay` bench takes the figure in
two parts instead. An `.ac` with every npn13G2 held at its own operating
temperature (selft=0 and dtemp set to the device's rise at the operating
point) gives the electrical response, which `.ac` handles correctly. A 5 mV
step on each source EMF, run for 100 ns on the self-heating transistors,
gives the thermal tail, which is fitted from 2 ns after the edge as
D(s) = 1 + a / (1 + s tau) and multiplied onto the held response. The own
stretch row `group_delay_time` holds the result to the specification's
7.5 ps.

The table gives the tail and the group delay at each corner from the same
run. The time constant is the simulator's, whose thermal capacitance is at
least 1 pF. The last two columns check the sum. Above 1 GHz it differs from
the full `.ac` by the `.ac`'s own inverted doublet, and its low-frequency
gain matches the step's settled gain.

| Corner | Tail | Time constant | Doublet delay at 0.1 GHz | gd_dev, held `.ac` alone | gd_dev, held `.ac` with tail | Difference from full `.ac`, 1 GHz to 18 GHz | Low-frequency gain against the step |
|---|---|---|---|---|---|---|---|
| tt | +2.15 % | 5.78 ns | -7.5 ps | 0.26 ps | 4.01 ps | 0.19 ps | 0.008 % |
| slow_cold | +1.73 % | 5.77 ns | -6.0 ps | 0.51 ps | 3.09 ps | 0.15 ps | 0.009 % |
| slow_hot | +0.61 % | 5.67 ns | -2.1 ps | 0.87 ps | 1.15 ps | 0.05 ps | 0.037 % |
| fast_cold | +3.68 % | 5.84 ns | -12.7 ps | 0.95 ps | 7.31 ps | 0.31 ps | 0.003 % |

On the last landing the same bench gave 7.79 ps (tt) and 12.40 ps
(fast_cold) on the extracted core, with tails of +4.81 % and +7.37 %. Almost
all of the tail comes from the pair, whose share goes as each device's power
swing over its thermal capacitance, and the followers pull the other way
(design notes sections 33 and 34). The tail is positive, so the true gain at
DC lies above the gain at 1 GHz. The kit's model has no thermal coupling
between devices, and the interleaved P and N devices share heat on the die,
which would shrink a differential tail. That is in no figure here.

The curves below come from the `make corners` run of the final design on
the extracted core, drawn by `make plots` (`doc/plots.py`). The `.ac`
curves start at 0.5 GHz, with DC and the sines as markers.

![Sdd21 at the four corners](plots/sdd21.png)

![Sdd11 at the four corners](plots/sdd11.png)

![Group delay at the four corners](plots/group_delay.png)

![Sdd21 at 1 GHz against VOFS, eight mismatch samples at each corner](plots/gain_vofs.png)

![Output against source amplitude at 5 GHz, tt, three offset settings](plots/compression.png)

![28 GBaud PAM-4 eye at tt, 0.18 Vppd at the input pins](plots/eye.png)

## 5 Offset control

![DC offset against VOFS, eight mismatch samples at each corner](plots/offset.png)

The buffer sets OA = OB + k (VOFS - V0) with k = 2/9, where OB is a
Vbe-referenced level of about 1.28 V, and an output follower inside its
loop holds OA at under 115 ohm up to 2 GHz. The offset pair has 4 ohm of
degeneration per side (ten 40 ohm units in parallel) and a 24 mA tail of
twelve Nx=4 units at the reference's 0.5 mA per Nx, so its current does not
grow when hot. At VOFS = 1.2 V the offset is about -0.19 V at tt. Sdd21
changes by 0.004 dB or less across the offset range over eight samples
(0.024 dB over 60), because the offset
current enters at the cascode emitters and never passes through the pair.

The offset bench was run over 60 mismatch samples at every corner on the
extracted core of the final design (`signoff sim signoff/blodrive.toml
offset --corner tt,slow_cold,slow_hot,fast_cold --samples 60 --out
build/signoff/corners-offset60`, the same step as in `make corners`, printed by
`python3 -m blodrive.spread build/signoff/corners-offset60/spec/offset tt
slow_cold slow_hot fast_cold`). The table gives the mean, the sigma and the
worst sample of each end, and the margin to the limit in sigma.

| Corner | End | Mean | Sigma | Worst of 60 | Margin |
|---|---|---|---|---|---|
| tt | +0.05 V | +0.220 V | 20.7 mV | +0.150 V | 8.2 sigma |
| tt | -0.4 V | -0.527 V | 24.6 mV | -0.459 V | 5.1 sigma |
| slow_cold | +0.05 V | +0.251 V | 21.7 mV | +0.176 V | 9.3 sigma |
| slow_cold | -0.4 V | -0.507 V | 23.3 mV | -0.442 V | 4.6 sigma |
| slow_hot | +0.05 V | +0.170 V | 23.7 mV | +0.088 V | 5.1 sigma |
| slow_hot | -0.4 V | -0.525 V | 25.8 mV | -0.452 V | 4.8 sigma |
| fast_cold | +0.05 V | +0.248 V | 18.1 mV | +0.188 V | 10.9 sigma |
| fast_cold | -0.4 V | -0.517 V | 23.6 mV | -0.448 V | 4.9 sigma |

Both ends keep more than three sigma at every corner, the -0.4 V end at
least 4.6 sigma (slow_cold), and the Sdd21 change over the range stays at
0.024 dB or less over all 240 samples. The sigma includes the replica's
copy units, whose mismatch moves VCB and with it the room of the conducting
offset device. Single copy devices put about 45 mV of sigma into VCB, and one
sample of eight then saturated the offset pair at the -0.4 V end (design
notes section 37).

The last landing compared the same 60 seeds on the schematic core with the
extracted core and found the sigma ratio between 0.98 and 1.13, with every
90 % interval holding 1. That comparison was not rerun on this design.

## 6 Headroom

The stack between the pair's emitter and the output trough is the tightest
budget. The `headroom` bench of `make corners` prints, on the schematic, the
Vce of each device under the outputs at DC and an estimate at the 1.0 Vppd
trough (the cascode 0.25 V lower, the pair 45 mV lower, the offset devices
unchanged because their bases and OT hold still). At VOFS 1.8 V (about
-0.52 V of offset) the P side is heavy, so the table gives the P cascode and
the conducting offset device QOA.

| Corner | Output CM | VCB | CP | OT | P cascode, DC / trough | Pair, DC / trough | QOA | Offset tail |
|---|---|---|---|---|---|---|---|---|
| tt | 2.196 V | 2.210 V | 1.327 V | 0.496 V | 0.606 / 0.356 V | 0.677 / 0.632 V | 0.741 V | 0.472 V |
| slow_cold | 1.930 V | 1.940 V | 1.023 V | 0.515 V | 0.653 / 0.403 V | 0.642 / 0.597 V | 0.415 V | 0.488 V |
| slow_hot | 1.884 V | 1.896 V | 1.041 V | 0.538 V | 0.581 / 0.331 V | 0.458 / 0.413 V | 0.409 V | 0.512 V |
| fast_cold | 2.496 V | 2.512 V | 1.624 V | 0.468 V | 0.614 / 0.364 V | 0.837 / 0.792 V | 1.072 V | 0.445 V |

At VOFS 0.6 V (about +0.22 V) the N side is heavy, and the offset tail has
its lowest Vce.

| Corner | Output CM | VCB | CN | OT | N cascode, DC / trough | Pair, DC / trough | QOB | Offset tail |
|---|---|---|---|---|---|---|---|---|
| tt | 2.203 V | 2.211 V | 1.341 V | 0.347 V | 0.750 / 0.500 V | 0.691 / 0.646 V | 0.929 V | 0.322 V |
| slow_cold | 1.937 V | 1.941 V | 1.035 V | 0.372 V | 0.774 / 0.524 V | 0.654 / 0.609 V | 0.591 V | 0.346 V |
| slow_hot | 1.892 V | 1.898 V | 1.060 V | 0.388 V | 0.745 / 0.495 V | 0.477 / 0.432 V | 0.607 V | 0.362 V |
| fast_cold | 2.503 V | 2.512 V | 1.634 V | 0.314 V | 0.743 / 0.493 V | 0.848 / 0.803 V | 1.257 V | 0.291 V |

The trough estimates agree with the transient `vce` bench of section 4 to
within about 0.03 V.

VCB comes from a replica of a third of one output (section 11), so the
output common mode less VCB is a designed constant. It must stay within
plus or minus 20 mV at the four corners and the six crossings of section 7,
at both control ends. Its constant was set where the cascode and the pair
limit together at the crossing with fast HBTs, slow passives and 85 C, to
give the lowest signal-path Vce over the corners and crossings its largest
value (design notes section 32). The `headroom` bench prints it as
`cm_less_vcb_v` on the schematic, and the `vce` bench prints it at both
control ends on the extracted core at 0 C and 85 C. The next table gives it
in mV on the schematic at VOFS 0.6 V, 1.2 V and 1.8 V (`make corners`).

| Corner | VOFS 0.6 / 1.2 / 1.8 V |
|---|---|
| tt | -7.5 / -10.6 / -14.4 |
| slow_cold | -4.3 / -7.5 / -10.8 |
| slow_hot | -5.9 / -8.9 / -11.7 |
| fast_cold | -9.0 / -12.0 / -16.3 |

The next table gives it on the extracted core at VOFS 0.6 V and 1.8 V, over
0 C and 85 C, in mV (the `vce` bench of `make corners` and `make crossed`).
A cold and a hot corner of one process and supply share a row's values.

| Corner or crossing | VOFS 0.6 V | VOFS 1.8 V |
|---|---|---|
| tt | -9.3 to -6.7 | -16.1 to -13.6 |
| slow_cold | -5.9 to -4.3 | -11.7 to -10.8 |
| slow_hot | -5.9 to -4.3 | -11.7 to -10.8 |
| fast_cold | -12.0 to -9.0 | -19.5 to -16.3 |
| fast_slowpass_cold | -10.4 to -6.6 | -18.9 to -15.1 |
| fast_slowpass_hot | -10.4 to -6.6 | -18.9 to -15.1 |
| slow_fastpass_cold | -6.7 to -5.9 | -11.8 to -11.4 |
| slow_fastpass_hot | -6.7 to -5.9 | -11.8 to -11.4 |
| fast_hot_lowvdd | -9.3 to -6.4 | -16.8 to -13.7 |
| slow_cold_highvdd | -8.0 to -6.6 | -13.8 to -13.0 |

It falls by about 7 mV from VOFS 0.6 V to 1.8 V at every corner, because
the offset tail's current rises with its Vce while the copy's cascode
follows OB. The copy sinks are drawn as nine separate units, so VCB's own
mismatch sigma is about 22 mV by hand (design notes section 37), and the
output common mode less VCB of a mismatch sample moves by as much. No run
gives that sigma alone. The offset rows, which it moves, are met over 8 and
60 samples (section 5).

Every current source is compared with its design current in the next table,
from the `headroom` bench of `make corners` at VOFS 0.6 V, 1.2 V and 1.8 V.
Only the offset tail moves with VOFS, and its lowest Vce is at VOFS 0.6 V.
The ratio is the collector current over 0.5 mA per Nx.

| Source | Lowest Vce | Ratio to design |
|---|---|---|
| Output tails | 0.35 V (slow_cold) | 0.987 to 1.013 |
| Follower sources | 0.44 V (slow_cold) | 0.993 to 1.012 |
| Offset tail | 0.29 V (fast_cold) | 0.948 to 1.011 |
| VCB replica, pair copy | 0.37 V (slow_cold) | 0.989 to 1.018 |
| VCB replica, offset copy | 0.36 V (fast_cold) | 0.958 to 1.009 |
| Reference units | 0.40 V (slow_hot) | 0.959 to 0.961 |

The reference units carry 0.96 mA because the 50 kohm hold resistor on REF
takes 4 % of IREF. Their emitter resistors are 54 ohm against the sources'
50 ohm per Nx, so every source on VBN still runs at its design current.

## 7 Crossed corners

The benches were run once on the final design, outside CI, at six crossings
of the specification's ranges (`make crossed`, configuration
`sweeps/crossed.toml`, extracted core). The highest collector-emitter
voltage runs at 3.465 V, 0 C and 85 C at each crossing's process, and the
lowest signal-path Vce at the crossing's own supply at 0 C and 85 C, so
crossings with the same process and supply share them. The offset figures
are the worst of eight samples.

| Crossing | Process, HBT, passives | VCC, temperature |
|---|---|---|
| fast_slowpass_cold | ff, bcs, wcs | 3.465 V, 0 C |
| fast_slowpass_hot | ff, bcs, wcs | 3.465 V, 85 C |
| slow_fastpass_cold | ss, wcs, bcs | 3.135 V, 0 C |
| slow_fastpass_hot | ss, wcs, bcs | 3.135 V, 85 C |
| fast_hot_lowvdd | ff, bcs, bcs | 3.135 V, 85 C |
| slow_cold_highvdd | ss, wcs, wcs | 3.465 V, 0 C |

The figures at each crossing are given below. Every row of the lane holds
at every crossing. The rows of a single corner (gain_typ, power, pam4_typ)
mean nothing at a crossing and are left out. The model's RLM (stretch) falls
to 0.945 at slow_fastpass_cold, as on the last landing (0.947).

| Crossing | Sdd21 | Bandwidth | Sdd11 | P1dB at VOFS 1.2 / 0.6 / 1.8 V | Offset, highest / lowest | Sdd21 change | Vce highest / lowest signal-path | Eye | Buffer / mirror margin | CM overshoot | Group delay, step |
|---|---|---|---|---|---|---|---|---|---|---|---|
| fast_slowpass_cold | 13.82 dB | 32.8 GHz | -13.6 dB | 1.51 / 1.51 / 1.46 Vppd | +0.269 / -0.541 V | 0.003 dB | 1.31 / 0.300 V | 0.96 | 57.8 / 74.6 deg | 1.9 % | 3.36 ps |
| fast_slowpass_hot | 13.25 dB | 27.8 GHz | -13.2 dB | 1.50 / 1.50 / 1.45 Vppd | +0.165 / -0.560 V | 0.003 dB | 1.31 / 0.300 V | 0.97 | 58.9 / 80.7 deg | 1.5 % | 0.60 ps |
| slow_fastpass_cold | 11.90 dB | 25.8 GHz | -13.7 dB | 1.25 / 1.24 / 1.18 Vppd | +0.212 / -0.467 V | 0.005 dB | 1.35 / 0.383 V | 0.97 | 54.5 / 79.3 deg | 3.4 % | 6.22 ps |
| slow_fastpass_hot | 11.29 dB | 22.7 GHz | -13.2 dB | 1.22 / 1.22 / 1.17 Vppd | +0.135 / -0.477 V | 0.005 dB | 1.35 / 0.383 V | 0.98 | 55.7 / 83.6 deg | 3.0 % | 3.75 ps |
| fast_hot_lowvdd | 12.02 dB | 28.0 GHz | -14.4 dB | 1.26 / 1.25 / 1.20 Vppd | +0.138 / -0.512 V | 0.005 dB | 1.35 / 0.325 V | 0.96 | 54.5 / 79.6 deg | 4.1 % | 4.35 ps |
| slow_cold_highvdd | 13.08 dB | 25.8 GHz | -12.6 dB | 1.48 / 1.47 / 1.44 Vppd | +0.242 / -0.495 V | 0.002 dB | 1.32 / 0.363 V | 0.98 | 59.0 / 81.1 deg | 0.9 % | 2.92 ps |

With fast HBTs, slow passives, 3.465 V and 85 C the pair and the P cascode
meet at the 1.0 Vppd trough at VOFS 1.8 V, where the offset pair is fully
steered, with 0.300 V for the lowest of them. The split of the room between
them is the replica's designed constant, and seven level-shift diodes a side
lift the pair (design notes section 32). The power-up bench settled at every
crossing with no open base.

## 8 Power-up

The `powerup` bench of `make corners` ramps VCC over 20 ns, then the
reference current from 100 ns to 1.1 us, and runs again with IREF absent.
The levels are averaged over the last 100 ns of each run. It also reads the
netlist that it ran (the extracted core included) and counts every npn13G2
whose base has no resistive path to a supply, a source node or its own
emitter, MOS channels not counted.

| Corner | VBN | VCB | Output CM | Offset | IREF absent: VCB, CM | Open bases, late / absent | Highest Vce in the ramps |
|---|---|---|---|---|---|---|---|
| tt | 0.870 V | 2.211 V | 2.200 V | -0.194 V | 3.300 V, 3.300 V | 0 / 0 | 3.04 V |
| slow_cold | 0.906 V | 1.944 V | 1.933 V | -0.149 V | 3.135 V, 3.135 V | 0 / 0 | 2.92 V |
| slow_hot | 0.837 V | 1.898 V | 1.888 V | -0.209 V | 3.135 V, 3.135 V | 0 / 0 | 2.83 V |
| fast_cold | 0.880 V | 2.511 V | 2.501 V | -0.197 V | 3.465 V, 3.465 V | 0 / 0 | 3.22 V |

With IREF late every level settles to its operating point. With IREF absent
VBN stays at 0 V, every source is off, VCB and the outputs sit at VCC, and
the 50 kohm resistor from REF to VSS holds the bases of the helper QH and
the OB follower QF, which floated before. The off devices still see up to
the full supply while the supply ramps, above the model's 1.6 V flag
(BVceo) and below BVcbo (3.8 V minimum in the process specification), each
with its base held through a resistor.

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
| Input | r_in from INP and from INN to VCC, c_in from each to VSS | DC sweeps of each source (r_in), Sdd11 from 0.5 GHz to 15 GHz (c_in) |
| Core | y'' + (w0/Q) y' + w0^2 y = w0^2 x, w0 = 2 pi f0, Q from 0.3 to 2 | Sdd21 magnitude and phase, 0.5 GHz to 40 GHz |
| Compression | i_sig = i_sat tanh(gm y / i_sat), steered from OUTP to OUTN | 5 GHz steps at VOFS 1.2 V, up to the first step compressed by 1 dB |
| Offset | i_off = i_os tanh((V(VOFS) - v_0) / v_s) + i_0, steered like i_sig | DC sweep of VOFS from 0.6 V to 1.8 V |
| Output | i_cm / 2 sunk at each output, c_out to VSS, 50 ohm and the coil to VCC | output common mode, Sdd21 |
| Control | (V(VOFS) - v_ofs) / r_ofs into VOFS | VOFS current of the sweep |
| Bias | V(IREF) / r_ref into IREF, i_q from VCC to VSS | V(IREF) and the supply current at VOFS 1.2 V |

Sdd21 is fitted with 1 dB of magnitude weighted like 33 degrees of phase. The
core's response would fit two equal real poles just as well, so it is one
pole pair. c_out is a fitted value that also absorbs the emitter MIM's zero,
which is why it falls to 29 fF at fast_cold. The tanh is fitted only up to
1 dB of compression, because the degenerated pair stays linear longer and
then compresses harder than a tanh.

The fitted parameters at each corner are given below, from the `model`
bench of `make corners` at the four corners.

| Parameter | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| r_in (ohm) | 49.8 | 54.1 | 54.3 | 45.6 |
| c_in (fF) | 53.1 | 56.7 | 60.6 | 48.6 |
| gm (S) | 0.172 | 0.170 | 0.160 | 0.181 |
| f0 (GHz) | 46.7 | 42.7 | 38.3 | 55.1 |
| Q | 0.89 | 0.98 | 0.97 | 0.71 |
| c_out (fF) | 119 | 171 | 234 | 29 |
| i_sat (mA) | 43.1 | 43.2 | 43.8 | 39.6 |
| i_os (mA) | -30.5 | -38.6 | -33.3 | -26.1 |
| v_0 (V) | 0.970 | 0.999 | 0.935 | 0.981 |
| v_s (V) | 1.058 | 1.398 | 1.276 | 0.826 |
| i_0 (mA) | -1.20 | -0.40 | -1.47 | -1.16 |
| i_cm (mA) | 43.6 | 47.6 | 49.4 | 38.2 |
| r_ofs (kohm) | 89.5 | 98.0 | 99.6 | 80.3 |
| v_ofs (V) | 1.378 | 1.455 | 1.405 | 1.338 |
| r_ref (kohm) | 2.12 | 2.23 | 2.10 | 2.11 |
| i_q (mA) | 43.9 | 39.3 | 39.3 | 48.3 |

The fit's residuals in the same run are given next. The Sdd21 figures are
the largest errors from 0.5 GHz to 40 GHz.

| Residual | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| Sdd11 from 0.5 GHz, largest difference | 0.030 | 0.035 | 0.042 | 0.021 |
| Sdd21 magnitude | 0.12 dB | 0.18 dB | 0.17 dB | 0.05 dB |
| Sdd21 phase | 2.0 deg | 4.4 deg | 5.3 deg | 1.2 deg |
| Compression steps (steps fitted) | 0.5 % (6) | 1.2 % (7) | 0.7 % (7) | 0.7 % (6) |
| Offset | 4.6 mV | 2.4 mV | 2.5 mV | 8.2 mV |
| Output common mode | 3.7 mV | 3.5 mV | 3.6 mV | 3.8 mV |

The model's figures are compared with the transistors' below, from the same
run. The transistor columns are the lane with the extracted core and nominal
devices. The model's figures are the row figures `bw_error_pct`, `rlm`,
`p1db_vppd` and `offset_min_v`.

| Corner | Bandwidth, transistors / model | Error | P1dB, transistors / model | Lowest offset, model | Highest offset, model | Eye ratio, model | RLM, model |
|---|---|---|---|---|---|---|---|
| tt | 27.61 / 27.38 GHz | 0.85 % | 1.372 / 1.387 Vppd | -0.531 V | +0.222 V | 0.972 | 0.959 |
| slow_cold | 25.46 / 25.03 GHz | 1.67 % | 1.435 / 1.381 Vppd | -0.510 V | +0.254 V | 0.972 | 0.959 |
| slow_hot | 21.35 / 20.94 GHz | 1.93 % | 1.397 / 1.383 Vppd | -0.528 V | +0.173 V | 0.943 | 0.961 |
| fast_cold | 31.99 / 32.10 GHz | 0.34 % | 1.300 / 1.291 Vppd | -0.524 V | +0.248 V | 0.967 | 0.955 |

The transistors were also driven with 512 symbols of PRBS13Q at 28 GBaud and
0.8 Vppd, after 16 settling symbols, at every corner and at both control
ends (`make rlm`, extracted core, about 2.5 CPU minutes a run, not part of
CI). The stretch row `rlm` stays on the model's 8191 symbols. The table
gives the transistors' RLM and eye ratio.

| Corner | RLM at VOFS 0.6 / 1.2 / 1.8 V | Eye ratio at VOFS 0.6 / 1.2 / 1.8 V |
|---|---|---|
| tt | 0.953 / 0.961 / 0.932 | 0.959 / 0.966 / 0.940 |
| slow_cold | 0.968 / 0.972 / 0.967 | 0.957 / 0.958 / 0.964 |
| slow_hot | 0.963 / 0.965 / 0.951 | 0.910 / 0.908 / 0.904 |
| fast_cold | 0.937 / 0.947 / 0.894 | 0.941 / 0.951 / 0.904 |

The lowest figure is 0.894 at fast_cold and VOFS 1.8 V, against 0.920 on
the last landing. There the light side's cascode carries 10.4 mA of DC
(`headroom` bench of `make corners`, schematic) and runs down to a few mA
at the crest of the swing. On the schematic at
that point the replica alone gave 0.943, the larger pair, the denser
followers, the seven level-shift diodes and the 6.0 ohm R_EE 0.930, and the
final split of the replica 0.925 (`signoff sim sweeps/rlm.toml prbs
--schematic --corner fast_cold --at vofs=1.8`). The extraction then takes
0.031 where it took 0.022 from the replica alone. Which part of the new
input stage and pair costs the most was not traced further (design notes
section 39). The model does not see the offset's effect on compression
(review R41), so its RLM at VOFS 1.2 V (0.955 at fast_cold) is the only
figure it gives.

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
on the axis of the two tail rows, at the height of the tails they set. The
picture is `doc/plots/layout.png`, drawn by `layout/png.py` from the core's
GDS.

![Drawn core, 280 um by 244.5 um](plots/layout.png)

The bands are listed from the bottom up.

| Band | y (um) | Contents |
|---|---|---|
| Bias | 0 to 45 | reference helper, OB follower, VCB replica (copy sinks as nine Nx=2 units in one row, copy cascodes, replica cascodes, bleed copy), IBUF sink, XCV at the left end and XCR at the right end, VCC rail |
| Hold | about 47 | the 96 um hold resistor from REF to VSS |
| Row T2 | 50 to 72 | offset tail, twelve Nx=4 with dummies, reference unit XQR2 on the axis |
| Row T1 | 76 to 98 | split tails, ten Nx=3 per side interleaved, reference unit XQR1 on the axis at the tails' height |
| Offset | 102 to 127 | offset pair, ten Nx=2 per side interleaved, degeneration, OT straps |
| Buses | 129 to 137 | CP and CN on TopMetal1, 3 um each |
| Pair | 140 to 182 | pair, four Nx=10 per side interleaved (P N N P from each outer end) with Nx=1 dummies, R_EE and its 0.69 pF MIM on the axis, the bleeds at the outer edges |
| Cascode | 182 to 202 | three Nx=10 per side |
| Output | 206 to 245 | back-terminations, LP, OUTP, OUTN and LN on TopMetal2 to the top edge |

The bleeds (5 um by 7.4 um rppd, 5.1 mA each) sit at the left and right
edges, each beside its side's cascode emitter drop, and take VCC from the
bias band's rail over a 2.5 um TopMetal2 riser up each edge. They stay at
least 28 um from BP and BN, and their extracted coupling to OUTP, OUTN, BP
and BN is below 0.1 fF.

The layout scripts state each wire's current and rating, sized for 35 mA DC
per side at 85 C by the process specification's current densities. The
budgets as drawn are given in the next table. Resistances and drops are
computed in the scripts from the drawn lengths, sheet resistances and cut
counts, because the extraction holds capacitance only. Capacitances come from
`signoff extract signoff/core.toml core`.

| Budget | Limit | As drawn |
|---|---|---|
| Back-termination current density | 1.2 mA/um | 1.17 mA/um at 35 mA (30 um wide) |
| Bleed current density | 1.2 mA/um | 1.07 mA/um at 5.35 mA (fast_cold) |
| Output path rating | 35 mA DC | 40 mA or more (the OUTP line pad, 40 mA, is under the 44 mA crest) |
| Emitter wiring to R_EE | 0.2 ohm per side | 0.166 ohm (EP), 0.184 ohm (EN), solved on a 0.2 um grid of the drawn metal (design notes section 35) |
| EP and EN lengths | equal within 10 % | Metal1 to Metal4 within 5 %, Metal5, TopMetal1 and TopMetal2 17 % to 31 % apart, missed (listed) |
| Tail and reference feet to the VSS pin | within 0.3 mV | strap spread 0.22 mV (T1), 0.17 mV (T2), bias star 0.26 mV with the replica's 9 mA of copies (0.09 mV before), spine 0.17 mV and 0.21 mV, so about 0.5 mV across the feet, missed by estimate (listed) |
| VSS strap width | under 30 um | 20 um to 22 um |
| TopMetal2 space beside a line wider than 5 um over a run of more than 50 um (the kit's TM2.bR) | at least 5 um | 5.0 um between the two tail rows' VSS straps, over 108 um each side of the spine |
| OUTP, OUTN wiring | 25 fF | 51.4 fF each, missed (listed) |
| BP, BN | 30 fF | 34.2 fF and 34.4 fF, missed (listed) |
| CP, CN | none | 223.3 fF and 220.6 fF, of which the bleeds add 4.9 fF each |

The output nets' capacitance is mostly the three cascodes' own collector
straps (about 10 fF each, strapped for 12 mA per device). The emitter MIM's
bottom plate, about 6 fF to the substrate, loads EN alone. BP and BN carry
7 fF to 8 fF of their own devices' base to emitter metal and about 7 fF to
the N emitters' Metal5 where it crosses the base lines. The output band, the
P and N twins and the inner row ends (review R34 to R36) are redrawn with
the whole lane, and are listed until then.

## 11 Blocks

The leaf cells are xschem schematics in `xschem/`. The levels above are SPICE
(`spice/core.spice`, `spice/blodrive.spice`), and the coil is a lumped model
(`spice/coil.spice`) because the kit has no inductor.

| Cell | Contents | Current |
|---|---|---|
| input_ef | 50 ohm terminations, followers of five Nx=3 at 2 mA, level-shift diodes of seven Nx=2 at 1.43 mA, ten 1 mA sources per side | 2 x 10 mA |
| output_stage | pair of four Nx=10 per side, 6.0 ohm and 0.69 pF between the emitters, split tails of ten Nx=3, cascodes of three Nx=10, 50 ohm back-terminations 30 um wide, 400 ohm bleeds from VCC into CP and CN | 2 x 15 mA, and 2 x 5 mA of bleed |
| offset_stage | pair of ten Nx=2 per side, each with 40 ohm (4 ohm per side), tail of twelve Nx=4 at 0.5 mA per Nx | 24 mA |
| bias_mirror | degenerated reference with beta helper and a 50 kohm hold resistor on REF, VCB replica of a third of one output (150 ohm, copies of 5 mA and 4 mA in five and four Nx=2 units less a 1.2 kohm bleed copy, 26 kohm on the offset branch's replica cascode) and its 1 pF bypass, OB follower, IBUF sink | about 12 mA by design currents |
| offset_buffer | two-stage Miller op-amp in sg13_hv MOS with an rppd attenuator (k = 2/9) and an npn13G2 output follower | about 1.75 mA |

## 12 Verification status

`make check` compiles the model, runs the pytest cases of the measurement
package, the thermal tail fit and the model fit, then `signoff run
signoff/core.toml` (DRC, LVS, extraction, the core's bandwidth at every
corner and the planted layout fault) and `signoff run
signoff/blodrive.toml` (every row on the extracted core, the own rows, the
model rows and the two planted circuit faults).

`bash .ci/run` on a fresh clone of the final design, with an empty HOME,
ran all of it in 14.1 minutes on 8 cores, while `make typ` ran in another
fresh clone with an empty HOME and no venv and took 6.1 minutes. An earlier
CI run of the same layout beside a read-only copy of the shared folder also
passed the lock check. `make corners`, `make crossed` and `make rlm` ran on
the layout before row T1's TopMetal2 VSS strap was trimmed by 0.5 um for
TM2.bR and were not rerun; CI on the present layout prints, for every
row, the worst figure that `make corners` gave. After these runs only this paragraph
changed. pytest passed 247 cases, and both runs ended in SIGNOFF PASS, the
core with DRC, LVS, extraction, its bandwidth and the layout fault caught
by LVS, and the lane with 23 of 23 rows. Both circuit faults were caught at
all four corners, the long input terminations by `input_match` (-8.6 dB
to -6.0 dB) and the short level-shift resistor by `model_offset_low`
(-0.277 V to -0.215 V).

Every binding row and every own row is met at every corner on the extracted
core. The stretch row `rlm` is met with 0.005 to spare at fast_cold. The
stretch row `group_delay` reads `.ac` from 0.1 GHz as the specification
defines it and is met there (5.80 ps), but ngspice 45 inverts the
self-heating in that band, so it stays listed with a reason that starts with
'tool:'. The own stretch row `group_delay_time`, which takes the thermal tail
from a step, stands in for it and is met at every corner (7.31 ps at
fast_cold). At the six crossings of section 7 every row holds, with the
lowest signal-path Vce at 0.300 V.

`signoff/pending` lists the stretch row `group_delay` with its tool reason,
the layout items that go with the whole lane's drawing (the output wiring
of review R34, the BP and BN budget, the P and N twins of R35, the inner row
ends of R36 and the VSS star budget), the model's held-out checks (R39 to
R42, R45, R46), the lane macro (R47 to R50) and the second lane.

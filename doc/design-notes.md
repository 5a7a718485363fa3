<!--
  ---------------------------------------------------------------------------
  design-notes.md : design failures met so far, with cause and fix
  ---------------------------------------------------------------------------
-->
# blodrive design notes

Each entry is a failure met while designing the first cut on the schematic,
with its cause and fix. The runs named are `signoff sim` runs of
`signoff/blodrive.toml` unless stated otherwise.

## 1 Inverted output

The first `sparam` run gave Sdd21 of -4.33 (a gain of 12.9 dB with a sign
flip). Each pair device drove the output on its own side, and the cascode
pair inverts. The pair's collectors now cross over (the device on BP feeds CN
and OUTN), so a rising INP raises OUTP.

## 2 offset_low missed on mismatch samples at tt

The first `offset` run with eight mismatch samples at tt reached only
-0.374 V on sample 7, and the output offset sigma was 35 mV, about twice the
plan's estimate. Operating points of the eight samples showed two causes. The
base offset of the input followers, diodes and pair (BP - BN up to 8.6 mV,
amplified about 4.4 times) came from four-instance devices, and the kit draws
10 % area sigma for each instance whatever its Nx. The offset buffer's
OA - OB scattered by 7 mV (sigma), because its NMOS mirror load was 4u/1u
(3.5 mV of Vt sigma each), and that error reaches the output about 2.9 times.

Every matched device is now ten separate instances (followers, diodes and
sources Nx=2, pair Nx=2, tails Nx=3, offset pair Nx=2, offset tail Nx=4), the
buffer's mirror load is 16u/4u and its input pair 40u/2u, and the attenuator
gain k went from 0.2 to 0.25 with the level shift current raised from
6.5 uA to 10 uA. The sigma fell to about 20 mV at tt and the row is met on
all 32 samples.

## 3 Pair saturated at slow_hot

At slow_hot the pair's Vce was 0.24 V and the gain 11.8 dB (`headroom` and
`sparam` at slow_hot). VCB was one rppd from VCC carrying 2.5 mA and the
cascodes' base current, so its drop spread from 1.18 V (fast_cold) to 1.48 V
(slow_hot) with the resistor corner and the base current. VCB now comes from
an emitter follower whose base sits 0.41 V (0.5 mA in 820 ohm) below VCC, so
the resistor corner moves it by about 40 mV, the base current is divided by
the follower's beta, and the follower's Vbe raises VCB when hot. The pair's
Vce at slow_hot rose to 0.43 V.

## 4 Buffer phase margin below 45 degrees at fast_cold

Making the buffer's second-stage device 120u/4u to match the new 16u/4u
mirror density put about 2.5 pF of gate on the first-stage output, and the
phase margin fell to 41.5 degrees at fast_cold (`buffer_loop`). The second
stage went back to 30u/1u. Its small systematic offset is fixed and is taken
up by the level shift. The margin is 55 degrees or more at every corner.

## 5 Beta-helper loop margin with the real VBN load

The plan took 0.35 pF of bases on VBN. With the real loads the line carries
about 4 pF, which puts the helper's pole near 0.5 GHz to 1 GHz, and the
1.5 pF reference MIM alone left 45 to 51 degrees (the first `mirror_loop`
bench, run at five corners). A 150 ohm rppd in series with the MIM adds a
zero near 0.7 GHz, and that bench then gave 98 to 101 degrees.

## 6 Buffer bench with collectors on VCC

The first `buffer_loop` bench tied the offset pair's collectors to VCC
through 25 ohm. At 2.7 V of Vce the pair avalanched and the base current on
OA reversed (0.34 mA out of OA at tt). The bench now holds the collectors at
the CP level (0.9 V), as in the driver.

## 7 Bandwidth margin at slow_hot

The schematic reached 19.5 GHz at slow_hot against the plan's aim of 22 GHz,
which leaves room for extraction. A larger coil (300 pH, 350 pH) gained
0.8 GHz and 1.4 GHz, and a smaller cascode (Nx 24, Nx 21) 0.5 GHz and
0.7 GHz, but the plan sets the cascode at Nx 30 or more. A 1 pF MIM across
the pair's emitter resistor adds a zero near 40 GHz and gave 23.0 GHz at
slow_hot with the Nx 30 cascode, with no peaking over the 1 GHz gain. The
design keeps the 250 pH coil, the Nx 30 cascode and the 1 pF MIM.

## 8 Planted fault voided instead of caught

The planted fault (a 40 ohm emitter resistor) made the `sparam` post step
fail, because with the peaking MIM the response still stood within 3 dB of
its 1 GHz value at 40 GHz, and a bench that gives no value is no catch. The
`sparam` sweep now runs to 100 GHz, where the faulty response falls (its
bandwidth reads 74 GHz) and the gain reads 0.66 dB.

## 9 Offset bench operating point failed on one sample

At a crossed corner (ss MOS and HBT, fast passives, 85 C) the offset bench's
DC sweep converged at every point, but the fresh operating point before two
of its AC points failed on mismatch sample 3, through gmin stepping, source
stepping and the transient start ("pivot not found" on the offset buffer's
attenuator nodes). A run with k = 0.3 had failed the same way at fast_cold.
A failed run voids the whole sample, so CI could fail on convergence alone.
The saved deck of that sample runs through with `rshunt=1e12` (1 Tohm from
every node to ground), which both configurations now set in `[spice]`.

## 10 Offset margin at the -0.4 V end

The first cut reached -0.425 V at worst over 30 samples at fast_cold, 25 mV
of margin. Near the -0.4 V end the offset pair runs close to full steering,
so the reach is the offset current times the load, and its spread is mostly
the mirror reference's (two Nx=1 units, 3.6 % sigma of current). Each attempt
below was run with 30 samples (`signoff sim ... offset --samples 30`).

| Attempt | Change | Netlist | Worst -0.4 V end | Result |
|---|---|---|---|---|
| 1 | buffer gain k 0.25 to 0.30 | schematic, Nx=4 tail | -0.429 V (8 samples, fast_cold) | no gain at the saturated end; dropped |
| 2 | offset tail resistors 16 um to 20 um, 22 mA | schematic | -0.456 V (fast_cold) | met, but row T2's 17 um pitch cannot take the resistor |
| 3 | offset tail Nx 4 to 5, 22 mA | schematic | -0.478 V (fast_cold) | met on the schematic |
| 3 | the same | extracted core | -0.441 V (slow_cold) | missed: the extracted core spreads 1.4 times wider (sigma 0.034 V against 0.025 V at tt, same seeds) |
| 4 | attempt 3 with k = 0.30 | extracted core | -0.443 V (fast_cold) | missed at fast_cold, whose worst sample is fully steered |
| 5 | offset tail Nx 6, 24 mA, k = 0.25 | extracted core | -0.472 V (slow_cold) | met at every corner, kept |

With attempt 5 the +0.05 V end is +0.190 V or more. The extra 4 mA against
the first cut lowers the output common mode by about 100 mV and adds 13 mW,
and at slow_hot the gain falls by up to 0.24 dB (one of 30 samples) as the
offset approaches -0.4 V, where the P cascode carries about 37 mA at low Vce.
Nominal offset curves of the schematic and the extracted core agree to
0.1 mV at fast_cold, so the wider spread comes from the mismatch draws on
the flat extracted netlist, not from the wiring. Over 60 samples of each view
on the later circuit, the sigma ratio is 0.98 to 1.13 at the four corners,
and each 90 % interval holds 1 (datasheet section 5), so the 1.4 seen over
30 samples was sampling noise.

## 11 Offset tail and offset device share CP's room

Raising OB lifts the offset tail's Vce at the VOFS 0.6 V end, but at the
VOFS 1.8 V end the conducting offset device sits between CP and a node
0.19 V higher, and at slow_cold it saturated (0.21 V with RX at 7 um). From
the operating points the two needs miss each other by about 0.18 V at the
corners. RX is 6 um (OB 40 mV up), and the Nx=6 tail of section 10 runs at a
lower density than the mirror (0.4 mA per Nx), which keeps it out of soft
saturation at its lowest Vce. For the same
reason VCB is not lowered to give the P cascode more room at the -0.4 V end
crest (85 C, 3.465 V), which is listed in `signoff/pending`.

## 12 Follower sources 3.6 % high

The input followers' current sources sat at 1.0 V to 1.2 V against the
reference's 0.5 V to 0.7 V, and ran 3.6 % to 3.8 % above their design current
(self-heating and Early effect, about 8 % per volt). Their collector rppd went
from 46 ohm to 72 ohm, which brings them to 0.999 to 1.018 of design at the
four corners (`headroom` at tt, slow_cold, slow_hot and fast_cold).

## 13 Reference resistor against a tail in row T1

The first DRC of the whole core failed pSD.b and EXTB.c twice: the 10 um
emitter rppd of the reference unit in the T1 slot reached 0.06 um under the
corner of the next tail. It moved 0.4 um down.

## 14 Core GDS without its devices

Magic's `gds write` copies read-only cells from the file they were read
from, by the path given to `gds read`. After `cd build/layout` a relative
path no longer resolves and the core came out without devices. The core
script reads the devices by their absolute path.

## 15 Benches that probe the core by schematic names

With the core extracted, `mirror_loop`, `headroom` and `powerup` failed:
Magic and netgen keep schematic names only for nets and devices they match
uniquely, flattened with underscores (`xbias_ref` for `xbias.ref`), and the
parallel units of a group come back as plain numbers. `mirror_loop` now
probes the extracted names and takes XRC's current from IREF less the two
single devices' base currents. `powerup` saves every node, so its Vce scan
reads whatever devices the netlist holds. `headroom` groups devices by
schematic name, so it runs on the schematic (`--schematic`). The Vce scan
also skips the layout's shorted dummies, which read 0 V.

## 16 VSS spine drop

With the VSS pin at the bottom edge, the 50 mA of the tail rows crossed the
spine between the bias band's star and the rows, and lifted the tails about
0.66 mV above the reference feet. The pin moved onto the spine between the
two tail rows, where only the bias band's 4.4 mA crosses the star's part of
the spine.

## 17 First circuit fault no longer caught

Once the core runs from its layout, a patch to `output_stage.sch` moves no
row. The old patch also no longer applied after the back-termination was
widened. The circuit fault now edits `input_ef`, which stays schematic.

## 18 Crossed corners

`make crossed` on the final design (extracted core) met every row at five of
six crossings. At fast HBT and MOS with slow passives, 85 C and 3.465 V, one
of eight offset samples lost 0.41 dB of Sdd21 as its offset neared -0.4 V,
and the P cascode fell to 0.14 V at the VOFS 1.8 V crest. The slow
back-terminations and the offset tail's excess when hot (section 11) lower
the output common mode, while the fast HBTs keep CP high. No fix was taken:
lowering VCB costs the pair and the offset device their room at slow_cold,
and less offset current gives back the -0.4 V margin of section 10. The case
is listed in `signoff/pending`. The first cut's crossed run had also failed
one offset sample's operating point and one power-up run; both converge with
the `rshunt` option of section 9 (`signoff sim sweeps/crossed.toml powerup
--corner fast_hot_lowvdd`).

## 19 Model compression fit

The first fit of the tanh used all ten 5 GHz steps, and the model's P1dB
came out at 1.12 Vppd against the transistors' 1.34 Vppd at tt (`signoff sim
signoff/blodrive.toml model --corner tt`). The degenerated pair stays linear
longer and then compresses harder than a tanh, so the deep steps pulled the
saturation current down. The fit now stops at the first step compressed by
1 dB, which covers the eye at 0.8 Vppd and the 1 dB point, and the model's
P1dB is 1.33 Vppd at tt.

## 20 Model offset fit

The offset fit first bounded the steered current to positive values, but
the offset falls as VOFS rises, so the fit stopped with a flat curve 461 mV
from the transistors. The current now takes either sign, and the residual is
5.7 mV at tt.

## 21 Room at the -0.4 V end

The landed lane left the P cascode 0.30 V of DC Vce at slow_hot and VOFS
1.8 V, and its trough at 1.0 Vppd fell to 0.05 V. The fix lifts the output
common mode with a bleed from VCC into CP and CN, and drives VCB from a
replica of the back-termination so that CP follows the outputs. Each attempt
below was judged on the `headroom` bench on the schematic at the four
corners and VOFS 0.6 V, 1.2 V and 1.8 V, then on the `vce` bench at each
corner's own supply at 0 C and 85 C.

| Attempt | Change | Result |
|---|---|---|
| 1 | 4 mA bleed (549 ohm), replica 785 ohm with 1.5 mA, offset tail of twelve Nx=4 | common mode up 0.32 V at slow_hot, but CP at 0.89 V: pair 0.30 V, offset device 0.25 V |
| 2 | replica 870 ohm | CP fell further (pair 0.19 V), because a larger drop lowers VCB |
| 3 | replica 700 ohm | cascode trough 0.30 V at fast_cold, 85 C and 3.465 V |
| 4 | hold resistor on REF, reference resistors 1.82 um, replica 732 ohm | mirror restored, offset device 0.30 V at slow_hot |
| 5 | attenuator k from 2/8 to 2/9 | span centred, offset device 0.31 V at slow_hot |
| 6 | bleed 490 ohm | common mode up a further 23 mV at slow_hot |
| 7 | replica 718 ohm (2.09 um) | lowest signal-path Vce 0.322 V (offset device, slow_hot), 0.335 V (cascode, ff, 85 C) |
| 8 | with the buffer's output follower (R33), bleed 400 ohm (5.1 mA), replica 698 ohm (2.15 um) | 0.340 V (cascode, ff, 85 C), 0.348 V (cascode, tt, 85 C), 0.353 V (offset device, slow_hot) |

The cascode's Vce follows its own Vbe, so the split that suits slow_hot
leaves the cascode 0.1 V less when hot at the fast corner. The output
follower of the buffer holds OA still, so the offset device no longer rides
up with CP and lost 8 mV, which attempt 8 gives back with 1 mA more bleed.
The bleed is limited by the light side: at fast_cold and VOFS 1.8 V the N
cascode keeps about 10.4 mA of DC and about 0.5 mA at the 1.0 Vppd crest,
and P1dB at that end is 1.21 Vppd.

## 22 Offset tail 9 % low

Twelve Nx=4 tail units with 16 um by 0.58 um emitter resistors gave
21.9 mA at tt against 24 mA. The length had been set from the sheet
resistance alone, but the kit's rppd adds about 70 ohm um of contact
resistance over its width (4.4 ohm at 16 um), so each resistor was 13.8 ohm
against the 12.5 ohm that gives the reference's 25 mV at 2 mA. At 0.5 um it
is 12.5 ohm, and the tail runs at 0.95 to 1.01 of 24 mA over the corners.

## 23 Hold resistor takes 4 % of the mirror

The 50 kohm resistor from REF to VSS that holds QH's base with IREF absent
takes about 39 uA of the reference, and every source fell 3.9 % (headroom
ratio 0.961). The reference units' emitter resistors went from 1.655 um to
1.82 um (54 ohm), which puts the tails back at 0.999 of design at tt.

## 24 Common-mode step edge

The first `cmstep` bench stepped 2 mA into both outputs with a 20 ps edge
and read 15.5 % overshoot at tt, 12.4 % with VCB held by an ideal 100 pF.
The edge rings the coil against the pad and cascode capacitance near 28 GHz,
which no bias loop causes. The bench now uses a 50 ps edge. The landed
follower circuit gives 9.3 % there at tt, and the replica 2.9 % (5.0 % at
fast_cold).

## 25 ngspice .ac and HBT self-heating

On one npn13G2 (Nx=2, 0.52 V, 1.5 mA) the DC slope gives 34.4 mS and a
transient after 20 ns 34.5 mS, above the isothermal 31.7 mS, while `.ac` at
1 kHz gives 29.4 mS. The small-signal analysis takes the thermal feedback
with the wrong sign, and the plain level 9 VBIC does the same. The lane's
`.ac` therefore shows a dip below 0.2 GHz where a step response shows a
0.22 dB rise (tt). The `sparam` bench's `gd_dev_ps` includes this error.

## 26 Crossed corner with fast HBTs, slow passives and 85 C

With the bleed and the replica in place, the crossing of ff MOS, fast HBT,
wcs passives, 3.465 V and 85 C left the P cascode 0.239 V at the 1.0 Vppd
trough (`signoff sim sweeps/crossed.toml vce --schematic`), while the pair
kept 0.343 V and the offset device 0.716 V. The fast HBTs give the lowest
Vbe, so the cascode's share of the room is smallest, and the offset pair is
fully steered there (-0.60 V), so the heavy side sits deepest. Three
attempts were run on the schematic at that crossing and at slow_cold.

| Attempt | Change | P cascode at the crossing | Locked corners |
|---|---|---|---|
| 1 | bleed 5.1 mA (398 ohm) | 0.267 V | slow_hot unchanged (offset device 0.322 V), fast_cold P1dB at VOFS 1.8 V 1.21 Vppd |
| 2 | attenuator k 2/10, bleed 4.1 mA | 0.240 V | slow_cold's lowest offset sample -0.453 V, the +0.05 V end 0.094 V at the crossing |
| 3 | both | 0.272 V | as attempts 1 and 2 |

The narrower range does nothing where the pair is already fully steered, and
each mA of bleed gives the cascode about 28 mV while taking the light side's
trough current towards zero at fast_cold. Moving the replica's split towards
the cascode takes the same room from the offset device at slow_hot, which
has 22 mV above the row. The design takes attempt 1's bleed with the split
moved back towards the offset device (section 21, attempt 8) and keeps
k = 2/9. On that design `make crossed` (extracted core) gives the P cascode
0.241 V there, and the crossing is listed in `signoff/pending`.

## 27 Mirror loop bench after the hold resistor

Once XRPD took about 35 uA from REF, the `mirror_loop` bench still took
XRC's current as IREF less the two base currents, so its XRC came out about
3.5 % high and the loop's admittance split was off by as much. The bench
now also subtracts V(REF) over XRPD's resistance at the corner's sheet
resistance (`signoff sim signoff/blodrive.toml mirror_loop --corner tt`
gives XRC as 1148 ohm against 1150 ohm from the kit's rppd formula).

## 28 Output follower's collector window

The buffer's output follower first had a single 1.1 kohm rppd in its
collector. Its Vce spread from 0.235 V (slow_hot, 3.135 V, VOFS 1.8 V) to
1.319 V (fast_cold, 0 C, 3.465 V, VOFS 0.6 V), wider than the 0.35 V to
1.4 V window, because the drop moved with the rppd corner and the bias
current's rise when hot. A 740 ohm rppd from VCC and a 5.7 kohm rppd to VSS
now set the collector partly by ratio, at a cost of about 0.4 mA, and its
Vce stays between 0.45 V and 1.32 V (`vce` and `headroom` benches on the
schematic at the four corners).

## 29 Held devices beside self-heating ones

The first attempt to split the thermal tail by device group held one group
at a time with selft=0 and its own dtemp and left the rest self-heating. The
step's gain at the edge then moved by up to 4 % from run to run, and the
group shares did not add up. On two single npn13G2 the cause showed:
a device with selft=0 (rth = 0) in a deck where another npn13G2 self-heats
runs at its own dtemp plus the other device's temperature rise (a held device
with dtemp=0 beside one at 14.46 K conducts what a device held at 14.46 K
conducts). With every device held, or none, the fault does not arise: at tt
the held operating point of the lane matches the self-heating one within
0.2 uV. A partial hold now uses selft=1e-6, which keeps every device in the
self-heating code with a rise of about 1e-5 K, and `hold_self_heating`
refuses a partial hold with selft=0. With that, the group shares add up to
the whole tail within 0.04 % of gain (section 33).

## 30 Held operating point away from 27 C

Held at its own rise, a device does not carry exactly the current it carries
with self-heating unless the ambient is 27 C (the card's tnom). One npn13G2
(Nx=2, 0.88 V, 1.2 V) conducts 1.4589 mA with self-heating at 0 C and
1.4537 mA held at the same rise (10.66 K), and 4.2989 mA against 4.3363 mA at
85 C. At 27 C both give 2.2399 mA. Held through dtemp or through .temp the
device gives the same current, so the difference lies in ngspice's
self-heating temperature mapping. On the lane it moves nodes by 0.66 mV
(slow_cold), 1.06 mV (slow_hot) and 1.92 mV (fast_cold) between the held and
the self-heating operating points. The bench prints this as
`held_op_error_mv` and fails above 5 mV. The low-frequency gain of the held
`.ac` times the doublet still matches the step's settled gain within 0.05 %
at every corner.

## 31 A replica that tracks the output common mode

The runs named in this section are these. H is the `headroom` bench on the
schematic at the four corners and the six crossings of
`sweeps/crossed.toml`, at VOFS 0.6 V, 1.2 V and 1.8 V. C is the lane's
benches at the four corners, and X at the six crossings, on the extracted
core. V is the `vce` bench at the four corners on the extracted core after
the last layout change. They were run on the replica before the pair of
section 34 and the copy units of section 37.

The landed replica set VCB to VCC less 698 ohm times the 1.5 mA of its
three fixed sinks and every cascode's base current, while the output common
mode falls by 50 ohm times the pair's half tail less the bleed plus half
the offset tail. Three things moved the two apart. The cascodes' base
current (0.027 mA at fast_cold to 0.177 mA at slow_hot, beta 1550 to 253 on
the schematic) flowed through the 698 ohm whole. The bleed follows the rppd
corner and the fixed sinks do not. The tails run at 0.947 to 1.068 of their
design current as their Vce moves from 0.37 V to 0.95 V over the corners,
while the replica sinks, at another Vce, ran at 0.989 to 1.034. On the
schematic (run H before the change) the output common mode less VCB ran
from -96 mV (fast HBTs, slow passives, 85 C) to +85 mV (slow HBTs, fast
passives, 85 C).

VCB now comes from a third of one output. XRVCB is the back-termination at
a third of its width (150 ohm) and carries two branches.

- The pair branch copies a third of the pair's half tail (XQPS, Nx 10 at
  0.5 mA per Nx, 5 mA). Its cascode XQPK takes its base from BPR, which
  copies of the input termination, the follower and the level-shift diode
  (XRVI, XQVE, XQVD, XRVD) hold where BP sits, so the copy runs at the
  tails' Vce and its collector current carries the pair's alpha. The branch
  reaches VCB through a diode-connected replica cascode at the cascodes'
  density (XQVP, 5 mA in Nx 7).
- The offset branch copies a third of half the offset tail (XQOS, Nx 8,
  4 mA) under a cascode on OB (XQOK), whose emitter sits where OT sits. The
  bleed copy XRVL (1.2 kohm, a third of the bleed's width) feeds its node
  CPR, the emitter of the replica cascode XQVO.

The cascodes' base current is cancelled rather than carried. XQVO takes
its base current through XRVB (26 kohm) from VCB, so CPR drops by up to
0.24 V at slow_hot and 0.03 V at fast_cold (run H). The bleed copy grows by
that drop over its 1.2 kohm, and the drop reaches VCB scaled by the
back-termination over the bleed (50 ohm over 400 ohm), which offsets the
cascodes' base current in XRVCB and the cascodes' own alpha. The two
branches are kept apart because the pair copy's cascode has the least room
at slow_hot (0.41 V), and the drop on CPR would saturate it.

The attempts below were run on the schematic with run H at the four locked
corners and the six crossings.

| Attempt | Change | Output CM less VCB |
|---|---|---|
| landed | 698 ohm, three fixed sinks of 0.5 mA | -96 mV to +85 mV |
| 1 | a sixth of an output, VCB from an sg13_hv_pmos source follower on a PMOS diode in the replica | the diode's node fell to 0.3 V, because the hv PMOS needs 2.1 V of Vsg at 1.8 mA in 100 um by 1 um; abandoned |
| 2 | a third of an output, copies with cascodes, no base-current correction | -8.7 mV to +26.5 mV, highest where beta is lowest |
| 3 | as 2, with the replica cascode's base fed through 2.9 kohm to 10.5 kohm, one node for both copies (VOFS 0.6 V and 1.8 V) | spread from 25.5 mV down to 11.5 mV at 8.7 kohm; at 10.5 kohm the pair copy's cascode saturates at slow_hot (CPR 0.76 V) |
| 4 | branches apart, 26 kohm on the offset branch's 2.3 mA | -13.7 mV to -2.7 mV |
| 5 | XRVCB 20 nm, then 10 nm longer than a third (the split) | -10.7 mV to +0.9 mV |

A replica at a quarter of an output without a correction would keep about
plus or minus 17 mV from the base current alone over beta 253 to 1550. A
PMOS mirror that reads a device's base current leaves that device's base
held only by a MOS channel, which the `powerup` rows count as open, unless a
resistor of several hundred kohm holds it.

What remains is mostly the control range. The offset tail's current rises
by 1.2 % from VOFS 0.6 V to 1.8 V as its Vce rises, and the copy's cascode
follows OB rather than the conducting base, so the figure falls by about
7 mV across the range at every corner.

The layout cost is VSS current. The copy sinks return 9 mA through the
bias band's strap, so the strap is doubled on Metal5 to TopMetal2 under
them, and their feet sit within 0.35 mV of the spine's foot. The bias star
now carries 12.4 mA up the spine to the pin (0.26 mV against 0.09 mV), so by
hand the reference feet sit about 0.2 mV above the tail feet, every source
on VBN runs about 0.4 % high, and the copies about 0.4 % below the tails,
which lowers the figure by about 5 mV. The extraction holds no wire
resistance, so no run shows these, and they belong to the `vss-star` item.

## 32 Room at the crossing with fast HBTs, slow passives and 85 C

Once the replica tracks, the split is a constant, and it was chosen at that
crossing, where the cascode and the pair limit together. On the replica
alone (XRVCB 10 nm longer than a third) run X gave the cascode 0.311 V and
the pair 0.310 V at the 1.0 Vppd trough at VOFS 1.8 V, and the lowest value
at a locked corner was 0.331 V (fast_cold at 85 C, runs C and V). The sum of
the two came out larger than the 0.584 V that section 26 found. Lowering VCB
by 77 mV there also lowers CP, and the bleed grows by 0.19 mA a side, which
lifts the output common mode by 10 mV (room above the pair emitter 0.581 V
before and 0.592 V after, run H).

The larger pair of section 34 runs at half the current density, so its Vbe
is lower, its emitter higher, and the crossing fell to 0.282 V in the pair
with the cascode at 0.311 V (`signoff sim sweeps/crossed.toml vce
--schematic --corner fast_slowpass_hot`). Three changes were run there on
the schematic.

| Change | Pair | Cascode | Bandwidth at slow_hot, schematic |
|---|---|---|---|
| none | 0.282 V | 0.311 V | 21.06 GHz |
| level-shift diodes at Nx=1, ten a side | 0.316 V | 0.311 V | 19.67 GHz |
| seven level-shift diodes a side at Nx=2 (1.43 mA each) | 0.299 V | 0.310 V | 20.48 GHz |
| seven diodes, XRVCB 30 nm shorter (5.48 um) | 0.302 V | 0.303 V | as above |

The Nx=1 diodes cost 1.4 GHz through their base resistance, so the lane
takes seven Nx=2 diodes a side, which lower the pair's emitter by about
9 mV, and sets XRVCB 20 nm short of a third, where the pair and the cascode
meet. On the final design, with the copy units of section 37, `make crossed`
gives 0.300 V there (the pair, `vce_min_signal` at 85 C on the extracted
core), and the output common mode less VCB runs from -19.5 mV (fast_cold,
85 C, VOFS 1.8 V) to -4.3 mV over the corners and crossings. Both sit at
their limits, because the one constant trades them: a VCB higher by 1 mV
gives the pair about 0.4 mV at the crossing and takes 1 mV from the
window. The crossing is outside the locked corners and has no margin left.

## 33 Group delay past 7.5 ps at tt and fast_cold

The own row `group_delay_time` gives 7.79 ps at tt and 12.40 ps at fast_cold
on the extracted core. In scratch decks (build/work/gdelay/groups) the step
was run with one device group self-heating and every other npn13G2 held at
its own rise (selft=1e-6, section 29). The table gives each group's own
tail and its group delay at 0.1 GHz. Groups whose tail stayed below 20 times
the fit residual are marked as not resolved.

| Group | Devices | tt tail, time constant | tt delay at 0.1 GHz | fast_cold tail, time constant | fast_cold delay at 0.1 GHz |
|---|---|---|---|---|---|
| pair | 20 | +5.98 %, 6.44 ns | −19.4 ps | +8.54 %, 6.60 ns | −27.1 ps |
| input followers | 20 | −0.50 %, 6.21 ns | +1.7 ps | −0.51 %, 6.16 ns | +1.7 ps |
| follower sources | 20 | −0.66 %, 6.17 ns | +2.2 ps | −0.66 %, 6.28 ns | +2.2 ps |
| offset pair | 20 | −0.18 %, 7.01 ns | +0.6 ps | −0.17 %, 6.94 ns | +0.5 ps |
| pair tails | 20 | +0.08 %, 4.17 ns | −0.3 ps | +0.09 %, 4.75 ns | −0.3 ps |
| cascodes | 6 | +0.04 %, 2.86 ns | −0.2 ps | +0.05 %, 4.04 ns | −0.2 ps |
| level-shift diodes | 20 | +0.03 %, 1.67 ns | 0.0 ps | not resolved | |
| offset tail | 12 | not resolved | | not resolved | |
| bias mirror and buffer follower | 12 | not resolved | | not resolved | |
| sum of the groups | | +4.80 % | −15.5 ps | +7.34 % | −23.4 ps |

The sums give 7.81 ps and 12.41 ps, against 7.79 ps and 12.40 ps with every
device self-heating. With the pair held and every other group self-heating
the tail is −1.14 % (tt) and −1.11 % (fast_cold).

The pair's share comes from the power that each of its twenty Nx=2 devices
swings with the signal (Vce times the change in collector current) through
its own thermal resistance of about 6.1 kK/W. It scales with the pair's Vce
(0.70 V at tt, 0.83 V at fast_cold, 0.46 V at slow_hot) and with the thermal
resistance over the number of devices, and falls with the side's total
emitter resistance. The followers pull the other way, because a follower's
Vce falls as its input rises, so it cools and its Vbe rises. Their share is
about −0.5 % at every corner, so it can offset the pair's share but cannot
follow it across the corners.

The levers below were estimated by scaling one group's fitted doublet and
adding the groups again on the held `.ac` of the same run. They were not
applied to the circuit, and each moves gain, bandwidth or headroom, which
must be rechecked.

| Lever | Pair share | tt | fast_cold |
|---|---|---|---|
| none (sum of the groups) | ×1 | 7.81 ps | 12.41 ps |
| pair's side resistance 13 % higher (about 1.1 dB less gain at tt) | ×0.885 | 6.70 ps | 10.86 ps |
| pair's Vce 25 % lower (0.83 V to 0.62 V at fast_cold) | ×0.75 | 5.40 ps | 9.04 ps |
| pair's emitter area doubled as 20 Nx=2 per side at the same current | ×0.5 | 2.98 ps | 5.64 ps |
| pair at Nx=4, ten per side (time constant about 0.86 times) | ×0.54 | 3.79 ps | 6.81 ps |
| followers' share tripled (same current in a third of the emitter area), pair unchanged | ×1 | 6.18 ps | 10.74 ps |
| pair's Vce 25 % lower and followers' share tripled | ×0.75 | 3.76 ps | 7.35 ps |

Only a larger pair emitter area brings fast_cold under 7.5 ps by itself.
Twice the area adds about 40 fF to BP and BN by hand (cje bootstrapped by the
degeneration, cbc with a Miller factor of about 1.35), which costs about
0.5 GHz at slow_hot at the plan's 0.4 GHz for 30 fF, and halves the pair's
extrinsic emitter resistance, so R_EE must be raised to hold the gain. A
lower pair Vce at fast_cold comes with the replica's split of the room
(review R51 and R53), and each 0.1 V less takes about 1 % of tail and
1.7 ps of gd_dev there. The kit's model has no thermal coupling between
devices, and the interleaved P and N pair devices share heat on the die,
which would shrink a differential tail. That is not in any figure here.

## 34 Thermal tail of the pair

Section 33 left `group_delay_time` at 7.79 ps (tt) and 12.40 ps (fast_cold)
on the extracted core, set by the pair's self-heating. Above the thermal
pole the doublet's delay at 0.1 GHz goes as each device's power swing over
its thermal capacitance, so the pair's share falls as the total thermal
capacitance of a side (N x Cth) rises. The card gives Cth = 1.6 pF x
(Nx/4)^0.95, which ngspice raises to at least 1 pF. Ten Nx=2 devices a side
give 10 pF in simulation (8.3 pF on the card), and four Nx=10 devices give
15.4 pF. The followers' tail has the other sign and goes as each follower's
current over its Cth, so fewer and denser followers offset more of the
pair's tail. Three attempts were run on the schematic against the schematic
as it stood (base).

| Attempt | Change |
|---|---|
| 1 | pair of four Nx=10 a side (3.75 mA each), R_EE 5.10 ohm (1.43 ohm added for the pair's halved re), MIM 0.74 pF to keep the zero near 40 GHz |
| 2 | as 1, R_EE 5.48 ohm to hold the gain at tt, MIM 0.69 pF, followers five Nx=2 a side at 2 mA each |
| 3 | as 2, followers five Nx=3 a side at 2 mA each |

The table gives each attempt against the base at the corners named.

| Figure | Base | 1 | 2 | 3 |
|---|---|---|---|---|
| `group_delay_time`, tt | 7.94 ps | 4.69 ps | 3.72 ps | 4.10 ps |
| `group_delay_time`, fast_cold | 12.56 ps | 7.90 ps | 6.88 ps | 7.21 ps |
| Tail and time constant, tt | +4.81 %, 6.54 ns | +2.49 %, 5.52 ns | +2.01 %, 5.46 ns | +2.22 %, 5.75 ns |
| Tail and time constant, fast_cold | +7.37 %, 6.68 ns | +3.97 %, 5.63 ns | +3.43 %, 5.59 ns | +3.64 %, 5.82 ns |
| Sdd21 at 1 GHz, tt | 13.13 dB | 13.45 dB | 13.14 dB | 13.15 dB |
| Bandwidth, tt | 26.47 GHz | 26.99 GHz | 26.50 GHz | 27.25 GHz |
| Sdd21 at 1 GHz, slow_hot | 12.67 dB | 13.14 dB | 12.84 dB | 12.85 dB |
| Bandwidth, slow_hot | 20.94 GHz | 20.70 GHz | 19.91 GHz | 20.79 GHz |
| Sdd11 up to 15 GHz, slow_hot | -11.57 dB | -11.16 dB | -13.07 dB | -12.07 dB |
| P1dB at VOFS 1.2 / 0.6 / 1.8 V, fast_cold | 1.285 / 1.280 / 1.217 Vppd | 1.290 / 1.285 / 1.218 Vppd | 1.293 / 1.288 / 1.225 Vppd | 1.296 / 1.290 / 1.228 Vppd |
| P1dB at VOFS 1.2 / 0.6 / 1.8 V, slow_hot | 1.405 / 1.403 / 1.381 Vppd | 1.399 / 1.398 / 1.372 Vppd | 1.404 / 1.402 / 1.379 Vppd | 1.407 / 1.405 / 1.383 Vppd |
| Lowest signal-path Vce, slow_hot, 0 C and 85 C | 0.353 V (offset pair) | 0.334 V (pair) | 0.353 V (offset pair) | 0.347 V (pair) |
| Lowest signal-path Vce, fast_cold, 0 C and 85 C | 0.340 V (cascode) | 0.338 V (cascode) | 0.340 V (cascode) | 0.338 V (cascode) |
| Highest Vce at 3.465 V, slow_hot / fast_cold | 1.324 / 1.331 V | 1.324 / 1.331 V | 1.324 / 1.331 V | 1.324 / 1.331 V |
| Offset at the -0.4 V end, slow_cold, highest of 8 samples | -0.469 V | -0.474 V | -0.463 V | -0.464 V |
| Offset at the +0.05 V end, slow_cold, lowest of 8 samples | +0.222 V | +0.191 V | +0.236 V | +0.238 V |
| Emitter-follower peaking, slow_hot | 0 dB | 0 dB | 0 dB | 0 dB |
| PAM-4 eye ratio, slow_hot | 0.925 | 0.923 | 0.898 | 0.917 |

Attempt 1 halved the pair's tail and shortened its time constant, as the
card's Cth predicts, but left 7.90 ps at fast_cold. Its gain rose by
0.32 dB at tt, more than the change in re explains. The likely cause is the
Nx=2 devices' loss of transconductance to high injection (ikf is 4.5 mA at
Nx=2 against 1.5 mA of bias), which was not checked on its own. Attempt 2
raised R_EE to bring the gain back and halved the
follower count. It met 7.5 ps with 0.6 ps to spare, but lost 1.0 GHz at
slow_hot and 0.03 of eye ratio there. A diagnostic run of attempt 2's output
stage with the ten original followers gave 7.60 ps at fast_cold, 21.03 GHz
at slow_hot and 13.15 dB at tt, so the bandwidth was lost in the followers'
higher output impedance (five devices carry twice the emitter and base
resistance) and R_EE alone leaves 0.1 ps too much. Attempt 3 keeps five
followers but at Nx=3, whose card Cth of 1.21 pF is above ngspice's floor.
By the card's figures each follower's share rises about 1.6 times instead
of 2 times, and the
bandwidth at slow_hot is within 0.15 GHz of the base.

The design takes attempt 3. The table gives its tail and group delay at the
four corners against the base, both on the schematic.

| Corner | Tail, base / 3 | Time constant, base / 3 | Doublet delay at 0.1 GHz, base / 3 | gd_dev of the held `.ac` alone, base / 3 | `group_delay_time`, base / 3 |
|---|---|---|---|---|---|
| tt | +4.81 / +2.22 % | 6.54 / 5.75 ns | -15.5 / -7.8 ps | 0.20 / 0.21 ps | 7.94 / 4.10 ps |
| slow_cold | +4.00 / +1.83 % | 6.50 / 5.74 ns | -12.9 / -6.4 ps | 0.69 / 0.58 ps | 6.52 / 3.26 ps |
| slow_hot | +1.91 / +0.49 % | 6.41 / 5.56 ns | -6.3 / -1.7 ps | 1.07 / 1.04 ps | 3.19 / 1.04 ps |
| fast_cold | +7.37 / +3.64 % | 6.68 / 5.82 ns | -23.3 / -12.6 ps | 0.88 / 0.91 ps | 12.56 / 7.21 ps |

The lower pair density lowers the pair's Vbe, so its emitter sits higher
and its Vce falls. At slow_hot and 85 C the pair's trough Vce fell from
0.379 V to 0.347 V, and it is now the lowest signal-path device there (the
row needs 0.3 V). At fast_cold and 0 C it fell from 0.764 V to 0.741 V,
which also trims its power swing. The offset spread is about the same on
eight samples, although the pair has four instances a side instead of ten.

Attempt 3 was also run at the other corners on the schematic. Sdd21 is
13.45 dB (slow_cold) and 13.16 dB (fast_cold) against 13.21 dB and 13.38 dB,
the bandwidth 24.78 GHz and 31.87 GHz against 23.67 GHz and 30.80 GHz, and
Sdd11 -12.67 dB and -14.78 dB against -12.07 dB and -14.02 dB. The offset rows hold on eight samples at tt,
slow_hot and fast_cold (lowest -0.4 V end -0.474 V, lowest +0.05 V end
+0.153 V at slow_hot, Sdd21 change at most 0.015 dB). `vce_min_signal` is
0.347 V at tt and at slow_cold, P1dB at least 1.325 Vppd at tt and
1.416 Vppd at slow_cold, the eye ratio 0.969 (tt), 0.960 (slow_cold) and
0.955 (fast_cold) against 0.970, 0.964 and 0.960, and the follower peaking
0 dB at every corner. Power at tt is 279.15 mW (279.06 mW before), the
buffer's phase margin at fast_cold 52.7 degrees, the common-mode overshoot
at fast_cold 5.06 % (5.22 % before), no npn13G2 has an open base at power-up
(tt), and the model bench at slow_cold gives a 1.39 % bandwidth error, a
model offset of -0.510 V and an RLM of 0.964. The core alone (`core_ac`)
gives 25.41 GHz at slow_hot against 25.45 GHz. The `mirror_loop` bench stops
on the schematic view, before and after the change alike, because it probes
the extracted core's flat names (`q.xdut.xcore.xbias_xqf`).

The kit's model has no thermal coupling between devices. On the die the
interleaved P and N devices share heat, which shrinks a differential tail,
so the figures above are pessimistic in that respect. They are optimistic
in another, because ngspice takes 1 pF for the base's Nx=2 devices where
the card gives 0.83 pF, while the Nx=10 pair and the Nx=3 followers run at
the card's own Cth.

Every attempt keeps the same pair row, which can be drawn in the pair band.
Each half row holds two P and two N devices in the order P N N P from the
outer end, mirrored about the axis as now. The PCell is 4.85 um + 1.85 um x
Nx wide (6.7 um at Nx=1, 8.55 um at Nx=2, 10.4 um at Nx=3, 12.25 um at
Nx=4, 23.35 um at Nx=10, measured in build/layout/devices.gds). Four Nx=10
devices and an Nx=1 dummy take 100.1 um from the 35 um gap, so the row ends
at x = +/-117.6 um, inside the band. With Nx=10 dummies it would end at
+/-134.25 um, across the VCB trunk (x -136 to -132). Each device carries
3.75 mA DC, 2.5 times the former, on a collector and emitter bar 2.7 times
as wide, so the cut counts scale with the width. R_EE is 36.6 um wide
instead of 54.43 um and the MIM 21.4 um square instead of 25.8 um, so both
fit where they are. The other arrangements estimated in section 33 cannot
be drawn in one row. Ten Nx=4 a side need 134.75 um a half row, and twenty
Nx=2 a side need 179.55 um, or a second row in the lower part of the band,
where the collector drops and the MIM are. The followers are in input_ef,
which is not part of the drawn core.

Merged with the replica of section 31, attempt 3 gave 7.53 ps at fast_cold
on the schematic (`signoff sim signoff/blodrive.toml thermal_delay
--schematic --corner fast_cold`), because the replica holds the cascode's
share of the room constant and fast_cold's spare room goes to the pair. The
seven level-shift diodes of section 32 add about 9 mV more to the pair's
Vce. R_EE was then raised from 5.48 ohm to 6.0 ohm (36.6 um to 33.4 um
wide), which lowers the pair's share as the side's emitter resistance
rises. On the schematic that gave 7.15 ps at fast_cold and 3.86 ps at tt,
with Sdd21 at 12.73 dB at tt (13.14 dB before) and the bandwidth at slow_hot
20.93 GHz (20.48 GHz). The MIM stays at 21.4 um, which puts its zero near
38 GHz. On the extracted core `make corners` gives 7.31 ps at fast_cold
(datasheet section 4.2).

## 35 Pair row of four Nx=10 a side

The pair row is drawn for the devices of section 34. Each half row holds
P N N P from its outer end, mirrored about the 35 um gap, so the units next
to the gap are both P and each inner end (the two units nearest the gap)
holds one N and one P. An Nx=1 dummy with C, B and E tied to the tap strip
closes each outer end, and the row ends at x = +/-117.6 um, 14 um clear of
the VCB trunk. R_EE (36.6 um) lies across the axis above the EN plate and the
21.4 um MIM sits in the gap, 2.2 um right of the axis so that both EN
columns from row T1 still land under its bottom plate. R_EE was later
narrowed to 33.4 um (section 34). The script takes its size from the device
entry, `signoff run signoff/core.toml` passes on it, and the wiring figures
below were solved on the 36.6 um drawing.

Each device carries 3.75 mA DC (5 mA at the crest). The collector strip
sits on 45 Via1 cuts (18 mA) and drops onto its bus on an 18.5 um TopMetal2
strap with 42 TopVia1 and 9 TopVia2 cuts. The emitter bar is stacked to
Metal5 with 129 cuts a level, then P emitters reach the EP strap on 50
TopVia1 cuts and N emitters reach the EN strap on 18.5 um of Metal5 and 198
TopVia1 cuts.

The emitter wiring was solved on a 0.2 um grid of each net's drawn metal
and counted cuts (sheet and cut resistances of the process specification
and the kit), from the emitter bars to R_EE's contact strip, as the power-
equivalent resistance at 1 A. The former drawing was solved the same way.
The table gives both.

| Part | EP now | EN now | EP before | EN before |
|---|---|---|---|---|
| Device stacks | 0.065 ohm | 0.066 ohm | 0.096 ohm | 0.137 ohm |
| Straps and bridges | 0.060 ohm | 0.047 ohm | 0.045 ohm | 0.063 ohm |
| R_EE end | 0.041 ohm | 0.071 ohm | 0.018 ohm | 0.031 ohm |
| Total (limit 0.2 ohm) | 0.166 ohm | 0.184 ohm | 0.158 ohm | 0.231 ohm |

The former script gave 0.148 ohm and 0.179 ohm for the former drawing by a
simpler estimate, so the grid solve reads higher. With the first redraw EN
came to 0.277 ohm, because all EN current entered the 4.23 um TopMetal1
plate under R_EE at its two ends and R_EE's EN end was only 3.8 um of stack
over a narrower resistor. The EN strap was widened down to y 173.5, the
plate to 6.95 um, R_EE moved up by 0.8 um for a 4.6 um stack, and Metal5
was carried down under the plate for seven rows of TopVia1. The two sides
add 0.35 ohm to R_EE's 5.48 ohm, which is 0.02 ohm more than the schematic
leaves for the wiring and worth about 0.02 dB.

BP and BN now cross on the axis. BP runs on the lower line on the left half
and the upper on the right, BN the other way round, so every P riser has an
N riser of the same length. The table gives the route lengths (half the
perimeter of each net's merged metal) against the former drawing.

| Layer | BP / BN now | BP / BN before | EP / EN now | EP / EN before |
|---|---|---|---|---|
| Metal2 | 19.5 / 20.3 um | 27.4 / 50.9 um | 256.9 / 253.3 um | 262.4 / 255.6 um |
| Metal3 | 231.9 / 232.6 um | 241.1 / 241.1 um | 337.9 / 334.5 um | 343.5 / 336.7 um |
| Metal4 | none | none | 394.7 / 378.5 um | 402.8 / 380.7 um |
| Metal5 | none | none | 274.6 / 331.1 um | 283.9 / 386.3 um |
| TopMetal1 | none | none | 293.1 / 238.4 um | 295.6 / 221.5 um |
| TopMetal2 | none | none | 265.1 / 184.2 um | 257.9 / 155.3 um |

EP and EN still differ on Metal5, TopMetal1 and TopMetal2. EP crosses the
EN plate on TopMetal2 at the axis and the N emitters reach over the base
lines on Metal5, so one row cannot give both nets the same layers there.
Their extracted capacitances are within 5 %, as are BP and BN and CP and CN.
The MIM's bottom plate (about 6 fF by its area) still loads EN alone,
because two antiparallel halves need a second MIM in the schematic.

The extracted capacitances are given in the next table.

| Net | Before | Now |
|---|---|---|
| BP | 29.7 fF | 34.3 fF |
| BN | 32.8 fF | 34.5 fF |
| EP | 322.7 fF | 340.4 fF |
| EN | 302.3 fF | 326.4 fF |
| CP | 198.8 fF | 223.3 fF |
| CN | 190.1 fF | 220.6 fF |
| OUTP | 51.4 fF | 51.4 fF |
| OUTN | 51.4 fF | 51.4 fF |

EP to EN is 127.6 fF (123.7 fF before) and now stands beside a 0.69 pF MIM
instead of 1 pF. BP and BN miss the 30 fF budget by 4.5 fF. BP to EP rose
from 6.05 fF to 8.02 fF with the pair's emitter count (40 a side against
20), and BP to EN from 4.08 fF to 6.80 fF because each base line now
passes under 74 um of N emitter Metal5 (37 um before). Necking each N riser
to two 4 um columns over the lines saved 0.8 fF a line and cost EN about
0.01 ohm, so it was not kept. By the architecture's figure (30 fF cost 0.4 GHz at
slow_hot) the excess is worth about 0.06 GHz.

Three rule checks failed while the row was drawn. EP's and EN's TopMetal2
straps ran into the cascodes' TopMetal2 drops at |x| = 112 um (TM2.b), so
TopMetal2 now stops at +/-110 um. The right outer P device's widened stack
then reached past the shortened TopMetal1 strap (TV1.d, TM1.a), so the
TopMetal1 straps keep 3 um past the outermost stacks and only TopMetal2 is
shortened.

The figures on the extracted core are given in the next table, with the
schematic figures of section 34 (attempt 3) in brackets.

| Corner | Sdd21 | Bandwidth | Sdd11 | `group_delay` (.ac) | `group_delay_time` | Tail, time constant |
|---|---|---|---|---|---|---|
| tt | 13.15 dB (13.15) | 26.79 GHz (27.25) | -13.67 dB | 3.56 ps | 4.03 ps (4.10) | +2.22 %, 5.75 ns |
| slow_cold | 13.45 dB (13.45) | 24.65 GHz (24.78) | -12.52 dB (-12.67) | 3.34 ps | 3.27 ps (3.26) | +1.83 %, 5.74 ns |
| slow_hot | 12.85 dB (12.85) | 20.48 GHz (20.79) | -11.91 dB (-12.07) | 1.44 ps | 0.94 ps (1.04) | +0.49 %, 5.55 ns |
| fast_cold | 13.16 dB (13.16) | 31.05 GHz (31.87) | -14.72 dB (-14.78) | 5.77 ps | 7.19 ps (7.21) | +3.64 %, 5.82 ns |

`core_bandwidth` is 31.43 GHz (tt), 29.82 GHz (slow_cold), 24.82 GHz
(slow_hot) and 35.52 GHz (fast_cold), against 24.3 GHz at slow_hot before.
The `vce` bench at slow_hot gives a highest Vce of 1.324 V (0 C, 3.465 V)
and a lowest signal-path Vce of 0.347 V at 85 C in the pair, as on the
schematic.

## 36 Benches moved off .ac below 0.5 GHz

The `ef_ac`, `buffer_loop`, `mirror_loop` and `sparam` benches and the
model's input fit read `.ac` below 0.5 GHz, where ngspice 45 inverts the
npn13G2 self-heating (section 25). They now take DC sweeps and small sines
settled in transients there (`signoff sim signoff/blodrive.toml sparam
ef_ac buffer_loop mirror_loop offset model --corner
tt,slow_cold,slow_hot,fast_cold`, extracted core). Three things were met
on the way.

A DC sweep that followed a transient at another VOFS came to rest on a
bias point with OB 17 mV and VBN 1.8 mV higher than the operating point
of the same circuit (tt, VOFS 1.2 V, `buffer_loop`), while `op` and every
transient agreed with each other. The benches now run their DC sweeps
before any transient. Whether the second point is a true solution of the
bias mirror was not found out.

The mirror loop's `.ac` at 1 kHz gave 50 dB to 69 dB at a phase of
-180 deg at tt, slow_cold and fast_cold, which is positive feedback. DC
sweeps give 35 dB to 43 dB of negative feedback at every corner. The
inverted thermal loop of `.ac` caused it, and the crossover above 1 GHz is
not affected.

The buffer loop's return ratio at its break is -484 at DC (tt, VOFS
1.2 V), negative in the DC sweeps as in `.ac`, and its phase rises from
-180 deg towards -90 deg before it falls to the crossover. With XR2 taken
out, FB floats at DC, so the return ratio can hold a pole in the right
half plane. The margin is read at the crossover as before.

## 37 Copy sinks of the replica in units

The runs named in this section are these, on the extracted core unless
stated: O8, the `offset` bench with 8 samples at the four corners; O60, the
same with 60 samples at slow_cold and slow_hot, printed by `python3 -m
blodrive.spread`; V, the `vce` bench at the four corners; H, the `headroom`
bench on the schematic at the four corners; U, one npn13G2 and its rppd on
the kit's models at one operating point each, for the current per Nx of
each size.

The replica of section 31 drew each copy sink as one device, XQPS (Nx 10,
5 mA) and XQOS (Nx 8, 4 mA). The kit draws one area mismatch of 10 % for
every npn13G2 instance whatever its Nx. That is about 2.6 mV of Vbe, which
against 26 mV of thermal voltage and 25 mV of degeneration moves each
copy's current by about 5 %. Through the 150 ohm of XRVCB, VCB then had a
sigma of about 45 mV by hand, where the landed replica's three 0.5 mA sinks
through 698 ohm had about 30 mV. In `make corners` (offset bench, 8
samples, extracted core) sample 7 at slow_cold set VCB about 120 mV low
(output common mode less VCB +0.122 V, where the design value is about -5 mV).
CP fell to 0.91 V at VOFS 1.8 V and the conducting offset devices
saturated (Vce 0.28 V, Vbc +0.64 V). offset_gain_change reached 0.457 dB
(limit 0.3 dB) and offset_low only -0.413 V, and the same sample gave
0.429 dB at slow_hot.

Each copy is now made of Nx=2 units, each with its own emitter rppd. The
pair copy has five (XQPS1 to XQPS5) and the offset copy four (XQOS1 to
XQOS4), all at 1 mA. Each unit draws its own mismatch, so by hand the pair
copy's sigma falls to 0.11 mA and the offset copy's to 0.10 mA, and VCB's
to about 22 mV. Units of Nx=1 (ten and eight) would give about 16 mV, but
eighteen boxes of 6.7 um need 121 um of row, and the copy row has 85 um
between the offset branch's substrate tie and XMI's tie. Nine Nx=2 boxes
abut in 77 um.

A small npn13G2 carries less current per Nx than a large one at the same
Vbe and degeneration. At 0.5 mA per Nx on the model (run U, typical, 27 C)
an Nx=10 device runs 1.2 % and an Nx=8 device 1.0 % above the Nx=3 tail
units, and an Nx=2 device 0.4 % below them. With 8 um rppd (25 ohm) the
units moved the output common mode less VCB from -10.9 mV to -18.9 mV at
tt (run H, VOFS 1.2 V), and the `vce` bench on the extracted core reached
-26.7 mV at fast_cold, 85 C. The units' rppd are therefore 8.14 um wide
(24.6 ohm), so the copies carry what the single devices carried, and the
split of section 32 holds with XRVCB and XRVB unchanged. The next table
compares the two on the schematic (run H, VOFS 1.2 V).

| Corner | Single copy devices | Nx=2 units, 8 um rppd | Nx=2 units, 8.14 um rppd |
|---|---|---|---|
| tt | -10.9 mV | -18.9 mV | -10.6 mV |
| slow_cold | -10.9 mV | -16.5 mV | -7.5 mV |
| slow_hot | -10.1 mV | -17.3 mV | -8.9 mV |
| fast_cold | -10.6 mV | -19.8 mV | -12.0 mV |

The units follow the HBT corner slightly more than the single devices did,
so the spread over the corners grew from 0.8 mV to 4.5 mV.

The offset rows were run on the extracted core with the units in place.
Every row holds over 8 samples at the four corners (run O8).

| Corner | offset_high, lowest | offset_low, highest | offset_gain_change, highest |
|---|---|---|---|
| tt | +0.208 V | -0.511 V | 0.004 dB |
| slow_cold | +0.238 V | -0.488 V | 0.003 dB |
| slow_hot | +0.156 V | -0.507 V | 0.003 dB |
| fast_cold | +0.239 V | -0.505 V | 0.004 dB |

Over 60 samples (run O60) the margins are as follows. The sigma is that of
the offset end itself, which holds every mismatch of the lane and not only
VCB's.

| Corner | End | Mean | Sigma | Worst | Margin in sigma |
|---|---|---|---|---|---|
| slow_cold | high | +0.251 V | 0.022 V | +0.176 V | 9.3 |
| slow_cold | low | -0.507 V | 0.023 V | -0.442 V | 4.6 |
| slow_hot | high | +0.170 V | 0.024 V | +0.088 V | 5.1 |
| slow_hot | low | -0.525 V | 0.026 V | -0.452 V | 4.8 |

offset_gain_change stays at or below 0.024 dB over the 120 samples (slow_hot, sample 56). The
sample that failed in `make corners` cannot be compared one to one, because the drawn units
take new draws. VCB's own sigma was not simulated, and the 22 mV is a hand figure.

At nominal the output common mode less VCB stays within the 20 mV window
on the extracted core (run V). It runs from -4.3 mV (slow_cold, 0 C, VOFS
0.6 V) to -19.5 mV (fast_cold, 85 C, 3.465 V, VOFS 1.8 V), which leaves
0.5 mV at that end. vce_min_signal is 0.322 V at fast_cold, 85 C.

In the layout the nine units sit in one row under the strap, with boxes
abutting at 8.55 um and each rppd's foot on the strap through its own
Metal1 plate. The rppd are 0.85 um apart for SalBlock spacing, so each
branch's rppd spread about 0.5 um past its devices at each end. Each
branch's collectors join on a 1.64 um Metal3 bus under the units, which
meets its cascode's emitter drop and carries at most 3 mA (pair units left
of XQPK). The pair branch's substrate tie moved into the gap between the
branches. The copies' feet return the same 9 mA over the same stretch of
the strap, so the strap's doubling on Metal5 to TopMetal2 is unchanged.

## 38 Power bench at slow_hot

With the replica's copy units in place, the `power` bench stopped at
slow_hot with "timestep too small" at 15.8 ns, while VCC and IREF ramped
together over 20 ns (`make corners`). The run before the copies were split
had converged there, and the cause was not traced further. The bench now
integrates with gear and gives 293 mW at slow_hot, with tt unchanged at 305 mW
(`signoff sim signoff/blodrive.toml power --corner
tt,slow_cold,slow_hot,fast_cold` in a scratch copy).

## 39 Transistor RLM at fast_cold and VOFS 1.8 V

The 512-symbol PRBS13Q record on the transistors (`make rlm`, extracted
core) gives 0.894 at fast_cold and VOFS 1.8 V, against 0.920 on the last
landing, and 0.932 at tt against 0.955 at the same end. The model's RLM,
which the stretch row reads, is 0.955 at fast_cold. Single records at that
point (`signoff sim sweeps/rlm.toml prbs --corner fast_cold --at vofs=1.8`)
were run on each stage of the work.

| Design | Schematic core | Extracted core |
|---|---|---|
| replica of section 31 alone | 0.943 | 0.921 |
| with the pair and followers of section 34, seven diodes and R_EE 6.0 ohm | 0.930 | not run |
| final, with the split of section 32 | 0.925 | 0.894 |

The schematic figure of the last line was run before the copy units of
section 37, which left the extracted figure at 0.894 (both `make rlm` runs).
The new pair and input stage take about 0.013, the split about 0.005, and
the extraction 0.031 against 0.022 before. Which part of the pair, the
followers or the diodes costs the most, and why the extraction costs more
now, was not traced. The loss is listed here and in datasheet section 9.
It trades against the group delay of section 34, which the same changes
brought from 12.40 ps to 7.31 ps at fast_cold.

## 40 TopMetal2 straps of the two tail rows 4.5 um apart

The tail rows' VSS straps on TopMetal2, 21 um and 22 um wide, ran side by
side for 108 um on each side of the spine 4.5 um apart, under the kit's
TM2.bR space of 5 um beside a line wider than 5 um over a run of more than
50 um. The kit's KLayout deck, which `signoff run signoff/core.toml` runs,
runs TM2.bR but reports no such space, whether the straps are apart or
joined by the spine, so DRC passed. Row T1's TopMetal2 strap now starts at
76.5 um (21.5 um wide), and both straps' boxes are set in the floorplan
next to the rule. The extraction moved by 0.01 fF or less on two
capacitances to VSS (`signoff extract signoff/core.toml core` on both
layouts).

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
the whole tail within 0.04 % of gain (section 31).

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

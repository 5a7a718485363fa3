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
1.5 pF reference MIM alone left 45 to 51 degrees (`mirror_loop` run by hand
at five corners). A 150 ohm rppd in series with the MIM adds a zero near
0.7 GHz, and the margin is now 98 to 101 degrees.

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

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
A 5 mA bleed from VCC into each cascode emitter lifts the output common mode,
and the cascode bases come from a replica of a third of one output, fed by
copies of the currents that set the cascode current, so the stack keeps its
room at both ends of the offset range and at every corner. The macro has no
logic, so it has no logic bench, flow script or logic fault.

```
                VCC                                   VCC -- coil 250 pH (lumped, outside the core)
                 |                                     |
            2 x 50 ohm                          2 x 50 ohm rppd
                 |                                     |
 INP, INN -------+-- EF -- diode -- BP, BN -- pair -- CP, CN -- cascode -- OUTP, OUTN -- 100 ohm || EAM
                     (VBN sources)           6 ohm   |  |       (VCB, replica)
                                             ||0.69 pF|  400 ohm bleed to VCC
                                                     offset pair -- 24 mA tail
                                                       |      |
 VOFS -- offset_buffer (OA = OB + k (VOFS - V0)) ---- OA     OB
 IREF -- bias_mirror -- VBN, VCB, OB, IBUF
```

The drawn core holds `output_stage`, `offset_stage` and `bias_mirror`. It is
one layout cell built from the kit's KLayout PCells and wired in Magic, DRC
clean and LVS matched, and every row below runs on its extracted netlist. The
input stage and the offset buffer stay schematic.

![Drawn core, 280 um by 244.5 um](doc/plots/layout.png)

## Results

Each figure is the worst over the four corners (tt, slow_cold, slow_hot,
fast_cold) and, for the offset rows, over eight mismatch samples. They come
from the run `make corners`, which runs the benches of `signoff run` through
`signoff sim`, with the core extracted and the input stage and offset buffer
on the schematic. The model's rows come from the `model` bench of the same
run, which fits the Verilog-A model to the same lane at each corner. `make
check` holds the same rows in CI. `make corners` ran on the layout before
row T1's TopMetal2 VSS strap was trimmed by 0.5 um for the kit's TM2.bR
space; the extraction of the present layout differs from it by 0.01 fF or
less on two capacitances to VSS, and `signoff run` in CI on it prints every
row's and the core's figure as given here.

| Row | Limit | Figure | Run and source |
|---|---|---|---|
| gain_typ, Sdd21 at tt | at least 12 dB | 12.73 dB | `make corners`, extracted core |
| gain, Sdd21 | at least 10 dB | 12.46 dB (slow_hot) | `make corners`, extracted core |
| bandwidth | at least 18 GHz | 21.3 GHz (slow_hot) | `make corners`, extracted core |
| core_bandwidth, core alone | at least 18 GHz | 26.5 GHz (slow_hot) | `signoff run signoff/core.toml`, extracted core |
| input_match, Sdd11 to 15 GHz | at most -10 dB | -12.0 dB (slow_hot) | `make corners`, extracted core, schematic input stage, `.ac` above 0.5 GHz with DC and sines below |
| compression, 1 dB at 5 GHz | at least 1.0 Vppd | 1.30 Vppd (fast_cold) | `make corners`, extracted core |
| compression_vofs_low (own row), VOFS 0.6 V | at least 1.0 Vppd | 1.29 Vppd (fast_cold) | `make corners`, extracted core |
| compression_vofs_high (own row), VOFS 1.8 V | at least 1.0 Vppd | 1.22 Vppd (fast_cold) | `make corners`, extracted core |
| offset_high | at least +0.05 V | +0.156 V (slow_hot sample) | `make corners`, extracted core |
| offset_low | at most -0.4 V | -0.488 V (slow_cold sample) | `make corners`, extracted core |
| offset_gain_change | at most 0.3 dB | 0.004 dB (fast_cold sample) | `make corners`, extracted core |
| vce_max at 3.465 V, 0 C and 85 C | at most 1.6 V | 1.35 V (fast_cold, 0 C) | `make corners`, extracted core |
| vce_min_signal (own row), own supply, 0 C and 85 C | at least 0.3 V | 0.322 V (fast_cold, 85 C) | `make corners`, extracted core |
| power at tt | at most 440 mW | 305 mW | `make corners`, extracted core |
| pam4_typ, eye ratio at tt | at least 0.7 | 0.97 | `make corners`, extracted core |
| pam4, eye ratio | at least 0.5 | 0.92 (slow_hot) | `make corners`, extracted core |
| ef_peaking, over the DC level | at most 2 dB | 0.11 dB (tt) | `make corners`, schematic input stage, extracted core as its load, DC sweeps and sines below 0.5 GHz |
| buffer_phase_margin | at least 45 deg | 53.2 deg (fast_cold) | `make corners`, in the lane, schematic buffer, sines from 8 MHz to 40 MHz |
| mirror_phase_margin (own row) | at least 45 deg | 75.2 deg (fast_cold) | `make corners`, in the lane, extracted core, `.ac` above 0.5 GHz |
| cm_overshoot (own row) | at most 10 % | 4.4 % (fast_cold) | `make corners`, extracted core |
| open_base_late, open_base_noiref (own rows), npn13G2 with no resistive base hold | at most 0 | 0 at every corner | `make corners`, bench `powerup`, extracted core |
| model_bandwidth | at most 10 % | 1.94 % (slow_hot) | `model` bench of `make corners`, model against the extracted core |
| model_offset_low (own row) | at most -0.4 V | -0.510 V (slow_cold) | `model` bench of `make corners`, model fitted to the extracted core |
| rlm (stretch) | at least 0.95 | 0.955 (fast_cold) | `model` bench of `make corners`, model, PRBS13Q at 28 GBaud |
| group_delay (stretch) | at most 7.5 ps | 5.80 ps (fast_cold), read from `.ac`, which inverts the self-heating | `make corners`, extracted core |
| group_delay_time (own, stretch), thermal tail from a step | at most 7.5 ps | 7.31 ps (fast_cold) | `thermal_delay` bench of `make corners`, extracted core |

The output common mode less VCB stays between -19.5 mV and -4.3 mV at the
four corners and the six crossings of `make crossed`, at both control ends
(`vce` bench, extracted core, datasheet section 6), and every signal-path
npn13G2 keeps 0.300 V or more at the crossings (`make crossed`, extracted
core, datasheet section 7). Over 60 mismatch samples at every
corner both offset ends keep at least 4.6 sigma of margin (`make
corners`, extracted core, datasheet section 5). On the transistors, a
512-symbol PRBS13Q record at 28 GBaud and 0.8 Vppd gives an RLM of 0.894 or
more at the four corners and VOFS 0.6 V, 1.2 V and 1.8 V (`make rlm`,
extracted core, datasheet section 9), against 0.920 on the last landing
(design notes section 39). The core is 280 um by 244.5 um. DRC,
LVS and the planted layout fault are judged by `signoff run
signoff/core.toml`, and the two planted circuit faults by `signoff run
signoff/blodrive.toml`, both in `make check`. Open items, each with its
reason, are listed in `signoff/pending`, which `make check` prints. The
datasheet (`doc/datasheet.md`) has the per-corner tables, the headroom,
crossed-corner and power-up tables, the thermal tail, the model and its
fitted parameters, and the layout budgets.

## Use

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, xschem,
Magic, OpenVAF, a Python with the klayout module (`$PYTHON_EXE`, for the
kit's PCells and the layout picture), GNU make, Python 3 with numpy, scipy,
matplotlib and pytest (`requirements.txt`), and the sign-off tool `signoff`.
Only a `signoff run` whose last line is SIGNOFF PASS is signed off.

```
make typ              # every bench at tt, then the headroom table
make layout extract   # draw and extract the core, then rerun the benches
make model eye        # compile the model, fit it at tt and draw its eye
make check            # pytest, both signoff runs, then signoff/pending
```

The Makefile makes the Python venv `build/venv` from `requirements.txt`
before any target that runs Python, and puts it first on PATH, so that
`signoff` runs the post steps with numpy and scipy. A fresh clone needs
nothing more than the two commands `make typ` and `make check`.

`make layout` runs the kit's KLayout PCells for every device size of the
core (`layout/devices.py`), draws the core with Magic (`layout/core.tcl`,
one script for each leaf) into `build/layout/core.gds`, and writes the core's
LVS schematic. `make extract` also runs `signoff extract`, the core's own
bench and every lane bench at tt on the extracted core, and writes
`doc/plots/layout.png` (generated by `layout/png.py`). `make corners` runs
every bench at the four corners, the headroom table on the schematic at VOFS
0.6 V, 1.2 V and 1.8 V, and the offset bench over 60 mismatch samples, whose
mean, sigma, worst sample and margin in sigma `blodrive.spread` prints.
`make crossed` runs the benches at six crossed corners of
`sweeps/crossed.toml`, and `make rlm` runs a 512-symbol PRBS13Q record on the
transistors at the four corners and VOFS 0.6 V, 1.2 V and 1.8 V
(`sweeps/rlm.toml`). Neither is part of CI, which runs every configuration
under `signoff/`. `make offset` sweeps VOFS
at tt. `make netlist` writes the cells' netlists from xschem into `build/`.
`make model` compiles `model/blodrive.va` with OpenVAF into
`build/model/blodrive.osdi`, which every simulation loads, so it comes before
any `signoff` command. `make eye` runs the `model` bench (transistor runs,
fit, model response and a PRBS13Q eye on the model) and the `pam4` bench at
tt, and draws `doc/plots/eye_model.png`. `make plots` draws the datasheet
curves from the last `make corners`.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: input_ef, output_stage, offset_stage, bias_mirror, offset_buffer |
| `spice/` | core, lane, top level, coil and the EAM load |
| `model/` | Verilog-A model, its fit, the model bench and its deck bodies |
| `layout/` | device generator, Magic scripts of the core and its leaves, layout picture |
| `benches/` | ngspice decks, one for each bench, and the deck bodies of the `thermal_delay` command bench |
| `blodrive/` | measurement code (Sdd21, Sdd11, group delay, thermal tail, compression, eye, RLM), PAM-4 patterns and the `thermal_delay` bench |
| `signoff/` | configurations, locked limits and `pending` |
| `sweeps/` | configurations of the long runs outside CI (crossed corners, transistor PRBS13Q records) |
| `tests/` | pytest cases, `cases/`, `faults/` |
| `doc/` | datasheet, design review table, design notes, plots |

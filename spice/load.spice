* ---------------------------------------------------------------------------
* load.spice : EAM load, termination and pads for the benches
* ---------------------------------------------------------------------------
* The EAM is 10 ohm in series with 83 fF across the outputs, 32 GHz with a
* 50 ohm source. The 100 ohm termination sits in parallel. Each RF pin has a
* 30 fF pad (an 80 um TopMetal2 square); the kit's bondpad model is empty.

.subckt eam_load OUTP OUTN VSS
RTERM   OUTP  OUTN  100
RSER    OUTP  MID   10
CJ      MID   OUTN  83f
CPADP   OUTP  VSS   30f
CPADN   OUTN  VSS   30f
.ends eam_load

.subckt input_pads INP INN VSS
CPADP   INP   VSS   30f
CPADN   INN   VSS   30f
.ends input_pads

* ---------------------------------------------------------------------------
* coil.spice : lumped shunt-peaking coil, 250 pH, Q = 10 at 20 GHz
* ---------------------------------------------------------------------------
* The kit has no inductor model, so this lumped model is the coil's only view.
* Q is set by the series DC resistance (0.5 ohm, Q = 63 alone at 20 GHz) and
* the parallel resistance (373 ohm), which together give Q = 10 at 20 GHz.

.subckt coil TOP END VSS
L1      TOP   MID   250p
RDC     MID   END   0.5
RPAR    TOP   END   373
CEND    END   VSS   10f
.ends coil

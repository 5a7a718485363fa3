* ---------------------------------------------------------------------------
* lane.spice : driver lane joining its blocks and coils
* ---------------------------------------------------------------------------
* The blocks and the coil are defined elsewhere, so a deck can put the
* extracted core ahead of this file.

.subckt blodrive VCC VSS INP INN OUTP OUTN VOFS IREF
XIN     VCC VSS INP INN VBN BP BN                   input_ef
XCORE   VCC VSS IREF LP LN OUTP OUTN BP BN OA OB VBN IBUF core
XBUF    VCC VSS VOFS OB IBUF OA                     offset_buffer
XLP     VCC LP VSS                                  coil
XLN     VCC LN VSS                                  coil

* Wire loads between blocks, twice the first estimates as the core's
* extraction showed for nets of the same length
CWINP   INP   VSS   20f
CWINN   INN   VSS   20f
CWBP    BP    VSS   20f
CWBN    BN    VSS   20f
CWOA    OA    VSS   20f
.ends blodrive

* ---------------------------------------------------------------------------
* core.spice : drawn core, output stage, offset stage and mirror
* ---------------------------------------------------------------------------
* The core is drawn (layout/core.tcl), so it carries no estimated wire
* loads: its wiring comes from the extracted layout.

.subckt core VCC VSS IREF LP LN OUTP OUTN BP BN OA OB VBN IBUF
XOUT    VCC VSS LP LN OUTP OUTN BP BN VCB VBN CP CN output_stage
XOFS    VSS CP CN OA OB VBN                         offset_stage
XBIAS   VCC VSS IREF VBN VCB OB IBUF                bias_mirror
.ends core

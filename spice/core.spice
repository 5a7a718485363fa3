* ---------------------------------------------------------------------------
* core.spice : drawn core, output stage, offset stage and mirror
* ---------------------------------------------------------------------------
* Estimated wire loads stand in until the core is drawn and extracted:
* 15 fF on each output and 10 fF on each signal net between its blocks.

.subckt core VCC VSS IREF LP LN OUTP OUTN BP BN OA OB VBN IBUF
XOUT    VSS LP LN OUTP OUTN BP BN VCB VBN CP CN     output_stage
XOFS    VSS CP CN OA OB VBN                         offset_stage
XBIAS   VCC VSS IREF VBN VCB OB IBUF                bias_mirror

* wire loads
CWOP    OUTP  VSS   15f
CWON    OUTN  VSS   15f
CWCP    CP    VSS   10f
CWCN    CN    VSS   10f
CWVBN   VBN   VSS   10f
CWVCB   VCB   VSS   10f
CWOB    OB    VSS   10f
.ends core

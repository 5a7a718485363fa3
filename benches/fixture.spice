* ---------------------------------------------------------------------------
* fixture.spice : source, pads and EAM load around the lane
* ---------------------------------------------------------------------------
* Each bench sets vcc, iref, the source EMFs on sp and sn and the offset
* control EMF on vofsrc.
.include ../spice/load.spice

* 100 ohm differential source, pads and control source impedance
RSP     sp     inp   50
RSN     sn     inn   50
XPADS   inp    inn   0     input_pads
ROFS    vofsrc vofs  1k

XDUT    vcc 0 inp inn outp outn vofs iref blodrive
XLOAD   outp outn 0 eam_load

redefinition case
* ---------------------------------------------------------------------------
* redefinition.sp : a second subcircuit and supply that ngspice drops
* ---------------------------------------------------------------------------
.subckt load a b
R1      a     b     1k
.ends load
.subckt load a b
R1      a     b     2k
.ends load
.param vdd=3.3

X1      vcc   0     load
VCC     vcc   0     {vdd}

.control
op
let supply = v(vcc)
echo supply $&supply > supply_redefinition.txt
.endc
.param vdd=3.135
.end

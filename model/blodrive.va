// ---------------------------------------------------------------------------
// blodrive.va : behavioural model of one driver lane
// ---------------------------------------------------------------------------
// Every parameter is fitted at one corner by model/fit.py, except the coil,
// whose lumped values are those of spice/coil.spice. Only continuous-time
// operators are used, because OpenVAF miscompiles the event operators.

`include "constants.vams"
`include "disciplines.vams"

module blodrive(VCC, VSS, INP, INN, OUTP, OUTN, VOFS, IREF);
    inout VCC, VSS, INP, INN, OUTP, OUTN, VOFS, IREF;
    electrical VCC, VSS, INP, INN, OUTP, OUTN, VOFS, IREF;

    // coil inner nodes, coil currents, pole pair states
    electrical MP, MN, LP, LN, KP, KN, Y, Z;

    // input
    parameter real r_in   = 50       from (0:inf);   // termination from each input to VCC (ohm)
    parameter real c_in   = 20e-15   from [0:inf);   // capacitance of each input to VSS (F)

    // core
    parameter real gm     = 0.18     from (0:inf);   // differential transconductance, small signal (S)
    parameter real f0     = 40e9     from (0:inf);   // pole pair natural frequency (Hz)
    parameter real q      = 0.9      from [0.3:2.0]; // pole pair quality factor
    parameter real i_sat  = 0.03     from (0:inf);   // differential output current at full compression (A)

    // offset
    parameter real i_os   = -0.01;                    // steered offset current, half range (A)
    parameter real v_0    = 1.2;                     // VOFS at the centre of the offset curve (V)
    parameter real v_s    = 0.5      from (0:inf);   // VOFS scale of the offset curve (V)
    parameter real i_0    = 0;                       // steered offset current at the centre (A)
    parameter real r_ofs  = 80e3     from (0:inf);   // VOFS input resistance (ohm)
    parameter real v_ofs  = 1.0;                     // voltage that the VOFS input resistance returns to (V)

    // output
    parameter real i_cm   = 0.06     from [0:inf);   // output current of both sides together (A)
    parameter real r_bt   = 50       from (0:inf);   // back-termination, each side (ohm)
    parameter real c_out  = 150e-15  from [0:inf);   // capacitance of each output to VSS (F)
    parameter real l_coil = 250e-12  from (0:inf);   // peaking coil (H)
    parameter real r_coil = 0.5      from (0:inf);   // coil series resistance (ohm)
    parameter real r_par  = 373      from (0:inf);   // coil parallel resistance (ohm)
    parameter real c_end  = 10e-15   from [0:inf);   // capacitance at the coil's lower end (F)

    // bias and supply
    parameter real r_ref  = 800      from (0:inf);   // IREF input resistance to VSS (ohm)
    parameter real i_q    = 0.05;                    // supply current of the bias and input stages (A)

    // state equations are scaled by a unit conductance
    real w0, vin, i_sig, i_off;

    analog begin
        w0 = 2 * `M_PI * f0;

        // input terminations
        I(VCC, INP) <+ V(VCC, INP) / r_in;
        I(VCC, INN) <+ V(VCC, INN) / r_in;
        I(INP, VSS) <+ c_in * ddt(V(INP, VSS));
        I(INN, VSS) <+ c_in * ddt(V(INN, VSS));

        // pole pair: y'' + (w0/q) y' + w0^2 y = w0^2 vin, with z = y'/w0
        vin = V(INP, INN);
        I(Y) <+ ddt(V(Y)) / w0 - V(Z);
        I(Z) <+ ddt(V(Z)) / w0 + V(Z) / q + V(Y) - vin;

        // compression and offset steering
        i_sig = i_sat * tanh(gm * V(Y) / i_sat);
        i_off = i_os * tanh((V(VOFS, VSS) - v_0) / v_s) + i_0;
        I(OUTP, VSS) <+ i_cm / 2 - (i_sig + i_off) / 2;
        I(OUTN, VSS) <+ i_cm / 2 + (i_sig + i_off) / 2;
        I(OUTP, VSS) <+ c_out * ddt(V(OUTP, VSS));
        I(OUTN, VSS) <+ c_out * ddt(V(OUTN, VSS));

        // back-terminations
        I(LP, OUTP) <+ V(LP, OUTP) / r_bt;
        I(LN, OUTN) <+ V(LN, OUTN) / r_bt;

        // coils, the current of each inductor held on KP and KN
        I(VCC, MP) <+ V(KP);
        I(KP) <+ l_coil * ddt(V(KP)) - V(VCC, MP);
        I(MP, LP) <+ V(MP, LP) / r_coil;
        I(VCC, LP) <+ V(VCC, LP) / r_par;
        I(LP, VSS) <+ c_end * ddt(V(LP, VSS));
        I(VCC, MN) <+ V(KN);
        I(KN) <+ l_coil * ddt(V(KN)) - V(VCC, MN);
        I(MN, LN) <+ V(MN, LN) / r_coil;
        I(VCC, LN) <+ V(VCC, LN) / r_par;
        I(LN, VSS) <+ c_end * ddt(V(LN, VSS));

        // control input, reference input and supply
        I(VOFS, VSS) <+ (V(VOFS, VSS) - v_ofs) / r_ofs;
        I(IREF, VSS) <+ V(IREF, VSS) / r_ref;
        I(VCC, VSS) <+ i_q;
    end
endmodule

// Limiter behavioural model
// Written by minshunt views limiter from ngspice runs of designs/limiter/limiter.spice at each
// corner and temperature (a 3.0 V and a 5.5 V source through 1 kOhm, and VREC held at
// 1.5 V and 2 V), and from designs/limiter/sizing.json. Do not edit.
//
// corner  temp  clamp 3.0 V  clamp 5.5 V  gate 3.0 V  gate 5.5 V  drawn at 2 V
// tt       -25  2.400646     2.402794     0.97900     1.23700     8.8933e-07
// tt        27  2.401071     2.403619     0.93838     1.23298     9.2127e-07
// tt       125  2.401963     2.405297     0.86144     1.22882     9.8867e-07
// ss       -25  2.401074     2.403366     1.03597     1.30208     7.6517e-07
// ss        27  2.401529     2.404243     0.99583     1.29935     7.9362e-07
// ss       125  2.402488     2.406000     0.91970     1.29748     8.4989e-07
// ff       -25  2.400226     2.402225     0.92170     1.17145     1.0559e-06
// ff        27  2.400609     2.402987     0.88061     1.16617     1.0924e-06
// ff       125  2.401432     2.404579     0.80281     1.15974     1.1777e-06
//
// Values that the model takes, fitted to the runs above:
// corner  temp  vos            gain           vt             k              gd             gb             vb0            gm
// tt       -25  -0.0037523008  240.22737      0.77664296     0.014608724    1.66845e-07    5.027424e-07   0.89477852     2.89188e-06
// tt        27  -0.0035225127  231.24176      0.70742241     0.011205728    1.66845e-07    5.015112e-07   0.8283817      2.49809e-06
// tt       125  -0.0029273637  220.38182      0.57369768     0.0072077323   1.66845e-07    5.02725e-07    0.69714078     2.03925e-06
// ss       -25  -0.0039242932  232.21204      0.82730764     0.013733365    1.451045e-07   4.366785e-07   0.91233619     2.46725e-06
// ss        27  -0.0036877711  223.66868      0.75795713     0.010558307    1.451045e-07   4.359593e-07   0.84528235     2.13728e-06
// ss       125  -0.0030310596  215.13235      0.62392632     0.0068175544   1.451045e-07   4.358561e-07   0.71589935     1.75319e-06
// ff       -25  -0.0035755977  249.87854      0.72577635     0.015588837    1.962475e-07   5.913457e-07   0.87807758     3.46257e-06
// ff        27  -0.0033622194  240.164        0.65669214     0.011926046    1.962475e-07   5.894087e-07   0.81252007     2.98122e-06
// ff       125  -0.0028230768  226.84099      0.52315766     0.0076348001   1.962475e-07   5.940219e-07   0.67809419     2.4222e-06
//
// The gate node g integrates 0.5 VREC - VREF - vos through gm into its own capacitance and
// output resistance gain / gm, and Cff couples fast changes of VREC onto it. The shunt draws
// k (g - vt)^2, the divider gd VREC, and the bias branch and amplifier gb (VREC - vb0) above
// vb0. Each value is quadratic in temperature through its fits at -25, 27 and 125 C; the
// parameter corner picks tt (0), ss (1) or ff (2).

`include "constants.vams"
`include "disciplines.vams"

module limiter(VREC, VREF, VSS);
    inout VREC, VREF, VSS;
    electrical VREC, VREF, VSS, g;

    parameter integer corner = 0 from [0:2];

    real t, vos, gain, vt, k, gd, gb, vb0, gm, ro, error, drive, overdrive;

    analog function real through;
        input t, cold, room, hot;
        real t, cold, room, hot;
        begin
            through = cold * (t - 27.0) * (t - 125.0) / (52.0 * 150.0)
                    - room * (t + 25.0) * (t - 125.0) / (52.0 * 98.0)
                    + hot * (t + 25.0) * (t - 27.0) / (150.0 * 98.0);
        end
    endfunction

    analog function real softplus;
        input x, scale;
        real x, scale;
        begin
            if (x / scale > 30.0)
                softplus = x;
            else
                softplus = scale * ln(1.0 + exp(x / scale));
        end
    endfunction

    analog begin
        t = $temperature - `P_CELSIUS0;
        case (corner)
            0: begin
                vos = through(t, -0.0037523008, -0.0035225127, -0.0029273637);
                gain = through(t, 240.22737, 231.24176, 220.38182);
                vt = through(t, 0.77664296, 0.70742241, 0.57369768);
                k = through(t, 0.014608724, 0.011205728, 0.0072077323);
                gd = through(t, 1.66845e-07, 1.66845e-07, 1.66845e-07);
                gb = through(t, 5.027424e-07, 5.015112e-07, 5.02725e-07);
                vb0 = through(t, 0.89477852, 0.8283817, 0.69714078);
                gm = through(t, 2.89188e-06, 2.49809e-06, 2.03925e-06);
            end
            1: begin
                vos = through(t, -0.0039242932, -0.0036877711, -0.0030310596);
                gain = through(t, 232.21204, 223.66868, 215.13235);
                vt = through(t, 0.82730764, 0.75795713, 0.62392632);
                k = through(t, 0.013733365, 0.010558307, 0.0068175544);
                gd = through(t, 1.451045e-07, 1.451045e-07, 1.451045e-07);
                gb = through(t, 4.366785e-07, 4.359593e-07, 4.358561e-07);
                vb0 = through(t, 0.91233619, 0.84528235, 0.71589935);
                gm = through(t, 2.46725e-06, 2.13728e-06, 1.75319e-06);
            end
            2: begin
                vos = through(t, -0.0035755977, -0.0033622194, -0.0028230768);
                gain = through(t, 249.87854, 240.164, 226.84099);
                vt = through(t, 0.72577635, 0.65669214, 0.52315766);
                k = through(t, 0.015588837, 0.011926046, 0.0076348001);
                gd = through(t, 1.962475e-07, 1.962475e-07, 1.962475e-07);
                gb = through(t, 5.913457e-07, 5.894087e-07, 5.940219e-07);
                vb0 = through(t, 0.87807758, 0.81252007, 0.67809419);
                gm = through(t, 3.46257e-06, 2.98122e-06, 2.4222e-06);
            end
        endcase

        // amplifier onto the gate, held between the rails as its output stage is
        ro = gain / gm;
        error = 0.5 * V(VREC, VSS) - V(VREF, VSS) - vos;
        drive = 1.32128e-07 * tanh(gm * error / 1.32128e-07);
        I(VSS, g) <+ drive;
        I(g, VSS) <+ V(g, VSS) / ro;
        I(g, VREC) <+ 1e-3 * softplus(V(g, VREC), 0.02);
        I(VSS, g) <+ 1e-3 * softplus(V(VSS, g), 0.02);

        // loop capacitors
        I(VREC, g) <+ ddt(7.27218e-12 * V(VREC, g));
        I(g, VSS) <+ ddt(5.52584e-12 * V(g, VSS));

        // shunt and the current of the rest of the cell
        overdrive = softplus(V(g, VSS) - vt, 0.05);
        I(VREC, VSS) <+ k * overdrive * overdrive + gd * V(VREC, VSS) + gb * softplus(V(VREC, VSS) - vb0, 0.02);
    end
endmodule

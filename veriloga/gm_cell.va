// behavioural model of gm_cell at one trim code, parameters from the cell's block simulations
`include "constants.vams"
`include "disciplines.vams"

module gm_cell_model(inp, inn, outp, outn, vcm);
    inout inp, inn, outp, outn, vcm;
    electrical inp, inn, outp, outn, vcm;
    electrical lag, noise;

    // transconductance i = gm v + a3 v^3 + a5 v^5, per side, leaving outp when inp is above inn
    parameter real gm = 60e-6 from (0:inf);
    parameter real a3 = 0;
    parameter real a5 = 0;
    // differential output conductance
    parameter real go = 1e-6 from [0:inf);
    // per side, to ground
    parameter real cin = 0 from [0:inf);
    parameter real cout = 0 from [0:inf);
    // excess phase of the cell
    parameter real fp = 1e9 from (0:inf);
    // output common mode held to vcm
    parameter real gcm = 100e-6 from (0:inf);
    // input-referred noise: white density (V^2/Hz) and flicker density at 1 Hz (V^2)
    parameter real sw = 0 from [0:inf);
    parameter real sf = 0 from [0:inf);

    real v, i;

    analog begin
        // the noise voltage appears across a 1 ohm branch
        I(noise) <+ V(noise);
        I(noise) <+ white_noise(sw, "white") + flicker_noise(sf, 1, "flicker");

        // one pole for the excess phase
        I(lag) <+ V(lag) - V(inp, inn) - V(noise);
        I(lag) <+ ddt(V(lag)) / (2 * `M_PI * fp);

        v = V(lag);
        i = gm * v + a3 * v * v * v + a5 * v * v * v * v * v;
        I(outn, outp) <+ i;
        I(outp, outn) <+ go * V(outp, outn);

        I(outp) <+ gcm * ((V(outp) + V(outn)) / 2 - V(vcm));
        I(outn) <+ gcm * ((V(outp) + V(outn)) / 2 - V(vcm));

        I(inp) <+ cin * ddt(V(inp));
        I(inn) <+ cin * ddt(V(inn));
        I(outp) <+ cout * ddt(V(outp));
        I(outn) <+ cout * ddt(V(outn));
    end
endmodule

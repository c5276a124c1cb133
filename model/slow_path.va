// Slow path of the SiPM readout channel

`include "disciplines.vams"

module slow_path(fire, pa, slow);
    input fire;
    output pa, slow;
    electrical fire, pa, slow;
    electrical pre, rise, shaped, x, y, u, z;

    // input charge for each volt at FIRE
    parameter real charge_per_volt = 44.06f from (0:inf);

    // gain setting: 1 high gain, 0 low gain
    (* type = "instance" *) parameter integer high_gain = 1 from [0:1];

    // preamplifier
    parameter real cf_high = 1p from (0:inf);
    parameter real rf_high = 200k from (0:inf);
    parameter real cf_low = 21p from (0:inf);
    parameter real rf_low = 105k from (0:inf);
    parameter real compression_high = 0 from (-inf:inf);
    parameter real compression_low = 0 from (-inf:inf);
    parameter real tau_rise1 = 10n from [0:inf);
    parameter real tau_rise2 = 10n from [0:inf);

    // pole-zero network
    parameter real tau_zero_high = 200n from (0:inf);
    parameter real tau_pole_high = 45n from (0:inf);
    parameter real tau_zero_low = 2.2u from (0:inf);
    parameter real tau_pole_low = 55n from (0:inf);

    // low-pass shaper
    parameter real shaper_gain = 0.87 from (0:inf);
    parameter real tau_shape = 30n from (0:inf);
    parameter real q_shape = 0.5 from (0:inf);
    parameter real tau_out = 0 from [0:inf);
    parameter real baseline = 0.5;

    // internal nodes carry volts through a unit conductance
    parameter real unit = 1m from (0:inf);

    real cf, rf, compression, tau_zero, tau_pole;

    analog begin
        cf = high_gain ? cf_high : cf_low;
        rf = high_gain ? rf_high : rf_low;
        compression = high_gain ? compression_high : compression_low;
        tau_zero = high_gain ? tau_zero_high : tau_zero_low;
        tau_pole = high_gain ? tau_pole_high : tau_pole_low;

        // charge into Cf, Rf decay: cf dv/dt + v/rf = dq/dt
        I(pre) <+ ddt(cf * V(pre)) + V(pre) / rf - charge_per_volt * ddt(V(fire));

        // rise, two real poles
        I(rise) <+ unit * (V(rise) - V(pre)) + ddt(unit * tau_rise1 * V(rise));
        I(shaped) <+ unit * (V(shaped) - V(rise)) + ddt(unit * tau_rise2 * V(shaped));

        // output compression: v (1 + c v)
        V(pa) <+ V(shaped) + compression * V(shaped) * V(shaped);

        // pole-zero: tau_pole dx/dt + x = (tau_pole / tau_zero) (v + tau_zero dv/dt)
        I(x) <+ unit * (V(x) - tau_pole / tau_zero * V(pa))
              + ddt(unit * tau_pole * (V(x) - V(pa)));

        // low pass: tau^2 y'' + (tau/q) y' + y = gain x, with u = tau y'
        I(u) <+ unit * V(u) - ddt(unit * tau_shape * V(y));
        I(y) <+ unit * (V(y) + V(u) / q_shape - shaper_gain * V(x)) + ddt(unit * tau_shape * V(u));

        // output pole: tau_out z' + z = y
        I(z) <+ unit * (V(z) - V(y)) + ddt(unit * tau_out * V(z));

        V(slow) <+ baseline + V(z);
    end
endmodule

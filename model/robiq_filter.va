// robiq filter model

`include "constants.vams"
`include "disciplines.vams"

// Each section is the complex pole of its two lossy integrators, in time
// normalised to the IF, tau = 1 / (2 pi f_if):
//   tau dy_i/dt = -a x_i - sigma y_i - shift y_q
//   tau dy_q/dt = -a x_q - sigma y_q + shift y_i
// so that y = y_i + j y_q follows tau dy/dt = (-sigma + j shift) y - a x.
// sigma and shift are the nominal pole in units of f_if times (1 + error),
// and a sets the section's gain at +f_if. The minus on a is the inversion of
// the integrators. The narrow mode halves each pole's damping and its shift
// from f_if, which halves the bandwidth at the same centre.

module robiq_filter(inip, inin, inqp, inqn, outip, outin, outqp, outqn);
    inout inip, inin, inqp, inqn, outip, outin, outqp, outqn;
    electrical inip, inin, inqp, inqn, outip, outin, outqp, outqn;

    // section states, differential volts
    electrical a2i, a2q, a1i, a1q, b2i, b2q, b1i, b1q;

    parameter real f_if = 2e6 from (0:inf);

    // Butterworth poles shifted to the IF, in units of f_if
    parameter real sigma_a = 0.19134 from (0:inf);
    parameter real sigma_b = 0.46194 from (0:inf);
    parameter real shift_a2 = 1.46194;
    parameter real shift_a1 = 0.53806;
    parameter real shift_b2 = 1.19134;
    parameter real shift_b1 = 0.80866;

    // the same poles in the narrow mode
    parameter real narrow = 0 from [0:1];
    parameter real sigma_a_narrow = 0.095671 from (0:inf);
    parameter real sigma_b_narrow = 0.23097 from (0:inf);
    parameter real shift_a2_narrow = 1.23097;
    parameter real shift_a1_narrow = 0.76903;
    parameter real shift_b2_narrow = 1.09567;
    parameter real shift_b1_narrow = 0.90433;

    // fitted errors and gains at +f_if
    parameter real a2_sigma_error = 0 from (-1:inf);
    parameter real a2_shift_error = 0;
    parameter real a2_gain = 1;
    parameter real a1_sigma_error = 0 from (-1:inf);
    parameter real a1_shift_error = 0;
    parameter real a1_gain = 1;
    parameter real b2_sigma_error = 0 from (-1:inf);
    parameter real b2_shift_error = 0;
    parameter real b2_gain = 1;
    parameter real b1_sigma_error = 0 from (-1:inf);
    parameter real b1_shift_error = 0;
    parameter real b1_gain = 1;

    real tau;
    real sigma_a_mode, sigma_b_mode, shift_a2_mode, shift_a1_mode, shift_b2_mode, shift_b1_mode;
    real a2_sigma, a2_shift, a2_input;
    real a1_sigma, a1_shift, a1_input;
    real b2_sigma, b2_shift, b2_input;
    real b1_sigma, b1_shift, b1_input;
    real xi, xq, common;

    analog begin
        tau = 1 / (2 * `M_PI * f_if);

        // nominal poles of the mode
        if (narrow > 0.5) begin
            sigma_a_mode = sigma_a_narrow;
            sigma_b_mode = sigma_b_narrow;
            shift_a2_mode = shift_a2_narrow;
            shift_a1_mode = shift_a1_narrow;
            shift_b2_mode = shift_b2_narrow;
            shift_b1_mode = shift_b1_narrow;
        end else begin
            sigma_a_mode = sigma_a;
            sigma_b_mode = sigma_b;
            shift_a2_mode = shift_a2;
            shift_a1_mode = shift_a1;
            shift_b2_mode = shift_b2;
            shift_b1_mode = shift_b1;
        end

        // fitted poles
        a2_sigma = sigma_a_mode * (1 + a2_sigma_error);
        a2_shift = shift_a2_mode * (1 + a2_shift_error);
        a1_sigma = sigma_a_mode * (1 + a1_sigma_error);
        a1_shift = shift_a1_mode * (1 + a1_shift_error);
        b2_sigma = sigma_b_mode * (1 + b2_sigma_error);
        b2_shift = shift_b2_mode * (1 + b2_shift_error);
        b1_sigma = sigma_b_mode * (1 + b1_sigma_error);
        b1_shift = shift_b1_mode * (1 + b1_shift_error);

        // input gains from the gains at +f_if
        a2_input = a2_gain * sqrt(a2_sigma * a2_sigma + (1 - a2_shift) * (1 - a2_shift));
        a1_input = a1_gain * sqrt(a1_sigma * a1_sigma + (1 - a1_shift) * (1 - a1_shift));
        b2_input = b2_gain * sqrt(b2_sigma * b2_sigma + (1 - b2_shift) * (1 - b2_shift));
        b1_input = b1_gain * sqrt(b1_sigma * b1_sigma + (1 - b1_shift) * (1 - b1_shift));

        // differential inputs
        xi = V(inip, inin);
        xq = V(inqp, inqn);
        common = (V(inip) + V(inin) + V(inqp) + V(inqn)) / 4;

        // section A2
        I(a2i) <+ tau * ddt(V(a2i)) + a2_input * xi + a2_sigma * V(a2i) + a2_shift * V(a2q);
        I(a2q) <+ tau * ddt(V(a2q)) + a2_input * xq + a2_sigma * V(a2q) - a2_shift * V(a2i);

        // section A1
        I(a1i) <+ tau * ddt(V(a1i)) + a1_input * V(a2i) + a1_sigma * V(a1i) + a1_shift * V(a1q);
        I(a1q) <+ tau * ddt(V(a1q)) + a1_input * V(a2q) + a1_sigma * V(a1q) - a1_shift * V(a1i);

        // section B2
        I(b2i) <+ tau * ddt(V(b2i)) + b2_input * V(a1i) + b2_sigma * V(b2i) + b2_shift * V(b2q);
        I(b2q) <+ tau * ddt(V(b2q)) + b2_input * V(a1q) + b2_sigma * V(b2q) - b2_shift * V(b2i);

        // section B1
        I(b1i) <+ tau * ddt(V(b1i)) + b1_input * V(b2i) + b1_sigma * V(b1i) + b1_shift * V(b1q);
        I(b1q) <+ tau * ddt(V(b1q)) + b1_input * V(b2q) + b1_sigma * V(b1q) - b1_shift * V(b1i);

        // outputs about the input common mode
        V(outip) <+ common + V(b1i) / 2;
        V(outin) <+ common - V(b1i) / 2;
        V(outqp) <+ common + V(b1q) / 2;
        V(outqn) <+ common - V(b1q) / 2;
    end
endmodule

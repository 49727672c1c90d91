// Rebrin: timed real-number model of the channel-select filter.
//
// A leapfrog of the doubly terminated third-order ladder, written as its three state equations.
// Every quantity is differential: v_k is the voltage across node k (XkP - XkN); a current is the one
// into the P pin, the N pin taking its negative. In the low range:
//
//   C1 dv1/dt = i_in - (g + g_mix + g/A1) v1 - g v2      int1: mixer in, own pair terminates it
//   C2 dv2/dt = g v1 - (g/A2) v2 - g v3                  int2: crossed pair of int1 in, int3 back
//   C3 dv3/dt = g v2 - (g + g/A3) v3                     int3: crossed pair of int2 in, own pair
//   i_out     = 2 k_out v3                               I(OUTP) - I(OUTN), signal part
//
// g is the unit transconductance of an output pair, C_k the node's capacitance (ladder capacitor,
// device and wiring parasitics), A_k the integrator's DC current gain, so that g/A_k is what is left
// of the node's conductance, g_mix the mixer's 200 kohm across the input pins, and k_out the output
// stage's transconductance. RANGE = 1 turns on a twin of every device: g, g/A_k and k_out double,
// while C_k and g_mix stay.
//
// The states advance by a fourth-order Runge-Kutta step of STEP_NS, with i_in held over the step.
`timescale 1ns / 1ps

module rebrin_model #(
    parameter real G_UNIT = 35.0e-6,  // A/V, low range
    parameter real C1 = 9.0e-12,      // F
    parameter real C2 = 7.6e-12,      // F
    parameter real C3 = 6.9e-12,      // F
    parameter real A1 = 370.0,
    parameter real A2 = 370.0,
    parameter real A3 = 370.0,
    parameter real G_MIX = 5.0e-6,    // A/V: 200 kohm across the pins
    parameter real K_OUT = 70.0e-6,   // A/V, low range
    parameter real STEP_NS = 1.0
) (
    input  real  i_in,      // the mixer's Norton current into INP and out of INN (A)
    input  logic range_hi,  // RANGE pin
    output real  i_out      // I(OUTP) - I(OUTN) less the bias (A)
);

  real v1 = 0.0, v2 = 0.0, v3 = 0.0;

  // the right-hand sides of the state equations, at twin scale s (1 low range, 2 high range)
  function automatic real dv1(input real s, input real x1, input real x2, input real current);
    dv1 = (current - (s * G_UNIT + G_MIX + s * G_UNIT / A1) * x1 - s * G_UNIT * x2) / C1;
  endfunction

  function automatic real dv2(input real s, input real x1, input real x2, input real x3);
    dv2 = (s * G_UNIT * x1 - (s * G_UNIT / A2) * x2 - s * G_UNIT * x3) / C2;
  endfunction

  function automatic real dv3(input real s, input real x2, input real x3);
    dv3 = (s * G_UNIT * x2 - (s * G_UNIT + s * G_UNIT / A3) * x3) / C3;
  endfunction

  always begin : integrate
    real s, h, current;
    real k1a, k1b, k1c, k2a, k2b, k2c, k3a, k3b, k3c, k4a, k4b, k4c;
    #(STEP_NS);
    s = range_hi ? 2.0 : 1.0;
    h = STEP_NS * 1.0e-9;
    current = i_in;
    k1a = dv1(s, v1, v2, current);
    k1b = dv2(s, v1, v2, v3);
    k1c = dv3(s, v2, v3);
    k2a = dv1(s, v1 + h / 2 * k1a, v2 + h / 2 * k1b, current);
    k2b = dv2(s, v1 + h / 2 * k1a, v2 + h / 2 * k1b, v3 + h / 2 * k1c);
    k2c = dv3(s, v2 + h / 2 * k1b, v3 + h / 2 * k1c);
    k3a = dv1(s, v1 + h / 2 * k2a, v2 + h / 2 * k2b, current);
    k3b = dv2(s, v1 + h / 2 * k2a, v2 + h / 2 * k2b, v3 + h / 2 * k2c);
    k3c = dv3(s, v2 + h / 2 * k2b, v3 + h / 2 * k2c);
    k4a = dv1(s, v1 + h * k3a, v2 + h * k3b, current);
    k4b = dv2(s, v1 + h * k3a, v2 + h * k3b, v3 + h * k3c);
    k4c = dv3(s, v2 + h * k3b, v3 + h * k3c);
    v1 = v1 + h / 6 * (k1a + 2 * k2a + 2 * k3a + k4a);
    v2 = v2 + h / 6 * (k1b + 2 * k2b + 2 * k3b + k4b);
    v3 = v3 + h / 6 * (k1c + 2 * k2c + 2 * k3c + k4c);
    i_out = 2.0 * s * K_OUT * v3;
  end

endmodule

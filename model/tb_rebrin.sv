// Rebrin: the model's test bench. It drives rebrin_model with the mixer's Norton current and prints
// what the project's measurements read (benches/model.py).
//
//   MODE 0, sweep: a sine at F_REF, then at PPD points a decade from F_MIN to F_MAX; at each it lets
//   the filter settle, correlates I(OUTP) - I(OUTN) with the input over whole periods, and prints
//   "point f_hz=... mag_db=... phase_deg=..." (gain and phase against the Norton current).
//   MODE 1, step: 1 uA from 5 us on; prints "step t_us=... out_ua=..." every 10 ns for 20 us.
//
// Every model parameter passes through; iverilog -P sets them at compile time.
`timescale 1ns / 1ps

module tb_rebrin;
  parameter real G_UNIT = 35.0e-6;
  parameter real C1 = 9.0e-12;
  parameter real C2 = 7.6e-12;
  parameter real C3 = 6.9e-12;
  parameter real A1 = 370.0;
  parameter real A2 = 370.0;
  parameter real A3 = 370.0;
  parameter real G_MIX = 5.0e-6;
  parameter real K_OUT = 70.0e-6;
  parameter real STEP_NS = 1.0;
  parameter integer MODE = 0;
  parameter integer RANGE = 0;
  parameter real F_REF = 10.0e3;
  parameter real F_MIN = 100.0e3;
  parameter real F_MAX = 5.0e6;
  parameter integer PPD = 40;
  parameter real SETTLE_NS = 20000.0;   // 40 time constants of the slowest pole at 670 kHz
  parameter real WINDOW_NS = 10000.0;   // at least this long, and at least four periods

  localparam real PI = 3.14159265358979323846;
  localparam real AMPLITUDE = 1.0e-9;

  real  i_in = 0.0;
  real  i_out;
  logic range_hi = (RANGE != 0);

  rebrin_model #(
      .G_UNIT(G_UNIT), .C1(C1), .C2(C2), .C3(C3), .A1(A1), .A2(A2), .A3(A3),
      .G_MIX(G_MIX), .K_OUT(K_OUT), .STEP_NS(STEP_NS)
  ) dut (
      .i_in(i_in), .range_hi(range_hi), .i_out(i_out)
  );

  // one point of the sweep: settle, then correlate over whole periods
  task automatic measure(input real f);
    real w, period_ns, start, stop, t, in_phase, quadrature, gain, phase;
    w = 2.0 * PI * f;
    period_ns = 1.0e9 / f;
    start = $realtime + ((SETTLE_NS > 2.0 * period_ns) ? SETTLE_NS : 2.0 * period_ns);
    stop = start + period_ns * $ceil(((WINDOW_NS > 4.0 * period_ns) ? WINDOW_NS : 4.0 * period_ns) / period_ns);
    in_phase = 0.0;
    quadrature = 0.0;
    while ($realtime < stop) begin
      t = ($realtime + STEP_NS / 2.0) * 1.0e-9;   // the model holds i_in over the step: take its middle
      i_in = AMPLITUDE * $sin(w * t);
      #(STEP_NS);
      if ($realtime > start) begin
        t = $realtime * 1.0e-9;
        in_phase += i_out * $sin(w * t) * STEP_NS;
        quadrature += i_out * $cos(w * t) * STEP_NS;
      end
    end
    gain = 2.0 / (stop - start) * $sqrt(in_phase * in_phase + quadrature * quadrature) / AMPLITUDE;
    phase = $atan2(quadrature, in_phase) * 180.0 / PI;
    $display("point f_hz=%.9e mag_db=%.9e phase_deg=%.9e", f, 20.0 * $log10(gain), phase);
  endtask

  initial begin : run
    integer k, points;
    if (MODE == 0) begin
      measure(F_REF);
      points = $rtoi($floor(PPD * $log10(F_MAX / F_MIN) + 0.5));
      for (k = 0; k <= points; k++) measure(F_MIN * 10.0 ** (k * 1.0 / PPD));
    end else begin
      #(5000.0);
      i_in = 1.0e-6;
      for (k = 0; k < 2000; k++) begin
        $display("step t_us=%.6f out_ua=%.9e", $realtime * 1.0e-3, i_out * 1.0e6);
        #(10.0);
      end
    end
    $finish;
  end

endmodule

// Model against the transistors at tt

`timescale 1ns / 1ps

module tb_model_tt;

  // Sign-off run at tt on the extracted core (ac bench)
  localparam real TRANSISTOR_FO = 59.09e3;
  localparam real TRANSISTOR_Q  = 2.043;

  // Tolerances: the model_fo row's 5% on fo, and 5% on Q
  localparam real FO_TOLERANCE = 0.05;
  localparam real Q_TOLERANCE  = 0.05;

  // Input noise of 1 pA/rtHz through a second-order low-pass of noise bandwidth pi fo Q / 2
  localparam real NOISE_DENSITY = 1e-12;

  real iin = 1e-6;
  real iout, iout_noisy;
  real fo, q;
  real sum_square;
  real noise_rms;
  int failures = 0;

  ilotra_lpf_model dut (.iin(iin), .supply_ripple(0.0), .trim(3'b000), .iout(iout));
  ilotra_lpf_model #(.SEED(7)) noisy (.iin(1e-6), .supply_ripple(0.0), .trim(3'b000), .iout(iout_noisy));

  `include "step_ringing.svh"

  initial begin
    $display("tb_model_tt: step response of the model at its tt parameters");
    measure_ringing(1e-6, 0.2e-6, fo, q);
    $display("tb_model_tt: fo %.3f kHz against %.3f, Q %.4f against %.3f", fo / 1e3, TRANSISTOR_FO / 1e3, q,
             TRANSISTOR_Q);
    if ($abs(fo / TRANSISTOR_FO - 1.0) > FO_TOLERANCE) begin
      $display("FAIL: fo %.3f kHz is more than %.0f%% from the transistors", fo / 1e3, 100 * FO_TOLERANCE);
      failures++;
    end
    if ($abs(q / TRANSISTOR_Q - 1.0) > Q_TOLERANCE) begin
      $display("FAIL: Q %.4f is more than %.0f%% from the transistors", q, 100 * Q_TOLERANCE);
      failures++;
    end

    // Check the noise of a second model against its density
    $display("tb_model_tt: output noise at %.1f pA/rtHz", NOISE_DENSITY * 1e12);
    // The record spans about 400 correlation times of the Q = 2 ring, so a fixed seed lands well
    // inside 10%, and a density off by a factor of 2 moves the rms by 41%.
    noise_rms = NOISE_DENSITY * $sqrt(3.14159265 / 2.0 * fo * q);
    noisy.noise_density = NOISE_DENSITY;
    #1000;
    sum_square = 0.0;
    repeat (40000) begin
      #100;
      sum_square += (iout_noisy - 1e-6) ** 2;
    end
    $display("tb_model_tt: noise %.3f nA rms against %.3f", $sqrt(sum_square / 40000) * 1e9, noise_rms * 1e9);
    if ($abs($sqrt(sum_square / 40000) / noise_rms - 1.0) > 0.10) begin
      $display("FAIL: model noise is more than 10%% from its density");
      failures++;
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule

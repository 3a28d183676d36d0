// Ilotra low-pass filter model

`timescale 1ns / 1ps

module ilotra_lpf_model #(
  parameter real STEP_NS = 2.0,
  parameter int  SEED    = 1
) (
  input  real        iin,
  input  real        supply_ripple,
  input  logic [2:0] trim,
  output real        iout
);

  // State space of the core, in units of Io
  localparam real A = 0.5;
  localparam real B = 1.0;
  localparam real C = 1.5;

  // Smallest state current, in units of Io
  localparam real STATE_FLOOR = 1e-3;

  // Block parameters at tt, from the model bench (signoff sim, extracted core); plusargs set
  // each corner's own, and noise_density comes from the noise budget
  real io            = 1.00176e-6;
  real ut            = 26.4133e-3;
  real c1            = 100.873e-12;
  real c2            = 100.775e-12;
  real core_factor   = 0.993298;
  real psrr_gain     = 3.06392e-9;
  real psrr_cap      = 20.988e-15;
  real noise_density = 0.0;
  real io_ratio [0:7];

  real x1, x2;
  real tau1, tau2;
  real io_trimmed;
  real noise;
  real ripple_last;
  real ripple_slope;
  int  seed = SEED;
  bit  settled = 0;
  bit  warned = 0;

  // Read the corner's parameters
  initial begin
    real value;
    io_ratio = '{1.0, 1.07429, 1.16132, 1.26297, 0.782129, 0.826856, 0.877427, 0.9343};
    void'($value$plusargs("io=%g", io));
    void'($value$plusargs("ut=%g", ut));
    void'($value$plusargs("c1=%g", c1));
    void'($value$plusargs("c2=%g", c2));
    void'($value$plusargs("core_factor=%g", core_factor));
    void'($value$plusargs("psrr_gain=%g", psrr_gain));
    void'($value$plusargs("psrr_cap=%g", psrr_cap));
    void'($value$plusargs("noise_density=%g", noise_density));
    for (int code = 0; code < 8; code++)
      if ($value$plusargs($sformatf("io_ratio_%0d=%%g", code), value))
        io_ratio[code] = value;
  end

  // Integrate at a fixed step
  // x2 takes the new x1 (semi-implicit Euler), which keeps the ringing of a Q = 2 pair from
  // growing with the step.
  always #(STEP_NS) begin
    real step;
    step = STEP_NS * 1e-9;

    if ($isunknown(trim)) begin
      if (!warned) $warning("ilotra_lpf_model: trim is unknown, the nominal code is used");
      warned = 1;
      io_trimmed = io * io_ratio[0];
    end else begin
      io_trimmed = io * io_ratio[trim];
    end
    tau1 = c1 * ut / (core_factor * io_trimmed);
    tau2 = c2 * ut / (core_factor * io_trimmed);

    if (!settled) begin
      x2 = iin / (C - A * B);
      x1 = B * x2;
      ripple_last = supply_ripple;
      settled = 1;
    end

    // Draw the noise at the input
    // The filter shapes it as it shapes the signal, and the DC gain is 1, so the budget's
    // low-frequency output density is the input density.
    noise = 0.0;
    if (noise_density > 0.0)
      noise = noise_density * $sqrt(1.0 / (2.0 * step)) * $dist_normal(seed, 0, 1000000) * 1e-6;

    x1 = x1 + step * (A * x1 - C * x2 + iin + noise) / tau1;
    x2 = x2 + step * (x1 - B * x2) / tau2;

    // Hold the states above zero
    // Ix1 and Ix2 are collector currents, so the core clips where a linear state would pass zero.
    // This is the model's only large-signal term: near fo at m above about 0.35, x1 reaches it.
    if (x1 < STATE_FLOOR * io_trimmed) x1 = STATE_FLOOR * io_trimmed;
    if (x2 < STATE_FLOOR * io_trimmed) x2 = STATE_FLOOR * io_trimmed;

    ripple_slope = (supply_ripple - ripple_last) / step;
    ripple_last = supply_ripple;

    iout = x2 + psrr_gain * supply_ripple + psrr_cap * ripple_slope;
  end

endmodule

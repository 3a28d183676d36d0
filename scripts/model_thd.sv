// Model tone record

`timescale 1ns / 1ps

module model_thd;

  parameter real STEP_NS = 2.0;

  real frequency = 10e3;
  real modulation = 0.44;
  real idc = 1e-6;
  int settle_periods = 10;
  int record_periods = 8;
  int samples_per_period = 256;
  string record = "model_thd_record.txt";

  real iin = 1e-6;
  real iout;
  int file;

  ilotra_lpf_model #(.STEP_NS(STEP_NS)) dut (.iin(iin), .supply_ripple(0.0), .trim(3'b000), .iout(iout));

  // Drive the tone at the model's step
  always #(STEP_NS) iin = idc * (1.0 + modulation * $sin(2.0 * 3.14159265358979 * frequency * $realtime * 1e-9));

  initial begin
    real period_ns;
    void'($value$plusargs("frequency=%g", frequency));
    void'($value$plusargs("modulation=%g", modulation));
    void'($value$plusargs("settle_periods=%d", settle_periods));
    void'($value$plusargs("record=%s", record));
    period_ns = 1e9 / frequency;

    // Settle, then sample whole periods
    $display("model_thd: %.1f kHz at m = %.2f, step %.1f ns", frequency / 1e3, modulation, STEP_NS);
    #(settle_periods * period_ns);
    file = $fopen(record, "w");
    if (file == 0) $fatal(1, "model_thd: cannot write %s", record);
    repeat (record_periods * samples_per_period) begin
      #(period_ns / samples_per_period);
      $fwrite(file, "%.9e\n", iout);
    end
    $fclose(file);
    $finish;
  end

endmodule

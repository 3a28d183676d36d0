// Trim register around the model

`timescale 1ns / 1ps

module tb_trim;

  // Each step up in code must raise fo by 3% to 12%; the model's codes step by 5.7% to 8.8%
  localparam real STEP_LOW  = 1.03;
  localparam real STEP_HIGH = 1.12;

  logic clk = 0;
  logic rst_n = 1;
  logic write_enable = 0;
  logic [2:0] write_data = 3'b000;
  logic [2:0] trim;
  real iin = 1e-6;
  real iout;
  real fo, q, fo_last;
  int failures = 0;

  ilotra_trim register (.clk(clk), .rst_n(rst_n), .write_enable(write_enable), .write_data(write_data), .trim(trim));
  ilotra_lpf_model filter (.iin(iin), .supply_ripple(0.0), .trim(trim), .iout(iout));

  `include "step_ringing.svh"

  always #50 clk = ~clk;

  task automatic check_reset_value(input string when);
    if ($isunknown(trim)) begin
      $display("FAIL: trim is %b %s", trim, when);
      failures++;
    end else if (trim !== 3'b000) begin
      $display("FAIL: trim is %b %s, not 000", trim, when);
      failures++;
    end
  endtask

  task automatic write_code(input logic [2:0] code);
    @(negedge clk);
    write_data = code;
    write_enable = 1;
    @(negedge clk);
    write_enable = 0;
    write_data = ~code;
  endtask

  initial begin
    // Reset with writes offered, then after release
    $display("tb_trim: reset test");
    write_enable = 1;
    write_data = 3'b011;
    #20 rst_n = 0;
    #1 check_reset_value("in reset");
    repeat (3) @(posedge clk);
    #1 check_reset_value("in reset with a write offered");
    write_enable = 0;
    @(negedge clk) rst_n = 1;
    repeat (3) @(posedge clk);
    #1 check_reset_value("after reset");

    // Write every code from -4 to +3 and time the model at each
    $display("tb_trim: every code from -4 to +3");
    fo_last = 0.0;
    for (int value = -4; value <= 3; value++) begin
      write_code(3'(value));
      #1;
      if (trim !== 3'(value)) begin
        $display("FAIL: wrote %b, trim is %b", 3'(value), trim);
        failures++;
      end
      measure_ringing(1e-6, 0.2e-6, fo, q);
      $display("tb_trim: code %0d (%b): fo %.3f kHz, Q %.4f", value, trim, fo / 1e3, q);
      if (fo <= 0.0) begin
        $display("FAIL: no ringing to time at code %0d", value);
        failures++;
      end else if (fo_last > 0.0 && (fo / fo_last < STEP_LOW || fo / fo_last > STEP_HIGH)) begin
        $display("FAIL: code %0d moves fo by %.4f from the code below, outside %.2f to %.2f", value, fo / fo_last,
                 STEP_LOW, STEP_HIGH);
        failures++;
      end
      fo_last = fo;
    end

    // Hold the code while no write is strobed
    write_data = 3'b100;
    repeat (4) @(posedge clk);
    #1;
    if (trim !== 3'b011) begin
      $display("FAIL: trim moved to %b with no write", trim);
      failures++;
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule

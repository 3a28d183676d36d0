// Ilotra trim register

module ilotra_trim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       write_enable,
  input  logic [2:0] write_data,
  output logic [2:0] trim
);

  // Hold the code, nominal 000 from reset
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      trim <= 3'b000;
    else if (write_enable)
      trim <= write_data;

endmodule

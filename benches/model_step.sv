// Ilotra model step response

`timescale 1ns / 1ps

module model_step;

  real iin = 0.0;
  real iout;
  real io = 1e-6;
  logic [2:0] trim = 3'b000;
  string record = "model_step.txt";
  int file;

  ilotra_lpf_model dut (.iin(iin), .supply_ripple(0.0), .trim(trim), .iout(iout));

  // Step Iin from Io to 1.2 Io after 20 us, and write 300 us of output
  initial begin
    void'($value$plusargs("io=%g", io));
    void'($value$plusargs("record=%s", record));
    iin = io;
    file = $fopen(record, "w");
    if (file == 0) $fatal(1, "cannot write %s", record);
    $fdisplay(file, "time iout");
    fork
      #20000 iin = 1.2 * io;
      repeat (30000) #10 $fdisplay(file, "%.6e %.9e", $realtime * 1e-9, iout);
    join
    $fclose(file);
    $display("model step record written to %s", record);
    $finish;
  end

endmodule

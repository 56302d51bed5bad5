`timescale 1ns/1ps

// sar_logic as the adc bench runs it inside ngspice: the same ports, and a log
// of the codes and the calibration words for benches/adc.py to read
module adc_logic (
  input  logic        clk, rst_n, comp,
  output logic [12:0] hi, lo,
  output logic        sample_in, sample_top, pump,
  output logic [9:0]  data,
  output logic        valid, ready, cal_fault
);
  sar_logic core (.*);

  logic ready_logged = 1'b0;

  always @(negedge clk) begin
    // flushed at once, so that a log being followed shows each code as it lands
    if (valid) begin
      $display("signet code %0d at %0.3f ns", data, $realtime);
      $fflush;
    end
    if (ready && !ready_logged) begin
      ready_logged <= 1'b1;
      $display("signet words %0d %0d %0d %0d fault %0d",
               $signed(core.delta7), $signed(core.delta8), $signed(core.delta9),
               $signed(core.delta10), cal_fault);
      $fflush;
    end
  end

  always @(posedge ready) begin
    $display("signet ready at %0.3f ns", $realtime);
    $fflush;
  end
endmodule

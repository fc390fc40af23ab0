// Shift of the first kept conversions after reset, for each column strap
`timescale 1ns / 1ps

module shift_order_tb;

  localparam real HALF_PERIOD = 15.625;
  localparam int CYCLES = 32;
  localparam int KEPT = 9;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [1:0] col_phase = 2'd0;
  logic       comp = 1'b0;

  logic       sel_b, rst_b, shs, shr, az, peq, cds, comp_clk, valid;
  logic [2:0] msb, code;
  logic [7:0] therm;
  logic [3:0] shift;

  column_controller dut (.*);

  always #(HALF_PERIOD) clk = !clk;

  // Toggle comp so that the codes are not all the same
  always @(posedge clk) comp <= !comp;

  initial begin
    for (int phase = 0; phase < 3; phase++) begin
      rst_n = 1'b0;
      col_phase = phase[1:0];
      repeat (3) @(negedge clk);
      rst_n = 1'b1;

      // The first conversion is discarded, so valid rises at the end of the
      // second. We sample half a conversion after each update.
      @(posedge valid);
      repeat (CYCLES / 2) @(negedge clk);
      for (int conversion = 0; conversion < KEPT; conversion++) begin
        $display("col_phase %0d conversion %0d shift %0d", phase, conversion, shift);
        repeat (CYCLES) @(negedge clk);
      end
    end
    $finish;
  end

  // Guard against a controller that never raises valid
  initial begin
    #(2 * HALF_PERIOD * CYCLES * (KEPT + 4) * 3);
    $display("timeout");
    $finish;
  end

endmodule

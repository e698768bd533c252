`timescale 1ns / 1ps

module tb_reset;

  localparam time Period = 1000ns;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [7:0]  temp_code = 8'd90;
  logic        wr_en = 1'b0;
  logic [3:0]  wr_addr = 4'd0;
  logic [18:0] wr_data = 19'd0;
  logic [7:0]  r0_code;
  logic [10:0] tap_code;
  logic [2:0]  segment;
  logic        table_valid;

  segment_ctrl dut (.*);

  always #(Period / 2) clk = ~clk;

  int unknowns = 0;
  int passed = 0;
  int failed = 0;

  task automatic sample(input string where);
    logic [22:0] outputs_now;
    int count;
    outputs_now = {table_valid, segment, r0_code, tap_code};
    count = 0;
    for (int i = 0; i < 23; i++)
      if ($isunknown(outputs_now[i])) count++;
    unknowns += count;
    if (count == 0 && outputs_now === {1'b0, 3'd3, 8'd128, 11'd1024}) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s: outputs %b (%0d unknown bits) at %0d ns", where, outputs_now, count, $time);
    end
  endtask

  // Outputs start unknown, so sampling begins at the first assertion.
  initial begin
    #2300ns rst_n = 1'b0;
    #1ns sample("right after reset assertion");
    repeat (3) begin
      @(posedge clk) #1ns sample("clock edge in reset");
      @(negedge clk) #1ns sample("falling edge in reset");
    end
    #200ns rst_n = 1'b1;
    repeat (40) begin
      @(posedge clk) #1ns sample("clock edge after release");
      @(negedge clk) #1ns sample("falling edge after release");
    end

    #300ns rst_n = 1'b0;
    #1ns sample("right after a second assertion");
    @(posedge clk) #1ns sample("clock edge in the second reset");
    #600ns rst_n = 1'b1;
    repeat (20) begin
      @(posedge clk) #1ns sample("clock edge after the second release");
    end

    $display("%0d passed, %0d failed", passed, failed);
    $display("reset_test_unknowns = %0d", unknowns);
    $finish(0);
  end

endmodule

// Simulation wrapper that loads a segment table into segment_ctrl for ngspice d_cosim.
`timescale 1ns / 1ps

// d_cosim maps the first node of each port list to the most significant bit:
// din  = {clk, rst_n, temp_code[7:0]}
// dout = {table_valid, segment[2:0], r0_code[7:0], tap_code[10:0]}
module lawseg_cosim (
    input  logic [9:0]  din,
    output logic [22:0] dout
);

  logic        clk, rst_n;
  logic [7:0]  temp_code;
  logic        wr_en;
  logic [3:0]  wr_addr;
  logic [18:0] wr_data;
  logic [7:0]  r0_code;
  logic [10:0] tap_code;
  logic [2:0]  segment;
  logic        table_valid;

  assign {clk, rst_n, temp_code} = din;
  assign dout = {table_valid, segment, r0_code, tap_code};

  segment_ctrl controller (.*);

  // TABLE FILE

  logic [18:0] table_words [14];
  logic        table_loaded;
  string       table_file;

  // Another file can be named with +table+PATH in sim_args. The usual
  // +table=PATH form is avoided because ngspice reads the equals sign in a
  // model line as a parameter expression. A missing or short file leaves the
  // controller without a table, so the bench sees table_valid low.
  initial begin
    if (!$value$plusargs("table+%s", table_file)) table_file = "table.hex";
    $readmemh(table_file, table_words);
    table_loaded = 1'b1;
    for (int i = 0; i < 13; i++)
      if ($isunknown(table_words[i])) table_loaded = 1'b0;
    if (!table_loaded)
      $display("lawseg_cosim: %s is missing or holds fewer than 13 words, no table loaded", table_file);
  end

  // TABLE LOADER

  // The loader leaves reset on the same clock as the controller, so the
  // first write lands on the controller's first active edge.
  logic [1:0] load_sync;
  logic [3:0] load_index;
  logic       loading;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      load_sync  <= 2'b00;
      load_index <= 4'd0;
    end else begin
      load_sync <= {load_sync[0], 1'b1};
      if (loading) load_index <= load_index + 4'd1;
    end

  assign loading = load_sync[1] && table_loaded && (load_index < 4'd14);

  always_comb begin
    wr_en   = loading;
    wr_addr = 4'd0;
    wr_data = 19'd0;
    if (loading) begin
      if (load_index < 4'd7) begin
        wr_addr = load_index;
        wr_data = table_words[load_index];
      end else if (load_index < 4'd13) begin
        wr_addr = load_index + 4'd1;
        wr_data = table_words[load_index];
      end else begin
        wr_addr = 4'd15;
      end
    end
  end

endmodule

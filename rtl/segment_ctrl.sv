// Segment controller that presents the trim code pair of the active temperature interval.
`timescale 1ns / 1ps

module segment_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  temp_code,
    input  logic        wr_en,
    input  logic [3:0]  wr_addr,
    input  logic [18:0] wr_data,
    output logic [7:0]  r0_code,
    output logic [10:0] tap_code,
    output logic [2:0]  segment,
    output logic        table_valid
);

  localparam logic [7:0]  DefaultR0    = 8'd128;
  localparam logic [10:0] DefaultTap   = 11'd1024;
  localparam logic [2:0]  StartSegment = 3'd3;
  localparam logic [2:0]  LastSegment  = 3'd6;
  localparam logic [7:0]  BoundaryMin  = 8'd24;   // -40 C
  localparam logic [7:0]  BoundaryMax  = 8'd189;  // 125 C
  localparam int          TapStepMax   = 10;

  // RESET SYNCHRONISER

  logic [1:0] rst_sync;
  logic       rst_core_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};

  assign rst_core_n = rst_sync[1];

  // WRITE DECODE

  logic write_pair, write_boundary, commit;

  assign write_pair     = wr_en && (wr_addr <= 4'd6);
  assign write_boundary = wr_en && (wr_addr >= 4'd8) && (wr_addr <= 4'd13);
  assign commit         = wr_en && (wr_addr == 4'd15);

  // TABLE

  logic [6:0][7:0]  pair_r0;
  logic [6:0][10:0] pair_tap;
  logic [5:0][7:0]  boundary;
  logic [6:0]       pair_written;
  logic [5:0]       boundary_written;

  always_ff @(posedge clk or negedge rst_core_n)
    if (!rst_core_n) begin
      pair_r0          <= '0;
      pair_tap         <= '0;
      boundary         <= '0;
      pair_written     <= '0;
      boundary_written <= '0;
    end else if (write_pair) begin
      pair_r0[wr_addr[2:0]]      <= wr_data[18:11];
      pair_tap[wr_addr[2:0]]     <= wr_data[10:0];
      pair_written[wr_addr[2:0]] <= 1'b1;
    end else if (write_boundary) begin
      boundary[wr_addr[2:0]]         <= wr_data[7:0];
      boundary_written[wr_addr[2:0]] <= 1'b1;
    end

  // COMMIT CHECK

  logic table_ok;

  always_comb begin
    table_ok = (&pair_written) && (&boundary_written);
    for (int i = 0; i < 6; i++)
      if (boundary[i] < BoundaryMin || boundary[i] > BoundaryMax) table_ok = 1'b0;
    for (int i = 1; i < 6; i++)
      if (boundary[i] <= boundary[i-1]) table_ok = 1'b0;
  end

  // Any table write drops the table until the next accepted commit, so the
  // presented pair never comes from a half-written table.
  always_ff @(posedge clk or negedge rst_core_n)
    if (!rst_core_n)                      table_valid <= 1'b0;
    else if (commit)                      table_valid <= table_ok;
    else if (write_pair || write_boundary) table_valid <= 1'b0;

  // INTERVAL TRACKING

  logic [7:0] boundary_above, boundary_below;
  logic       step_up, step_down;

  always_comb begin
    boundary_above = 8'd0;
    boundary_below = 8'd0;
    for (int i = 0; i < 6; i++) begin
      if (segment == 3'(i))     boundary_above = boundary[i];
      if (segment == 3'(i + 1)) boundary_below = boundary[i];
    end
  end

  assign step_up   = (segment != LastSegment) && (temp_code >= boundary_above);
  assign step_down = (segment != 3'd0) &&
                     ({1'b0, temp_code} + 9'd2 <= {1'b0, boundary_below});

  always_ff @(posedge clk or negedge rst_core_n)
    if (!rst_core_n)       segment <= StartSegment;
    else if (!table_valid) segment <= StartSegment;
    else if (step_up)      segment <= segment + 3'd1;
    else if (step_down)    segment <= segment - 3'd1;

  // WALK TARGET

  logic [7:0]  target_r0;
  logic [10:0] target_tap;

  always_comb begin
    target_r0  = DefaultR0;
    target_tap = DefaultTap;
    if (table_valid)
      for (int i = 0; i < 7; i++)
        if (segment == 3'(i)) begin
          target_r0  = pair_r0[i];
          target_tap = pair_tap[i];
        end
  end

  // WALK STEP

  logic        r0_up, tap_up;
  logic [7:0]  r0_distance, r0_share;
  logic [10:0] tap_distance;
  logic [3:0]  tap_step;

  assign r0_up        = target_r0 > r0_code;
  assign r0_distance  = r0_up ? target_r0 - r0_code : r0_code - target_r0;
  assign r0_share     = (r0_distance == 8'd0) ? 8'd1 : r0_distance;
  assign tap_up       = target_tap > tap_code;
  assign tap_distance = tap_up ? target_tap - tap_code : tap_code - target_tap;

  // The tap step is min(10, ceil(tap_distance / r0_share)). It equals the
  // number of j in 0..9 with tap_distance > j * r0_share, which needs only
  // constant multiples and compares instead of a divider.
  always_comb begin
    tap_step = 4'd0;
    for (int j = 0; j < TapStepMax; j++)
      if ({1'b0, tap_distance} > 12'(j) * {4'd0, r0_share}) tap_step = 4'(j + 1);
  end

  // WALK PACING

  logic [2:0] pace;
  logic       walk_tick;

  always_ff @(posedge clk or negedge rst_core_n)
    if (!rst_core_n) pace <= 3'd0;
    else             pace <= pace + 3'd1;

  assign walk_tick = (pace == 3'd7);

  // PRESENTED PAIR

  always_ff @(posedge clk or negedge rst_core_n)
    if (!rst_core_n) begin
      r0_code  <= DefaultR0;
      tap_code <= DefaultTap;
    end else if (walk_tick) begin
      if (r0_distance != 8'd0)
        r0_code <= r0_up ? r0_code + 8'd1 : r0_code - 8'd1;
      if (tap_distance != 11'd0)
        tap_code <= tap_up ? tap_code + 11'(tap_step) : tap_code - 11'(tap_step);
    end

endmodule

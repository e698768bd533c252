`timescale 1ns / 1ps

module tb_segment_ctrl;

  localparam time Period = 1000ns;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [7:0]  temp_code = 8'd100;
  logic        wr_en = 1'b0;
  logic [3:0]  wr_addr = 4'd0;
  logic [18:0] wr_data = 19'd0;
  logic [7:0]  r0_code;
  logic [10:0] tap_code;
  logic [2:0]  segment;
  logic        table_valid;

  segment_ctrl dut (.*);

  always #(Period / 2) clk = ~clk;

  // RESULT COUNTERS

  int    passed = 0;
  int    failed = 0;
  int    reset_unknowns = 0;
  bit    reset_seen = 1'b0;
  int    cycle = 0;
  string case_name = "power-up";

  function automatic void check(bit ok, string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL [%s] %s at %0d ns", case_name, what, $time);
    end
  endfunction

  function automatic int unknown_bits();
    logic [22:0] outputs_now;
    int count;
    outputs_now = {table_valid, segment, r0_code, tap_code};
    count = 0;
    for (int i = 0; i < 23; i++)
      if ($isunknown(outputs_now[i])) count++;
    return count;
  endfunction

  function automatic void count_unknowns(string where);
    int count;
    count = unknown_bits();
    reset_unknowns += count;
    check(count == 0, $sformatf("%0d unknown output bits %s", count, where));
  endfunction

  function automatic string outputs_text();
    return $sformatf("(%0d, %0d) segment %0d valid %0b", r0_code, tap_code, segment, table_valid);
  endfunction

  // REFERENCE MODEL

  int ref_sync;
  bit ref_valid;
  int ref_r0, ref_tap, ref_segment, ref_pace;
  int ref_pair_r0 [7];
  int ref_pair_tap [7];
  int ref_boundary [6];
  bit ref_written [16];

  function automatic void ref_reset();
    ref_valid   = 1'b0;
    ref_r0      = 128;
    ref_tap     = 1024;
    ref_segment = 3;
    ref_pace    = 0;
    for (int i = 0; i < 7; i++) begin
      ref_pair_r0[i]  = 0;
      ref_pair_tap[i] = 0;
    end
    for (int i = 0; i < 6; i++) ref_boundary[i] = 0;
    for (int i = 0; i < 16; i++) ref_written[i] = 1'b0;
  endfunction

  function automatic bit ref_table_ok();
    for (int address = 0; address < 14; address++)
      if (address != 7 && !ref_written[address]) return 1'b0;
    for (int i = 0; i < 6; i++)
      if (ref_boundary[i] < 24 || ref_boundary[i] > 189) return 1'b0;
    for (int i = 1; i < 6; i++)
      if (ref_boundary[i] <= ref_boundary[i-1]) return 1'b0;
    return 1'b1;
  endfunction

  function automatic int sign(int value);
    return (value > 0) ? 1 : (value < 0) ? -1 : 0;
  endfunction

  function automatic int magnitude(int value);
    return (value < 0) ? -value : value;
  endfunction

  function automatic void ref_clock();
    int temperature, address, data;
    int next_r0, next_tap, next_segment;
    int target_r0, target_tap, r0_delta, tap_delta, share, step;
    bit next_valid;

    temperature  = temp_code;
    address      = wr_addr;
    data         = wr_data;
    next_r0      = ref_r0;
    next_tap     = ref_tap;
    next_segment = ref_segment;
    next_valid   = ref_valid;

    if (!ref_valid)
      next_segment = 3;
    else if (ref_segment < 6 && temperature >= ref_boundary[ref_segment])
      next_segment = ref_segment + 1;
    else if (ref_segment > 0 && temperature + 2 <= ref_boundary[ref_segment - 1])
      next_segment = ref_segment - 1;

    if (ref_pace == 7) begin
      target_r0  = ref_valid ? ref_pair_r0[ref_segment] : 128;
      target_tap = ref_valid ? ref_pair_tap[ref_segment] : 1024;
      r0_delta   = target_r0 - ref_r0;
      tap_delta  = target_tap - ref_tap;
      share      = (r0_delta == 0) ? 1 : magnitude(r0_delta);
      step       = (magnitude(tap_delta) + share - 1) / share;
      if (step > 10) step = 10;
      next_r0  = ref_r0 + sign(r0_delta);
      next_tap = ref_tap + sign(tap_delta) * step;
    end

    if (wr_en) begin
      if (address <= 6) begin
        ref_pair_r0[address]  = data >> 11;
        ref_pair_tap[address] = data & 11'h7ff;
        ref_written[address]  = 1'b1;
        next_valid = 1'b0;
      end else if (address >= 8 && address <= 13) begin
        ref_boundary[address - 8] = data & 8'hff;
        ref_written[address] = 1'b1;
        next_valid = 1'b0;
      end else if (address == 15) begin
        next_valid = ref_table_ok();
      end
    end

    ref_r0      = next_r0;
    ref_tap     = next_tap;
    ref_segment = next_segment;
    ref_valid   = next_valid;
    ref_pace    = (ref_pace + 1) % 8;
  endfunction

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ref_sync = 0;
      ref_reset();
    end else if (ref_sync < 2) begin
      ref_sync++;
      ref_reset();
    end else begin
      ref_clock();
    end
  end

  // CLOCK-BY-CLOCK COMPARISON

  bit monitor_armed = 1'b0;
  int last_r0, last_tap, last_segment, last_change_cycle;
  bit last_valid;

  always @(negedge rst_n) begin
    reset_seen    = 1'b1;
    monitor_armed = 1'b0;
  end

  always @(posedge clk) begin
    cycle++;
    #(Period / 10);
    if (reset_seen) begin
      count_unknowns("after the clock edge");
      check(r0_code === 8'(ref_r0) && tap_code === 11'(ref_tap) &&
            segment === 3'(ref_segment) && table_valid === ref_valid,
            $sformatf("outputs %s differ from reference (%0d, %0d) segment %0d valid %0b",
                      outputs_text(), ref_r0, ref_tap, ref_segment, ref_valid));

      if (unknown_bits() == 0) begin
        if (monitor_armed) begin
          if (r0_code != last_r0 || tap_code != last_tap) begin
            check(magnitude(int'(r0_code) - last_r0) <= 1,
                  $sformatf("r0_code moved from %0d to %0d in one step", last_r0, r0_code));
            check(magnitude(int'(tap_code) - last_tap) <= 10,
                  $sformatf("tap_code moved from %0d to %0d in one step", last_tap, tap_code));
            if (last_change_cycle >= 0)
              check((cycle - last_change_cycle) % 8 == 0,
                    $sformatf("pair changed %0d clocks after the previous step", cycle - last_change_cycle));
            last_change_cycle = cycle;
          end
          if (last_valid && table_valid)
            check(magnitude(int'(segment) - last_segment) <= 1,
                  $sformatf("segment moved from %0d to %0d in one clock", last_segment, segment));
        end else begin
          monitor_armed     = 1'b1;
          last_change_cycle = -1;
        end
        last_r0      = r0_code;
        last_tap     = tap_code;
        last_segment = segment;
        last_valid   = table_valid;
      end
    end
  end

  // STIMULUS HELPERS

  int table_r0 [7];
  int table_tap [7];
  int table_boundary [6];
  int walk_r0 [32];
  int walk_tap [32];
  int walk_length;

  function automatic void normal_table();
    table_r0[0] = 124;  table_tap[0] = 1100;
    table_r0[1] = 126;  table_tap[1] = 1060;
    table_r0[2] = 127;  table_tap[2] = 969;
    table_r0[3] = 128;  table_tap[3] = 1024;
    table_r0[4] = 131;  table_tap[4] = 1044;
    table_r0[5] = 131;  table_tap[5] = 1007;
    table_r0[6] = 135;  table_tap[6] = 1200;
    table_boundary[0] = 39;   // -25 C
    table_boundary[1] = 64;   // 0 C
    table_boundary[2] = 89;   // 25 C
    table_boundary[3] = 119;  // 55 C
    table_boundary[4] = 149;  // 85 C
    table_boundary[5] = 174;  // 110 C
  endfunction

  // Called just after a falling clock edge, returns just after the next one.
  task automatic write_word(input int address, input int data);
    wr_en   = 1'b1;
    wr_addr = 4'(address);
    wr_data = 19'(data);
    @(negedge clk);
    wr_en   = 1'b0;
    wr_addr = 4'd0;
    wr_data = 19'd0;
  endtask

  task automatic write_pair(input int index);
    write_word(index, (table_r0[index] << 11) | table_tap[index]);
  endtask

  task automatic write_boundary(input int index);
    write_word(8 + index, table_boundary[index]);
  endtask

  task automatic commit();
    write_word(15, 19'h5a5a5);
  endtask

  // Writes every entry whose address bit is clear in skip_mask.
  task automatic write_table(input int skip_mask);
    for (int i = 0; i < 7; i++)
      if (!skip_mask[i]) write_pair(i);
    for (int i = 0; i < 6; i++)
      if (!skip_mask[8 + i]) write_boundary(i);
  endtask

  task automatic clocks(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic apply_reset();
    #(Period / 3);
    rst_n = 1'b0;
    #1ns;
    count_unknowns("right after reset assertion");
    check(r0_code === 8'd128 && tap_code === 11'd1024 && segment === 3'd3 && table_valid === 1'b0,
          $sformatf("outputs %s right after reset assertion", outputs_text()));
    clocks(3);
    #(Period / 5);
    rst_n = 1'b1;
    clocks(4);
  endtask

  task automatic expect_outputs(input int r0, input int tap, input int seg, input bit valid, input string what);
    check(r0_code === 8'(r0) && tap_code === 11'(tap) && segment === 3'(seg) && table_valid === valid,
          $sformatf("%s: outputs %s, expected (%0d, %0d) segment %0d valid %0b",
                    what, outputs_text(), r0, tap, seg, valid));
  endtask

  task automatic settle(input int r0, input int tap, input int seg, input bit valid, input string what);
    int count;
    count = 0;
    while (count < 400 && !(r0_code === 8'(r0) && tap_code === 11'(tap) && segment === 3'(seg))) begin
      @(negedge clk);
      count++;
    end
    clocks(16);
    expect_outputs(r0, tap, seg, valid, what);
  endtask

  task automatic set_temperature(input int code);
    temp_code = 8'(code);
  endtask

  task automatic wait_first_step(input string what);
    int count, start_r0, start_tap;
    count     = 0;
    start_r0  = r0_code;
    start_tap = tap_code;
    while (count < 12 && r0_code == start_r0 && tap_code == start_tap) begin
      @(negedge clk);
      count++;
    end
    check(count < 12, $sformatf("%s did not start", what));
    check(r0_code === 8'(walk_r0[0]) && tap_code === 11'(walk_tap[0]),
          $sformatf("%s step 0: pair (%0d, %0d), expected (%0d, %0d)", what,
                    r0_code, tap_code, walk_r0[0], walk_tap[0]));
  endtask

  function automatic void walk_add(input int r0, input int tap);
    walk_r0[walk_length]  = r0;
    walk_tap[walk_length] = tap;
    walk_length++;
  endfunction

  // Follows the walk step by step, compares every step with walk_r0/walk_tap
  // and checks that the steps are exactly eight clocks apart.
  task automatic expect_walk(input string what, input int first = 0);
    int seen, idle, last_step, previous_r0, previous_tap;
    seen         = first;
    idle         = 0;
    last_step    = -1;
    previous_r0  = r0_code;
    previous_tap = tap_code;
    while (seen < walk_length && idle < 12) begin
      @(negedge clk);
      if (r0_code != previous_r0 || tap_code != previous_tap) begin
        check(r0_code === 8'(walk_r0[seen]) && tap_code === 11'(walk_tap[seen]),
              $sformatf("%s step %0d: pair (%0d, %0d), expected (%0d, %0d)", what, seen,
                        r0_code, tap_code, walk_r0[seen], walk_tap[seen]));
        if (last_step >= 0)
          check(cycle - last_step == 8,
                $sformatf("%s step %0d came %0d clocks after the previous one", what, seen, cycle - last_step));
        last_step    = cycle;
        previous_r0  = r0_code;
        previous_tap = tap_code;
        seen++;
        idle = 0;
      end else begin
        idle++;
      end
    end
    check(seen == walk_length, $sformatf("%s stopped after %0d of %0d steps", what, seen, walk_length));
    clocks(24);
    check(r0_code == previous_r0 && tap_code == previous_tap,
          $sformatf("%s moved on past its target to (%0d, %0d)", what, r0_code, tap_code));
  endtask

  function automatic int static_segment_up(input int code);
    int count;
    count = 0;
    for (int i = 0; i < 6; i++)
      if (code >= table_boundary[i]) count++;
    return count;
  endfunction

  function automatic int static_segment_down(input int code);
    int count;
    count = 0;
    for (int i = 0; i < 6; i++)
      if (code >= table_boundary[i] - 1) count++;
    return count;
  endfunction

  task automatic expect_rejected(input string what);
    clocks(40);
    expect_outputs(128, 1024, 3, 1'b0, what);
  endtask

  // CASES

  initial begin
    @(negedge clk);
    normal_table();

    // RESET
    case_name = "reset";
    clocks(1);
    apply_reset();
    expect_outputs(128, 1024, 3, 1'b0, "defaults after reset release");
    set_temperature(0);
    clocks(40);
    expect_outputs(128, 1024, 3, 1'b0, "defaults hold without a table");

    // NORMAL TABLE AND WALKS
    case_name = "normal table";
    set_temperature(80);
    write_table(0);
    check(table_valid === 1'b0, "table_valid set before the commit");
    commit();
    expect_outputs(128, 1024, 3, 1'b1, "commit accepted, walk starts from interval 3");
    clocks(1);
    check(segment === 3'd2, $sformatf("segment %0d one clock after the commit at code 80", segment));

    case_name = "walk capped, r0 first";
    walk_length = 0;
    walk_add(127, 1014); walk_add(127, 1004); walk_add(127, 994);
    walk_add(127, 984);  walk_add(127, 974);  walk_add(127, 969);
    expect_walk("interval 3 to 2");

    case_name = "walk tap alone";
    set_temperature(89);
    walk_length = 0;
    walk_add(128, 979); walk_add(128, 989); walk_add(128, 999);
    walk_add(128, 1009); walk_add(128, 1019); walk_add(128, 1024);
    expect_walk("interval 2 to 3");

    case_name = "walk proportional";
    set_temperature(119);
    walk_length = 0;
    walk_add(129, 1031); walk_add(130, 1038); walk_add(131, 1044);
    expect_walk("interval 3 to 4");

    case_name = "walk same r0";
    set_temperature(149);
    walk_length = 0;
    walk_add(131, 1034); walk_add(131, 1024); walk_add(131, 1014); walk_add(131, 1007);
    expect_walk("interval 4 to 5");

    case_name = "walk long tap";
    set_temperature(174);
    walk_length = 0;
    walk_add(132, 1017); walk_add(133, 1027); walk_add(134, 1037); walk_add(135, 1047);
    for (int i = 0; i < 15; i++) walk_add(135, 1057 + 10 * i);
    walk_add(135, 1200);
    expect_walk("interval 5 to 6");

    case_name = "walk turned back";
    set_temperature(172);
    walk_length = 0;
    walk_add(134, 1190); walk_add(135, 1200);
    wait_first_step("walk from interval 6 to 5");
    set_temperature(174);
    expect_walk("interval 6 to 5 and back", 1);
    check(walk_length == 2 && r0_code === 8'd135 && tap_code === 11'd1200,
          $sformatf("turned walk ends at (%0d, %0d)", r0_code, tap_code));

    case_name = "walk retargeted";
    set_temperature(100);
    settle(128, 1024, 3, 1'b1, "settled in interval 3");
    set_temperature(119);
    walk_length = 0;
    walk_add(129, 1031); walk_add(130, 1021); walk_add(131, 1011); walk_add(131, 1007);
    wait_first_step("walk from interval 3 to 4");
    set_temperature(149);
    expect_walk("interval 3 toward 4, then 5", 1);

    // SWEEP
    case_name = "sweep up";
    set_temperature(0);
    settle(124, 1100, 0, 1'b1, "code 0 settles in interval 0");
    for (int code = 0; code < 256; code++) begin
      set_temperature(code);
      clocks(10);
      check(segment === 3'(static_segment_up(code)),
            $sformatf("segment %0d at code %0d on the way up", segment, code));
    end
    case_name = "sweep down";
    for (int code = 255; code >= 0; code--) begin
      set_temperature(code);
      clocks(10);
      check(segment === 3'(static_segment_down(code)),
            $sformatf("segment %0d at code %0d on the way down", segment, code));
    end

    // CODES OUTSIDE THE TABLE
    case_name = "outside codes";
    set_temperature(255);
    settle(135, 1200, 6, 1'b1, "code 255");
    set_temperature(190);
    clocks(20);
    expect_outputs(135, 1200, 6, 1'b1, "code 190");
    set_temperature(0);
    settle(124, 1100, 0, 1'b1, "code 0");
    set_temperature(30);
    clocks(20);
    expect_outputs(124, 1100, 0, 1'b1, "code 30");
    set_temperature(200);
    settle(135, 1200, 6, 1'b1, "code 200");

    // HYSTERESIS
    case_name = "hysteresis at 119";
    set_temperature(110);
    settle(128, 1024, 3, 1'b1, "code 110");
    begin
      static int codes [10] = '{118, 119, 118, 117, 118, 119, 120, 118, 117, 116};
      static int expected [10] = '{3, 4, 4, 3, 3, 4, 4, 4, 3, 3};
      for (int i = 0; i < 10; i++) begin
        set_temperature(codes[i]);
        clocks(5);
        check(segment === 3'(expected[i]),
              $sformatf("segment %0d at code %0d, step %0d, expected %0d", segment, codes[i], i, expected[i]));
      end
    end
    case_name = "hysteresis at 39";
    set_temperature(30);
    settle(124, 1100, 0, 1'b1, "code 30");
    begin
      static int codes [6] = '{38, 39, 38, 37, 38, 39};
      static int expected [6] = '{0, 1, 1, 0, 0, 1};
      for (int i = 0; i < 6; i++) begin
        set_temperature(codes[i]);
        clocks(5);
        check(segment === 3'(expected[i]),
              $sformatf("segment %0d at code %0d, step %0d, expected %0d", segment, codes[i], i, expected[i]));
      end
    end

    // UNUSED ADDRESSES AND WRITES WHILE VALID
    case_name = "unused addresses";
    set_temperature(200);
    settle(135, 1200, 6, 1'b1, "code 200");
    write_word(7, 19'h7ffff);
    write_word(14, 19'h7ffff);
    clocks(20);
    expect_outputs(135, 1200, 6, 1'b1, "writes to 7 and 14 change nothing");

    case_name = "write while valid";
    write_pair(6);
    check(table_valid === 1'b0, "a table write leaves table_valid set");
    settle(128, 1024, 3, 1'b0, "pair walks back to the default");
    commit();
    check(table_valid === 1'b1, "commit after the rewrite refused");
    settle(135, 1200, 6, 1'b1, "table back in use");

    // REJECTED COMMIT AFTER A VALID TABLE
    case_name = "rejected after valid";
    set_temperature(0);
    settle(124, 1100, 0, 1'b1, "code 0");
    write_word(13, 190);
    commit();
    check(table_valid === 1'b0, "boundary 190 accepted");
    settle(128, 1024, 3, 1'b0, "default pair after the rejected commit");
    write_boundary(5);
    commit();
    check(table_valid === 1'b1, "repaired table refused");
    settle(124, 1100, 0, 1'b1, "repaired table");

    // RESET DURING A WALK
    case_name = "reset mid-walk";
    set_temperature(200);
    clocks(30);
    check(r0_code !== 8'd135 && r0_code !== 8'd124, "walk not under way");
    apply_reset();
    expect_outputs(128, 1024, 3, 1'b0, "defaults after a reset during a walk");
    commit();
    expect_rejected("commit with no writes after reset");

    // BAD TABLES
    case_name = "unwritten pair";
    set_temperature(0);
    apply_reset();
    write_table(1 << 2);
    write_word(7, 0);
    commit();
    expect_rejected("pair 2 never written");
    write_pair(2);
    commit();
    check(table_valid === 1'b1, "table refused once pair 2 is written");

    case_name = "unwritten boundary";
    apply_reset();
    write_table(1 << 11);
    write_word(14, 0);
    commit();
    expect_rejected("boundary 3 never written");
    write_boundary(3);
    commit();
    check(table_valid === 1'b1, "table refused once boundary 3 is written");

    case_name = "equal boundaries";
    apply_reset();
    table_boundary[3] = 89;
    write_table(0);
    commit();
    expect_rejected("boundaries 2 and 3 both 89");

    case_name = "decreasing boundaries";
    apply_reset();
    table_boundary[3] = 80;
    write_table(0);
    commit();
    expect_rejected("boundary 3 below boundary 2");

    case_name = "boundary 23";
    normal_table();
    apply_reset();
    table_boundary[0] = 23;
    write_table(0);
    commit();
    expect_rejected("boundary 0 at 23");

    case_name = "boundary 190";
    normal_table();
    apply_reset();
    table_boundary[5] = 190;
    write_table(0);
    commit();
    expect_rejected("boundary 5 at 190");

    case_name = "boundaries 1 to 6";
    apply_reset();
    for (int i = 0; i < 6; i++) table_boundary[i] = i + 1;
    write_table(0);
    commit();
    expect_rejected("boundaries 1, 2, 3, 4, 5, 6");

    case_name = "range ends accepted";
    normal_table();
    apply_reset();
    table_boundary[0] = 24;
    table_boundary[5] = 189;
    write_table(0);
    commit();
    check(table_valid === 1'b1, "boundaries 24 and 189 refused");
    set_temperature(23);
    settle(126, 1060, 1, 1'b1, "code 23 holds interval 1 on the way down from 3");
    set_temperature(22);
    settle(124, 1100, 0, 1'b1, "code 22 two below boundary 24");
    set_temperature(189);
    settle(135, 1200, 6, 1'b1, "code 189 on boundary 189");

    // SUMMARY
    clocks(4);
    $display("%0d passed, %0d failed", passed, failed);
    $display("failures = %0d", failed);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish(0);
  end

endmodule

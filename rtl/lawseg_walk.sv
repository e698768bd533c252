// Simulation wrapper that runs the table-loading controller from its own clock, reset and temperature schedule for ngspice d_cosim.
`timescale 1ns / 1ps

// dout = {table_valid, segment[2:0], r0_code[7:0], tap_code[10:0]}, first node most significant.
// The schedule comes from plusargs in nanoseconds and temperature codes, for example
// +clock+40000 +reset+42000 +up+108000 +down+138000 +home+91 +next+122. The +name+value form
// is used because ngspice reads an equals sign in a model line as a parameter expression.
module lawseg_walk (
    output logic [22:0] dout
);

  localparam int HalfPeriodNs = 500;  // 1 MHz housekeeping clock

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [7:0] temp_code = 8'd0;
  int         clock_ns, reset_ns, up_ns, down_ns, home_code, next_code;

  lawseg_cosim loader (.din({clk, rst_n, temp_code}), .dout);

  // SCHEDULE
  // The clock starts once the supplies and the reference have settled, and no event of this
  // model comes earlier. d_cosim cannot step back in time, and the analog solver rejects time
  // steps while the circuit starts up, so an event inside a rejected step is reported as a time
  // reversal.
  initial begin
    if (!$value$plusargs("clock+%d", clock_ns)) $fatal(1, "lawseg_walk: no +clock+NS");
    if (!$value$plusargs("reset+%d", reset_ns)) $fatal(1, "lawseg_walk: no +reset+NS");
    if (!$value$plusargs("up+%d", up_ns)) $fatal(1, "lawseg_walk: no +up+NS");
    if (!$value$plusargs("down+%d", down_ns)) $fatal(1, "lawseg_walk: no +down+NS");
    if (!$value$plusargs("home+%d", home_code)) $fatal(1, "lawseg_walk: no +home+CODE");
    if (!$value$plusargs("next+%d", next_code)) $fatal(1, "lawseg_walk: no +next+CODE");
    if (!(clock_ns < reset_ns && reset_ns < up_ns && up_ns < down_ns))
      $fatal(1, "lawseg_walk: the schedule must have clock < reset < up < down");
    temp_code = 8'(home_code);

    // Reset falls at time 0, so the controller's asynchronous reset acts before any clock, and
    // an event at 1 ns makes d_cosim, which has no input here, carry the default pair to the
    // macro at the start of the ramp.
    rst_n = 1'b0;
    #1;
    fork
      begin
        #(clock_ns - 1);
        forever #HalfPeriodNs clk = ~clk;
      end
      begin
        #(reset_ns - 1) rst_n = 1'b1;
        #(up_ns - reset_ns) temp_code = 8'(next_code);
        #(down_ns - up_ns) temp_code = 8'(home_code);
      end
    join
  end

endmodule

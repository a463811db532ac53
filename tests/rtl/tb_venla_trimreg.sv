`timescale 1ns / 1ps

// Self-checking bench of venla_trimreg against a cycle model of its
// specification: directed loads (every code with auxen both ways, strobes on
// back-to-back cycles, reset asserted in the middle of a load, a reset shorter
// than a cycle), then seeded random loads and resets. It prints
// "failures = N", the count of mismatches against the model, and
// "checks = N", the count of comparisons.
module tb_venla_trimreg;

  localparam real PERIOD_NS = 10.0;       // 100 MHz, the clock the flow closes
  localparam int RANDOM_CYCLES = 6000;
  localparam int RESET_ODDS = 48;         // one random reset in this many cycles
  localparam int MAX_REPORTED = 20;       // mismatch lines printed, then only counted

  // Reset values and the synchroniser's latency, from the specification:
  // the register clears at once when rst_n falls, and takes a load again from
  // the third rising edge after rst_n rises.
  localparam logic [2:0] T_RESET = 3'd4;
  localparam logic AUXEN_RESET = 1'b1;
  localparam int FIRST_LOAD_EDGE = 3;

  integer seed = 20261223;
  int failures = 0;
  int checks = 0;

  logic clk = 1'b0;
  logic rst_n;                      // unknown until the power-up reset below
  logic load = 1'b0;
  logic [2:0] t_in = 3'd0;
  logic auxen_in = 1'b0;
  logic [2:0] t;
  logic auxen;

  venla_trimreg dut (
      .clk(clk),
      .rst_n(rst_n),
      .load(load),
      .t_in(t_in),
      .auxen_in(auxen_in),
      .t(t),
      .auxen(auxen)
  );

  always #(PERIOD_NS / 2) clk = ~clk;

  // Reference model. Inputs change only at falling edges or between edges,
  // never at a rising one, so the model reads the values the register samples.
  logic [2:0] m_t = T_RESET;
  logic m_auxen = AUXEN_RESET;
  int m_edges = 0;                 // rising edges with rst_n high since release
  realtime last_rise = 0.0;
  realtime last_reset = 0.0;

  always @(negedge rst_n) begin
    m_t = T_RESET;
    m_auxen = AUXEN_RESET;
    m_edges = 0;
    last_reset = $realtime;
  end

  always @(posedge clk) begin
    last_rise = $realtime;
    if (rst_n !== 1'b1) begin
      m_edges = 0;
    end else begin
      m_edges = m_edges + 1;
      if (m_edges >= FIRST_LOAD_EDGE && load === 1'b1) begin
        m_t = t_in;
        m_auxen = auxen_in;
      end
    end
  end

  task automatic compare(input string where);
    checks = checks + 1;
    if (t !== m_t || auxen !== m_auxen) begin
      failures = failures + 1;
      if (failures <= MAX_REPORTED)
        $display("mismatch at %0.3f ns (%s): t = %b auxen = %b, model t = %b auxen = %b",
                 $realtime, where, t, auxen, m_t, m_auxen);
    end
  endtask

  // Compared after each rising edge, at each falling edge and just after each
  // reset assertion.
  always @(posedge clk) begin
    #(PERIOD_NS / 10);
    compare("after rise");
  end

  always @(negedge clk) compare("at fall");

  always @(negedge rst_n) begin
    #(PERIOD_NS / 100);
    compare("after reset");
  end

  // The outputs may move only at a rising edge or a reset assertion, all four
  // bits in the same time step.
  always @(t or auxen) begin
    checks = checks + 1;
    if ($realtime != last_rise && $realtime != last_reset) begin
      failures = failures + 1;
      if (failures <= MAX_REPORTED)
        $display("mismatch at %0.3f ns (output moved off a rising edge): t = %b auxen = %b",
                 $realtime, t, auxen);
    end
  end

  function automatic int below(input int n);
    below = $unsigned($random(seed)) % n;
  endfunction

  // Drives the inputs at the next falling edge; the next rising edge takes them.
  task automatic drive(input logic l, input logic [2:0] code, input logic aux);
    @(negedge clk);
    load = l;
    t_in = code;
    auxen_in = aux;
  endtask

  task automatic idle(input int cycles);
    repeat (cycles) drive(1'b0, 3'(below(8)), 1'(below(2)));
  endtask

  // Releases rst_n at this many ns after the next rising edge (kept clear of
  // both rising edges).
  task automatic release_after_rise(input real offset_ns);
    @(posedge clk);
    #(offset_ns);
    rst_n = 1'b1;
  endtask

  initial begin
    // power-up reset, released mid-cycle
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    release_after_rise(3.3);
    idle(4);

    // every code with auxen both ways, each a single strobe followed by idle
    // cycles whose data must not be taken
    for (int aux = 0; aux < 2; aux++)
      for (int code = 0; code < 8; code++) begin
        drive(1'b1, 3'(code), 1'(aux));
        idle(2);
      end

    // strobes on back-to-back cycles, each with new data, both directions
    for (int n = 0; n < 16; n++) drive(1'b1, 3'(n), 1'(n >> 3));
    for (int n = 15; n >= 0; n--) drive(1'b1, 3'(n), 1'(~n[0]));
    idle(3);

    // reset asserted in the middle of a load, before its rising edge: the
    // load is lost, and the strobe held high through the release is ignored
    // until the synchroniser lets go
    drive(1'b1, 3'd3, 1'b0);
    #(PERIOD_NS / 5);
    rst_n = 1'b0;
    drive(1'b1, 3'd5, 1'b0);
    release_after_rise(6.1);
    for (int n = 0; n < 5; n++) drive(1'b1, 3'(7 - n), 1'(n[0]));
    idle(2);

    // reset asserted just after the rising edge that took a load
    drive(1'b1, 3'd1, 1'b0);
    @(posedge clk);
    #(PERIOD_NS / 8);
    rst_n = 1'b0;
    drive(1'b1, 3'd6, 1'b0);
    release_after_rise(2.7);
    idle(3);

    // a reset pulse shorter than a cycle, inside a load
    drive(1'b1, 3'd2, 1'b0);
    #(PERIOD_NS / 10);
    rst_n = 1'b0;
    #(PERIOD_NS / 5);
    rst_n = 1'b1;
    repeat (4) drive(1'b1, 3'(below(8)), 1'(below(2)));
    idle(2);

    // seeded random loads, with resets asserted and released at random
    // offsets between rising edges
    for (int n = 0; n < RANDOM_CYCLES; n++) begin
      drive(1'(below(2)), 3'(below(8)), 1'(below(2)));
      if (below(RESET_ODDS) == 0) begin
        #(0.5 + 0.01 * below(400));             // 0.5 to 4.5 ns after the fall
        rst_n = 1'b0;
        repeat (below(4)) drive(1'(below(2)), 3'(below(8)), 1'(below(2)));
        release_after_rise(0.5 + 0.01 * below(900));
      end
    end
    idle(4);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule

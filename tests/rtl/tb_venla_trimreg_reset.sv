`timescale 1ns / 1ps

// Reset test of venla_trimreg from power-up, where every flip-flop and input
// is unknown. Instance a gets its reset with the clock stopped; instance b
// with the clock running and its strobe and data unknown. Each output bit is
// sampled during reset and for several cycles after the release with the
// strobe low, and every sample that is X or Z counts. It prints
// "unknowns = N" and "samples = N", the count of output bits sampled.
module tb_venla_trimreg_reset;

  localparam real PERIOD_NS = 10.0;

  int unknowns = 0;
  int samples = 0;

  // instance a: clock stopped until rst_n has fallen
  logic clk_a = 1'b0;
  logic run_a = 1'b0;
  logic rst_n_a;
  logic load_a;
  logic [2:0] t_in_a;
  logic auxen_in_a;
  logic [2:0] t_a;
  logic auxen_a;

  // instance b: clock running from the start
  logic clk_b = 1'b0;
  logic rst_n_b;
  logic load_b;
  logic [2:0] t_in_b;
  logic auxen_in_b;
  logic [2:0] t_b;
  logic auxen_b;

  venla_trimreg dut_a (
      .clk(clk_a),
      .rst_n(rst_n_a),
      .load(load_a),
      .t_in(t_in_a),
      .auxen_in(auxen_in_a),
      .t(t_a),
      .auxen(auxen_a)
  );

  venla_trimreg dut_b (
      .clk(clk_b),
      .rst_n(rst_n_b),
      .load(load_b),
      .t_in(t_in_b),
      .auxen_in(auxen_in_b),
      .t(t_b),
      .auxen(auxen_b)
  );

  always #(PERIOD_NS / 2) if (run_a) clk_a = ~clk_a;
  always #(PERIOD_NS / 2) clk_b = ~clk_b;

  task automatic sample(input logic [3:0] bits);
    for (int i = 0; i < 4; i++) begin
      samples = samples + 1;
      if (bits[i] === 1'bx || bits[i] === 1'bz) unknowns = unknowns + 1;
    end
  endtask

  initial begin
    // a: reset with no clock, then the clock starts with the strobe and data
    // still unknown, then the release with the strobe low
    #7.0;
    rst_n_a = 1'b0;
    #0.1;
    sample({t_a, auxen_a});
    run_a = 1'b1;
    repeat (3) begin
      @(negedge clk_a);
      sample({t_a, auxen_a});
    end
    load_a = 1'b0;
    #2.0;
    rst_n_a = 1'b1;
    repeat (8) begin
      @(negedge clk_a);
      sample({t_a, auxen_a});
    end
  end

  initial begin
    // b: five cycles of unknown state, reset asserted between edges, then the
    // release with the strobe low and the data still unknown
    repeat (5) @(posedge clk_b);
    #1.5;
    rst_n_b = 1'b0;
    #0.1;
    sample({t_b, auxen_b});
    repeat (3) begin
      @(negedge clk_b);
      sample({t_b, auxen_b});
    end
    load_b = 1'b0;
    #2.0;
    rst_n_b = 1'b1;
    repeat (8) begin
      @(negedge clk_b);
      sample({t_b, auxen_b});
    end
  end

  initial begin
    #(20 * PERIOD_NS);
    $display("samples = %0d", samples);
    $display("unknowns = %0d", unknowns);
    $finish(0);
  end

endmodule

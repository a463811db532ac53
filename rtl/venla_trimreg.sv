`timescale 1ns / 1ps

module venla_trimreg (
    input  logic       clk,       // controller's clock
    input  logic       rst_n,     // active low: asserted asynchronously, released through the synchroniser
    input  logic       load,      // strobe: takes t_in and auxen_in on the rising edge
    input  logic [2:0] t_in,      // new trim code
    input  logic       auxen_in,  // new auxiliary enable
    output logic [2:0] t,         // trim code to venla_trim (t2 t1 t0)
    output logic       auxen      // auxiliary enable to venla_trim
);

  // Reset value: code 4, the upper of the DAC's two middle codes, with auxen
  // high so that ST is biased before the controller writes its trimmed code.
  localparam logic [2:0] T_RESET = 3'd4;
  localparam logic AUXEN_RESET = 1'b1;

  // Reset synchroniser: both stages clear as soon as rst_n falls; the
  // release reaches rst_sync_n on the second rising edge after rst_n rises,
  // so the register's own reset recovery is timed against clk.
  logic rst_meta_n;
  logic rst_sync_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rst_meta_n <= 1'b0;
      rst_sync_n <= 1'b0;
    end else begin
      rst_meta_n <= 1'b1;
      rst_sync_n <= rst_meta_n;
    end
  end

  // The four bits share one enable and one edge, and drive the DAC straight
  // from their flip-flops, so it never sees a stray intermediate code.
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      t     <= T_RESET;
      auxen <= AUXEN_RESET;
    end else if (load) begin
      t     <= t_in;
      auxen <= auxen_in;
    end
  end

endmodule

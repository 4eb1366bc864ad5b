`timescale 1ns/1ps

// Unknown outputs of hacsa_bist through reset and after it, for the RTL or a netlist
module hacsa_bist_reset_tb;

  localparam int OUTPUT_BITS = 35;

  logic clk = 1'b0;
  logic rst_n;
  logic bist_start = 1'b0;
  logic bist_busy, bist_done, bist_fail;
  logic [6:0] bist_fail_addr;
  logic [7:0] bist_fail_data;
  logic user_ce = 1'b0;
  logic user_we = 1'b0;
  logic [6:0] user_addr = 7'd0;
  logic [7:0] user_d = 8'h00;
  logic sram_ce, sram_we;
  logic [6:0] sram_addr;
  logic [7:0] sram_d;

  // the macro's Q before its first read
  logic [7:0] sram_q = 8'bx;

  hacsa_bist bist (.*);

  wire [OUTPUT_BITS-1:0] outputs = {bist_busy, bist_done, bist_fail, bist_fail_addr, bist_fail_data,
                                    sram_ce, sram_we, sram_addr, sram_d};

  int unknown = 0;
  int edges = 0;

  function automatic int count_unknown(input logic [OUTPUT_BITS-1:0] value);
    int count = 0;
    for (int position = 0; position < OUTPUT_BITS; position++)
      if (value[position] !== 1'b0 && value[position] !== 1'b1)
        count++;
    return count;
  endfunction

  initial begin
    int reset_cycles, after_cycles;

    if (!$value$plusargs("reset_cycles=%d", reset_cycles) || !$value$plusargs("after_cycles=%d", after_cycles)) begin
      $display("error: needs +reset_cycles=N and +after_cycles=N");
      $finish;
    end

    // Reset goes low at 1 ns, so every register sees an edge on rst_n.
    #1 rst_n = 1'b0;
    #9;
    fork
      forever #10 clk = !clk;
    join_none

    // Each edge is checked 1 ns after it, once the outputs have settled.
    repeat (2 * (reset_cycles + after_cycles)) begin
      @(clk);
      #1;
      edges++;
      unknown += count_unknown(outputs);
      if (edges == 2 * reset_cycles)
        rst_n = 1'b1;
    end

    $display("edges = %0d", edges);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule

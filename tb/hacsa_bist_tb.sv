`timescale 1ns/1ps

// Self-test runs of hacsa_bist on the macro view, one planted fault a run
module hacsa_bist_tb;

  localparam int MAX_CYCLES = 6000;
  localparam int MARCH_READS = 4 * 128 * 5;
  localparam int MARCH_WRITES = 4 * 128 * 5;
  localparam logic [6:0] USER_ADDRESS = 7'd9;
  localparam logic [7:0] USER_DATA = 8'ha5;
  localparam int FIELDS = 9;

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
  logic [7:0] sram_d, sram_q;

  logic [3:0] fault = 4'd0;
  logic [6:0] aggressor_address = 7'd0;
  logic [2:0] aggressor_bit = 3'd0;
  logic [6:0] victim_address = 7'd0;
  logic [2:0] victim_bit = 3'd0;
  logic fault_value = 1'b0;

  always #10 clk = !clk;

  hacsa_bist bist (.*);

  hacsa_macro_faulty memory (
      .CLK(clk),
      .CE(sram_ce),
      .WE(sram_we),
      .A(sram_addr),
      .D(sram_d),
      .Q(sram_q),
      .fault(fault),
      .aggressor_address(aggressor_address),
      .aggressor_bit(aggressor_bit),
      .victim_address(victim_address),
      .victim_bit(victim_bit),
      .fault_value(fault_value)
  );

  // accesses made by a run
  int reads, writes;

  always @(posedge clk) begin
    if (bist_busy === 1'b1 && sram_ce === 1'b1) begin
      if (sram_we === 1'b1)
        writes++;
      else
        reads++;
    end
  end

  task automatic power_up();
    for (int word = 0; word < 128; word++)
      memory.macro.memory[word] = 8'bx;
  endtask

  // Inputs change 2 ns after a rising edge, as from a register on clk.
  task automatic after_rise();
    @(posedge clk);
    #2;
  endtask

  function automatic string hex(input logic [7:0] value);
    if (^value === 1'bx)
      return "x";
    return $sformatf("0x%02x", value);
  endfunction

  task automatic run_case(input int index, input int expect_fail, input int expect_address,
                          input int expect_data, output bit ok);
    int cycles;
    int violations_before;
    string verdict, address, data, handshake, user_port;

    power_up();
    violations_before = memory.macro.violations;
    reads = 0;
    writes = 0;
    user_ce = 1'b0;

    rst_n = 1'b0;
    repeat (3) after_rise();
    rst_n = 1'b1;
    after_rise();

    // A write held on the user port all through the run must not reach the macro.
    bist_start = 1'b1;
    after_rise();
    bist_start = 1'b0;
    if (bist_busy === 1'b1 && bist_done === 1'b0)
      handshake = "ok";
    else
      handshake = "bad";
    user_ce = 1'b1;
    user_we = 1'b1;
    user_addr = USER_ADDRESS;
    user_d = USER_DATA;

    cycles = 1;
    while (bist_done !== 1'b1 && cycles < MAX_CYCLES) begin
      after_rise();
      cycles++;
    end

    if (bist_done !== 1'b1)
      verdict = "timeout";
    else if (bist_fail === 1'b0)
      verdict = "pass";
    else if (bist_fail === 1'b1)
      verdict = "fail";
    else
      verdict = "unknown";
    if (bist_busy !== 1'b0)
      handshake = "bad";

    if (verdict == "fail") begin
      if (^bist_fail_addr === 1'bx)
        address = "x";
      else
        address = $sformatf("%0d", bist_fail_addr);
      data = hex(bist_fail_data);
    end else begin
      address = "-";
      data = "-";
    end

    // read the user's word back once the run has let it through
    user_port = "-";
    after_rise();
    user_we = 1'b0;
    after_rise();
    user_ce = 1'b0;
    after_rise();
    if (fault == 4'd0 && sram_q === USER_DATA)
      user_port = "ok";
    else if (fault == 4'd0)
      user_port = "bad";

    // verdict
    ok = 1'b1;
    if (expect_fail) begin
      if (verdict != "fail" || address != $sformatf("%0d", expect_address))
        ok = 1'b0;
      if (expect_data >= 0 && data != hex(expect_data[7:0]))
        ok = 1'b0;
    end else if (verdict != "pass") begin
      ok = 1'b0;
    end
    if (reads != MARCH_READS || writes != MARCH_WRITES)
      ok = 1'b0;
    if (memory.macro.violations != violations_before)
      ok = 1'b0;
    if (handshake != "ok" || user_port == "bad")
      ok = 1'b0;

    $display("case %0d %0s got %0s %0s %0s cycles %0d reads %0d writes %0d violations %0d handshake %0s user %0s",
             index, ok ? "ok" : "miss", verdict, address, data, cycles, reads, writes,
             memory.macro.violations - violations_before, handshake, user_port);
  endtask

  initial begin
    string plan;
    int file, fields, index, failures;
    int kind, aggressor, aggressor_position, victim, victim_position, value;
    int expect_fail, expect_address, expect_data;
    bit ok;

    if (!$value$plusargs("plan=%s", plan)) begin
      $display("error: no +plan=FILE");
      $finish;
    end
    file = $fopen(plan, "r");
    if (file == 0) begin
      $display("error: cannot open %s", plan);
      $finish;
    end

    // The first reset comes after time 0, so every register sees an edge on rst_n.
    #1;
    index = 0;
    failures = 0;
    forever begin
      fields = $fscanf(file, "%d %d %d %d %d %d %d %d %d\n", kind, aggressor, aggressor_position,
                       victim, victim_position, value, expect_fail, expect_address, expect_data);
      if (fields == -1)
        break;
      if (fields != FIELDS) begin
        $display("error: line %0d of %s has %0d fields", index + 1, plan, fields);
        $finish;
      end

      fault = kind[3:0];
      aggressor_address = aggressor[6:0];
      aggressor_bit = aggressor_position[2:0];
      victim_address = victim[6:0];
      victim_bit = victim_position[2:0];
      fault_value = value[0];

      run_case(index, expect_fail, expect_address, expect_data, ok);
      if (!ok)
        failures++;
      index++;
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule

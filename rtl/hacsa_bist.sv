// March C- self-test controller for the Hacsa macro.
// A start runs {w0} up(r0,w1) up(r1,w0) down(r0,w1) down(r1,w0) {r0} over all 128 words, once for
// each data background 00, 55, 33 and 0F, and keeps the address and word of the first read that
// differs from what was written. Every macro input leaves a falling-edge register, and each read
// is compared at the rising edge after the macro's own read edge.
// Outside a run, the user port reaches the macro through the same registers.

module hacsa_bist (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       bist_start,
    output logic       bist_busy,
    output logic       bist_done,
    output logic       bist_fail,
    output logic [6:0] bist_fail_addr,
    output logic [7:0] bist_fail_data,

    input  logic       user_ce,
    input  logic       user_we,
    input  logic [6:0] user_addr,
    input  logic [7:0] user_d,

    output logic       sram_ce,
    output logic       sram_we,
    output logic [6:0] sram_addr,
    output logic [7:0] sram_d,
    input  logic [7:0] sram_q
);

  // March elements
  localparam logic [2:0] WRITE_ZERO    = 3'd0;  // {w0}
  localparam logic [2:0] UP_ONE        = 3'd1;  // up(r0,w1)
  localparam logic [2:0] UP_ZERO       = 3'd2;  // up(r1,w0)
  localparam logic [2:0] DOWN_ONE      = 3'd3;  // down(r0,w1)
  localparam logic [2:0] DOWN_ZERO     = 3'd4;  // down(r1,w0)
  localparam logic [2:0] READ_ZERO     = 3'd5;  // {r0}
  localparam logic [1:0] LAST_PATTERN  = 2'd3;
  localparam logic [6:0] LAST_ADDRESS  = 7'd127;

  // run state
  logic       running;
  logic       start_before;
  logic [1:0] background;
  logic [2:0] element;
  logic [6:0] count;
  logic       second;

  // compare stage
  logic       check_valid;
  logic [6:0] check_address;
  logic [7:0] check_expect;

  // current access
  logic [7:0] pattern;
  logic       two_operations;
  logic       write;
  logic       inverted;
  logic       descending;
  logic [6:0] address;
  logic [7:0] data;
  logic       last_operation;
  logic       start;
  logic       mismatch;

  always_comb begin
    case (background)
      2'd0:    pattern = 8'h00;
      2'd1:    pattern = 8'h55;
      2'd2:    pattern = 8'h33;
      default: pattern = 8'h0f;
    endcase
  end

  assign two_operations = (element != WRITE_ZERO) && (element != READ_ZERO);
  assign write = (element == WRITE_ZERO) || (two_operations && second);
  assign inverted = ((element == UP_ONE) || (element == DOWN_ONE)) ? second :
                    ((element == UP_ZERO) || (element == DOWN_ZERO)) ? !second : 1'b0;
  assign descending = (element == DOWN_ONE) || (element == DOWN_ZERO);
  assign address = descending ? ~count : count;
  assign data = pattern ^ {8{inverted}};
  assign last_operation = (background == LAST_PATTERN) && (element == READ_ZERO) && (count == LAST_ADDRESS);
  assign start = bist_start && !start_before && !bist_busy;

  // An unknown read word makes the mismatch unknown, and the fail flag takes it up rather than
  // letting an if statement read it as a pass.
  assign mismatch = check_valid && (sram_q != check_expect);

  // sequence
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_before <= 1'b0;
      running      <= 1'b0;
      bist_busy    <= 1'b0;
      bist_done    <= 1'b0;
      background   <= 2'd0;
      element      <= WRITE_ZERO;
      count        <= 7'd0;
      second       <= 1'b0;
    end else begin
      start_before <= bist_start;

      if (start) begin
        running    <= 1'b1;
        bist_busy  <= 1'b1;
        bist_done  <= 1'b0;
        background <= 2'd0;
        element    <= WRITE_ZERO;
        count      <= 7'd0;
        second     <= 1'b0;
      end else if (running) begin
        if (two_operations && !second) begin
          second <= 1'b1;
        end else begin
          second <= 1'b0;
          count  <= count + 7'd1;
          if (count == LAST_ADDRESS) begin
            if (element == READ_ZERO) begin
              element    <= WRITE_ZERO;
              background <= background + 2'd1;
            end else begin
              element <= element + 3'd1;
            end
          end
          if (last_operation)
            running <= 1'b0;
        end
      end else if (bist_busy) begin
        // the last read is compared at this edge
        bist_busy <= 1'b0;
        bist_done <= 1'b1;
      end
    end
  end

  // compare one cycle after the macro's read edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      check_valid    <= 1'b0;
      check_address  <= 7'd0;
      check_expect   <= 8'h00;
      bist_fail      <= 1'b0;
      bist_fail_addr <= 7'd0;
      bist_fail_data <= 8'h00;
    end else begin
      check_valid   <= running && !write;
      check_address <= address;
      check_expect  <= data;

      if (start) begin
        bist_fail      <= 1'b0;
        bist_fail_addr <= 7'd0;
        bist_fail_data <= 8'h00;
      end else begin
        bist_fail <= bist_fail || mismatch;
        if (mismatch && !bist_fail) begin
          bist_fail_addr <= check_address;
          bist_fail_data <= sram_q;
        end
      end
    end
  end

  // macro inputs, launched half a cycle ahead of the macro's edge
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sram_ce   <= 1'b0;
      sram_we   <= 1'b0;
      sram_addr <= 7'd0;
      sram_d    <= 8'h00;
    end else if (running) begin
      sram_ce   <= 1'b1;
      sram_we   <= write;
      sram_addr <= address;
      sram_d    <= data;
    end else if (bist_busy) begin
      sram_ce <= 1'b0;
    end else begin
      sram_ce   <= user_ce;
      sram_we   <= user_we;
      sram_addr <= user_addr;
      sram_d    <= user_d;
    end
  end

endmodule

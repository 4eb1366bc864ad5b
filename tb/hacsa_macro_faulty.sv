`timescale 1ns/1ps

// Macro view with one planted cell or address-decoder fault
module hacsa_macro_faulty (
    input  wire       CLK,
    input  wire       CE,
    input  wire       WE,
    input  wire [6:0] A,
    input  wire [7:0] D,
    output wire [7:0] Q,

    input  wire [3:0] fault,
    input  wire [6:0] aggressor_address,
    input  wire [2:0] aggressor_bit,
    input  wire [6:0] victim_address,
    input  wire [2:0] victim_bit,
    input  wire       fault_value
);

  // fault kinds, as numbered by tb/run.py
  localparam NONE            = 4'd0;
  localparam STUCK_AT        = 4'd1;
  localparam TRANSITION_UP   = 4'd2;   // victim bit cannot rise
  localparam TRANSITION_DOWN = 4'd3;   // victim bit cannot fall
  localparam INVERSION_UP    = 4'd4;   // aggressor rising inverts the victim bit
  localparam INVERSION_DOWN  = 4'd5;
  localparam IDEMPOTENT_UP   = 4'd6;   // aggressor rising sets the victim bit to fault_value
  localparam IDEMPOTENT_DOWN = 4'd7;
  localparam SHARED_WORD     = 4'd8;   // address aggressor_address reaches word victim_address
  localparam DOUBLE_WRITE    = 4'd9;   // address aggressor_address also writes word victim_address

  wire [6:0] word_address = (fault == SHARED_WORD && A == aggressor_address) ? victim_address : A;

  hacsa_macro macro (
      .CLK(CLK),
      .CE(CE),
      .WE(WE),
      .A(word_address),
      .D(D),
      .Q(Q)
  );

  // last write and the word it replaced
  reg       wrote = 1'b0;
  reg [6:0] written_port = 7'd0;
  reg [6:0] written_word = 7'd0;
  reg [7:0] written_data = 8'h00;
  reg [7:0] replaced_data = 8'h00;

  // The macro writes its word with a nonblocking assignment, so this edge still reads the old word.
  always @(posedge CLK) begin
    wrote <= (CE === 1'b1) && (WE === 1'b1);
    written_port <= A;
    written_word <= word_address;
    written_data <= D;
    replaced_data <= macro.memory[word_address];
  end

  function automatic logic rose(input [7:0] old_word, input [7:0] new_word, input [2:0] position);
    return (old_word[position] === 1'b0) && (new_word[position] === 1'b1);
  endfunction

  function automatic logic fell(input [7:0] old_word, input [7:0] new_word, input [2:0] position);
    return (old_word[position] === 1'b1) && (new_word[position] === 1'b0);
  endfunction

  // The fault acts in the low phase, after the write it follows and before the next access.
  always @(negedge CLK) begin : act
    reg [7:0] word;
    reg victim_written;
    reg aggressor_rose;
    reg aggressor_fell;

    victim_written = wrote && written_word == victim_address;
    aggressor_rose = wrote && written_word == aggressor_address && rose(replaced_data, written_data, aggressor_bit);
    aggressor_fell = wrote && written_word == aggressor_address && fell(replaced_data, written_data, aggressor_bit);
    word = macro.memory[victim_address];

    case (fault)
      STUCK_AT:
        word[victim_bit] = fault_value;
      TRANSITION_UP:
        if (victim_written && rose(replaced_data, written_data, victim_bit))
          word[victim_bit] = 1'b0;
      TRANSITION_DOWN:
        if (victim_written && fell(replaced_data, written_data, victim_bit))
          word[victim_bit] = 1'b1;
      INVERSION_UP:
        if (aggressor_rose)
          word[victim_bit] = !word[victim_bit];
      INVERSION_DOWN:
        if (aggressor_fell)
          word[victim_bit] = !word[victim_bit];
      IDEMPOTENT_UP:
        if (aggressor_rose)
          word[victim_bit] = fault_value;
      IDEMPOTENT_DOWN:
        if (aggressor_fell)
          word[victim_bit] = fault_value;
      DOUBLE_WRITE:
        if (wrote && written_port == aggressor_address)
          word = written_data;
      default: ;
    endcase

    macro.memory[victim_address] = word;
  end

endmodule

`timescale 1ns/1ps

// Behavioural view of the Hacsa macro for simulation
module hacsa_macro #(
    parameter real ACCESS_NS = 4.5,
    // Q stays put this long after a read edge before going unknown. The value is a lower bound
    // kept well under the fastest simulated access, not a measured figure.
    parameter real Q_HOLD_NS = 0.3,
    parameter real SETUP_NS = 0.5,
    parameter real HOLD_NS = 0.5,
    parameter real HIGH_NS = 5.0,
    parameter real LOW_NS = 3.0
) (
`ifdef USE_POWER_PINS
    inout  wire       VDD,
    inout  wire       VSS,
`endif
    input  wire       CLK,
    input  wire       CE,
    input  wire       WE,
    input  wire [6:0] A,
    input  wire [7:0] D,
    output reg  [7:0] Q
);

  reg [7:0] memory [0:127];

  // timing breaches and unknown control inputs seen so far
  integer violations;

  realtime rise_time;
  realtime fall_time;
  realtime enable_time;
  realtime input_time;
  reg active;
  reg may_write;
  reg [6:0] access_address;
  reg [7:0] read_word;
  reg read_spoiled;
  event read_edge;

  initial begin
    Q = 8'bx;
    violations = 0;
    rise_time = -1.0e9;
    fall_time = -1.0e9;
    enable_time = -1.0e9;
    input_time = -1.0e9;
    active = 1'b0;
    may_write = 1'b0;
    access_address = 7'bx;
    read_spoiled = 1'b0;
  end

  // A breach spoils the access it touches. Q goes unknown at once and stays so, and any word
  // that may have been written is made unknown.
  task spoil(input [8*24-1:0] what);
    integer word;
    begin
      violations = violations + 1;
      $display("hacsa_macro %m: %0s at %0t ns", what, $realtime);
      read_spoiled = 1'b1;
      Q = 8'bx;
      if (may_write) begin
        if (^access_address === 1'bx)
          for (word = 0; word < 128; word = word + 1)
            memory[word] <= 8'bx;
        else
          memory[access_address] <= 8'bx;
      end
    end
  endtask

  // access
  always @(posedge CLK) begin
    active = (CE !== 1'b0);
    may_write = active && (WE !== 1'b0);
    access_address = A;

    if (CE === 1'b1 && WE === 1'b1 && ^A !== 1'bx) begin
      memory[A] <= D;
    end else if (CE === 1'b1 && WE === 1'b0) begin
      read_word = memory[A];
      read_spoiled = 1'b0;
      -> read_edge;
    end else if (active) begin
      spoil("unknown CE, WE or A");
    end

    if ($realtime - fall_time < LOW_NS)
      spoil("low phase");
    if ($realtime - enable_time < SETUP_NS)
      spoil("CE setup");
    if (active && $realtime - input_time < SETUP_NS)
      spoil("WE, A or D setup");

    rise_time = $realtime;
  end

  always @(read_edge) begin
    #(Q_HOLD_NS);
    Q = 8'bx;
    #(ACCESS_NS - Q_HOLD_NS);
    if (!read_spoiled)
      Q = read_word;
  end

  // pulse width and hold
  always @(negedge CLK) begin
    if (active && $realtime - rise_time < HIGH_NS)
      spoil("high phase");
    fall_time = $realtime;
  end

  always @(CE) begin
    if ($realtime - rise_time < HOLD_NS)
      spoil("CE hold");
    enable_time = $realtime;
  end

  always @(WE or A or D) begin
    if (active && $realtime - rise_time < HOLD_NS)
      spoil("WE, A or D hold");
    input_time = $realtime;
  end

endmodule

// sky130_eh_sc_hd -- Verilog models (NCL threshold gates with hysteresis)
`timescale 1ns / 1ps
`default_nettype none

// sky130_eh_sc_hd__th12_1 -- weights 1 1, threshold 1: Y = A+B (set equals hold: no state)
// Generated from cells/sky130_eh_sc_hd__th12_1/sky130_eh_sc_hd__th12_1.tcl by tcl/verilog.tcl.
module sky130_eh_sc_hd__th12_1 (
`ifdef USE_POWER_PINS
    /* verilator lint_off UNUSEDSIGNAL */
    input  VPWR,
    input  VGND,
    input  VPB,
    input  VNB,
    /* verilator lint_on UNUSEDSIGNAL */
`endif
    input  A,
    input  B,
    output Y
);
    wire set_ = (A) | (B);
    wire null_ = ~(A | B);
    reg  q;
    // state: set by the set function, cleared by NULL, held otherwise
    /* verilator lint_off LATCH */
    always @(*) begin
        if (set_) q = 1'b1;
        else if (null_) q = 1'b0;
    end
    /* verilator lint_on LATCH */
    assign Y = q;
    // PLACEHOLDER delays (0 ns): sky130_eh_sc_hd__th12_1 is not in the tt Liberty yet
    /* verilator lint_off SPECIFYIGN */
    specify
        (A => Y) = (0.0, 0.0);
        (B => Y) = (0.0, 0.0);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule

// sky130_eh_sc_hd__th12_2 -- weights 1 1, threshold 1: Y = A+B (set equals hold: no state)
// Generated from cells/sky130_eh_sc_hd__th12_2/sky130_eh_sc_hd__th12_2.tcl by tcl/verilog.tcl.
module sky130_eh_sc_hd__th12_2 (
`ifdef USE_POWER_PINS
    /* verilator lint_off UNUSEDSIGNAL */
    input  VPWR,
    input  VGND,
    input  VPB,
    input  VNB,
    /* verilator lint_on UNUSEDSIGNAL */
`endif
    input  A,
    input  B,
    output Y
);
    wire set_ = (A) | (B);
    wire null_ = ~(A | B);
    reg  q;
    // state: set by the set function, cleared by NULL, held otherwise
    /* verilator lint_off LATCH */
    always @(*) begin
        if (set_) q = 1'b1;
        else if (null_) q = 1'b0;
    end
    /* verilator lint_on LATCH */
    assign Y = q;
    // PLACEHOLDER delays (0 ns): sky130_eh_sc_hd__th12_2 is not in the tt Liberty yet
    /* verilator lint_off SPECIFYIGN */
    specify
        (A => Y) = (0.0, 0.0);
        (B => Y) = (0.0, 0.0);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule

// sky130_eh_sc_hd__th13_1 -- weights 1 1 1, threshold 1: Y = A+B+C (set equals hold: no state)
// Generated from cells/sky130_eh_sc_hd__th13_1/sky130_eh_sc_hd__th13_1.tcl by tcl/verilog.tcl.
module sky130_eh_sc_hd__th13_1 (
`ifdef USE_POWER_PINS
    /* verilator lint_off UNUSEDSIGNAL */
    input  VPWR,
    input  VGND,
    input  VPB,
    input  VNB,
    /* verilator lint_on UNUSEDSIGNAL */
`endif
    input  A,
    input  B,
    input  C,
    output Y
);
    wire set_ = (A) | (B) | (C);
    wire null_ = ~(A | B | C);
    reg  q;
    // state: set by the set function, cleared by NULL, held otherwise
    /* verilator lint_off LATCH */
    always @(*) begin
        if (set_) q = 1'b1;
        else if (null_) q = 1'b0;
    end
    /* verilator lint_on LATCH */
    assign Y = q;
    // PLACEHOLDER delays (0 ns): sky130_eh_sc_hd__th13_1 is not in the tt Liberty yet
    /* verilator lint_off SPECIFYIGN */
    specify
        (A => Y) = (0.0, 0.0);
        (B => Y) = (0.0, 0.0);
        (C => Y) = (0.0, 0.0);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule

// sky130_eh_sc_hd__th22_1 -- weights 1 1, threshold 2: Y rises when AB, then holds 1 until every input is 0
// Generated from cells/sky130_eh_sc_hd__th22_1/sky130_eh_sc_hd__th22_1.tcl by tcl/verilog.tcl.
module sky130_eh_sc_hd__th22_1 (
`ifdef USE_POWER_PINS
    /* verilator lint_off UNUSEDSIGNAL */
    input  VPWR,
    input  VGND,
    input  VPB,
    input  VNB,
    /* verilator lint_on UNUSEDSIGNAL */
`endif
    input  A,
    input  B,
    output Y
);
    wire set_ = (A & B);
    wire null_ = ~(A | B);
    reg  q;
    // state: set by the set function, cleared by NULL, held otherwise
    /* verilator lint_off LATCH */
    always @(*) begin
        if (set_) q = 1'b1;
        else if (null_) q = 1'b0;
    end
    /* verilator lint_on LATCH */
    assign Y = q;
    // PLACEHOLDER delays (0 ns): sky130_eh_sc_hd__th22_1 is not in the tt Liberty yet
    /* verilator lint_off SPECIFYIGN */
    specify
        (A => Y) = (0.0, 0.0);
        (B => Y) = (0.0, 0.0);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule

// sky130_eh_sc_hd__th22_2 -- weights 1 1, threshold 2: Y rises when AB, then holds 1 until every input is 0
// Generated from cells/sky130_eh_sc_hd__th22_2/sky130_eh_sc_hd__th22_2.tcl by tcl/verilog.tcl.
module sky130_eh_sc_hd__th22_2 (
`ifdef USE_POWER_PINS
    /* verilator lint_off UNUSEDSIGNAL */
    input  VPWR,
    input  VGND,
    input  VPB,
    input  VNB,
    /* verilator lint_on UNUSEDSIGNAL */
`endif
    input  A,
    input  B,
    output Y
);
    wire set_ = (A & B);
    wire null_ = ~(A | B);
    reg  q;
    // state: set by the set function, cleared by NULL, held otherwise
    /* verilator lint_off LATCH */
    always @(*) begin
        if (set_) q = 1'b1;
        else if (null_) q = 1'b0;
    end
    /* verilator lint_on LATCH */
    assign Y = q;
    // PLACEHOLDER delays (0 ns): sky130_eh_sc_hd__th22_2 is not in the tt Liberty yet
    /* verilator lint_off SPECIFYIGN */
    specify
        (A => Y) = (0.0, 0.0);
        (B => Y) = (0.0, 0.0);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule

// sky130_eh_sc_hd__th23_1 -- weights 1 1 1, threshold 2: Y rises when AB+AC+BC, then holds 1 until every input is 0
// Generated from cells/sky130_eh_sc_hd__th23_1/sky130_eh_sc_hd__th23_1.tcl by tcl/verilog.tcl.
module sky130_eh_sc_hd__th23_1 (
`ifdef USE_POWER_PINS
    /* verilator lint_off UNUSEDSIGNAL */
    input  VPWR,
    input  VGND,
    input  VPB,
    input  VNB,
    /* verilator lint_on UNUSEDSIGNAL */
`endif
    input  A,
    input  B,
    input  C,
    output Y
);
    wire set_ = (A & B) | (A & C) | (B & C);
    wire null_ = ~(A | B | C);
    reg  q;
    // state: set by the set function, cleared by NULL, held otherwise
    /* verilator lint_off LATCH */
    always @(*) begin
        if (set_) q = 1'b1;
        else if (null_) q = 1'b0;
    end
    /* verilator lint_on LATCH */
    assign Y = q;
    // PLACEHOLDER delays (0 ns): sky130_eh_sc_hd__th23_1 is not in the tt Liberty yet
    /* verilator lint_off SPECIFYIGN */
    specify
        (A => Y) = (0.0, 0.0);
        (B => Y) = (0.0, 0.0);
        (C => Y) = (0.0, 0.0);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule

// sky130_eh_sc_hd__th23w2_1 -- weights 2 1 1, threshold 2: Y rises when A+BC, then holds 1 until every input is 0
// Generated from cells/sky130_eh_sc_hd__th23w2_1/sky130_eh_sc_hd__th23w2_1.tcl by tcl/verilog.tcl.
module sky130_eh_sc_hd__th23w2_1 (
`ifdef USE_POWER_PINS
    /* verilator lint_off UNUSEDSIGNAL */
    input  VPWR,
    input  VGND,
    input  VPB,
    input  VNB,
    /* verilator lint_on UNUSEDSIGNAL */
`endif
    input  A,
    input  B,
    input  C,
    output Y
);
    wire set_ = (A) | (B & C);
    wire null_ = ~(A | B | C);
    reg  q;
    // state: set by the set function, cleared by NULL, held otherwise
    /* verilator lint_off LATCH */
    always @(*) begin
        if (set_) q = 1'b1;
        else if (null_) q = 1'b0;
    end
    /* verilator lint_on LATCH */
    assign Y = q;
    // PLACEHOLDER delays (0 ns): sky130_eh_sc_hd__th23w2_1 is not in the tt Liberty yet
    /* verilator lint_off SPECIFYIGN */
    specify
        (A => Y) = (0.0, 0.0);
        (B => Y) = (0.0, 0.0);
        (C => Y) = (0.0, 0.0);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule

// sky130_eh_sc_hd__th24comp_1 -- set function given as sum of products: Y rises when AC+AD+BC+BD, then holds 1 until every input is 0
// Generated from cells/sky130_eh_sc_hd__th24comp_1/sky130_eh_sc_hd__th24comp_1.tcl by tcl/verilog.tcl.
module sky130_eh_sc_hd__th24comp_1 (
`ifdef USE_POWER_PINS
    /* verilator lint_off UNUSEDSIGNAL */
    input  VPWR,
    input  VGND,
    input  VPB,
    input  VNB,
    /* verilator lint_on UNUSEDSIGNAL */
`endif
    input  A,
    input  B,
    input  C,
    input  D,
    output Y
);
    wire set_ = (A & C) | (A & D) | (B & C) | (B & D);
    wire null_ = ~(A | B | C | D);
    reg  q;
    // state: set by the set function, cleared by NULL, held otherwise
    /* verilator lint_off LATCH */
    always @(*) begin
        if (set_) q = 1'b1;
        else if (null_) q = 1'b0;
    end
    /* verilator lint_on LATCH */
    assign Y = q;
    // PLACEHOLDER delays (0 ns): sky130_eh_sc_hd__th24comp_1 is not in the tt Liberty yet
    /* verilator lint_off SPECIFYIGN */
    specify
        (A => Y) = (0.0, 0.0);
        (B => Y) = (0.0, 0.0);
        (C => Y) = (0.0, 0.0);
        (D => Y) = (0.0, 0.0);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule

// sky130_eh_sc_hd__th33_1 -- weights 1 1 1, threshold 3: Y rises when ABC, then holds 1 until every input is 0
// Generated from cells/sky130_eh_sc_hd__th33_1/sky130_eh_sc_hd__th33_1.tcl by tcl/verilog.tcl.
module sky130_eh_sc_hd__th33_1 (
`ifdef USE_POWER_PINS
    /* verilator lint_off UNUSEDSIGNAL */
    input  VPWR,
    input  VGND,
    input  VPB,
    input  VNB,
    /* verilator lint_on UNUSEDSIGNAL */
`endif
    input  A,
    input  B,
    input  C,
    output Y
);
    wire set_ = (A & B & C);
    wire null_ = ~(A | B | C);
    reg  q;
    // state: set by the set function, cleared by NULL, held otherwise
    /* verilator lint_off LATCH */
    always @(*) begin
        if (set_) q = 1'b1;
        else if (null_) q = 1'b0;
    end
    /* verilator lint_on LATCH */
    assign Y = q;
    // PLACEHOLDER delays (0 ns): sky130_eh_sc_hd__th33_1 is not in the tt Liberty yet
    /* verilator lint_off SPECIFYIGN */
    specify
        (A => Y) = (0.0, 0.0);
        (B => Y) = (0.0, 0.0);
        (C => Y) = (0.0, 0.0);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule

// sky130_eh_sc_hd__th33w2_1 -- weights 2 1 1, threshold 3: Y rises when AB+AC, then holds 1 until every input is 0
// Generated from cells/sky130_eh_sc_hd__th33w2_1/sky130_eh_sc_hd__th33w2_1.tcl by tcl/verilog.tcl.
module sky130_eh_sc_hd__th33w2_1 (
`ifdef USE_POWER_PINS
    /* verilator lint_off UNUSEDSIGNAL */
    input  VPWR,
    input  VGND,
    input  VPB,
    input  VNB,
    /* verilator lint_on UNUSEDSIGNAL */
`endif
    input  A,
    input  B,
    input  C,
    output Y
);
    wire set_ = (A & B) | (A & C);
    wire null_ = ~(A | B | C);
    reg  q;
    // state: set by the set function, cleared by NULL, held otherwise
    /* verilator lint_off LATCH */
    always @(*) begin
        if (set_) q = 1'b1;
        else if (null_) q = 1'b0;
    end
    /* verilator lint_on LATCH */
    assign Y = q;
    // PLACEHOLDER delays (0 ns): sky130_eh_sc_hd__th33w2_1 is not in the tt Liberty yet
    /* verilator lint_off SPECIFYIGN */
    specify
        (A => Y) = (0.0, 0.0);
        (B => Y) = (0.0, 0.0);
        (C => Y) = (0.0, 0.0);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule

// sky130_eh_sc_hd__th34w2_1 -- weights 2 1 1 1, threshold 3: Y rises when AB+AC+AD+BCD, then holds 1 until every input is 0
// Generated from cells/sky130_eh_sc_hd__th34w2_1/sky130_eh_sc_hd__th34w2_1.tcl by tcl/verilog.tcl.
module sky130_eh_sc_hd__th34w2_1 (
`ifdef USE_POWER_PINS
    /* verilator lint_off UNUSEDSIGNAL */
    input  VPWR,
    input  VGND,
    input  VPB,
    input  VNB,
    /* verilator lint_on UNUSEDSIGNAL */
`endif
    input  A,
    input  B,
    input  C,
    input  D,
    output Y
);
    wire set_ = (A & B) | (A & C) | (A & D) | (B & C & D);
    wire null_ = ~(A | B | C | D);
    reg  q;
    // state: set by the set function, cleared by NULL, held otherwise
    /* verilator lint_off LATCH */
    always @(*) begin
        if (set_) q = 1'b1;
        else if (null_) q = 1'b0;
    end
    /* verilator lint_on LATCH */
    assign Y = q;
    // PLACEHOLDER delays (0 ns): sky130_eh_sc_hd__th34w2_1 is not in the tt Liberty yet
    /* verilator lint_off SPECIFYIGN */
    specify
        (A => Y) = (0.0, 0.0);
        (B => Y) = (0.0, 0.0);
        (C => Y) = (0.0, 0.0);
        (D => Y) = (0.0, 0.0);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule

// sky130_eh_sc_hd__th44_1 -- weights 1 1 1 1, threshold 4: Y rises when ABCD, then holds 1 until every input is 0
// Generated from cells/sky130_eh_sc_hd__th44_1/sky130_eh_sc_hd__th44_1.tcl by tcl/verilog.tcl.
module sky130_eh_sc_hd__th44_1 (
`ifdef USE_POWER_PINS
    /* verilator lint_off UNUSEDSIGNAL */
    input  VPWR,
    input  VGND,
    input  VPB,
    input  VNB,
    /* verilator lint_on UNUSEDSIGNAL */
`endif
    input  A,
    input  B,
    input  C,
    input  D,
    output Y
);
    wire set_ = (A & B & C & D);
    wire null_ = ~(A | B | C | D);
    reg  q;
    // state: set by the set function, cleared by NULL, held otherwise
    /* verilator lint_off LATCH */
    always @(*) begin
        if (set_) q = 1'b1;
        else if (null_) q = 1'b0;
    end
    /* verilator lint_on LATCH */
    assign Y = q;
    // PLACEHOLDER delays (0 ns): sky130_eh_sc_hd__th44_1 is not in the tt Liberty yet
    /* verilator lint_off SPECIFYIGN */
    specify
        (A => Y) = (0.0, 0.0);
        (B => Y) = (0.0, 0.0);
        (C => Y) = (0.0, 0.0);
        (D => Y) = (0.0, 0.0);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule

// sky130_eh_sc_hd__th54w22_1 -- weights 2 2 1 1, threshold 5: Y rises when ABC+ABD, then holds 1 until every input is 0
// Generated from cells/sky130_eh_sc_hd__th54w22_1/sky130_eh_sc_hd__th54w22_1.tcl by tcl/verilog.tcl.
module sky130_eh_sc_hd__th54w22_1 (
`ifdef USE_POWER_PINS
    /* verilator lint_off UNUSEDSIGNAL */
    input  VPWR,
    input  VGND,
    input  VPB,
    input  VNB,
    /* verilator lint_on UNUSEDSIGNAL */
`endif
    input  A,
    input  B,
    input  C,
    input  D,
    output Y
);
    wire set_ = (A & B & C) | (A & B & D);
    wire null_ = ~(A | B | C | D);
    reg  q;
    // state: set by the set function, cleared by NULL, held otherwise
    /* verilator lint_off LATCH */
    always @(*) begin
        if (set_) q = 1'b1;
        else if (null_) q = 1'b0;
    end
    /* verilator lint_on LATCH */
    assign Y = q;
    // PLACEHOLDER delays (0 ns): sky130_eh_sc_hd__th54w22_1 is not in the tt Liberty yet
    /* verilator lint_off SPECIFYIGN */
    specify
        (A => Y) = (0.0, 0.0);
        (B => Y) = (0.0, 0.0);
        (C => Y) = (0.0, 0.0);
        (D => Y) = (0.0, 0.0);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule

// sky130_eh_sc_hd__thand0_1 -- set function given as sum of products: Y rises when AB+AD+BC, then holds 1 until every input is 0
// Generated from cells/sky130_eh_sc_hd__thand0_1/sky130_eh_sc_hd__thand0_1.tcl by tcl/verilog.tcl.
module sky130_eh_sc_hd__thand0_1 (
`ifdef USE_POWER_PINS
    /* verilator lint_off UNUSEDSIGNAL */
    input  VPWR,
    input  VGND,
    input  VPB,
    input  VNB,
    /* verilator lint_on UNUSEDSIGNAL */
`endif
    input  A,
    input  B,
    input  C,
    input  D,
    output Y
);
    wire set_ = (A & B) | (A & D) | (B & C);
    wire null_ = ~(A | B | C | D);
    reg  q;
    // state: set by the set function, cleared by NULL, held otherwise
    /* verilator lint_off LATCH */
    always @(*) begin
        if (set_) q = 1'b1;
        else if (null_) q = 1'b0;
    end
    /* verilator lint_on LATCH */
    assign Y = q;
    // PLACEHOLDER delays (0 ns): sky130_eh_sc_hd__thand0_1 is not in the tt Liberty yet
    /* verilator lint_off SPECIFYIGN */
    specify
        (A => Y) = (0.0, 0.0);
        (B => Y) = (0.0, 0.0);
        (C => Y) = (0.0, 0.0);
        (D => Y) = (0.0, 0.0);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule

`default_nettype wire

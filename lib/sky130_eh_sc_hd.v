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
    // delays (rise, fall) from lib/sky130_eh_sc_hd__tt_025C_1v80.lib: cell_rise/cell_fall at the
    // tables' 4th slew and 4th load
    /* verilator lint_off SPECIFYIGN */
    specify
        (A => Y) = (0.192, 0.256);
        (B => Y) = (0.184, 0.236);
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
    // delays (rise, fall) from lib/sky130_eh_sc_hd__tt_025C_1v80.lib: cell_rise/cell_fall at the
    // tables' 4th slew and 4th load
    /* verilator lint_off SPECIFYIGN */
    specify
        (A => Y) = (0.182, 0.286);
        (B => Y) = (0.174, 0.265);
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
    // delays (rise, fall) from lib/sky130_eh_sc_hd__tt_025C_1v80.lib: cell_rise/cell_fall at the
    // tables' 4th slew and 4th load
    /* verilator lint_off SPECIFYIGN */
    specify
        (A => Y) = (0.206, 0.372);
        (B => Y) = (0.202, 0.353);
        (C => Y) = (0.192, 0.312);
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
    // delays (rise, fall) from lib/sky130_eh_sc_hd__tt_025C_1v80.lib: cell_rise/cell_fall at the
    // tables' 4th slew and 4th load
    /* verilator lint_off SPECIFYIGN */
    specify
        (A => Y) = (0.293, 0.307);
        (B => Y) = (0.296, 0.324);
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
    // delays (rise, fall) from lib/sky130_eh_sc_hd__tt_025C_1v80.lib: cell_rise/cell_fall at the
    // tables' 4th slew and 4th load
    /* verilator lint_off SPECIFYIGN */
    specify
        (A => Y) = (0.263, 0.316);
        (B => Y) = (0.267, 0.334);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule

// sky130_eh_sc_hd__th22ndr_1 -- weights 1 1, threshold 2: Y rises when AB, then holds 1 until every input is 0
// Generated from cells/sky130_eh_sc_hd__th22ndr_1/sky130_eh_sc_hd__th22ndr_1.tcl by tcl/verilog.tcl.
module sky130_eh_sc_hd__th22ndr_1 (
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
    // delays (rise, fall) from lib/sky130_eh_sc_hd__tt_025C_1v80.lib: cell_rise/cell_fall at the
    // tables' 4th slew and 4th load
    /* verilator lint_off SPECIFYIGN */
    specify
        (A => Y) = (0.690, 0.944);
        (B => Y) = (0.689, 0.947);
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
    // delays (rise, fall) from lib/sky130_eh_sc_hd__tt_025C_1v80.lib: cell_rise/cell_fall at the
    // tables' 4th slew and 4th load
    /* verilator lint_off SPECIFYIGN */
    specify
        (A => Y) = (0.671, 1.133);
        (B => Y) = (0.646, 1.158);
        (C => Y) = (0.602, 1.152);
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
    // delays (rise, fall) from lib/sky130_eh_sc_hd__tt_025C_1v80.lib: cell_rise/cell_fall at the
    // tables' 4th slew and 4th load
    /* verilator lint_off SPECIFYIGN */
    specify
        (A => Y) = (0.497, 1.015);
        (B => Y) = (0.575, 1.080);
        (C => Y) = (0.585, 1.049);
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
    // delays (rise, fall) from lib/sky130_eh_sc_hd__tt_025C_1v80.lib: cell_rise/cell_fall at the
    // tables' 4th slew and 4th load
    /* verilator lint_off SPECIFYIGN */
    specify
        (A => Y) = (0.672, 1.458);
        (B => Y) = (0.691, 1.565);
        (C => Y) = (0.670, 1.494);
        (D => Y) = (0.682, 1.529);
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
    // delays (rise, fall) from lib/sky130_eh_sc_hd__tt_025C_1v80.lib: cell_rise/cell_fall at the
    // tables' 4th slew and 4th load
    /* verilator lint_off SPECIFYIGN */
    specify
        (A => Y) = (0.607, 0.910);
        (B => Y) = (0.604, 0.941);
        (C => Y) = (0.603, 0.947);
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
    // delays (rise, fall) from lib/sky130_eh_sc_hd__tt_025C_1v80.lib: cell_rise/cell_fall at the
    // tables' 4th slew and 4th load
    /* verilator lint_off SPECIFYIGN */
    specify
        (A => Y) = (0.555, 0.955);
        (B => Y) = (0.553, 0.977);
        (C => Y) = (0.562, 0.992);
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
    // delays (rise, fall) from lib/sky130_eh_sc_hd__tt_025C_1v80.lib: cell_rise/cell_fall at the
    // tables' 4th slew and 4th load
    /* verilator lint_off SPECIFYIGN */
    specify
        (A => Y) = (0.691, 1.489);
        (B => Y) = (0.688, 1.557);
        (C => Y) = (0.695, 1.569);
        (D => Y) = (0.692, 1.573);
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
    // delays (rise, fall) from lib/sky130_eh_sc_hd__tt_025C_1v80.lib: cell_rise/cell_fall at the
    // tables' 4th slew and 4th load
    /* verilator lint_off SPECIFYIGN */
    specify
        (A => Y) = (0.791, 1.284);
        (B => Y) = (0.792, 1.338);
        (C => Y) = (0.793, 1.357);
        (D => Y) = (0.797, 1.369);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule

// sky130_eh_sc_hd__th44ndr_1 -- weights 1 1 1 1, threshold 4: Y rises when ABCD, then holds 1 until every input is 0
// Generated from cells/sky130_eh_sc_hd__th44ndr_1/sky130_eh_sc_hd__th44ndr_1.tcl by tcl/verilog.tcl.
module sky130_eh_sc_hd__th44ndr_1 (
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
    // delays (rise, fall) from lib/sky130_eh_sc_hd__tt_025C_1v80.lib: cell_rise/cell_fall at the
    // tables' 4th slew and 4th load
    /* verilator lint_off SPECIFYIGN */
    specify
        (A => Y) = (0.605, 0.853);
        (B => Y) = (0.603, 0.840);
        (C => Y) = (0.603, 0.839);
        (D => Y) = (0.606, 0.854);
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
    // delays (rise, fall) from lib/sky130_eh_sc_hd__tt_025C_1v80.lib: cell_rise/cell_fall at the
    // tables' 4th slew and 4th load
    /* verilator lint_off SPECIFYIGN */
    specify
        (A => Y) = (0.733, 1.353);
        (B => Y) = (0.729, 1.391);
        (C => Y) = (0.733, 1.422);
        (D => Y) = (0.746, 1.436);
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
    // delays (rise, fall) from lib/sky130_eh_sc_hd__tt_025C_1v80.lib: cell_rise/cell_fall at the
    // tables' 4th slew and 4th load
    /* verilator lint_off SPECIFYIGN */
    specify
        (A => Y) = (0.651, 1.543);
        (B => Y) = (0.650, 1.558);
        (C => Y) = (0.702, 1.551);
        (D => Y) = (0.678, 1.441);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule

`default_nettype wire

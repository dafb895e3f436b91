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
        (A => Y) = (0.197, 0.258);
        (B => Y) = (0.188, 0.238);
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
        (A => Y) = (0.190, 0.299);
        (B => Y) = (0.182, 0.280);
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
        (A => Y) = (0.210, 0.369);
        (B => Y) = (0.206, 0.350);
        (C => Y) = (0.197, 0.313);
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
        (A => Y) = (0.293, 0.314);
        (B => Y) = (0.296, 0.334);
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
        (A => Y) = (0.275, 0.345);
        (B => Y) = (0.280, 0.366);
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
        (A => Y) = (0.670, 0.984);
        (B => Y) = (0.669, 0.990);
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
        (A => Y) = (0.686, 1.139);
        (B => Y) = (0.659, 1.158);
        (C => Y) = (0.618, 1.154);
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
        (A => Y) = (0.517, 1.041);
        (B => Y) = (0.594, 1.105);
        (C => Y) = (0.604, 1.073);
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
        (A => Y) = (0.693, 1.486);
        (B => Y) = (0.716, 1.590);
        (C => Y) = (0.691, 1.518);
        (D => Y) = (0.703, 1.553);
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
        (A => Y) = (0.624, 0.920);
        (B => Y) = (0.620, 0.948);
        (C => Y) = (0.619, 0.952);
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
        (A => Y) = (0.574, 0.988);
        (B => Y) = (0.570, 1.008);
        (C => Y) = (0.579, 1.024);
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
        (A => Y) = (0.720, 1.519);
        (B => Y) = (0.719, 1.589);
        (C => Y) = (0.720, 1.582);
        (D => Y) = (0.720, 1.594);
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
        (A => Y) = (0.833, 1.364);
        (B => Y) = (0.834, 1.414);
        (C => Y) = (0.834, 1.432);
        (D => Y) = (0.839, 1.447);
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
        (A => Y) = (0.594, 1.103);
        (B => Y) = (0.590, 1.079);
        (C => Y) = (0.589, 1.078);
        (D => Y) = (0.594, 1.109);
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
        (A => Y) = (0.769, 1.446);
        (B => Y) = (0.766, 1.484);
        (C => Y) = (0.771, 1.520);
        (D => Y) = (0.782, 1.527);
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
        (A => Y) = (0.697, 1.664);
        (B => Y) = (0.698, 1.688);
        (C => Y) = (0.753, 1.678);
        (D => Y) = (0.728, 1.575);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule

`default_nettype wire

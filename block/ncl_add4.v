// ncl_add4 -- dual-rail (NCL) 4-bit ripple-carry adder, structural netlist.
//
// Every signal is a dual-rail pair: <name>1 is the true rail, <name>0 the
// false rail; both low is NULL. Four-phase handshake:
//   ko = 1 asks the environment for DATA, ko = 0 for NULL;
//   ki = 1 from the environment asks this block for DATA, ki = 0 for NULL.
// Input register (a, b, cin) -> four full adders, each built in another of
// the NCL styles -> output register (s, cout). Completion trees on both
// registers' outputs drive the acknowledges. Why each cell sits where it does:
// block/README.md.
//
// Reset (rst = 1) pulls both registers' acknowledge inputs low, so every
// register TH22 falls to NULL as soon as its data rail is NULL. The
// environment holds its outputs NULL while rst is high (it is reset too), so
// after reset every rail in the block is NULL and ko = 1.
//
// Written by hand; the flow places and routes it as it is (no synthesis).
module ncl_add4 (
    input  [3:0] a1, a0, b1, b0,
    input        cin1, cin0,
    input        ki, rst,
    output [3:0] s1, s0,
    output       cout1, cout0,
    output       ko
);
    // input register outputs
    wire [3:0] ra1, ra0, rb1, rb0;
    wire       rc1, rc0;
    // adder: carries out of each bit, sums
    wire [3:0] c1, c0, sum1, sum0;
    // acknowledges inside the block
    wire       done_in, done_out, ki_in_u, ki_in, ki_inb, ki_out_u, ki_out, ki_b;

    // ---- input register: TH22 per rail, second input the acknowledge -----
    // a and b rails drive one or two adder gates and a completion gate: drive 1
    sky130_eh_sc_hd__th22_1 rega1_0 (.A(a1[0]), .B(ki_in), .Y(ra1[0]));
    sky130_eh_sc_hd__th22_1 rega0_0 (.A(a0[0]), .B(ki_in), .Y(ra0[0]));
    sky130_eh_sc_hd__th22_1 rega1_1 (.A(a1[1]), .B(ki_in), .Y(ra1[1]));
    sky130_eh_sc_hd__th22_1 rega0_1 (.A(a0[1]), .B(ki_in), .Y(ra0[1]));
    sky130_eh_sc_hd__th22_1 rega1_2 (.A(a1[2]), .B(ki_in), .Y(ra1[2]));
    sky130_eh_sc_hd__th22_1 rega0_2 (.A(a0[2]), .B(ki_in), .Y(ra0[2]));
    sky130_eh_sc_hd__th22_1 rega1_3 (.A(a1[3]), .B(ki_in), .Y(ra1[3]));
    sky130_eh_sc_hd__th22_1 rega0_3 (.A(a0[3]), .B(ki_in), .Y(ra0[3]));
    sky130_eh_sc_hd__th22_1 regb1_0 (.A(b1[0]), .B(ki_inb), .Y(rb1[0]));
    sky130_eh_sc_hd__th22_1 regb0_0 (.A(b0[0]), .B(ki_inb), .Y(rb0[0]));
    sky130_eh_sc_hd__th22_1 regb1_1 (.A(b1[1]), .B(ki_inb), .Y(rb1[1]));
    sky130_eh_sc_hd__th22_1 regb0_1 (.A(b0[1]), .B(ki_inb), .Y(rb0[1]));
    sky130_eh_sc_hd__th22_1 regb1_2 (.A(b1[2]), .B(ki_inb), .Y(rb1[2]));
    sky130_eh_sc_hd__th22_1 regb0_2 (.A(b0[2]), .B(ki_inb), .Y(rb0[2]));
    sky130_eh_sc_hd__th22_1 regb1_3 (.A(b1[3]), .B(ki_inb), .Y(rb1[3]));
    sky130_eh_sc_hd__th22_1 regb0_3 (.A(b0[3]), .B(ki_inb), .Y(rb0[3]));
    // each cin rail drives four minterm gates of bit 0 and the completion: drive 2
    sky130_eh_sc_hd__th22_2 regc1 (.A(cin1), .B(ki_in), .Y(rc1));
    sky130_eh_sc_hd__th22_2 regc0 (.A(cin0), .B(ki_in), .Y(rc0));

    // ---- bit 0: delay-insensitive minterm synthesis (DIMS) --------------------
    // one TH33 per minterm of (a, b, cin); each output rail ORs its four
    // minterms (mutually exclusive, so plain TH13 + TH12 without hysteresis)
    wire m000, m001, m010, m011, m100, m101, m110, m111;   // bits a b cin
    wire s1_lo, s0_lo, c1_lo, c0_lo;
    sky130_eh_sc_hd__th33_1 b0m000 (.A(ra0[0]), .B(rb0[0]), .C(rc0), .Y(m000));
    sky130_eh_sc_hd__th33_1 b0m001 (.A(ra0[0]), .B(rb0[0]), .C(rc1), .Y(m001));
    sky130_eh_sc_hd__th33_1 b0m010 (.A(ra0[0]), .B(rb1[0]), .C(rc0), .Y(m010));
    sky130_eh_sc_hd__th33_1 b0m011 (.A(ra0[0]), .B(rb1[0]), .C(rc1), .Y(m011));
    sky130_eh_sc_hd__th33_1 b0m100 (.A(ra1[0]), .B(rb0[0]), .C(rc0), .Y(m100));
    sky130_eh_sc_hd__th33_1 b0m101 (.A(ra1[0]), .B(rb0[0]), .C(rc1), .Y(m101));
    sky130_eh_sc_hd__th33_1 b0m110 (.A(ra1[0]), .B(rb1[0]), .C(rc0), .Y(m110));
    sky130_eh_sc_hd__th33_1 b0m111 (.A(ra1[0]), .B(rb1[0]), .C(rc1), .Y(m111));
    sky130_eh_sc_hd__th12_1 b0s1lo (.A(m100), .B(m111), .Y(s1_lo));
    sky130_eh_sc_hd__th13_1 b0s1   (.A(m001), .B(m010), .C(s1_lo), .Y(sum1[0]));
    sky130_eh_sc_hd__th12_1 b0s0lo (.A(m101), .B(m110), .Y(s0_lo));
    sky130_eh_sc_hd__th13_1 b0s0   (.A(m000), .B(m011), .C(s0_lo), .Y(sum0[0]));
    sky130_eh_sc_hd__th12_1 b0c1lo (.A(m110), .B(m111), .Y(c1_lo));
    sky130_eh_sc_hd__th13_1 b0c1   (.A(m011), .B(m101), .C(c1_lo), .Y(c1[0]));
    sky130_eh_sc_hd__th12_1 b0c0lo (.A(m010), .B(m100), .Y(c0_lo));
    sky130_eh_sc_hd__th13_1 b0c0   (.A(m000), .B(m001), .C(c0_lo), .Y(c0[0]));

    // ---- bit 1: propagate as an NCL XOR (TH24comp), carry by THand0 -----------
    // p = a ^ b:  p1 = (a0+b0)(a1+b1) = a0 b1 + b0 a1,  p0 = (a0+b1)(a1+b0) = a0 b0 + a1 b1
    // s = p ^ c the same way; c1 = a1 b1 + a1 c1 + p1 c1, c0 = a0 b0 + a0 c0 + p1 c0
    wire p1_1, p0_1;
    sky130_eh_sc_hd__th24comp_1 b1p1 (.A(ra0[1]), .B(rb0[1]), .C(ra1[1]), .D(rb1[1]), .Y(p1_1));
    sky130_eh_sc_hd__th24comp_1 b1p0 (.A(ra0[1]), .B(rb1[1]), .C(ra1[1]), .D(rb0[1]), .Y(p0_1));
    sky130_eh_sc_hd__th24comp_1 b1s1 (.A(p0_1), .B(c0[0]), .C(p1_1), .D(c1[0]), .Y(sum1[1]));
    sky130_eh_sc_hd__th24comp_1 b1s0 (.A(p0_1), .B(c1[0]), .C(p1_1), .D(c0[0]), .Y(sum0[1]));
    // THand0 = AB + BC + AD
    sky130_eh_sc_hd__thand0_1   b1c1 (.A(ra1[1]), .B(c1[0]), .C(p1_1), .D(rb1[1]), .Y(c1[1]));
    sky130_eh_sc_hd__thand0_1   b1c0 (.A(ra0[1]), .B(c0[0]), .C(p1_1), .D(rb0[1]), .Y(c0[1]));

    // ---- bit 2: generate / kill by TH54w22, carry by TH23w2 -----------------
    // g = a1 b1 (c present), k = a0 b0 (c present); c1 = g + p1 c1, c0 = k + p1 c0
    wire p1_2, p0_2, g_2, k_2;
    sky130_eh_sc_hd__th24comp_1 b2p1 (.A(ra0[2]), .B(rb0[2]), .C(ra1[2]), .D(rb1[2]), .Y(p1_2));
    sky130_eh_sc_hd__th24comp_1 b2p0 (.A(ra0[2]), .B(rb1[2]), .C(ra1[2]), .D(rb0[2]), .Y(p0_2));
    // TH54w22 = AB(C + D)
    sky130_eh_sc_hd__th54w22_1  b2g  (.A(ra1[2]), .B(rb1[2]), .C(c0[1]), .D(c1[1]), .Y(g_2));
    sky130_eh_sc_hd__th54w22_1  b2k  (.A(ra0[2]), .B(rb0[2]), .C(c0[1]), .D(c1[1]), .Y(k_2));
    // TH23w2 = A + BC
    sky130_eh_sc_hd__th23w2_1   b2c1 (.A(g_2), .B(p1_2), .C(c1[1]), .Y(c1[2]));
    sky130_eh_sc_hd__th23w2_1   b2c0 (.A(k_2), .B(p1_2), .C(c0[1]), .Y(c0[2]));
    sky130_eh_sc_hd__th24comp_1 b2s1 (.A(p0_2), .B(c0[1]), .C(p1_2), .D(c1[1]), .Y(sum1[2]));
    sky130_eh_sc_hd__th24comp_1 b2s0 (.A(p0_2), .B(c1[1]), .C(p1_2), .D(c0[1]), .Y(sum0[2]));

    // ---- bit 3: the classic NCL full adder: TH23 carry, TH34w2 sum ------------
    // c1 = maj(a1, b1, c1); s1 = c0' (a1 + b1 + c1) + a1 b1 c1 (TH34w2, A weight 2)
    sky130_eh_sc_hd__th23_1     b3c1 (.A(ra1[3]), .B(rb1[3]), .C(c1[2]), .Y(c1[3]));
    sky130_eh_sc_hd__th23_1     b3c0 (.A(ra0[3]), .B(rb0[3]), .C(c0[2]), .Y(c0[3]));
    sky130_eh_sc_hd__th34w2_1   b3s1 (.A(c0[3]), .B(ra1[3]), .C(rb1[3]), .D(c1[2]), .Y(sum1[3]));
    sky130_eh_sc_hd__th34w2_1   b3s0 (.A(c1[3]), .B(ra0[3]), .C(rb0[3]), .D(c0[2]), .Y(sum0[3]));

    // ---- output register: drive 2, its rails leave the block ---------------
    sky130_eh_sc_hd__th22_2 regs1_0 (.A(sum1[0]), .B(ki_out), .Y(s1[0]));
    sky130_eh_sc_hd__th22_2 regs0_0 (.A(sum0[0]), .B(ki_out), .Y(s0[0]));
    sky130_eh_sc_hd__th22_2 regs1_1 (.A(sum1[1]), .B(ki_out), .Y(s1[1]));
    sky130_eh_sc_hd__th22_2 regs0_1 (.A(sum0[1]), .B(ki_out), .Y(s0[1]));
    sky130_eh_sc_hd__th22_2 regs1_2 (.A(sum1[2]), .B(ki_out), .Y(s1[2]));
    sky130_eh_sc_hd__th22_2 regs0_2 (.A(sum0[2]), .B(ki_out), .Y(s0[2]));
    sky130_eh_sc_hd__th22_2 regs1_3 (.A(sum1[3]), .B(ki_out), .Y(s1[3]));
    sky130_eh_sc_hd__th22_2 regs0_3 (.A(sum0[3]), .B(ki_out), .Y(s0[3]));
    sky130_eh_sc_hd__th22_2 regco1  (.A(c1[3]),   .B(ki_out), .Y(cout1));
    sky130_eh_sc_hd__th22_2 regco0  (.A(c0[3]),   .B(ki_out), .Y(cout0));

    // ---- input completion: ko = not(all nine input pairs present) -------------
    // a pairs: TH12 -> TH44; b pairs: TH12 drive 2 (they drive the MOS-NDR
    // TH44's input pfets, twice the input capacitance) -> MOS-NDR TH44; both
    // joined by the MOS-NDR TH22; the cin pair folded into the last gate:
    // TH33w2 = A (B + C) = TH22(A, TH12(B, C)) with the same hysteresis
    wire [3:0] da, db;
    wire       ta, tb, tab;
    sky130_eh_sc_hd__th12_1 cina0 (.A(ra1[0]), .B(ra0[0]), .Y(da[0]));
    sky130_eh_sc_hd__th12_1 cina1 (.A(ra1[1]), .B(ra0[1]), .Y(da[1]));
    sky130_eh_sc_hd__th12_1 cina2 (.A(ra1[2]), .B(ra0[2]), .Y(da[2]));
    sky130_eh_sc_hd__th12_1 cina3 (.A(ra1[3]), .B(ra0[3]), .Y(da[3]));
    sky130_eh_sc_hd__th12_2 cinb0 (.A(rb1[0]), .B(rb0[0]), .Y(db[0]));
    sky130_eh_sc_hd__th12_2 cinb1 (.A(rb1[1]), .B(rb0[1]), .Y(db[1]));
    sky130_eh_sc_hd__th12_2 cinb2 (.A(rb1[2]), .B(rb0[2]), .Y(db[2]));
    sky130_eh_sc_hd__th12_2 cinb3 (.A(rb1[3]), .B(rb0[3]), .Y(db[3]));
    sky130_eh_sc_hd__th44_1    cinta  (.A(da[0]), .B(da[1]), .C(da[2]), .D(da[3]), .Y(ta));
    sky130_eh_sc_hd__th44ndr_1 cintb  (.A(db[0]), .B(db[1]), .C(db[2]), .D(db[3]), .Y(tb));
    sky130_eh_sc_hd__th22ndr_1 cintab (.A(ta), .B(tb), .Y(tab));
    sky130_eh_sc_hd__th33w2_1  cindone (.A(tab), .B(rc1), .C(rc0), .Y(done_in));
    sky130_fd_sc_hd__inv_1     kodrv  (.A(done_in), .Y(ko));

    // ---- output completion: acknowledge to the input register ----------------
    wire [3:0] ds;
    wire       ts;
    sky130_eh_sc_hd__th12_1 couts0 (.A(s1[0]), .B(s0[0]), .Y(ds[0]));
    sky130_eh_sc_hd__th12_1 couts1 (.A(s1[1]), .B(s0[1]), .Y(ds[1]));
    sky130_eh_sc_hd__th12_1 couts2 (.A(s1[2]), .B(s0[2]), .Y(ds[2]));
    sky130_eh_sc_hd__th12_1 couts3 (.A(s1[3]), .B(s0[3]), .Y(ds[3]));
    sky130_eh_sc_hd__th44_1   coutts   (.A(ds[0]), .B(ds[1]), .C(ds[2]), .D(ds[3]), .Y(ts));
    sky130_eh_sc_hd__th33w2_1 coutdone (.A(ts), .B(cout1), .C(cout0), .Y(done_out));

    // ---- acknowledges and reset (kit cells: no NCL cell inverts) --------------
    // ki_in = not(done_out) and not(rst), buffered to the 18 input-register
    // gates by two buffers (a and cin rails: 10; b rails: 8), as the block's
    // max_fanout of 10 asks
    sky130_fd_sc_hd__nor2_1 kiinnor (.A(done_out), .B(rst), .Y(ki_in_u));
    sky130_fd_sc_hd__buf_2  kiinbuf (.A(ki_in_u), .X(ki_in));
    sky130_fd_sc_hd__buf_2  kiinbufb (.A(ki_in_u), .X(ki_inb));
    // ki_out = ki and not(rst), buffered to the 10 output-register gates (the
    // nor2_1 alone gives them a 1.07 ns edge at tt, over the 0.75 ns limit)
    sky130_fd_sc_hd__inv_1  kiinv   (.A(ki), .Y(ki_b));
    sky130_fd_sc_hd__nor2_1 kioutnor (.A(ki_b), .B(rst), .Y(ki_out_u));
    sky130_fd_sc_hd__buf_2  kioutbuf (.A(ki_out_u), .X(ki_out));
endmodule

// tb_ncl_add4 -- four-phase NCL environment around ncl_add4.
//
// Every (a, b, cin) of 512 goes in as a DATA wavefront and out again as NULL,
// paced by the block's own acknowledges, as a real NCL environment is:
//   sender:   wait ko = 1, drive DATA; wait ko = 0, drive NULL
//   receiver: wait until s and cout are all DATA, check them against
//             a + b + cin, lower ki; wait until all NULL, raise ki
// The two sides wait a pseudo-random 0-3 ns before each move (fixed seed), so
// the acknowledges meet the data in several orders. Any rail pair at 11, any
// output that changes while the receiver holds it, or a handshake that does
// not move within TIMEOUT ns fails the run. Ends with one line:
//   "tb: PASS 512 vectors" or "tb: FAIL <n> errors".
`timescale 1ns / 1ps
`default_nettype none
module tb_ncl_add4;
    localparam integer N = 512;
    localparam real TIMEOUT = 200.0;
    reg  [3:0] a1, a0, b1, b0;
    reg        cin1, cin0, ki, rst;
    wire [3:0] s1, s0;
    wire       cout1, cout0, ko;
    integer    errors = 0, received = 0, sent = 0, seed_tx = 11, seed_rx = 29;

    ncl_add4 dut (.a1(a1), .a0(a0), .b1(b1), .b0(b0), .cin1(cin1), .cin0(cin0),
                  .ki(ki), .rst(rst), .s1(s1), .s0(s0), .cout1(cout1), .cout0(cout0), .ko(ko));

    wire [4:0] o1 = {cout1, s1}, o0 = {cout0, s0};
    wire out_data = &(o1 ^ o0) && !(|(o1 & o0));
    wire out_null = ~|(o1 | o0);

    // a rail pair at 11 is never legal
    always @(o1 or o0) if (!rst && (o1 & o0) !== 5'b0 && (o1 & o0) !== 5'bx) begin
        $display("tb: ERROR at %0t: output rails both high: o1=%b o0=%b", $time, o1, o0);
        errors = errors + 1;
    end

    task automatic wait_for(input [8*16-1:0] what, input integer which);
        real t0;
        begin
            t0 = $realtime;
            while (!((which == 0 && ko === 1'b1) || (which == 1 && ko === 1'b0) ||
                     (which == 2 && out_data === 1'b1) || (which == 3 && out_null === 1'b1))) begin
                #0.05;
                if ($realtime - t0 > TIMEOUT) begin
                    $display("tb: ERROR at %0t: timed out waiting for %0s (sent %0d, received %0d, ko=%b o1=%b o0=%b)",
                             $time, what, sent, received, ko, o1, o0);
                    $display("tb: FAIL %0d errors", errors + 1);
                    $finish;
                end
            end
        end
    endtask

    // sender
    integer v;
    initial begin
        {a1, a0, b1, b0, cin1, cin0} = 0;
        ki = 1'b1; rst = 1'b1;
        #20 rst = 1'b0;
        for (v = 0; v < N; v = v + 1) begin
            wait_for("ko=1 (rfd)", 0);
            #($urandom(seed_tx) % 4);
            a1 = v[3:0];  a0 = ~v[3:0];
            b1 = v[7:4];  b0 = ~v[7:4];
            cin1 = v[8];  cin0 = ~v[8];
            sent = sent + 1;
            wait_for("ko=0 (rfn)", 1);
            #($urandom(seed_tx) % 4);
            {a1, a0, b1, b0, cin1, cin0} = 0;
        end
    end

    // receiver
    integer w, expect_sum;
    reg [4:0] held;
    initial begin
        #20;
        for (w = 0; w < N; w = w + 1) begin
            wait_for("output DATA", 2);
            expect_sum = w[3:0] + w[7:4] + w[8];
            held = o1;
            if (o1 !== expect_sum[4:0]) begin
                $display("tb: ERROR vector %0d: a=%0d b=%0d cin=%0d gave %0d, expected %0d",
                         w, w[3:0], w[7:4], w[8], o1, expect_sum);
                errors = errors + 1;
            end
            #($urandom(seed_rx) % 4);
            if (o1 !== held || out_data !== 1'b1) begin
                $display("tb: ERROR vector %0d: output moved while held (%b -> %b)", w, held, o1);
                errors = errors + 1;
            end
            ki = 1'b0;
            wait_for("output NULL", 3);
            #($urandom(seed_rx) % 4);
            ki = 1'b1;
            received = received + 1;
        end
        #50;
        if (errors == 0 && received == N && sent == N && ko === 1'b1 && out_null === 1'b1)
            $display("tb: PASS %0d vectors", received);
        else
            $display("tb: FAIL %0d errors (sent %0d, received %0d)", errors, sent, received);
        $finish;
    end
endmodule

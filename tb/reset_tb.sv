// reset_tb: reset test of the production-test logic

`timescale 1ns/1ps
module reset_tb;
    localparam real T = 195.3125;   // 5.12 MHz
    localparam int LIMIT = 4400;    // bound on a wait for done, in cycles (a test takes 4123)

    logic clk = 1'b0;
    always #(T / 2.0) clk = ~clk;

    logic rst_n = 1'b1;             // not yet asserted: the logic's flops start unknown
    logic test = 1'b0;
    logic rst_req = 1'b0;
    logic rst, short_in, pass1, pass2, done;
    bit checking = 1'b0;
    int unknown = 0;
    int readings = 0;

    mash11_die #(.VN_UV(13.9), .SEED(7)) d (
        .clk(clk), .rst_n(rst_n), .test(test), .rst_req(rst_req),
        .rst(rst), .short_in(short_in), .pass1(pass1), .pass2(pass2), .done(done));

    task automatic read_outputs();
        logic [4:0] o;
        o = {rst, short_in, pass1, pass2, done};
        readings++;
        if ($isunknown(o)) begin
            unknown++;
            if (unknown <= 10)
                $display("UNKNOWN rst,short_in,pass1,pass2,done %b at %0.1f ns", o, $realtime);
        end
    endtask

    // read every output 1 ns after each clk edge and each change of rst_n, test or rst_req
    always @(clk or rst_n or test or rst_req) begin
        if (checking) begin
            #1 read_outputs();
        end
    end

    task automatic wait_done();
        int n;
        n = 0;
        while (done !== 1'b1 && n < LIMIT) begin
            @(negedge clk);
            n++;
        end
        // The test cannot go on to "after the test" without done: it cannot run, so it stops.
        if (done !== 1'b1) $fatal(1, "done never rose within %0d cycles", LIMIT);
    endtask

    initial begin
        repeat (2) @(negedge clk);
        #13 rst_n = 1'b0;           // asynchronous assertion, between edges
        checking = 1'b1;
        repeat (4) @(negedge clk);
        #13 rst_n = 1'b1;
        // idle, with the microcontroller's reset request toggling
        repeat (4) @(negedge clk);
        rst_req = 1'b1;
        repeat (3) @(negedge clk);
        rst_req = 1'b0;
        repeat (4) @(negedge clk);
        // one whole test, its result held, then idle again
        #41 test = 1'b1;
        wait_done();
        repeat (5) @(negedge clk);
        #41 test = 1'b0;
        repeat (10) @(negedge clk);
        // rst_n asserted with test already high, then released: the test runs from the start
        #13 rst_n = 1'b0;
        repeat (2) @(negedge clk);
        #41 test = 1'b1;
        repeat (3) @(negedge clk);
        #13 rst_n = 1'b1;
        wait_done();
        repeat (5) @(negedge clk);
        #41 test = 1'b0;
        repeat (10) @(negedge clk);
        $display("readings %0d", readings);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end
endmodule

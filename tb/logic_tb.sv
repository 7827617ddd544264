// logic_tb: self-checking bench of the production-test logic

`timescale 1ns/1ps
module logic_tb;
    localparam real T = 195.3125;   // 5.12 MHz
    localparam int N_RST = 8;       // the schedule of rtl/mash_test.sv
    localparam int N_SETTLE = 16;
    localparam int N_COUNT = 4096;
    localparam int SYNC_MAX = 4;    // falling edges from test to rst: two synchroniser flops + 1
    localparam int LIMIT = 4400;    // bound on any wait, in cycles (a test takes 4123)

    logic clk = 1'b0;
    always #(T / 2.0) clk = ~clk;

    int failures = 0;
    int cases = 0;
    string why = "";

    task automatic note(input string s);
        if (why == "") why = s;
        else why = {why, "; ", s};
    endtask

    task automatic close_case(input string name);
        cases++;
        if (why != "") begin
            $display("FAIL %s: %s", name, why);
            failures++;
        end
        why = "";
    endtask

    // ------------------------------------------------------------------ 1. dies with the model
    logic rst_n = 1'b0;
    logic rst_req = 1'b0;
    logic test_dies = 1'b0;
    logic dies_on = 1'b1;
    wire clk_dies = clk & dies_on;  // stopped after their test: idle models only cost time

    // Passing dies. die_tt_draw0 and die_ff_hot_draw1: the offsets, noise and seed of
    // tb/spread.py's draw 0 at tt (seed 1) and draw 1 at ff_hot (seed 2), with a signed pole
    // error of +-3e-5 (the order of the mismatch run's worst, 3.0e-5) and a stage-1 gain 0.5% off.
    mash11_die #() d_nominal (
        .clk(clk_dies), .rst_n(rst_n), .test(test_dies), .rst_req(rst_req),
        .rst(), .short_in(), .pass1(), .pass2(), .done());
    mash11_die #(.VOS_IN(1.004e-6), .VOS_C1(2.6348e-3), .VOS_C2(1.0597e-3), .VN_UV(13.9),
          .SEED(1001), .BETA1(-3.0e-5), .A1_EFF(0.5025)) d_tt_draw0 (
        .clk(clk_dies), .rst_n(rst_n), .test(test_dies), .rst_req(rst_req),
        .rst(), .short_in(), .pass1(), .pass2(), .done());
    mash11_die #(.VOS_IN(-7.093e-6), .VOS_C1(5.7715e-3), .VOS_C2(3.6692e-3), .VN_UV(16.2),
          .SEED(2002), .BETA1(3.0e-5), .A1_EFF(0.4975)) d_ff_hot_draw1 (
        .clk(clk_dies), .rst_n(rst_n), .test(test_dies), .rst_req(rst_req),
        .rst(), .short_in(), .pass1(), .pass2(), .done());
    mash11_die #(.VOS_IN(7e-3), .VOS_C1(1.0e-3), .VN_UV(13.9), .SEED(303)) d_vos_p7mv (
        .clk(clk_dies), .rst_n(rst_n), .test(test_dies), .rst_req(rst_req),
        .rst(), .short_in(), .pass1(), .pass2(), .done());
    mash11_die #(.VOS_IN(-7e-3), .VOS_C1(-1.0e-3), .VN_UV(13.9), .SEED(404)) d_vos_m7mv (
        .clk(clk_dies), .rst_n(rst_n), .test(test_dies), .rst_req(rst_req),
        .rst(), .short_in(), .pass1(), .pass2(), .done());
    // Failing dies.
    mash11_die #(.VOS_IN(9e-3), .VN_UV(13.9), .SEED(505)) d_vos_p9mv (
        .clk(clk_dies), .rst_n(rst_n), .test(test_dies), .rst_req(rst_req),
        .rst(), .short_in(), .pass1(), .pass2(), .done());
    mash11_die #(.VOS_IN(-9e-3), .VN_UV(13.9), .SEED(606)) d_vos_m9mv (
        .clk(clk_dies), .rst_n(rst_n), .test(test_dies), .rst_req(rst_req),
        .rst(), .short_in(), .pass1(), .pass2(), .done());
    mash11_die #(.STUCK1(0), .VN_UV(13.9), .SEED(707)) d_d1_stuck0 (
        .clk(clk_dies), .rst_n(rst_n), .test(test_dies), .rst_req(rst_req),
        .rst(), .short_in(), .pass1(), .pass2(), .done());
    mash11_die #(.STUCK1(1), .VN_UV(13.9), .SEED(808)) d_d1_stuck1 (
        .clk(clk_dies), .rst_n(rst_n), .test(test_dies), .rst_req(rst_req),
        .rst(), .short_in(), .pass1(), .pass2(), .done());
    mash11_die #(.STUCK2(0), .VN_UV(13.9), .SEED(909)) d_d2_stuck0 (
        .clk(clk_dies), .rst_n(rst_n), .test(test_dies), .rst_req(rst_req),
        .rst(), .short_in(), .pass1(), .pass2(), .done());
    mash11_die #(.STUCK2(1), .VN_UV(13.9), .SEED(1010)) d_d2_stuck1 (
        .clk(clk_dies), .rst_n(rst_n), .test(test_dies), .rst_req(rst_req),
        .rst(), .short_in(), .pass1(), .pass2(), .done());
    mash11_die #(.VOS_C2(0.5), .VN_UV(13.9), .SEED(1111)) d_comp2_dead (
        .clk(clk_dies), .rst_n(rst_n), .test(test_dies), .rst_req(rst_req),
        .rst(), .short_in(), .pass1(), .pass2(), .done());

    wire dies_done = d_nominal.done & d_tt_draw0.done & d_ff_hot_draw1.done & d_vos_p7mv.done
        & d_vos_m7mv.done & d_vos_p9mv.done & d_vos_m9mv.done & d_d1_stuck0.done
        & d_d1_stuck1.done & d_d2_stuck0.done & d_d2_stuck1.done & d_comp2_dead.done;

    // e1, e2: the flags expected, or -1 where the case does not judge that stage.
    task automatic check_die(input string name, input logic done, input logic p1, input logic p2,
                             input int ones1, input int ones2, input int e1, input int e2);
        if (done !== 1'b1) note($sformatf("done read %b", done));
        if (e1 >= 0 && p1 !== e1[0])
            note($sformatf("pass1 read %b, expected %0d (ones1 %0d)", p1, e1, ones1));
        if (e2 >= 0 && p2 !== e2[0])
            note($sformatf("pass2 read %b, expected %0d (ones2 %0d)", p2, e2, ones2));
        close_case(name);
    endtask

    task automatic run_dies();
        int n;
        @(posedge clk);
        #37 test_dies = 1'b1;
        n = 0;
        while (dies_done !== 1'b1 && n < LIMIT) begin
            @(negedge clk);
            n++;
        end
        check_die("die_nominal", d_nominal.done, d_nominal.pass1, d_nominal.pass2,
                  d_nominal.u_test.ones1, d_nominal.u_test.ones2, 1, 1);
        check_die("die_tt_draw0", d_tt_draw0.done, d_tt_draw0.pass1, d_tt_draw0.pass2,
                  d_tt_draw0.u_test.ones1, d_tt_draw0.u_test.ones2, 1, 1);
        check_die("die_ff_hot_draw1", d_ff_hot_draw1.done, d_ff_hot_draw1.pass1,
                  d_ff_hot_draw1.pass2, d_ff_hot_draw1.u_test.ones1,
                  d_ff_hot_draw1.u_test.ones2, 1, 1);
        check_die("die_vos_p7mv", d_vos_p7mv.done, d_vos_p7mv.pass1, d_vos_p7mv.pass2,
                  d_vos_p7mv.u_test.ones1, d_vos_p7mv.u_test.ones2, 1, 1);
        check_die("die_vos_m7mv", d_vos_m7mv.done, d_vos_m7mv.pass1, d_vos_m7mv.pass2,
                  d_vos_m7mv.u_test.ones1, d_vos_m7mv.u_test.ones2, 1, 1);
        check_die("die_vos_p9mv", d_vos_p9mv.done, d_vos_p9mv.pass1, d_vos_p9mv.pass2,
                  d_vos_p9mv.u_test.ones1, d_vos_p9mv.u_test.ones2, 0, 1);
        check_die("die_vos_m9mv", d_vos_m9mv.done, d_vos_m9mv.pass1, d_vos_m9mv.pass2,
                  d_vos_m9mv.u_test.ones1, d_vos_m9mv.u_test.ones2, 0, 1);
        check_die("die_d1_stuck0", d_d1_stuck0.done, d_d1_stuck0.pass1, d_d1_stuck0.pass2,
                  d_d1_stuck0.u_test.ones1, d_d1_stuck0.u_test.ones2, 0, 1);
        check_die("die_d1_stuck1", d_d1_stuck1.done, d_d1_stuck1.pass1, d_d1_stuck1.pass2,
                  d_d1_stuck1.u_test.ones1, d_d1_stuck1.u_test.ones2, 0, 1);
        check_die("die_d2_stuck0", d_d2_stuck0.done, d_d2_stuck0.pass1, d_d2_stuck0.pass2,
                  d_d2_stuck0.u_test.ones1, d_d2_stuck0.u_test.ones2, 1, 0);
        check_die("die_d2_stuck1", d_d2_stuck1.done, d_d2_stuck1.pass1, d_d2_stuck1.pass2,
                  d_d2_stuck1.u_test.ones1, d_d2_stuck1.u_test.ones2, 1, 0);
        check_die("die_comp2_dead", d_comp2_dead.done, d_comp2_dead.pass1, d_comp2_dead.pass2,
                  d_comp2_dead.u_test.ones1, d_comp2_dead.u_test.ones2, 1, 0);
        @(posedge clk);
        #37 test_dies = 1'b0;
        repeat (SYNC_MAX) @(negedge clk);
        dies_on = 1'b0;
    endtask

    // ------------------------------------------------------------------ 2. directed streams
    logic rst_n_dir = 1'b0;
    logic test_dir = 1'b0;
    logic d1_dir = 1'b1, d2_dir = 1'b1;
    logic rst_dir, short_dir, pass1_dir, pass2_dir, done_dir;
    int k1 = 2048, k2 = 2048;       // ones to place in the counted cycles
    localparam int NO_RELEASE = -1000000;
    int j = NO_RELEASE;             // rising edges since the one after which rst fell

    mash_test dut (
        .clk(clk), .rst_n(rst_n_dir), .test(test_dir), .d1(d1_dir), .d2(d2_dir),
        .rst_req(rst_req), .rst(rst_dir), .short_in(short_dir), .pass1(pass1_dir),
        .pass2(pass2_dir), .done(done_dir));

    // The bit the stream gives for the decision at rising edge jj: k ones in the middle of the
    // counted cycles (jj = 16 .. 4111), zeros in the rest of them, ones everywhere else. A count
    // window shifted by one cycle either way therefore reads one more.
    function automatic logic stream_bit(input int jj, input int k);
        int p, first;
        if (jj < N_SETTLE || jj >= N_SETTLE + N_COUNT) return 1'b1;
        p = jj - N_SETTLE;
        first = (N_COUNT - k) / 2;
        return (p >= first) && (p < first + k);
    endfunction

    always @(posedge clk) begin
        #10;  // the modulator's bits change a few ns after clk rises
        if (rst_dir === 1'b1) j = -1;
        else if (j != NO_RELEASE) j = j + 1;
        d1_dir = stream_bit(j, k1);
        d2_dir = stream_bit(j, k2);
    end

    // Follows one test from `test` high (or from rst_n released with test high) to done, noting
    // what breaks the schedule. mode: 0 plain; 1 rst_req raised in the middle of the count (it
    // must not reach rst); 2 test dropped in the middle of the count (an abort); 3 rst_n pulsed
    // in the middle of the count with test kept high. Returns the falling edges from rst's
    // release to done in n, and status 0 (ran to done or to the limit), 1 (aborted) or
    // 2 (reset by rst_n: the test starts again).
    task automatic follow(input int mode, output int n, output int status);
        int nrst, bad_short, bad_rst, early;
        status = 0;
        n = 0;
        do begin
            @(negedge clk);
            n++;
        end while (rst_dir !== 1'b1 && n < LIMIT);
        if (n > SYNC_MAX) note($sformatf("rst rose %0d falling edges after test", n));
        nrst = 0;
        bad_short = 0;
        while (rst_dir === 1'b1 && nrst < LIMIT) begin
            if (short_dir !== 1'b1) bad_short++;
            nrst++;
            @(negedge clk);
        end
        if (nrst != N_RST) note($sformatf("rst high for %0d cycles, not %0d", nrst, N_RST));
        n = 0;
        bad_rst = 0;
        early = 0;
        while (done_dir !== 1'b1 && n < LIMIT) begin
            if (short_dir !== 1'b1) bad_short++;
            if (rst_dir !== 1'b0) bad_rst++;
            if (pass1_dir !== 1'b0 || pass2_dir !== 1'b0) early++;
            n++;
            if (n == 1000 && mode == 1) rst_req = 1'b1;
            if (n == 1000 && mode == 2) begin
                test_dir = 1'b0;
                repeat (SYNC_MAX) @(negedge clk);
                if (short_dir !== 1'b0 || done_dir !== 1'b0 || rst_dir !== 1'b0
                    || pass1_dir !== 1'b0 || pass2_dir !== 1'b0)
                    note($sformatf("after the abort short_in %b done %b rst %b pass %b%b",
                                   short_dir, done_dir, rst_dir, pass1_dir, pass2_dir));
                status = 1;
                break;
            end
            if (n == 1000 && mode == 3) begin
                #20 rst_n_dir = 1'b0;
                #1;
                if (short_dir !== 1'b0 || done_dir !== 1'b0 || rst_dir !== rst_req
                    || pass1_dir !== 1'b0 || pass2_dir !== 1'b0)
                    note($sformatf("in reset short_in %b done %b rst %b pass %b%b",
                                   short_dir, done_dir, rst_dir, pass1_dir, pass2_dir));
                repeat (2) @(negedge clk);
                #20 rst_n_dir = 1'b1;
                status = 2;
                break;
            end
            @(negedge clk);
        end
        if (bad_short) note($sformatf("short_in low in %0d cycles of the test", bad_short));
        if (bad_rst) note($sformatf("rst high in %0d cycles after its release", bad_rst));
        if (early) note($sformatf("a pass flag high in %0d cycles before done", early));
    endtask

    // One directed case: ka ones on d1 and kb on d2 in the counted cycles; e1, e2 the flags
    // expected; mode as in follow().
    task automatic run_stream(input string name, input int ka, input int kb, input int e1,
                              input int e2, input int mode);
        int n, status;
        k1 = ka;
        k2 = kb;
        @(posedge clk);
        #37 test_dir = 1'b1;
        follow(mode, n, status);
        if (status == 1) begin
            close_case(name);
            return;
        end
        if (status == 2) follow(0, n, status);
        if (done_dir !== 1'b1) note("done never rose");
        else if (n != N_SETTLE + N_COUNT)
            note($sformatf("done rose %0d cycles after rst fell, not %0d", n, N_SETTLE + N_COUNT));
        if (pass1_dir !== e1[0])
            note($sformatf("pass1 read %b, expected %0d (%0d ones streamed, counted %0d)",
                           pass1_dir, e1, ka, dut.ones1));
        if (pass2_dir !== e2[0])
            note($sformatf("pass2 read %b, expected %0d (%0d ones streamed, counted %0d)",
                           pass2_dir, e2, kb, dut.ones2));
        repeat (3) @(negedge clk);
        if (done_dir !== 1'b1 || pass1_dir !== e1[0] || pass2_dir !== e2[0] || short_dir !== 1'b1)
            note("the flags or short_in did not hold while test stayed high");
        rst_req = 1'b0;
        @(posedge clk);
        #37 test_dir = 1'b0;
        repeat (SYNC_MAX) @(negedge clk);
        if (short_dir !== 1'b0 || done_dir !== 1'b0 || rst_dir !== 1'b0 || pass1_dir !== 1'b0
            || pass2_dir !== 1'b0)
            note($sformatf("after test fell short_in %b done %b rst %b pass %b%b",
                           short_dir, done_dir, rst_dir, pass1_dir, pass2_dir));
        close_case(name);
    endtask

    // rst follows rst_req while no test runs, and short_in stays low.
    task automatic check_idle_rst_req(input string name);
        @(negedge clk);
        rst_req = 1'b1;
        #5;
        if (rst_dir !== 1'b1) note($sformatf("rst read %b with rst_req high", rst_dir));
        @(negedge clk);
        rst_req = 1'b0;
        #5;
        if (rst_dir !== 1'b0) note($sformatf("rst read %b with rst_req low", rst_dir));
        if (short_dir !== 1'b0 || done_dir !== 1'b0)
            note($sformatf("short_in %b done %b while idle", short_dir, done_dir));
        close_case(name);
    endtask

    int w1_lo, w1_hi, w2_lo, w2_hi;

    initial begin
        w1_lo = dut.W1_LO;
        w1_hi = dut.W1_HI;
        w2_lo = dut.W2_LO;
        w2_hi = dut.W2_HI;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        rst_n_dir = 1'b1;
        repeat (3) @(negedge clk);

        run_dies();

        // rst_req while idle, then directed streams at each window bound, one below and one above
        // (design review R19)
        check_idle_rst_req("idle_rst_req");
        run_stream("w1_lo_minus1", w1_lo - 1, 2048, 0, 1, 0);
        run_stream("w1_lo", w1_lo, 2048, 1, 1, 0);
        run_stream("w1_lo_plus1", w1_lo + 1, 2048, 1, 1, 0);
        run_stream("w1_hi_minus1", w1_hi - 1, 2048, 1, 1, 0);
        run_stream("w1_hi", w1_hi, 2048, 1, 1, 0);
        run_stream("w1_hi_plus1", w1_hi + 1, 2048, 0, 1, 0);
        run_stream("w2_lo_minus1", 2048, w2_lo - 1, 1, 0, 0);
        run_stream("w2_lo", 2048, w2_lo, 1, 1, 0);
        run_stream("w2_lo_plus1", 2048, w2_lo + 1, 1, 1, 0);
        run_stream("w2_hi_minus1", 2048, w2_hi - 1, 1, 1, 0);
        run_stream("w2_hi", 2048, w2_hi, 1, 1, 0);
        run_stream("w2_hi_plus1", 2048, w2_hi + 1, 1, 0, 0);
        run_stream("both_out", w1_hi + 1, w2_lo - 1, 0, 0, 0);

        // control: rst_req during a test, an abort, a new test, the logic's own reset
        run_stream("rst_req_during_test", 2048, 2048, 1, 1, 1);
        run_stream("abort_by_test", 2048, 2048, 0, 0, 2);
        run_stream("after_abort", w1_lo, w2_hi, 1, 1, 0);
        run_stream("rst_n_during_count", 2048, 2048, 1, 1, 3);
        check_idle_rst_req("idle_rst_req_after");

        $display("cases %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule

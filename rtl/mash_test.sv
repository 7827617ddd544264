// mash_test: production test of mash11

module mash_test #(
    // Windows on the ones in 4096 counted cycles at a shorted input, bounds inclusive.
    //
    // Stage 1: ones1 = 2048 * (1 + x), x = vos / 0.5 V with vos the input-referred offset in
    // volts differential (4.1 counts a mV), within about 1 count that the state at the start and
    // end of the count adds. The window 2048 +- 32 accepts |vos| <= 7.8 mV: the offset at which
    // stage 1's density is 2/256 off at every DC input (the density rows' limit). In the model
    // (tb/logic_tb.sv) +7 and -7 mV read 2077 and 2019, +9 and -9 mV read 2085 and 2011.
    // Good parts: tb/spread.py ran 200 seeded model dies at tt (VN_UV 13.9) and 200 at ff_hot
    // (VN_UV 16.2), input offset sigma sqrt(cbuf's 4.5e-7 mV^2 + ((1 - g) * OTA1's 1.16 mV)^2)
    // = 2.9 uV (g = 0.9975; cbuf is chopped, so its offset reaches the input as a tone at fs/2),
    // comparator offsets sigma 3.2 mV (they move no mean): every die read 2048 (sigma 0). The
    // schematic's offsets thus leave the window all but empty of good parts; its half-width
    // holds 5 sigma of an input offset up to 1.56 mV sigma (tb/spread.py --vos-extra-mv 1.56:
    // count sigma 6.1 and 6.5, 5.2 and 4.9 sigma to the nearer bound, no die outside), 500 times
    // what the benches measure: the room is for what none measures yet (switch charge injection
    // mismatch, the drawn layout).
    //
    // Stage 2: at a shorted input its density is not near 0.5: it follows stage 1's limit-cycle
    // phase, (1 +- c/2) / 2 with c stage 1's gain (0.25 .. 0.75, 1024 .. 3072 counts), and a die
    // whose comparator offset sets the start phase sits right at an end (tb/spread.py's dies:
    // 1018 .. 3087 at tt, 1019 .. 3076 at ff_hot). The window 768 .. 3328 adds 256 counts either
    // side, so a stage-2 gain ratio up to 1.25 passes (the schematic's stage-2 fit reads up to 5%
    // off); a stuck stage 2 or a dead comparator 2 (0 or 4096) fails. A stage 2 that merely
    // toggles (its input gain lost) reads near 2048 and passes: the window cannot see it.
    parameter int unsigned W1_LO = 2016,
    parameter int unsigned W1_HI = 2080,
    parameter int unsigned W2_LO = 768,
    parameter int unsigned W2_HI = 3328
) (
    input  logic clk,       // the modulator's clk
    input  logic rst_n,     // this block's reset, active low
    input  logic test,      // tester pin, asynchronous, active high
    input  logic d1,        // stage-1 bit from the modulator
    input  logic d2,        // stage-2 bit from the modulator
    input  logic rst_req,   // the microcontroller's reset of the modulator
    output logic rst,       // to the modulator's rst
    output logic short_in,  // to the modulator's short_in
    output logic pass1,     // stage-1 ones within [W1_LO, W1_HI]; valid with done
    output logic pass2,     // stage-2 ones within [W2_LO, W2_HI]; valid with done
    output logic done       // the count is over; flags valid until test falls
);
    localparam int unsigned N_RST = 8;       // cycles of rst: 8 clear the integrators
    localparam int unsigned N_SETTLE = 16;   // cycles after rst before counting
    localparam int unsigned N_COUNT = 4096;  // counted cycles
    localparam int CW = $clog2(N_COUNT + 1);  // 13 bits: counts 0 .. 4096

    typedef enum logic [2:0] {
        IDLE   = 3'd0,  // rst follows rst_req, short_in low
        RESET  = 3'd1,  // rst and short_in high
        SETTLE = 3'd2,  // short_in high, rst low, nothing counted
        COUNT  = 3'd3,  // short_in high, counting
        DONE   = 3'd4   // short_in high, flags valid
    } state_t;

    state_t state;
    logic test_meta, test_sync;       // synchroniser
    logic d1_s, d2_s;                 // bits sampled on clk falling
    logic [CW-1:0] cycles;            // cycles spent in the current state
    logic [CW-1:0] ones1, ones2;      // ones counted so far
    logic [CW-1:0] ones1_next, ones2_next;
    logic last;                       // last cycle of the current state
    logic testing;                    // a test runs (any state but IDLE), a flop of its own
    logic rst_hold, short_q, pass1_q, pass2_q, done_q;

    // synchronise test, a tester pin, in two flops
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            test_meta <= 1'b0;
            test_sync <= 1'b0;
        end else begin
            test_meta <= test;
            test_sync <= test_meta;
        end
    end

    // Sample d1 and d2 on clk falling. They change within 20 ns after clk rises, so the falling edge,
    // about 98 ns after the rise, leaves ~77 ns of setup and ~98 ns of hold. A rising-edge sample
    // would race the comparators' clock-to-output against this block's clock-tree delay.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            d1_s <= 1'b0;
            d2_s <= 1'b0;
        end else begin
            d1_s <= d1;
            d2_s <= d2;
        end
    end

    // Count the bits decided at rising edges 16 .. 4111, edge 0 being the one after which rst goes
    // low; each is sampled on the falling edge that follows it. The bench's directed streams rely
    // on exactly this window.
    assign ones1_next = ones1 + CW'(d1_s);
    assign ones2_next = ones2 + CW'(d2_s);

    always_comb begin
        case (state)
            RESET:   last = (cycles == CW'(N_RST - 1));
            SETTLE:  last = (cycles == CW'(N_SETTLE - 1));
            COUNT:   last = (cycles == CW'(N_COUNT - 1));
            default: last = 1'b0;
        endcase
    end

    // the test: rst and short_in for 8 cycles, 16 to settle with short_in, 4096 counted
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= IDLE;
            testing  <= 1'b0;
            cycles   <= '0;
            ones1    <= '0;
            ones2    <= '0;
            rst_hold <= 1'b0;
            short_q  <= 1'b0;
            pass1_q  <= 1'b0;
            pass2_q  <= 1'b0;
            done_q   <= 1'b0;
        end else if (!test_sync) begin
            // No test, or the tester ended it: back to idle from any state.
            state    <= IDLE;
            testing  <= 1'b0;
            cycles   <= '0;
            ones1    <= '0;
            ones2    <= '0;
            rst_hold <= 1'b0;
            short_q  <= 1'b0;
            pass1_q  <= 1'b0;
            pass2_q  <= 1'b0;
            done_q   <= 1'b0;
        end else begin
            cycles <= last ? '0 : cycles + 1'b1;
            case (state)
                IDLE: begin
                    state    <= RESET;
                    testing  <= 1'b1;
                    cycles   <= '0;
                    rst_hold <= 1'b1;
                    short_q  <= 1'b1;
                end
                RESET: if (last) begin
                    state    <= SETTLE;
                    rst_hold <= 1'b0;
                end
                SETTLE: if (last) begin
                    state <= COUNT;
                    ones1 <= '0;
                    ones2 <= '0;
                end
                COUNT: begin
                    ones1 <= ones1_next;
                    ones2 <= ones2_next;
                    if (last) begin
                        state   <= DONE;
                        pass1_q <= (ones1_next >= CW'(W1_LO)) && (ones1_next <= CW'(W1_HI));
                        pass2_q <= (ones2_next >= CW'(W2_LO)) && (ones2_next <= CW'(W2_HI));
                        done_q  <= 1'b1;
                    end
                end
                default: begin  // DONE: hold the flags until test falls
                    state  <= DONE;
                    cycles <= '0;
                end
            endcase
        end
    end

    // rst: the test's own while it runs (rst_hold), else the microcontroller's request. Both
    // selects are flops, not a decode of the state, so no state change glitches rst; the one
    // edge where both terms switch together (test starting with rst_req high) goes high anyway.
    assign rst      = rst_hold | (rst_req & ~testing);
    assign short_in = short_q;
    assign pass1    = pass1_q;
    assign pass2    = pass2_q;
    assign done     = done_q;
endmodule

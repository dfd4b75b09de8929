//-----------------------------------------------------------------------------
// testport_tb.sv - bench: test port as the tester drives it
//-----------------------------------------------------------------------------
// drive      tp_en, tp_data on tp_clk falling, 10 MHz
// prints     FAIL lines, then "failures = N"
// GATES      defined: the flow's netlist, registers by flop name
// Workaround: a second load is invisible at the ports (sr equals the
// control word after any load or reset), so the "no load without a shift"
// tests force another word onto sr, held through the next load edge.

`timescale 1ns/1ps

// Registers the bench reaches inside the port. Synthesis names each flop
// after its register bit, the type of flop after the dollar sign.
`ifdef GATES
`define TP_SR  {dut.\sr[8]$_DFFE_PN0P_ .Q, dut.\sr[7]$_DFFE_PN0P_ .Q, \
                dut.\sr[6]$_DFFE_PN0P_ .Q, dut.\sr[5]$_DFFE_PN0P_ .Q, \
                dut.\sr[4]$_DFFE_PN0P_ .Q, dut.\sr[3]$_DFFE_PN0P_ .Q, \
                dut.\sr[2]$_DFFE_PN0P_ .Q, dut.\sr[1]$_DFFE_PN0P_ .Q, \
                dut.\sr[0]$_DFFE_PN0P_ .Q}
`define TP_OVR dut.\ovr$_DFFE_PN0P_ .Q
`else
`define TP_SR  dut.sr
`define TP_OVR dut.ovr
`endif

module testport_tb;

    localparam real        TCLK    = 100.0;  // tester clock period, 10 MHz
    localparam logic [4:0] NOMINAL = 5'd12;  // trim code of blank fuses

    logic       rst_n;
    logic       tp_en;
    logic       tp_clk;
    logic       tp_data;
    logic [4:0] trim_in;
    logic [4:0] trim;
    logic [5:1] en;

    integer failures = 0;
    integer checks   = 0;

    logic [8:0] poke;           // word forced onto sr
    logic       poked = 1'b0;   // force held until a load edge

    testport dut (
        .rst_n  (rst_n),
        .tp_en  (tp_en),
        .tp_clk (tp_clk),
        .tp_data(tp_data),
        .trim_in(trim_in),
        .trim   (trim),
        .en     (en)
    );

    // ---------------------------------------------------------------- checks

    function automatic logic [5:1] onehot(input logic [2:0] sel);
        logic [5:1] d;
        d = '0;
        if (sel >= 3'd1 && sel <= 3'd5) d[sel] = 1'b1;
        return d;
    endfunction

    function automatic logic [8:0] word(input logic [2:0] sel, input logic ovr,
                                       input logic [4:0] code);
        return {sel, ovr, code};
    endfunction

    task automatic check(input logic ok, input string what);
        checks = checks + 1;
        if (!ok) begin
            failures = failures + 1;
            $display("FAIL t=%0t ns: %s (en=%b trim=%b trim_in=%b)",
                     $time, what, en, trim, trim_in);
        end
    endtask

    // Expected outputs, compared with === so that X fails.
    task automatic expect_out(input logic [5:1] exp_en, input logic [4:0] exp_trim,
                              input string what);
        check(en === exp_en, $sformatf("%s: en expected %b", what, exp_en));
        check(trim === exp_trim, $sformatf("%s: trim expected %b", what, exp_trim));
    endtask

    // en is one-hot or zero, and never X, after every clock edge.
    always @(tp_clk) begin
        #1;
        if (rst_n === 1'b0 || rst_n === 1'b1)
            check(!$isunknown(en) && (en & (en - 5'd1)) == 5'd0,
                  "en one-hot or zero after clock edge");
    end

    // -------------------------------------------------------------- tester

    // One clock: rising edge half a period after the data was set, falling
    // edge a full period after. The tester changes tp_en and tp_data only
    // while the clock is low.
    task automatic tick;
        #(TCLK / 2) tp_clk = 1'b1;
        #(TCLK / 2) tp_clk = 1'b0;
    endtask

    // Shift a 9-bit word MSB first, leaving tp_en high. The outputs must not
    // move while shifting.
    task automatic shift(input logic [8:0] w);
        logic [5:1] en0;
        logic [4:0] trim0;
        en0   = en;
        trim0 = trim;
        tp_en = 1'b1;
        for (int i = 8; i >= 0; i--) begin
            tp_data = w[i];
            tick;
            expect_out(en0, trim0, "outputs hold while shifting");
        end
    endtask

    // Load: one clock with tp_en low. Ends a poke (below) after the edge.
    task automatic load;
        tp_en   = 1'b0;
        tp_data = 1'b0;
        tick;
        if (poked) begin
            release `TP_SR;
            poked = 1'b0;
        end
    endtask

    task automatic shift_load(input logic [2:0] sel, input logic ovr,
                              input logic [4:0] code);
        shift(word(sel, ovr, code));
        load;
    endtask

    // Power-on reset pulse, asynchronous to the clock.
    task automatic por;
        #7  rst_n = 1'b0;
        #13 rst_n = 1'b1;
        #10;
    endtask

    // Put a word into the shift register behind the port's back. The force
    // holds until the next load edge has passed: a netlist's flops take the
    // word on that edge (tp_en low keeps sr), as the RTL's register keeps it.
    task automatic poke_sr(input logic [8:0] w);
        poke  = w;
        poked = 1'b1;
        force `TP_SR = poke;
        #1 check(`TP_SR === w, "shift register poked");
    endtask

    // ---------------------------------------------------------------- tests

    initial begin : watchdog
        #10ms;
        $display("FAIL watchdog: bench did not finish");
        $fatal(1);
    end

    initial begin : main
        logic [4:0] c;
        logic [8:0] w;

        // Power-up: every input undriven, flops X, then the SoC holds rst_n low.
        rst_n   = 1'bx;
        tp_en   = 1'bx;
        tp_clk  = 1'bx;
        tp_data = 1'bx;
        trim_in = 5'b00000;
        #5  rst_n = 1'b0;
        #1  expect_out(5'b0, NOMINAL, "power-up, reset low, blank fuses");
        tp_clk = 1'b0;
        #20;
        // Under reset the port ignores the tester and trim follows the fuses.
        for (int i = 0; i < 40; i++) begin
            trim_in = $urandom;
            tp_en   = $urandom;
            tp_data = $urandom;
            #(TCLK / 2) tp_clk = 1'b1;
            #1 expect_out(5'b0, trim_in ^ NOMINAL, "power-up, reset low, clocked");
            #(TCLK / 2 - 1) tp_clk = 1'b0;
        end
        trim_in = 5'b00000;
        tp_en   = 1'b0;
        tp_data = 1'b0;
        #30 rst_n = 1'b1;
        #1  expect_out(5'b0, NOMINAL, "after reset release");

        // Clocks with tp_en low after reset: nothing to load.
        repeat (3) load;
        expect_out(5'b0, NOMINAL, "idle clocks after reset");

        // Shift and load, every sel code. ovr = 1 so the code shows on trim.
        for (int s = 0; s < 8; s++) begin
            c = 5'(3 * s + 1);
            shift_load(3'(s), 1'b1, c);
            expect_out(onehot(3'(s)), c, $sformatf("load sel=%0d ovr=1", s));
        end

        // Same, with ovr = 0: trim follows the fuses, not the code.
        trim_in = 5'b10101;
        for (int s = 7; s >= 0; s--) begin
            shift_load(3'(s), 1'b0, 5'(s));
            expect_out(onehot(3'(s)), 5'b10101 ^ NOMINAL,
                       $sformatf("load sel=%0d ovr=0", s));
        end

        // Only the first clock with tp_en low loads.
        shift_load(3'd3, 1'b1, 5'd7);
        expect_out(5'b00100, 5'd7, "load sel=3 code=7");
        poke_sr(word(3'd5, 1'b1, 5'd30));
        repeat (4) load;
        expect_out(5'b00100, 5'd7, "extra clocks with tp_en low, no second load");

        // A load with no shift before it changes nothing, after reset too.
        por;
        expect_out(5'b0, 5'b10101 ^ NOMINAL, "reset after load");
        poke_sr(word(3'd2, 1'b1, 5'd9));
        load;
        expect_out(5'b0, 5'b10101 ^ NOMINAL, "load without shift after reset");

        // Reset mid-word, asynchronous: outputs clear at once, no clock.
        shift_load(3'd4, 1'b1, 5'd19);
        expect_out(5'b01000, 5'd19, "load sel=4 code=19");
        tp_en = 1'b1;
        w = word(3'd5, 1'b1, 5'b00000);
        for (int i = 8; i >= 5; i--) begin   // sel and ovr only
            tp_data = w[i];
            tick;
        end
        #33 rst_n = 1'b0;
        #1  expect_out(5'b0, 5'b10101 ^ NOMINAL, "reset mid-word, clock low");
        #10 rst_n = 1'b1;
        #6;
        // The rest of the word shifts into a cleared register.
        w = 9'b0_0001_0110;
        for (int i = 4; i >= 0; i--) begin
            tp_data = w[i];
            tick;
        end
        load;
        expect_out(5'b0, 5'b10101 ^ NOMINAL, "word cut by reset: sr was cleared");

        // Reset while the clock is high, mid-word, tp_en held high after it.
        shift_load(3'd1, 1'b1, 5'd2);
        expect_out(5'b00001, 5'd2, "load sel=1 code=2");
        tp_en   = 1'b1;
        tp_data = 1'b1;
        tick;
        tick;
        #(TCLK / 2) tp_clk = 1'b1;
        #20 rst_n = 1'b0;
        #1  expect_out(5'b0, 5'b10101 ^ NOMINAL, "reset mid-word, clock high");
        #(TCLK / 2 - 21) tp_clk = 1'b0;
        #10 rst_n = 1'b1;
        tp_en = 1'b0;
        poke_sr(word(3'd1, 1'b1, 5'd2));
        load;
        expect_out(5'b0, 5'b10101 ^ NOMINAL, "no load after reset mid-word");

        // Reset after a full shift, before the load.
        shift(word(3'd2, 1'b1, 5'd27));
        tp_en = 1'b0;
        por;
        expect_out(5'b0, 5'b10101 ^ NOMINAL, "reset between shift and load");
        poke_sr(word(3'd2, 1'b1, 5'd27));
        load;
        expect_out(5'b0, 5'b10101 ^ NOMINAL, "no load after reset before load");

        // A fresh shift after all that loads normally.
        shift_load(3'd2, 1'b1, 5'd27);
        expect_out(5'b00010, 5'd27, "load after resets");

        // Reset from an arbitrary state: random word, reset at a random time.
        for (int i = 0; i < 20; i++) begin
            w = $urandom;
            shift_load(w[8:6], w[5], w[4:0]);
            expect_out(onehot(w[8:6]), w[5] ? w[4:0] : 5'b10101 ^ NOMINAL,
                       "random load");
            #($urandom_range(1, 90)) rst_n = 1'b0;
            #1 expect_out(5'b0, 5'b10101 ^ NOMINAL, "reset from random state");
            #($urandom_range(1, 40)) rst_n = 1'b1;
            #(TCLK);
        end

        // Override on: trim = code for all 32 codes, whatever the fuses say.
        for (int k = 0; k < 32; k++) begin
            shift_load(3'd5, 1'b1, 5'(k));
            trim_in = 5'b00000;
            #1 expect_out(5'b10000, 5'(k), $sformatf("ovr=1 code=%0d blank fuses", k));
            trim_in = 5'(k) ^ 5'b11111;
            #1 expect_out(5'b10000, 5'(k), $sformatf("ovr=1 code=%0d fuses ~code", k));
            trim_in = 5'(37 * k + 11);
            #1 expect_out(5'b10000, 5'(k), $sformatf("ovr=1 code=%0d other fuses", k));
        end

        // Override off: trim = trim_in ^ NOMINAL for all 32 fuse words, and
        // follows the fuses without a clock.
        shift_load(3'd0, 1'b0, 5'd31);
        for (int f = 0; f < 32; f++) begin
            trim_in = 5'(f);
            #1 expect_out(5'b0, 5'(f) ^ NOMINAL, $sformatf("ovr=0 fuses=%0d", f));
        end
        trim_in = 5'b00000;
        #1 expect_out(5'b0, 5'd12, "blank fuses give 12");
        trim_in = 5'b01100;
        #1 expect_out(5'b0, 5'd0, "fuses 01100 give 0");

        // Override off again after on: the code is dropped.
        shift_load(3'd5, 1'b1, 5'd3);
        trim_in = 5'b00111;
        #1 expect_out(5'b10000, 5'd3, "ovr=1 before switching off");
        shift_load(3'd5, 1'b0, 5'd3);
        expect_out(5'b10000, 5'b00111 ^ NOMINAL, "ovr switched off");

        // Production flow: the tester sweeps the override code on the vref
        // source, finds C, burns C ^ NOMINAL, and the reset part trims to C.
        for (int n = 0; n < 36; n++) begin
            logic [4:0] target;
            logic [4:0] best;
            case (n)
                0: target = 5'd0;
                1: target = 5'd12;
                2: target = 5'd17;
                3: target = 5'd31;
                default: target = 5'(n - 4);
            endcase
            trim_in = 5'b00000;   // blank fuses
            por;
            expect_out(5'b0, NOMINAL, "production: blank part");
            // Sweep: the "measurement" is |trim - target|, the tester keeps
            // the code with the smallest error.
            best = NOMINAL;
            for (int k = 0; k < 32; k++) begin
                shift_load(3'd5, 1'b1, 5'(k));
                check(en === 5'b10000 && trim === 5'(k), "production: sweep step");
                if (((trim > target) ? trim - target : target - trim) <
                    ((best > target) ? best - target : target - best))
                    best = trim;
            end
            check(best === target, $sformatf("production: found C=%0d", target));
            shift_load(3'd0, 1'b0, 5'd0);  // test mux off, override off
            trim_in = best ^ NOMINAL;      // burn the fuses
            por;
            expect_out(5'b0, target, $sformatf("production: C=%0d after reset", target));
            check(`TP_OVR === 1'b0, "production: ovr off after reset");
            repeat (3) load;
            expect_out(5'b0, target, "production: idle clocks");
        end

        #(TCLK);
        $display("testport_tb: %0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

//-----------------------------------------------------------------------------
// testport.sv - three-wire test port and trim register
//-----------------------------------------------------------------------------
// shift      tp_data into sr[8:0] on tp_clk rising, tp_en high, MSB first
//   sr[8:6]  sel, one-hot into en[5:1] (0, 6, 7: all off)
//   sr[5]    ovr: trim = code, else trim_in ^ NOMINAL
//   sr[4:0]  code
// load       first tp_clk rising with tp_en low after a shift
// reset      rst_n (power-on, asynchronous, low): sr, ctrl, shifted flag
// en[5:1]    v3p, v3n, mid, vbe, vref; straight from flops, no decoder glitch
// fuses      blank (00000) give NOMINAL; burn C ^ NOMINAL for code C

`timescale 1ns/1ps

module testport (
    input  logic       rst_n,    // power-on reset, asynchronous, active low
    input  logic       tp_en,    // tester: 1 shifts, first edge at 0 loads
    input  logic       tp_clk,   // tester clock, up to 10 MHz
    input  logic       tp_data,  // tester data, MSB first
    input  logic [4:0] trim_in,  // fuse word
    output logic [4:0] trim,     // trim code to the reference core
    output logic [5:1] en        // one-hot test mux enables, or all off
);

    localparam logic [4:0] NOMINAL = 5'd12;  // trim code of blank fuses

    logic [8:0] sr;       // shift register {sel, ovr, code}
    logic       shifted;  // sr shifted since the last load
    logic       ovr;      // control register: override on
    logic [4:0] code;     // control register: override code

    // sel decoded ahead of the en flops: one-hot or zero by construction.
    function automatic logic [5:1] decode(input logic [2:0] sel);
        logic [5:1] d;
        d = '0;
        if (sel >= 3'd1 && sel <= 3'd5) d[sel] = 1'b1;
        return d;
    endfunction

    always_ff @(posedge tp_clk or negedge rst_n) begin
        if (!rst_n) begin
            sr      <= '0;
            shifted <= 1'b0;
            en      <= '0;
            ovr     <= 1'b0;
            code    <= '0;
        end else if (tp_en) begin
            sr      <= {sr[7:0], tp_data};
            shifted <= 1'b1;
        end else if (shifted) begin
            en      <= decode(sr[8:6]);
            ovr     <= sr[5];
            code    <= sr[4:0];
            shifted <= 1'b0;
        end
    end

    assign trim = ovr ? code : (trim_in ^ NOMINAL);

endmodule

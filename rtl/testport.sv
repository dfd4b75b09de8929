// murex-vref test port.
//
// A three-wire serial port for the production tester. While tp_en is high,
// tp_data shifts into sr[8:0] on each rising edge of tp_clk, MSB first:
//
//   sr[8:6] sel   analog test mux source, one-hot decoded into en[5:1]
//   sr[5]   ovr   1: trim = code, 0: trim = trim_in ^ NOMINAL
//   sr[4:0] code  override trim code
//
// The first rising edge with tp_en low after a shift loads sr into the
// control register (the en flops, ovr, code); later edges with tp_en low do
// nothing. rst_n (the SoC's power-on reset, asynchronous, active low) clears
// the shift register, the control register and the shifted flag: test mux
// off, override off, trim taken from the fuses.
//
// en[5:1] comes straight from flops, with sel decoded before them, so no
// decoder glitch can ever close two mux switches at once. sel 0, 6 and 7
// leave all of them open.
//
//   en[1] v3p source   en[2] v3n source   en[3] mid   en[4] vbe   en[5] vref
//
// Fuse coding: unprogrammed fuses (00000) give the nominal code NOMINAL; the
// tester burns C ^ NOMINAL to make the trim code C.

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

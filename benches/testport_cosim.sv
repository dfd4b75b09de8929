//-----------------------------------------------------------------------------
// testport_cosim.sv - test port with vector ports for d_cosim
//-----------------------------------------------------------------------------
// ngspice's d_cosim maps its first input bit to the MSB of din and its
// first output bit to the MSB of dout (the Icarus shim is big-endian).
//   din   {rst_n, tp_en, tp_clk, tp_data, trim_in[4:0]}
//   dout  {trim[4:0], en[5:1]}

`timescale 1ns/1ps

module testport_cosim (
    input  logic [8:0] din,   // SoC reset, tester lines, fuse word
    output logic [9:0] dout   // trim code, mux enables
);

    testport port (
        .rst_n   (din[8]),
        .tp_en   (din[7]),
        .tp_clk  (din[6]),
        .tp_data (din[5]),
        .trim_in (din[4:0]),
        .trim    (dout[9:5]),
        .en      (dout[4:0])
    );

endmodule

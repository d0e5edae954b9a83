// Search logic wrapper for ngspice d_cosim

`timescale 1ns / 1ps

// One vector each way, most significant bit first, as the column lists its nodes.
module sar_logic_cosim (
    input  logic [13:0] in_bits,
    output logic [15:0] out_bits
);

    sar_logic logic_core (
        .clk      (in_bits[13]),
        .rst_n    (in_bits[12]),
        .cal      (in_bits[11]),
        .integ    (in_bits[10]),
        .test     (in_bits[9]),
        .cmp      (in_bits[8]),
        .test_code(in_bits[7:0]),
        .ctia_rst (out_bits[15]),
        .sh_smp   (out_bits[14]),
        .cmp_clk  (out_bits[13]),
        .pix_on   (out_bits[12]),
        .test_on  (out_bits[11]),
        .fix_on   (out_bits[10]),
        .done     (out_bits[9]),
        .stalled  (out_bits[8]),
        .code     (out_bits[7:0])
    );

endmodule

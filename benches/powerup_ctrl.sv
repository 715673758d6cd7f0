// pocnpath_ctrl with one-bit ports for d_cosim
`timescale 1ns / 1ps

module powerup_ctrl (
    input  logic clk_ctrl,
    input  logic rst_n,
    input  logic en,
    input  logic trim0,
    input  logic trim1,
    input  logic trim2,
    output logic en_bias,
    output logic en_lo,
    output logic cd_trim0,
    output logic cd_trim1,
    output logic cd_trim2,
    output logic ready
);

    pocnpath_ctrl ctrl (
        .clk_ctrl (clk_ctrl),
        .rst_n    (rst_n),
        .en       (en),
        .trim     ({trim2, trim1, trim0}),
        .en_bias  (en_bias),
        .en_lo    (en_lo),
        .cd_trim  ({cd_trim2, cd_trim1, cd_trim0}),
        .ready    (ready)
    );

endmodule

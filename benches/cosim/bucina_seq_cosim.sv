// ------------------------------------------------------------------------------
// bucina_seq_cosim.sv  Co-simulation top of the wake-up sequencer
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module bucina_seq_cosim (
    input  logic       CLK,
    input  logic       EN,
    input  logic       MODEIN,
    input  logic [4:0] QTRIM,
    input  logic [4:0] QTRIMW,
    input  logic [4:0] BANKIN,
    output logic       QON,
    output logic [4:0] QCODE,
    output logic [4:0] BANK,
    output logic       MODE,
    output logic       READY
);

    // d_cosim sets the inputs before any process waits on them, so an EN
    // that is low from the start gives no falling edge, and the flip-flops
    // stay unknown where silicon would hold them cleared. The copy of EN
    // starts unknown and takes the value of EN at 1 ps, which gives that edge.
    logic enable = 1'bx;

    initial #0.001 enable = EN;

    always @(EN) if ($realtime > 0.0) enable = EN;

    bucina_seq core (
        .CLK    (CLK),
        .EN     (enable),
        .MODEIN (MODEIN),
        .QTRIM  (QTRIM),
        .QTRIMW (QTRIMW),
        .BANKIN (BANKIN),
        .QON    (QON),
        .QCODE  (QCODE),
        .BANK   (BANK),
        .MODE   (MODE),
        .READY  (READY)
    );

endmodule

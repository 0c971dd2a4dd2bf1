// ----------------------------------------------------------------------------
// pa_ctrl.sv  mode sequencer of the PA macro
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module pa_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic test_en,
    input  logic test_sel,
    output logic drv_en,
    output logic bias_en,
    output logic det_en,
    output logic tm_on,
    output logic tm_sel
);

    // reset: asserted at once, released on the clock
    logic reset_meta, reset_sync_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {reset_sync_n, reset_meta} <= 2'b00;
        else        {reset_sync_n, reset_meta} <= {reset_meta, 1'b1};

    // input synchronisers
    // EN, TEST_EN and TEST_SEL come from the chip's controller or the tester,
    // unrelated to this clock. The first stages are reset by rst_n itself so
    // that the enable's path is not lengthened by the reset synchroniser.
    logic [2:0] inputs_meta, inputs_sync;
    logic       en_sync, test_en_sync, test_sel_sync;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {inputs_sync, inputs_meta} <= 6'b0;
        else        {inputs_sync, inputs_meta} <= {inputs_meta, en, test_en, test_sel};

    assign {en_sync, test_en_sync, test_sel_sync} = inputs_sync;

    // enable sequence
    // Rising: DRV_EN and DET_EN, BIAS_EN one clock later. Falling: BIAS_EN
    // first, DRV_EN and DET_EN one clock later. BIAS_EN is never high while
    // DRV_EN is low, whatever EN does.
    always_ff @(posedge clk or negedge reset_sync_n)
        if (!reset_sync_n) begin
            drv_en  <= 1'b0;
            det_en  <= 1'b0;
            bias_en <= 1'b0;
        end else begin
            drv_en  <= en_sync | bias_en;
            det_en  <= en_sync | bias_en;
            bias_en <= en_sync & drv_en;
        end

    // test mux: TM_SEL 1 reads VDET, 0 reads VREP
    always_ff @(posedge clk or negedge reset_sync_n)
        if (!reset_sync_n) begin
            tm_on  <= 1'b0;
            tm_sel <= 1'b0;
        end else begin
            tm_on  <= test_en_sync;
            tm_sel <= test_sel_sync;
        end

endmodule

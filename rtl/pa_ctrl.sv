// ----------------------------------------------------------------------------
// pa_ctrl.sv  mode sequencer of the PA macro
// ----------------------------------------------------------------------------
// The switch is four thermometer slices. Slice 0 is on whenever the PA is on;
// slice k (k = 1..3) is added while the running step is k or more. The step is
// PWR[1:0], taken only after two equal synchronised samples; EN acts only once
// a step has been taken after reset. A PWR change at the pins moves the first
// slice on the fifth clock edge after it (two synchroniser edges, two equal
// samples, one step), then one slice an edge.
//
// Bit order through ngspice's d_cosim (simulation="ivlng"): ports in the order
// declared here, each vector's bits from its left (most significant) index down.
//   inputs : clk rst_n en test_en test_sel pwr[1] pwr[0]
//   outputs: drv_en[3] drv_en[2] drv_en[1] drv_en[0]
//            bias_en[3] bias_en[2] bias_en[1] bias_en[0] det_en tm_on tm_sel
`timescale 1ns/1ps

module pa_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       test_en,
    input  logic       test_sel,
    input  logic [1:0] pwr,
    output logic [3:0] drv_en,
    output logic [3:0] bias_en,
    output logic       det_en,
    output logic       tm_on,
    output logic       tm_sel
);

    // reset: asserted at once, released on the clock
    logic reset_meta, reset_sync_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {reset_sync_n, reset_meta} <= 2'b00;
        else        {reset_sync_n, reset_meta} <= {reset_meta, 1'b1};

    // input synchronisers
    // EN, TEST_EN, TEST_SEL and PWR come from the chip's controller or the
    // tester, unrelated to this clock. The first stages are reset by rst_n
    // itself so that the enable's path is not lengthened by the reset
    // synchroniser; they leave reset with the reset synchroniser, so from the
    // first edge out of reset on, the synchronised inputs are samples of the pins.
    logic [4:0] inputs_meta, inputs_sync;
    logic       en_sync, test_en_sync, test_sel_sync;
    logic [1:0] pwr_sync;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {inputs_sync, inputs_meta} <= 10'b0;
        else        {inputs_sync, inputs_meta} <= {inputs_meta, en, test_en, test_sel, pwr};

    assign {en_sync, test_en_sync, test_sel_sync, pwr_sync} = inputs_sync;

    // PWR taken after two equal synchronised samples, so that bits changing a
    // clock apart are never taken half-changed. pwr_last is the sample of the
    // edge before; last_valid keeps the reset value from counting as one.
    logic [1:0] pwr_last, pwr_taken;
    logic       last_valid, taken;

    always_ff @(posedge clk or negedge reset_sync_n)
        if (!reset_sync_n) begin
            pwr_last   <= 2'd0;
            last_valid <= 1'b0;
            pwr_taken  <= 2'd0;
            taken      <= 1'b0;
        end else begin
            pwr_last   <= pwr_sync;
            last_valid <= 1'b1;
            if (last_valid && pwr_sync == pwr_last) begin
                pwr_taken <= pwr_sync;
                taken     <= 1'b1;
            end
        end

    // EN acts only once a step has been taken after reset
    logic en_act;
    assign en_act = en_sync & taken;

    // slice 0: rising, DRV_EN[0] and DET_EN, BIAS_EN[0] one clock later;
    // falling, BIAS_EN[0] first, DRV_EN[0] and DET_EN one clock later.
    logic drv0, bias0, bias0_next;
    assign bias0_next = en_act & drv0;

    always_ff @(posedge clk or negedge reset_sync_n)
        if (!reset_sync_n) begin
            drv0   <= 1'b0;
            det_en <= 1'b0;
            bias0  <= 1'b0;
        end else begin
            drv0   <= en_act | bias0;
            det_en <= en_act | bias0;
            bias0  <= bias0_next;
        end

    // slices 1..3: drive and bias enables from one flop each, so both change on
    // the same edge. They come on with BIAS_EN[0], straight at the step taken
    // by then (while BIAS_EN[0] is low the step to start at follows the taken
    // PWR), and go off with its fall; while BIAS_EN[0] is high the running step
    // moves one slice an edge toward the taken step. The running step is the count of
    // slices on (a thermometer), so it needs no register of its own, and
    // BIAS_EN[k] is never high while DRV_EN[0] is low.
    logic [3:1] slice_on;
    logic [1:0] step_now, step_next;

    assign step_now = slice_on[3] ? 2'd3 : slice_on[2] ? 2'd2 : slice_on[1] ? 2'd1 : 2'd0;

    always_comb
        if (!bias0)                     step_next = pwr_taken;
        else if (step_now < pwr_taken)  step_next = step_now + 2'd1;
        else if (step_now > pwr_taken)  step_next = step_now - 2'd1;
        else                            step_next = step_now;

    always_ff @(posedge clk or negedge reset_sync_n)
        if (!reset_sync_n) slice_on <= 3'b000;
        else for (int k = 1; k <= 3; k++)
            slice_on[k] <= bias0_next && step_next >= k;

    assign drv_en  = {slice_on, drv0};
    assign bias_en = {slice_on, bias0};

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

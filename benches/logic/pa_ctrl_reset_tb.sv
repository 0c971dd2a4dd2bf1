// ----------------------------------------------------------------------------
// pa_ctrl_reset_tb.sv  pa_ctrl outputs known after reset
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module pa_ctrl_reset_tb;

    // one instance for each input level held through reset: 0, 1, x
    localparam int N = 3;
    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    localparam int M = 11;        // output bits of one instance
    logic [N-1:0][4:0] inputs;    // {en, test_en, test_sel, pwr[1:0]}
    logic [M*N-1:0]    outputs;   // {drv_en[3:0], bias_en[3:0], det_en, tm_on, tm_sel} each
    int         unknown_outputs = 0;
    int         samples = 0;

    for (genvar i = 0; i < N; i++) begin : g_dut
        pa_ctrl dut (
            .clk, .rst_n,
            .en(inputs[i][4]), .test_en(inputs[i][3]), .test_sel(inputs[i][2]),
            .pwr(inputs[i][1:0]),
            .drv_en(outputs[M*i+10 -: 4]), .bias_en(outputs[M*i+6 -: 4]),
            .det_en(outputs[M*i+2]), .tm_on(outputs[M*i+1]), .tm_sel(outputs[M*i])
        );
    end

    always #10 clk = ~clk;

    // count output bits that are x or z
    task automatic count_unknown(string when);
        for (int k = 0; k < M*N; k++)
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) begin
                unknown_outputs++;
                $display("unknown: instance %0d output bit %0d %s", k / M, k % M, when);
            end
        samples++;
    endtask

    initial begin
        inputs[0] = 5'b00000;
        inputs[1] = 5'b11111;
        inputs[2] = 5'bxxxxx;

        // a few edges from the unknown power-up state, then reset
        repeat (2) @(posedge clk);
        #3 rst_n = 1'b0;
        #1 count_unknown("at reset, before any clock edge");
        repeat (4) begin
            @(posedge clk) #1 count_unknown("in reset, after a rising edge");
            @(negedge clk) #1 count_unknown("in reset, after a falling edge");
        end

        // release with known inputs: 0 and 1 keep theirs, x becomes 0; eight
        // clocks cover the take of PWR and the enables of the all-ones instance
        inputs[2] = 5'b00000;
        @(negedge clk) rst_n = 1'b1;
        repeat (8) begin
            @(posedge clk) #1 count_unknown("after release, after a rising edge");
            @(negedge clk) #1 count_unknown("after release, after a falling edge");
        end

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule

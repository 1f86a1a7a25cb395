`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam real CLOCK = 625.0;

    // rst_n is low from time zero without an edge, as d_cosim gives it in the channel benches, and the third
    // instance starts in power-down with rst_n high
    logic       clk = 0;
    logic       clock_stopped = 0;
    logic       rst_n = 0;
    logic       pd = 0;
    logic       asleep_pd = 1;
    logic       running_test_en = 0;
    logic [1:0] running_test_phase = 0;
    logic       frozen_test_en = 1;
    logic [1:0] frozen_test_phase = 3;
    logic [4:0] running_outputs, frozen_outputs, asleep_outputs;

    sequencer running (
        .clk, .rst_n, .pd, .test_en(running_test_en), .test_phase(running_test_phase),
        .sx(running_outputs[4]), .sy(running_outputs[3]), .so(running_outputs[2]),
        .p1(running_outputs[1]), .p2(running_outputs[0])
    );

    sequencer frozen (
        .clk, .rst_n, .pd, .test_en(frozen_test_en), .test_phase(frozen_test_phase),
        .sx(frozen_outputs[4]), .sy(frozen_outputs[3]), .so(frozen_outputs[2]),
        .p1(frozen_outputs[1]), .p2(frozen_outputs[0])
    );

    sequencer asleep (
        .clk, .rst_n(1'b1), .pd(asleep_pd), .test_en(1'b0), .test_phase(2'd0),
        .sx(asleep_outputs[4]), .sy(asleep_outputs[3]), .so(asleep_outputs[2]),
        .p1(asleep_outputs[1]), .p2(asleep_outputs[0])
    );

    always #(CLOCK / 2)
        if (!clock_stopped)
            clk = ~clk;

    // Every output must be known from the first rising clock edge with rst_n low or pd high, through reset and
    // power-down with the clock running or stopped, after their release and in and out of test mode. Before that
    // edge nothing starts the registers, and the channel benches' glue gives the reset levels until then.
    logic [4:0] unknown = 0;
    logic       checking = 0;
    int         checks = 0;
    string      names [5] = '{"p2", "p1", "so", "sy", "sx"};

    task automatic check();
        checks++;
        for (int index = 0; index < 5; index++)
            if ($isunknown(running_outputs[index]) || $isunknown(frozen_outputs[index])
                || $isunknown(asleep_outputs[index])) begin
                if (!unknown[index])
                    $display("unknown %s at %0.1f ns", names[index], $realtime);
                unknown[index] = 1;
            end
    endtask

    always @(clk or pd or asleep_pd)
        if (checking) begin
            #1;
            check();
        end

    task automatic wait_clocks(input int count, input real fraction);
        repeat (count) @(posedge clk);
        #(fraction * CLOCK);
    endtask

    initial begin
        @(posedge clk);
        checking = 1;
        wait_clocks(4, 0.3);
        rst_n = 1;
        wait_clocks(8, 0.7);
        asleep_pd = 0;
        wait_clocks(56, 0.3);

        // test mode on the running instance, off on the frozen one
        running_test_en = 1;
        running_test_phase = 1;
        frozen_test_en = 0;
        wait_clocks(8, 0.3);
        running_test_phase = 2;
        wait_clocks(8, 0.3);
        running_test_en = 0;
        wait_clocks(32, 0.7);

        // reset in the middle of a period
        rst_n = 0;
        wait_clocks(2, 0.7);
        rst_n = 1;
        wait_clocks(48, 0.3);

        // power-down with the clock running, in and out of test mode
        pd = 1;
        asleep_pd = 1;
        wait_clocks(6, 0.7);
        running_test_en = 1;
        frozen_test_en = 1;
        wait_clocks(6, 0.3);
        pd = 0;
        asleep_pd = 0;
        wait_clocks(20, 0.7);
        running_test_en = 0;
        wait_clocks(24, 0.3);

        // power-down entered and left with the clock stopped low, then high
        for (int level = 0; level < 2; level++) begin
            if (level == 0)
                @(negedge clk);
            clock_stopped = 1;
            #(2 * CLOCK);
            pd = 1;
            asleep_pd = 1;
            #(4 * CLOCK);
            check();
            pd = 0;
            asleep_pd = 0;
            #(2.2 * CLOCK);
            clock_stopped = 0;
            wait_clocks(40, 0.3);
        end

        if (checks < 2 * (4 + 64 + 16 + 32 + 2 + 48 + 12 + 44 + 80))
            $fatal(1, "the reset test made only %0d checks", checks);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule

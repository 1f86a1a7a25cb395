`timescale 1ns / 1ps

module power_down_tb;

    localparam real CLOCK = 625.0;
    localparam int WINDOW = 64;

    logic       clk = 0;
    logic       rst_n = 0;
    logic       pd = 0;
    logic [4:0] outputs;
    int         so_edges = 0;
    int         held = 0;
    string      dump;

    sequencer dut (
        .clk, .rst_n, .pd, .test_en(1'b0), .test_phase(2'b00),
        .sx(outputs[4]), .sy(outputs[3]), .so(outputs[2]), .p1(outputs[1]), .p2(outputs[0])
    );

    always #(CLOCK / 2) clk = ~clk;

    always @(outputs[2])
        so_edges++;

    initial begin
        if (!$value$plusargs("vcd=%s", dump))
            $fatal(1, "give +vcd=FILE");

        // normal operation, to show that the netlist runs
        repeat (3) @(posedge clk);
        #(0.3 * CLOCK);
        rst_n = 1;
        repeat (40) @(posedge clk);
        if (so_edges < 8)
            $fatal(1, "so moved %0d times in 40 clocks after reset", so_edges);

        // The dump starts and ends on a rising edge, so that it holds whole clock periods in power-down
        // and the activity of every pin is the power-down one.
        #(0.3 * CLOCK);
        pd = 1;
        repeat (4) @(posedge clk);
        $dumpfile(dump);
        $dumpvars(0, dut);
        repeat (WINDOW) begin
            @(negedge clk);
            if (outputs === 5'b11100)
                held++;
            @(posedge clk);
        end
        if (held != WINDOW)
            $fatal(1, "the outputs left phase 0 in power-down");
        $display("power-down window = %0d clocks", WINDOW);
        $finish;
    end

endmodule

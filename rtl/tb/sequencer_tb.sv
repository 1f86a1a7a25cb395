`timescale 1ns / 1ps

module sequencer_tb;

    localparam real CLOCK = 625.0;
    localparam real QUARTER = CLOCK / 4;

    logic       clk = 0;
    logic       rst_n = 1;
    logic       pd = 0;
    logic       test_en = 0;
    logic [1:0] test_phase = 0;
    logic       sx, sy, so, p1, p2;

    sequencer dut (.clk, .rst_n, .pd, .test_en, .test_phase, .sx, .sy, .so, .p1, .p2);

    // The clock keeps its grid while stopped, at whichever level it had.
    logic clock_stopped = 0;

    always #(CLOCK / 2)
        if (!clock_stopped)
            clk = ~clk;

    // pd is a second reset
    wire awake = rst_n && !pd;

    // failures
    int failures = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= 40)
            $display("fail at %0.1f ns: %s", $realtime, message);
    endtask

    // phase table, {sx, sy, so} with + as 1
    function automatic logic [2:0] table_levels(input int phase);
        case (phase)
            0: return 3'b111;
            1: return 3'b100;
            2: return 3'b001;
            default: return 3'b010;
        endcase
    endfunction

    function automatic int table_index(input logic [2:0] levels);
        for (int phase = 0; phase < 4; phase++)
            if (levels === table_levels(phase))
                return phase;
        return -1;
    endfunction

    // levels of the frozen benches, {sx, sy, so} for each test_phase
    logic [2:0] frozen [4];

    initial begin
        logic [2:0] levels;
        for (int phase = 0; phase < 4; phase++) begin
            if (!$value$plusargs($sformatf("frozen%0d=%%b", phase), levels) || $isunknown(levels))
                $fatal(1, "no levels for frozen phase %0d: give +frozen%0d=SXSYSO", phase, phase);
            frozen[phase] = levels;
        end
    end

    // reference model
    int         released = 0;
    int         cycle = -1;
    logic [2:0] model_exchange = 3'b111;
    logic       model_p1 = 0;
    logic       model_p2 = 0;

    // resets in the middle of a period are counted here, before the model forgets its cycle
    int mid_period_resets = 0;

    always @(negedge awake) begin
        if (cycle > 0 && cycle % 16 != 0)
            mid_period_resets++;
        released = 0;
        cycle = -1;
        model_exchange = table_levels(0);
        model_p1 = 0;
        model_p2 = 0;
    end

    // The sequencer leaves reset or power-down on the second rising edge after rst_n rises or pd falls, since both
    // pass a two-stage synchronizer, and holds phase 0 over that first cycle whatever test_en says.
    always @(posedge clk) begin
        if (awake) begin
            released++;
            if (released >= 2)
                cycle++;
            if (cycle >= 1)
                model_exchange = test_en ? table_levels(test_phase) : table_levels(cycle / 4 % 4);
        end
    end

    always @(negedge clk) begin
        model_p1 = cycle >= 0 && cycle % 4 == 0;
        model_p2 = cycle >= 0 && cycle % 4 == 2;
    end

    // comparison on every clock edge
    logic checking = 0;
    int   comparisons = 0;

    task automatic compare();
        comparisons++;
        if ({sx, sy, so} !== model_exchange)
            fail($sformatf("sx sy so are %b where the model gives %b", {sx, sy, so}, model_exchange));
        if ({p1, p2} !== {model_p1, model_p2})
            fail($sformatf("p1 p2 are %b where the model gives %b", {p1, p2}, {model_p1, model_p2}));
    endtask

    always @(clk)
        if (checking) begin
            #1;
            compare();
        end

    always @(negedge awake or pd)
        if (checking) begin
            #1;
            compare();
        end

    // The gated clock must follow clk from the edge that releases reset or power-down and must not rise at all
    // in reset or power-down. Its rises are counted at the next rising edge of clk, so a glitch between edges or
    // while the clock is stopped is caught too.
    int gated_rises = 0;
    int power_down_clock_edges = 0;
    int power_down_clocks = 0;

    always @(posedge dut.clock_gated) begin
        gated_rises++;
        if (pd !== 1'b0) begin
            power_down_clock_edges++;
            fail("the gated clock rises in power-down");
        end
    end

    always @(posedge clk)
        if (checking) begin
            if (pd === 1'b1)
                power_down_clocks++;
            #1;
            if (gated_rises != (awake && released >= 2))
                fail($sformatf("the gated clock rises %0d times where the model gives %0d",
                               gated_rises, awake && released >= 2));
            gated_rises = 0;
        end

    // Rising edges are counted, and an interval between two output edges is judged only when it starts after the
    // first clock edge that follows the last reset or test mode, because that edge may leave a phase part way.
    int clocks = 0;
    int disturbed = -10;
    int last_reset = -10;

    always @(posedge clk)
        clocks++;

    always @* begin
        if (!awake || test_en)
            disturbed = clocks;
        if (!awake)
            last_reset = clocks;
    end

    function automatic logic settled(input int since);
        return since > disturbed + 1;
    endfunction

    // p1 and p2 apart and away from the exchange edges
    real last_exchange_edge = -1e9;
    real last_cmfb_edge = -1e9;

    always @(sx or sy or so)
        if (awake === 1'b1) begin
            if ($realtime - last_cmfb_edge < QUARTER)
                fail($sformatf("an exchange edge lies %0.1f ns after a p1 or p2 edge", $realtime - last_cmfb_edge));
            last_exchange_edge = $realtime;
        end

    always @(p1 or p2) begin
        if (p1 === 1'b1 && p2 === 1'b1)
            fail("p1 and p2 are high together");
        if (awake === 1'b1) begin
            if ($realtime - last_exchange_edge < QUARTER)
                fail($sformatf("a p1 or p2 edge lies %0.1f ns after an exchange edge", $realtime - last_exchange_edge));
            last_cmfb_edge = $realtime;
        end
    end

    // p1 and p2 every four clocks, in test mode too
    int last_p1_rise = -10;
    int last_p2_rise = -10;
    int test_pulses [4] = '{0, 0, 0, 0};

    always @(posedge p1)
        if (awake === 1'b1) begin
            if (last_p1_rise > last_reset && clocks - last_p1_rise != 4)
                fail($sformatf("p1 rises %0d clocks after its last pulse", clocks - last_p1_rise));
            last_p1_rise = clocks;
            if (test_en)
                test_pulses[test_phase]++;
        end

    always @(posedge p2)
        if (awake === 1'b1) begin
            if (last_p2_rise > last_reset && clocks - last_p2_rise != 4)
                fail($sformatf("p2 rises %0d clocks after its last pulse", clocks - last_p2_rise));
            last_p2_rise = clocks;
        end

    // one p1 and one p2 pulse in each equalization phase, which so marks
    int last_so_edge = -10;
    int p1_rises = 0, p1_falls = 0, p2_rises = 0, p2_falls = 0;
    int checked_phases = 0;

    always @(posedge p1) p1_rises++;
    always @(negedge p1) p1_falls++;
    always @(posedge p2) p2_rises++;
    always @(negedge p2) p2_falls++;

    always @(so)
        if (awake === 1'b1) begin
            if (settled(last_so_edge)) begin
                checked_phases++;
                if (clocks - last_so_edge != 4)
                    fail($sformatf("an equalization phase lasts %0d clocks", clocks - last_so_edge));
                if (p1_rises != 1 || p1_falls != 1)
                    fail($sformatf("p1 rises %0d and falls %0d times in one phase", p1_rises, p1_falls));
                if (p2_rises != 1 || p2_falls != 1)
                    fail($sformatf("p2 rises %0d and falls %0d times in one phase", p2_rises, p2_falls));
            end
            last_so_edge = clocks;
            p1_rises = 0;
            p1_falls = 0;
            p2_rises = 0;
            p2_falls = 0;
        end

    // period of 16 clocks
    int last_sx_rise = -10;
    int last_sy_rise = -10;
    int checked_periods = 0;

    always @(posedge sx)
        if (awake === 1'b1) begin
            if (settled(last_sx_rise)) begin
                checked_periods++;
                if (clocks - last_sx_rise != 16)
                    fail($sformatf("sx repeats after %0d clocks", clocks - last_sx_rise));
            end
            last_sx_rise = clocks;
        end

    always @(posedge sy)
        if (awake === 1'b1) begin
            if (settled(last_sy_rise) && clocks - last_sy_rise != 16)
                fail($sformatf("sy repeats after %0d clocks", clocks - last_sy_rise));
            last_sy_rise = clocks;
        end

    // sx and sy in quadrature: their edges alternate a quarter period apart
    int last_sx_edge = -10;
    int last_sy_edge = -10;
    int checked_quadrature = 0;

    always @(sx)
        if (awake === 1'b1) begin
            if (settled(last_sy_edge)) begin
                checked_quadrature++;
                if (clocks - last_sy_edge != 4)
                    fail($sformatf("sx moves %0d clocks after sy", clocks - last_sy_edge));
            end
            last_sx_edge = clocks;
        end

    always @(sy)
        if (awake === 1'b1) begin
            if (settled(last_sx_edge) && clocks - last_sx_edge != 4)
                fail($sformatf("sy moves %0d clocks after sx", clocks - last_sx_edge));
            last_sy_edge = clocks;
        end

    // phase table and frozen levels after each rising edge
    int previous_phase = -1;
    int previous_clock = -10;
    int covered [4] = '{0, 0, 0, 0};
    int frozen_checks [4] = '{0, 0, 0, 0};

    always @(posedge clk)
        if (checking) begin
            int phase;
            #1;
            if (so !== ~(sx ^ sy))
                fail($sformatf("so is %b with sx %b and sy %b", so, sx, sy));

            if (awake && !test_en && settled(clocks - 1)) begin
                phase = table_index({sx, sy, so});
                if (phase < 0)
                    fail($sformatf("sx sy so %b is no phase of the table", {sx, sy, so}));
                else begin
                    if (settled(previous_clock) && phase != previous_phase && phase != (previous_phase + 1) % 4)
                        fail($sformatf("phase %0d follows phase %0d", phase, previous_phase));
                    covered[phase]++;
                    previous_phase = phase;
                    previous_clock = clocks;
                end
            end

            if (awake && test_en && clocks - last_reset >= 3) begin
                frozen_checks[test_phase]++;
                if ({sx, sy, so} !== frozen[test_phase])
                    fail($sformatf("test phase %0d gives sx sy so %b where the frozen benches use %b",
                                   test_phase, {sx, sy, so}, frozen[test_phase]));
            end
        end

    // coverage
    int entries [16];
    int exits [4] = '{0, 0, 0, 0};
    initial
        foreach (entries[index])
            entries[index] = 0;

    always @(posedge test_en)
        if (awake && cycle >= 0)
            entries[4 * test_phase + cycle / 4 % 4]++;

    always @(negedge test_en)
        if (awake && cycle >= 0)
            exits[test_phase]++;

    int power_downs_running = 0;
    int power_downs_stopped = 0;
    int wakes_stopped = 0;
    int wakes_normal = 0;
    int power_downs_test [4] = '{0, 0, 0, 0};
    int wakes_test [4] = '{0, 0, 0, 0};

    always @(posedge pd) begin
        if (clock_stopped)
            power_downs_stopped++;
        else
            power_downs_running++;
        if (rst_n && test_en)
            power_downs_test[test_phase]++;
    end

    always @(negedge pd) begin
        if (clock_stopped)
            wakes_stopped++;
        if (rst_n && test_en)
            wakes_test[test_phase]++;
        else if (rst_n)
            wakes_normal++;
    end

    task automatic require(input logic met, input string what);
        if (!met)
            fail($sformatf("not covered: %s", what));
    endtask

    task automatic check_coverage();
        for (int phase = 0; phase < 4; phase++) begin
            require(covered[phase] >= 16, $sformatf("phase %0d in normal operation", phase));
            require(frozen_checks[phase] >= 16, $sformatf("test phase %0d", phase));
            require(exits[phase] >= 4, $sformatf("leaving test phase %0d", phase));
            require(test_pulses[phase] >= 4, $sformatf("p1 in test phase %0d", phase));
            require(power_downs_test[phase] >= 1, $sformatf("power-down in test phase %0d", phase));
            require(wakes_test[phase] >= 1, $sformatf("waking into test phase %0d", phase));
            for (int running = 0; running < 4; running++)
                require(entries[4 * phase + running] >= 1,
                        $sformatf("entering test phase %0d in phase %0d", phase, running));
        end
        require(mid_period_resets >= 8, "resets in the middle of a period");
        require(checked_phases >= 100, "p1 and p2 in each phase");
        require(checked_periods >= 20, "the period");
        require(checked_quadrature >= 50, "quadrature");
        require(comparisons >= 4000, "comparison with the model");
        require(power_downs_running >= 16, "power-down with the clock running");
        require(power_downs_stopped >= 2 && wakes_stopped >= 2, "power-down and waking with the clock stopped");
        require(wakes_normal >= 16, "waking into normal operation");
        require(power_down_clocks >= 100, "clock edges in power-down");

        if ($test$plusargs("coverage")) begin
            for (int phase = 0; phase < 4; phase++)
                $display("phase %0d: %0d normal, %0d frozen, %0d exits, %0d test pulses, entries from phases 0 to 3: %0d %0d %0d %0d",
                         phase, covered[phase], frozen_checks[phase], exits[phase], test_pulses[phase],
                         entries[4 * phase], entries[4 * phase + 1], entries[4 * phase + 2], entries[4 * phase + 3]);
            $display("%0d mid-period resets, %0d phases, %0d periods, %0d quadrature edges, %0d comparisons",
                     mid_period_resets, checked_phases, checked_periods, checked_quadrature, comparisons);
            $display("%0d power-downs with the clock running, %0d and %0d wakes with it stopped, %0d wakes into normal operation, %0d clock edges in power-down",
                     power_downs_running, power_downs_stopped, wakes_stopped, wakes_normal, power_down_clocks);
            $display("power-downs in test phases 0 to 3: %0d %0d %0d %0d, wakes into them: %0d %0d %0d %0d",
                     power_downs_test[0], power_downs_test[1], power_downs_test[2], power_downs_test[3],
                     wakes_test[0], wakes_test[1], wakes_test[2], wakes_test[3]);
        end
    endtask

    // stimulus: inputs move between clock edges
    task automatic wait_clocks(input int count, input real fraction);
        repeat (count) @(posedge clk);
        #(fraction * CLOCK);
    endtask

    initial begin
        #1;
        rst_n = 0;
        checking = 1;
        wait_clocks(3, 0.3);
        rst_n = 1;
        wait_clocks(50, 0.3);

        // Test mode is entered one clock later in the period each time, so that every test phase is entered and
        // left from every clock of the period.
        for (int phase = 0; phase < 4; phase++)
            for (int offset = 0; offset < 16; offset++) begin
                test_phase = phase;
                test_en = 1;
                wait_clocks(5 + offset % 4, offset % 2 ? 0.7 : 0.3);
                test_en = 0;
                wait_clocks(28 - offset % 4, offset % 2 ? 0.3 : 0.7);
            end

        // test phase changed while test mode is held
        test_en = 1;
        for (int step = 0; step < 8; step++) begin
            test_phase = step % 4;
            wait_clocks(5, 0.3);
        end
        test_en = 0;
        wait_clocks(40, 0.7);

        // resets in the middle of a period, held over one to three clocks
        for (int step = 0; step < 8; step++) begin
            wait_clocks(21 + 3 * step, 0.3);
            rst_n = 0;
            wait_clocks(1 + step % 3, step % 2 ? 0.8 : 0.1);
            rst_n = 1;
        end
        wait_clocks(40, 0.3);

        // a reset pulse between two clock edges
        rst_n = 0;
        #(0.1 * CLOCK);
        rst_n = 1;
        wait_clocks(40, 0.3);

        // reset in test mode, and reset released with test mode on
        test_phase = 2;
        test_en = 1;
        wait_clocks(7, 0.3);
        rst_n = 0;
        wait_clocks(2, 0.7);
        rst_n = 1;
        wait_clocks(10, 0.3);
        test_en = 0;
        wait_clocks(48, 0.3);

        // power-down with the clock running, from every clock of the period
        for (int step = 0; step < 16; step++) begin
            wait_clocks(17 + step, step % 2 ? 0.7 : 0.3);
            pd = 1;
            wait_clocks(2 + step % 5, step % 3 ? 0.3 : 0.8);
            pd = 0;
        end
        wait_clocks(40, 0.3);

        // power-down in test mode, left into test mode and then into normal operation
        for (int phase = 0; phase < 4; phase++) begin
            test_phase = phase;
            test_en = 1;
            wait_clocks(6 + phase, 0.3);
            pd = 1;
            wait_clocks(5, 0.7);
            pd = 0;
            wait_clocks(9, 0.3);
            test_en = 0;
            wait_clocks(30, 0.7);
            pd = 1;
            test_en = 1;
            wait_clocks(3, 0.3);
            test_en = 0;
            wait_clocks(2, 0.7);
            pd = 0;
            wait_clocks(35, 0.3);
        end

        // power-down entered and left with the clock stopped low, then high
        for (int level = 0; level < 2; level++) begin
            wait_clocks(23, 0.0);
            if (level == 0)
                @(negedge clk);
            clock_stopped = 1;
            #(3 * CLOCK);
            pd = 1;
            #(5 * CLOCK);
            compare();
            pd = 0;
            #(2.3 * CLOCK);
            clock_stopped = 0;
            wait_clocks(40, 0.3);
        end

        // power-down entered with the clock stopped and left with it running, and the reverse
        wait_clocks(9, 0.0);
        clock_stopped = 1;
        #(1.2 * CLOCK);
        pd = 1;
        #(4 * CLOCK);
        clock_stopped = 0;
        wait_clocks(12, 0.7);
        pd = 0;
        wait_clocks(40, 0.3);
        pd = 1;
        wait_clocks(6, 0.3);
        clock_stopped = 1;
        #(3 * CLOCK);
        pd = 0;
        #(3 * CLOCK);
        clock_stopped = 0;
        wait_clocks(40, 0.3);

        // power-down over a reset, and a power-down pulse between two clock edges
        wait_clocks(5, 0.3);
        rst_n = 0;
        wait_clocks(2, 0.3);
        pd = 1;
        wait_clocks(2, 0.7);
        rst_n = 1;
        wait_clocks(3, 0.3);
        pd = 0;
        wait_clocks(40, 0.7);
        pd = 1;
        #(0.1 * CLOCK);
        pd = 0;
        wait_clocks(40, 0.3);

        check_coverage();
        $display("power_down_clock_edges = %0d", power_down_clock_edges);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

`timescale 1ns / 1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       test_en,
    input  logic [1:0] test_phase,
    output logic       sx,
    output logic       sy,
    output logic       so,
    output logic       p1,
    output logic       p2
);

    logic       reset_async_n;
    logic [1:0] reset_sync;
    logic       reset_early_n;
    logic       reset_n;
    logic       clock_enable;
    logic       clock_gated;
    logic [3:0] count;
    logic [3:0] count_next;
    logic [1:0] phase_next;

    // reset synchronizer, with power-down as a second reset
    assign reset_async_n = rst_n & ~pd;

    always_ff @(posedge clk or negedge reset_async_n) begin
        if (!reset_async_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_early_n = reset_sync[0];
    assign reset_n = reset_sync[1];

    // clock gate
    // The enable is the first synchronizer stage, a clock ahead of reset_n, so that the gated clock carries the
    // edge that releases the registers and the falling edge after it, which starts p1. The latch gives that stage
    // half a clock to settle.
    always_latch begin
        if (!clk)
            clock_enable <= reset_early_n;
    end

    assign clock_gated = clk & clock_enable;

    // phase decode
    assign count_next = count + 4'd1;
    assign phase_next = test_en ? test_phase : count_next[3:2];

    // exchange matrices, rising edge
    always_ff @(posedge clock_gated or negedge reset_n) begin
        if (!reset_n) begin
            count <= 4'd0;
            sx <= 1'b1;
            sy <= 1'b1;
            so <= 1'b1;
        end else begin
            count <= count_next;
            sx <= ~phase_next[1];
            sy <= ~(phase_next[1] ^ phase_next[0]);
            so <= ~phase_next[0];
        end
    end

    // The CMFB phases switch on the falling edge, so that every edge of p1
    // and p2 lies half a clock away from the nearest exchange edge.
    always_ff @(negedge clock_gated or negedge reset_n) begin
        if (!reset_n) begin
            p1 <= 1'b0;
            p2 <= 1'b0;
        end else begin
            p1 <= count[1:0] == 2'd0;
            p2 <= count[1:0] == 2'd2;
        end
    end

endmodule

// Conversion control of the Headsag supply monitor.
//
// In fast mode one conversion takes one clk cycle: auto-zero while clk is high, compare while it
// is low, strobe on the rising edge. In slow mode every rising clk edge starts a burst that runs
// on the gated burst oscillator: auto-zero for three oscillator periods and more, compare for
// one, strobe, then everything off with the switches left in auto-zero. The decision that the
// latch holds is counted at the next clk edge, and two equal decisions in a row move flag.
// The tap follows the confirmed state (flag), so one noisy conversion cannot step it.

`timescale 1ns / 1ps

module headsag_ctrl (
    input  logic       clk,
    input  logic       fast,
    input  logic [2:0] thr,
    input  logic       por_n,
    input  logic       trip,
    input  logic       osc,
    output logic       az,
    output logic       cmp,
    output logic       strobe,
    output logic       hdr_fast_n,
    output logic       hdr_slow_n,
    output logic       osc_en,
    output logic [8:1] seg_vss,
    output logic       flag,
    output logic       rst_n
);

    localparam int WarmCycles = 4;
    localparam int CompareEdge = 4;
    localparam int StrobeEdge = 5;
    localparam int DoneEdge = 6;

    // reset release
    logic por_meta, run;

    always_ff @(posedge clk or negedge por_n) begin
        if (!por_n) begin
            por_meta <= 1'b0;
            run <= 1'b0;
        end else begin
            por_meta <= 1'b1;
            run <= por_meta;
        end
    end

    // mode and code, taken at the clk edge
    logic fast_q;
    logic [2:0] thr_q;

    always_ff @(posedge clk or negedge por_n) begin
        if (!por_n) begin
            fast_q <= 1'b0;
            thr_q <= 3'd0;
        end else begin
            fast_q <= fast & run;
            thr_q <= thr;
        end
    end

    // fast-mode warm-up after each enable of the fast header
    logic [2:0] warm_count;
    logic warm;

    assign warm = warm_count != 3'd0;

    always_ff @(posedge clk or negedge por_n) begin
        if (!por_n) warm_count <= 3'd0;
        else if (fast & run & !fast_q) warm_count <= 3'(WarmCycles);
        else if (warm) warm_count <= warm_count - 3'd1;
    end

    // slow-mode burst: clk toggles the request, the oscillator domain toggles the acknowledge
    logic burst_request, burst_acknowledge, burst;

    assign burst = burst_request ^ burst_acknowledge;

    always_ff @(posedge clk or negedge por_n) begin
        if (!por_n) burst_request <= 1'b0;
        else if (run & !fast) burst_request <= !burst_request;
    end

    // burst sequencer, clocked only while the oscillator runs
    logic [2:0] osc_count;
    logic slow_cmp, slow_strobe;
    logic [2:0] osc_next;

    assign osc_next = osc_count + 3'd1;

    always_ff @(posedge osc or negedge por_n) begin
        if (!por_n) begin
            osc_count <= 3'd0;
            slow_cmp <= 1'b0;
            slow_strobe <= 1'b0;
            burst_acknowledge <= 1'b0;
        end else if (osc_next == 3'(DoneEdge)) begin
            osc_count <= 3'd0;
            slow_cmp <= 1'b0;
            slow_strobe <= 1'b0;
            burst_acknowledge <= burst_request;
        end else begin
            osc_count <= osc_next;
            slow_cmp <= osc_next == 3'(CompareEdge);
            slow_strobe <= osc_next == 3'(StrobeEdge);
        end
    end

    // phases
    always_comb begin
        if (fast_q) begin
            az = clk | warm;
            strobe = clk;
        end else begin
            az = !slow_cmp;
            strobe = slow_strobe;
        end
        cmp = !az;
    end

    assign hdr_fast_n = !fast_q;
    assign hdr_slow_n = !burst;
    assign osc_en = burst;

    // which conversion the latch holds at this edge
    logic fast_compared, slow_compared;

    always_ff @(posedge clk or negedge por_n) begin
        if (!por_n) begin
            fast_compared <= 1'b0;
            slow_compared <= 1'b0;
        end else begin
            fast_compared <= fast_q & !warm;
            slow_compared <= run & !fast;
        end
    end

    // two-decision confirmation
    logic decision_valid;
    logic agree_count;

    assign decision_valid = run & (fast_compared | slow_compared);

    always_ff @(posedge clk or negedge por_n) begin
        if (!por_n) begin
            flag <= 1'b1;
            rst_n <= 1'b0;
            agree_count <= 1'b0;
        end else if (decision_valid) begin
            if (trip == flag) begin
                agree_count <= 1'b0;
            end else if (agree_count) begin
                flag <= trip;
                agree_count <= 1'b0;
                if (!trip) rst_n <= 1'b1;
            end else begin
                agree_count <= 1'b1;
            end
        end
    end

    // tap: segment i on VSS when i <= thr + flag
    always_comb begin
        for (int i = 1; i <= 8; i++) seg_vss[i] = 4'(i) <= 4'(thr_q) + 4'(flag);
    end

endmodule

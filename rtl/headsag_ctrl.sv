// Conversion control of the Headsag supply monitor.
//
// In fast mode one conversion takes one clk cycle: auto-zero while clk is high, compare while it
// is low, strobe on the rising edge. In slow mode a rising clk edge starts a burst on the gated
// burst oscillator when none is running: auto-zero for three oscillator periods and more, compare
// for the oscillator's high phase, strobe on its falling edge, compare held until the next rising
// edge, then auto-zero and everything off one period later. Every finished conversion is counted
// once at a later clk edge, and two equal decisions in a row move flag, which the tap follows.

`timescale 1ns / 1ps

module headsag_ctrl (
    input  logic       clk,
    input  logic       fast,
    input  logic [2:0] thr,
    input  logic       por_n,
    input  logic       trip,
    input  logic       osc,
    output logic       az,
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

    // burst handshake: clk toggles the request, the oscillator domain toggles the acknowledge
    logic burst_request, burst_acknowledge, acknowledge_seen;
    logic burst, burst_idle;

    assign burst = burst_request ^ burst_acknowledge;
    assign burst_idle = burst_request == acknowledge_seen;

    // Taken on the falling clk edge, so that a burst that ended during a slow clk period is seen
    // idle at the next rising edge, with half a period for the sample to settle. The fast strobe
    // enable changes only while clk is low, so no strobe pulse is cut short at a change of mode.
    logic fast_q, fast_strobe;

    always_ff @(negedge clk or negedge por_n) begin
        if (!por_n) begin
            acknowledge_seen <= 1'b0;
            fast_strobe <= 1'b0;
        end else begin
            acknowledge_seen <= burst_acknowledge;
            fast_strobe <= fast_q;
        end
    end

    // mode and code, taken at a clk edge with no burst running
    // A burst always runs to its end, and fast mode begins at the first clk edge after it.
    logic fast_next;
    logic [2:0] thr_q;

    assign fast_next = fast & run & (fast_q | burst_idle);

    always_ff @(posedge clk or negedge por_n) begin
        if (!por_n) begin
            fast_q <= 1'b0;
            thr_q <= 3'd0;
        end else begin
            fast_q <= fast_next;
            if (burst_idle) thr_q <= thr;
        end
    end

    // fast-mode warm-up after each enable of the fast header
    logic [2:0] warm_count;
    logic warm;

    assign warm = warm_count != 3'd0;

    always_ff @(posedge clk or negedge por_n) begin
        if (!por_n) warm_count <= 3'd0;
        else if (fast_next & !fast_q) warm_count <= 3'(WarmCycles);
        else if (warm) warm_count <= warm_count - 3'd1;
    end

    // slow-mode burst start and its pending decision
    // No burst starts on the first slow edge after fast mode, so the last fast decision is
    // counted before a burst can replace it in the latch.
    logic slow_start, burst_pending, slow_compared;

    assign slow_start = run & !fast & !fast_q & burst_idle;
    assign slow_compared = burst_pending & burst_idle;

    always_ff @(posedge clk or negedge por_n) begin
        if (!por_n) begin
            burst_request <= 1'b0;
            burst_pending <= 1'b0;
        end else begin
            if (slow_start) burst_request <= !burst_request;
            burst_pending <= slow_start | (burst_pending & !burst_idle);
        end
    end

    // burst sequencer, clocked only while the oscillator runs, cleared between bursts
    logic [2:0] osc_count, osc_next;
    logic compare_on, strobe_on, compare_off;

    assign osc_next = osc_count + 3'd1;

    always_ff @(posedge osc or negedge burst) begin
        if (!burst) begin
            osc_count <= 3'd0;
            compare_on <= 1'b0;
            compare_off <= 1'b0;
        end else begin
            osc_count <= osc_next;
            compare_on <= osc_next >= 3'(CompareEdge);
            compare_off <= strobe_on;
        end
    end

    always_ff @(posedge osc or negedge por_n) begin
        if (!por_n) burst_acknowledge <= 1'b0;
        else if (osc_next == 3'(DoneEdge)) burst_acknowledge <= burst_request;
    end

    // Strobe on the falling edge after the compare starts, auto-zero from the rising edge after
    // it. The off auto-zero switches leak the held decision away when hot (about 2 mV of top
    // plate in a 212 ns period at ff and 125 C), and the high phase is the shortest hold that
    // the oscillator gives.
    always_ff @(negedge osc or negedge burst) begin
        if (!burst) strobe_on <= 1'b0;
        else if (compare_on) strobe_on <= 1'b1;
    end

    // phases
    // The slow terms are gated by burst, which falls before the sequencer clears.
    logic slow_compare, slow_strobe;

    assign slow_compare = burst & compare_on & !compare_off;
    assign slow_strobe = burst & strobe_on & !compare_off;

    always_comb begin
        if (fast_q) az = clk | warm;
        else az = !slow_compare;
        strobe = (clk & fast_strobe) | slow_strobe;
    end

    assign hdr_fast_n = !fast_q;
    assign hdr_slow_n = !burst;
    assign osc_en = burst;

    // which conversion the latch holds at this edge
    logic fast_compared;

    always_ff @(posedge clk or negedge por_n) begin
        if (!por_n) fast_compared <= 1'b0;
        else fast_compared <= fast_q & !warm;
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

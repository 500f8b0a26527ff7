// Reset test of headsag_ctrl, counting samples with an unknown output once por_n has gone low

`timescale 1ns / 1ps

module headsag_ctrl_reset;

    localparam real FirstRelease = 200.0;
    localparam real SecondReset = 12000.0;
    localparam real SecondRelease = 12150.0;
    localparam real End = 25000.0;
    localparam int ShownUnknowns = 20;

    // Three copies start from unknown state, with every input but por_n held at 0, held at 1, or
    // toggling. Their in_bus is clk, fast, thr[2:0], por_n, trip, osc.
    logic por_n;
    logic [6:0] held_low = 7'h00;
    logic [6:0] held_high = 7'h7f;
    logic [6:0] toggling = 7'h00;
    wire [14:0] out_low, out_high, out_toggling;

    headsag_ctrl_cosim low (
        .in_bus({held_low[6:2], por_n, held_low[1:0]}),
        .out_bus(out_low)
    );

    headsag_ctrl_cosim high (
        .in_bus({held_high[6:2], por_n, held_high[1:0]}),
        .out_bus(out_high)
    );

    headsag_ctrl_cosim toggled (
        .in_bus({toggling[6:2], por_n, toggling[1:0]}),
        .out_bus(out_toggling)
    );

    // toggling inputs
    integer seed = 20261221;

    always #20.0 toggling[6] = !toggling[6];
    always #100.0 toggling[0] = !toggling[0];
    always #1300.0 toggling[5] = !toggling[5];
    always #37.0 toggling[4:2] = $random(seed);
    always #53.0 toggling[1] = $random(seed);

    // samples each nanosecond and on each change
    int samples = 0;
    int unknowns = 0;
    bit sampling = 1'b0;

    task automatic sample_one(input string name, input logic [14:0] outputs);
        samples++;
        if ((^outputs) === 1'bx) begin
            unknowns++;
            if (unknowns <= ShownUnknowns)
                $display("unknown output at %0.3f ns, inputs %s: %b", $realtime, name, outputs);
        end
    endtask

    task automatic sample_all;
        if (sampling) begin
            sample_one("held at 0", out_low);
            sample_one("held at 1", out_high);
            sample_one("toggling", out_toggling);
        end
    endtask

    always #1.0 sample_all;

    always @(out_low or out_high or out_toggling) begin : on_change
        #0.001;
        sample_all;
    end

    // two resets, sampled from the first
    initial begin
        #1.0 por_n = 1'b0;
        #1.0 sampling = 1'b1;
        #(FirstRelease - 2.0) por_n = 1'b1;
        #(SecondReset - FirstRelease) por_n = 1'b0;
        #(SecondRelease - SecondReset) por_n = 1'b1;
        #(End - SecondRelease);
        $display("headsag_ctrl reset test: cases 3 samples %0d unknowns %0d", samples, unknowns);
        $finish;
    end

endmodule

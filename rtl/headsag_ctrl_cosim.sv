// Bus wrapper for d_cosim: one input and one output vector keep the port order fixed.

`timescale 1ns / 1ps

module headsag_ctrl_cosim (
    input  logic [7:0]  in_bus,
    output logic [14:0] out_bus
);

    headsag_ctrl ctrl (
        .clk(in_bus[7]),
        .fast(in_bus[6]),
        .thr(in_bus[5:3]),
        .por_n(in_bus[2]),
        .trip(in_bus[1]),
        .osc(in_bus[0]),
        .az(out_bus[14]),
        .strobe(out_bus[13]),
        .hdr_fast_n(out_bus[12]),
        .hdr_slow_n(out_bus[11]),
        .osc_en(out_bus[10]),
        .seg_vss(out_bus[9:2]),
        .flag(out_bus[1]),
        .rst_n(out_bus[0])
    );

endmodule

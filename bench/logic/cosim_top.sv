// ----------------------------------------------------------------------------
// cosim_top.sv : hammock_ctrl on two vectors for ngspice d_cosim
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// d_cosim maps its lists onto the vectors MSB first, so the first node of
// each list in the deck is the leftmost field below.
module cosim_top (
    input  logic [18:0] pins,
    output logic [23:0] drives
);

    logic       sdo, cpen, hi, pre, gate, lock, stall, cal_fail;
    logic [4:0] band;
    logic [6:0] trim;
    logic [1:0] ratio;
    logic       released;
    logic       settling;

    hammock_ctrl dut (
        .en        (pins[18]),
        .rst_n     (pins[17]),
        .ckr       (pins[16]),
        .dec       (pins[15]),
        .alive     (pins[14]),
        .ph        (pins[13]),
        .gated     (pins[12]),
        .sck       (pins[11]),
        .csn       (pins[10]),
        .sdi       (pins[9]),
        .fuse_trim (pins[8:2]),
        .ratio_pin (pins[1:0]),
        .sdo       (sdo),
        .band      (band),
        .trim      (trim),
        .cpen      (cpen),
        .hi        (hi),
        .pre       (pre),
        .ratio     (ratio),
        .gate      (gate),
        .lock      (lock),
        .stall     (stall),
        .cal_fail  (cal_fail)
    );

    // Release and SETTLE progress, for the bench only
    assign released = dut.running;
    assign settling = dut.running && dut.state == 3'd0 && dut.count >= 11'd4;

    assign drives = {band, trim, cpen, hi, pre, ratio, gate, lock, stall, cal_fail, sdo, released, settling};

endmodule

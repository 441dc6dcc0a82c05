// ----------------------------------------------------------------------------
// reset_tb.sv : hammock_ctrl outputs known from reset onwards
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module reset_tb;

    // ------------------------------------------------------------------------
    // Pins
    // ------------------------------------------------------------------------

    logic       ckr, en, rst_n, dec, alive, ph, gated, sck, csn, sdi;
    logic [6:0] fuse_trim;
    logic [1:0] ratio_pin;
    logic       sdo, cpen, hi, pre, gate, lock, stall, cal_fail;
    logic [4:0] band;
    logic [6:0] trim;
    logic [1:0] ratio;

    hammock_ctrl dut (.*);

    localparam int WIDTH = 22;

    logic [WIDTH-1:0] outputs;
    logic [WIDTH-1:0] unknown_seen;
    int               wrong_reset;

    assign outputs = {sdo, band, trim, cpen, hi, pre, ratio, gate, lock, stall, cal_fail};

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    task automatic check_known();
        for (int i = 0; i < WIDTH; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_seen[i] = 1'b1;
    endtask

    // Reset must give SETTLE's outputs, or CKR could never start
    task automatic check_settle_outputs();
        if (cpen !== 1'b0 || hi !== 1'b0 || pre !== 1'b1 || band !== 5'd16 || gate !== 1'b0 ||
            lock !== 1'b0 || stall !== 1'b0 || cal_fail !== 1'b0 || trim !== fuse_trim ||
            ratio !== ratio_pin || sdo !== 1'b0) begin
            wrong_reset++;
            $display("reset outputs differ from SETTLE at %0t ns: band %b trim %b ratio %b cpen %b hi %b pre %b gate %b",
                     $time, band, trim, ratio, cpen, hi, pre, gate);
        end
    endtask

    task automatic ckr_cycles(input int cycles);
        for (int i = 0; i < cycles; i++) begin
            #5 ckr = 1'b1;
            #5 ckr = 1'b0;
            check_known();
        end
    endtask

    // ------------------------------------------------------------------------
    // Plant around the logic
    // ------------------------------------------------------------------------

    // The LC is slow above band 12 and fast below it, so the search, acquire
    // and track all run while the outputs are watched.
    int unsigned seed = 7;

    always @(posedge ckr) begin
        if (en === 1'b1 && rst_n === 1'b1) begin
            ph    <= ~ph;
            alive <= 1'b1;
            gated <= ~gate;
            if (pre === 1'b1 || band !== 5'd12) dec <= (band > 5'd12);
            else                                dec <= $urandom(seed) % 2;
        end
    end

    // ------------------------------------------------------------------------
    // Serial frame
    // ------------------------------------------------------------------------

    task automatic serial_frame(input logic [15:0] word);
        csn = 1'b0;
        for (int i = 15; i >= 0; i--) begin
            sdi = word[i];
            #20 sck = 1'b1;
            check_known();
            #20 sck = 1'b0;
            check_known();
        end
        #20 csn = 1'b1;
        #40;
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    int unknown_count;

    initial begin
        unknown_seen = '0;
        wrong_reset  = 0;
        fuse_trim    = 7'b1010011;
        ratio_pin    = 2'd2;

        // Reset with every other input unknown and no clock
        #1 en = 1'b0;
        #1 check_known();
        check_settle_outputs();

        #5 en = 1'b1;
        rst_n = 1'b0;
        #1 check_known();
        check_settle_outputs();

        // Clock running into the held reset, other inputs still unknown
        ckr = 1'b0;
        ckr_cycles(20);
        check_settle_outputs();

        // Inputs known, release, then a whole start
        dec   = 1'b0;
        alive = 1'b1;
        ph    = 1'b0;
        gated = 1'b1;
        sck   = 1'b0;
        csn   = 1'b1;
        sdi   = 1'b0;
        #3 check_known();
        #2 rst_n = 1'b1;
        ckr_cycles(1000);

        // Register reads and a write while running
        fork
            ckr_cycles(200);
            begin
                serial_frame(16'h0300);
                serial_frame(16'h0100);
                serial_frame(16'h8145);
                serial_frame(16'h0100);
            end
        join

        ckr_cycles(100);

        // Reset again while tracking, between two CKR edges
        #3 rst_n = 1'b0;
        #1 check_known();
        check_settle_outputs();
        #1 rst_n = 1'b1;
        ckr_cycles(100);

        unknown_count = 0;
        for (int i = 0; i < WIDTH; i++) if (unknown_seen[i]) unknown_count++;
        if (unknown_count != 0) $display("unknown output bits (sdo first): %b", unknown_seen);
        $display("reset_wrong = %0d", wrong_reset);
        $display("reset_unknown = %0d", unknown_count);
        $finish;
    end

endmodule

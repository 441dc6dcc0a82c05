// ----------------------------------------------------------------------------
// hammock_ctrl.sv : sequencer, band search, lock and stall detection
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module hammock_ctrl (
    input  logic       ckr,
    input  logic       en,
    input  logic       rst_n,
    input  logic       dec,
    input  logic       alive,
    input  logic       ph,
    input  logic       gated,
    input  logic [6:0] fuse_trim,
    input  logic [1:0] ratio_pin,
    input  logic       sck,
    input  logic       csn,
    input  logic       sdi,
    output logic       sdo,
    output logic [4:0] band,
    output logic [6:0] trim,
    output logic       cpen,
    output logic       hi,
    output logic       pre,
    output logic [1:0] ratio,
    output logic       gate,
    output logic       lock,
    output logic       stall,
    output logic       cal_fail
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam logic [10:0] SETTLE_LAST     = 11'd63;
    localparam logic [10:0] JUDGE_START     = 11'd8;
    localparam logic [10:0] SEARCH_COUNTED  = 11'd16;
    localparam logic [10:0] SEARCH_LAST     = 11'd47;
    localparam logic [6:0]  SEARCH_HALF     = 7'd16;
    localparam logic [10:0] ACQUIRE_LAST    = 11'd2047;
    localparam logic [6:0]  BALANCED_LOW    = 7'd16;
    localparam logic [6:0]  BALANCED_HIGH   = 7'd48;
    localparam logic [6:0]  TRACK_LOW       = 7'd4;
    localparam logic [6:0]  TRACK_HIGH      = 7'd60;
    localparam logic [10:0] GATE_WAIT       = 11'd8;
    localparam logic [4:0]  BAND_MID        = 5'd16;

    localparam logic [6:0]  ADDRESS_CTRL    = 7'd0;
    localparam logic [6:0]  ADDRESS_TRIM    = 7'd1;
    localparam logic [6:0]  ADDRESS_DIV     = 7'd2;
    localparam logic [6:0]  ADDRESS_STATUS  = 7'd3;

    typedef enum logic [2:0] {
        SETTLE  = 3'd0,
        SEARCH  = 3'd1,
        ACQUIRE = 3'd2,
        TRACK   = 3'd3,
        HOLD    = 3'd4,
        FAIL    = 3'd5
    } state_t;

    // ------------------------------------------------------------------------
    // Reset and release
    // ------------------------------------------------------------------------

    // en and rst_n clear every flop at once. Only the state machine's release
    // waits two CKR edges, because the analog blocks start CKR from the same
    // pins while the logic is still in reset.
    logic       reset_n;
    logic [1:0] release_sync;
    logic       running;

    assign reset_n = en & rst_n;

    always_ff @(posedge ckr or negedge reset_n) begin
        if (!reset_n) release_sync <= 2'b00;
        else          release_sync <= {release_sync[0], 1'b1};
    end

    assign running = release_sync[1];

    // ------------------------------------------------------------------------
    // Sampler and output divider inputs
    // ------------------------------------------------------------------------

    // DEC and ALIVE come from latches that can resolve late near lock, and
    // GATED from the 3.2 GHz domain, so all pass two flops.
    logic [1:0] dec_sync;
    logic [1:0] alive_sync;
    logic [1:0] ph_sync;
    logic [1:0] gated_sync;
    logic       decision_up;
    logic       slot_alive;
    logic       slot_ramp;
    logic       gate_closed;

    always_ff @(posedge ckr or negedge reset_n) begin
        if (!reset_n) begin
            dec_sync   <= 2'b00;
            alive_sync <= 2'b11;
            ph_sync    <= 2'b00;
            gated_sync <= 2'b11;
        end else begin
            dec_sync   <= {dec_sync[0], dec};
            alive_sync <= {alive_sync[0], alive};
            ph_sync    <= {ph_sync[0], ph};
            gated_sync <= {gated_sync[0], gated};
        end
    end

    assign decision_up = dec_sync[1];
    assign slot_alive  = alive_sync[1];
    assign slot_ramp   = ph_sync[1];
    assign gate_closed = gated_sync[1];

    // ------------------------------------------------------------------------
    // Serial port, sck domain
    // ------------------------------------------------------------------------

    logic        frame_reset_n;
    logic [4:0]  bit_count;
    logic [14:0] shift_in;
    logic [15:0] frame;
    logic        frame_write;

    assign frame_reset_n = reset_n & ~csn;
    assign frame         = {shift_in, sdi};
    assign frame_write   = (bit_count == 5'd15) && frame[15];

    always_ff @(posedge sck or negedge frame_reset_n) begin
        if (!frame_reset_n) begin
            bit_count <= 5'd0;
            shift_in  <= 15'd0;
        end else begin
            if (bit_count != 5'd16) bit_count <= bit_count + 5'd1;
            shift_in <= frame[14:0];
        end
    end

    // Written values and toggle
    logic [5:0] ctrl_shadow;
    logic [6:0] trim_shadow;
    logic       trim_shadow_set;
    logic [1:0] div_shadow;
    logic       div_shadow_set;
    logic [1:0] write_address;
    logic       write_toggle;

    always_ff @(posedge sck or negedge reset_n) begin
        if (!reset_n) begin
            ctrl_shadow     <= 6'd0;
            trim_shadow     <= 7'd0;
            trim_shadow_set <= 1'b0;
            div_shadow      <= 2'd0;
            div_shadow_set  <= 1'b0;
            write_address   <= 2'd0;
            write_toggle    <= 1'b0;
        end else if (frame_write) begin
            case (frame[14:8])
                ADDRESS_CTRL: begin
                    ctrl_shadow   <= frame[5:0];
                    write_address <= 2'd0;
                    write_toggle  <= ~write_toggle;
                end
                ADDRESS_TRIM: begin
                    trim_shadow     <= frame[6:0];
                    trim_shadow_set <= 1'b1;
                    write_address   <= 2'd1;
                    write_toggle    <= ~write_toggle;
                end
                ADDRESS_DIV: begin
                    div_shadow     <= frame[1:0];
                    div_shadow_set <= 1'b1;
                    write_address  <= 2'd2;
                    write_toggle   <= ~write_toggle;
                end
                default: ;
            endcase
        end
    end

    // STATUS into sck
    logic [7:0] status;
    logic [7:0] status_meta;
    logic [7:0] status_sck;

    always_ff @(posedge sck or negedge reset_n) begin
        if (!reset_n) begin
            status_meta <= 8'd0;
            status_sck  <= 8'd0;
        end else begin
            status_meta <= status;
            status_sck  <= status_meta;
        end
    end

    // Read data
    logic [6:0] read_address;
    logic [7:0] read_data;
    logic [6:0] read_shift;

    assign read_address = shift_in[6:0];

    always_comb begin
        case (read_address)
            ADDRESS_CTRL:   read_data = {2'b00, ctrl_shadow};
            ADDRESS_TRIM:   read_data = {1'b0, trim_shadow_set ? trim_shadow : fuse_trim};
            ADDRESS_DIV:    read_data = {6'd0, div_shadow_set ? div_shadow : ratio_pin};
            ADDRESS_STATUS: read_data = status_sck;
            default:        read_data = 8'd0;
        endcase
    end

    // The header is complete after the eighth rising edge, and the first data
    // bit leaves on the falling edge that follows (SPI mode 0).
    always_ff @(negedge sck or negedge frame_reset_n) begin
        if (!frame_reset_n) begin
            sdo        <= 1'b0;
            read_shift <= 7'd0;
        end else if (bit_count == 5'd8 && !shift_in[7]) begin
            {sdo, read_shift} <= read_data;
        end else begin
            {sdo, read_shift} <= {read_shift, 1'b0};
        end
    end

    // ------------------------------------------------------------------------
    // Registers, CKR domain
    // ------------------------------------------------------------------------

    // write_address and the shadows change only at the end of a write frame,
    // so they are stable for many CKR periods when the toggle arrives.
    logic [2:0] write_sync;
    logic       write_seen;
    logic       ctrl_written;
    logic       trim_written;
    logic       restart;
    logic [5:0] ctrl;
    logic [6:0] trim_code;
    logic       trim_set;
    logic [1:0] ratio_code;
    logic       ratio_set;

    always_ff @(posedge ckr or negedge reset_n) begin
        if (!reset_n) write_sync <= 3'd0;
        else          write_sync <= {write_sync[1:0], write_toggle};
    end

    assign write_seen   = write_sync[2] ^ write_sync[1];
    assign ctrl_written = write_seen && write_address == 2'd0;
    assign trim_written = write_seen && write_address == 2'd1;

    // A new band or reference starts the search over with two attempts. In
    // TRACK a CTRL write leaves through the gate, and a TRIM write is left to
    // the lock window.
    assign restart      = ctrl_written || trim_written;

    always_ff @(posedge ckr or negedge reset_n) begin
        if (!reset_n) begin
            ctrl       <= 6'd0;
            trim_code  <= 7'd0;
            trim_set   <= 1'b0;
            ratio_code <= 2'd0;
            ratio_set  <= 1'b0;
        end else if (write_seen) begin
            case (write_address)
                2'd0: ctrl <= ctrl_shadow;
                2'd1: begin
                    trim_code <= trim_shadow;
                    trim_set  <= 1'b1;
                end
                2'd2: begin
                    ratio_code <= div_shadow;
                    ratio_set  <= 1'b1;
                end
                default: ;
            endcase
        end
    end

    assign trim  = trim_set  ? trim_code  : fuse_trim;
    assign ratio = ratio_set ? ratio_code : ratio_pin;

    // ------------------------------------------------------------------------
    // Stall judge
    // ------------------------------------------------------------------------

    // Each ramp is judged in its own slots, so one dead ramp of the pair is
    // caught. A PH that stops alternating is a stall too, since the slots can
    // no longer be told apart.
    logic       judge_on;
    logic [1:0] alive_low;
    logic       ph_last;
    logic       ph_repeat;
    logic       stalled;

    always_ff @(posedge ckr or negedge reset_n) begin
        if (!reset_n) begin
            alive_low <= 2'b00;
            ph_last   <= 1'b1;
            ph_repeat <= 1'b0;
        end else if (running) begin
            alive_low[slot_ramp] <= ~slot_alive;
            ph_last              <= slot_ramp;
            ph_repeat            <= slot_ramp == ph_last;
        end
    end

    assign stalled = judge_on &&
                     ((!slot_alive && alive_low[slot_ramp]) || (slot_ramp == ph_last && ph_repeat));

    // ------------------------------------------------------------------------
    // State machine
    // ------------------------------------------------------------------------

    state_t      state;
    logic [10:0] count;
    logic [2:0]  bit_index;
    logic [6:0]  ups;
    logic        window_good;
    logic        retried;
    logic        leaving;

    logic [6:0]  ups_next;
    logic        window_end;
    logic        balanced;
    logic        in_range;
    logic [4:0]  start_band;
    logic [4:0]  bit_mask;
    logic [4:0]  band_judged;

    assign ups_next   = ups + {6'd0, decision_up};
    assign window_end = count[5:0] == 6'd63;
    assign balanced   = ups_next >= BALANCED_LOW && ups_next <= BALANCED_HIGH;
    assign in_range   = ups_next >= TRACK_LOW && ups_next <= TRACK_HIGH;
    assign start_band = ctrl[0] ? ctrl[5:1] : BAND_MID;
    assign bit_mask   = 5'b00001 << bit_index;

    // A set bank bit switches in more capacitance and lowers the LC frequency.
    // A majority of UP decisions (LC slow) therefore clears the bit under test.
    assign band_judged = (ups_next > SEARCH_HALF) ? (band & ~bit_mask) : band;

    assign status = {band, cal_fail, stall, lock};

    always_ff @(posedge ckr or negedge reset_n) begin
        if (!reset_n) begin
            state       <= SETTLE;
            count       <= 11'd0;
            bit_index   <= 3'd4;
            ups         <= 7'd0;
            window_good <= 1'b0;
            retried     <= 1'b0;
            leaving     <= 1'b0;
            judge_on    <= 1'b0;
            band        <= BAND_MID;
            cpen        <= 1'b0;
            hi          <= 1'b0;
            pre         <= 1'b1;
            gate        <= 1'b0;
            lock        <= 1'b0;
            stall       <= 1'b0;
            cal_fail    <= 1'b0;
        end else if (running) begin
            count <= count + 11'd1;

            if (stalled && state != HOLD) begin
                state <= HOLD;
                cpen  <= 1'b0;
                hi    <= 1'b0;
                pre   <= 1'b0;
                lock  <= 1'b0;
                stall <= 1'b1;
            end else begin
                case (state)

                    // Pump off, VCTRL preset, band parked
                    SETTLE: begin
                        band <= start_band;
                        if (count == JUDGE_START) judge_on <= 1'b1;

                        if (restart) begin
                            count   <= 11'd0;
                            retried <= 1'b0;
                        end else if (count == SETTLE_LAST) begin
                            count <= 11'd0;
                            ups   <= 7'd0;
                            if (ctrl[0]) begin
                                state       <= ACQUIRE;
                                window_good <= 1'b0;
                                pre         <= 1'b0;
                                cpen        <= 1'b1;
                                hi          <= 1'b1;
                            end else begin
                                state     <= SEARCH;
                                bit_index <= 3'd4;
                                band      <= BAND_MID;
                            end
                        end
                    end

                    // Binary search from the MSB
                    SEARCH: begin
                        if (count >= SEARCH_COUNTED) ups <= ups_next;

                        if (restart) begin
                            state   <= SETTLE;
                            count   <= 11'd0;
                            retried <= 1'b0;
                        end else if (count == SEARCH_LAST) begin
                            count <= 11'd0;
                            ups   <= 7'd0;
                            if (bit_index == 3'd0) begin
                                state       <= ACQUIRE;
                                band        <= band_judged;
                                window_good <= 1'b0;
                                pre         <= 1'b0;
                                cpen        <= 1'b1;
                                hi          <= 1'b1;
                            end else begin
                                band      <= band_judged | (bit_mask >> 1);
                                bit_index <= bit_index - 3'd1;
                            end
                        end
                    end

                    // Pump on with the gain step
                    ACQUIRE: begin
                        ups <= window_end ? 7'd0 : ups_next;
                        if (window_end) window_good <= balanced;

                        if (restart) begin
                            state   <= SETTLE;
                            count   <= 11'd0;
                            retried <= 1'b0;
                            cpen    <= 1'b0;
                            hi      <= 1'b0;
                            pre     <= 1'b1;
                        end else if (window_end && balanced && window_good) begin
                            state   <= TRACK;
                            leaving <= 1'b0;
                            retried <= 1'b0;
                            hi      <= 1'b0;
                            lock    <= 1'b1;
                            gate    <= 1'b1;
                        end else if (count == ACQUIRE_LAST) begin
                            count <= 11'd0;
                            cpen  <= 1'b0;
                            hi    <= 1'b0;
                            pre   <= 1'b1;
                            if (retried) begin
                                state    <= FAIL;
                                cal_fail <= 1'b1;
                            end else begin
                                state   <= SETTLE;
                                retried <= 1'b1;
                            end
                        end
                    end

                    // Band, PRE and pump stay put until outdiv reports the
                    // gate closed, so the open output never sees a band step.
                    TRACK: begin
                        ups <= window_end ? 7'd0 : ups_next;

                        if (!leaving) begin
                            if (ctrl_written || (window_end && !in_range)) begin
                                leaving <= 1'b1;
                                count   <= 11'd0;
                                lock    <= 1'b0;
                                gate    <= 1'b0;
                            end
                        end else if (count >= GATE_WAIT && gate_closed) begin
                            state   <= SETTLE;
                            leaving <= 1'b0;
                            count   <= 11'd0;
                            band    <= start_band;
                            cpen    <= 1'b0;
                            pre     <= 1'b1;
                        end
                    end

                    // Calibration failed: a TRIM or CTRL write starts over
                    FAIL: begin
                        if (restart) begin
                            state    <= SETTLE;
                            count    <= 11'd0;
                            retried  <= 1'b0;
                            cal_fail <= 1'b0;
                        end
                    end

                    // Stalled ramp, left only by reset
                    default: ;

                endcase
            end
        end
    end

endmodule

// Calibration sequencer that keeps the notch bank code of lowest OUTN amplitude.
module opal_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cmp,
    output logic [3:0] code,
    output logic       samp_a,
    output logic       samp_b,
    output logic       strobe,
    output logic       done,
    output logic       sense
);

    typedef enum logic [2:0] {
        IDLE,
        LEAD,
        PRIME,
        TRACK,
        HOLD,
        FINISHED
    } state_t;

    // EN SYNCHRONISER
    logic en_meta;
    logic en_sync;
    logic en_last;
    logic start;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
            en_last <= 1'b0;
        end else begin
            en_meta <= en;
            en_sync <= en_meta;
            en_last <= en_sync;
        end
    end

    assign start = en_sync & ~en_last;

    // DECISION
    state_t     state;
    logic       compare_phase;  // high through PRIME and HOLD
    logic [3:0] best;
    logic       best_on_b;    // capacitor B holds the best sample
    logic       new_lower;
    logic       keep_new;
    logic [3:0] next_best;
    logic       next_on_b;

    // The new sample sits on the capacitor that does not hold the best, and cmp is 1 when VA > VB.
    assign new_lower = best_on_b ? ~cmp : cmp;
    assign keep_new  = (code == 4'd0) | new_lower;
    assign next_best = keep_new ? code : best;
    assign next_on_b = keep_new ? ~best_on_b : best_on_b;

    // SEQUENCER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            code      <= 4'd7;
            best      <= 4'd7;
            best_on_b <= 1'b1;
            samp_a    <= 1'b0;
            samp_b    <= 1'b0;
            done      <= 1'b0;
            compare_phase <= 1'b0;
        end else if (!en_sync) begin
            // A scan cut short returns the bank to mid-range, where reset leaves it, rather than
            // to a half-searched code. A finished scan keeps its code.
            if (state != IDLE && state != FINISHED) code <= 4'd7;
            state  <= IDLE;
            samp_a <= 1'b0;
            samp_b <= 1'b0;
            done   <= 1'b0;
            compare_phase <= 1'b0;
        end else if (start) begin
            state     <= LEAD;
            compare_phase <= 1'b0;
            best      <= 4'd0;
            best_on_b <= 1'b1;
            samp_a    <= 1'b0;
            samp_b    <= 1'b0;
            done      <= 1'b0;
        end else begin
            case (state)
                // One idle clock, so that code 0 is held at least 250 ns after en rises, by
                // which time the sensing chain (about 150 ns to wake) has settled.
                LEAD: begin
                    state <= PRIME;
                    compare_phase <= 1'b1;
                end
                // A dummy strobe ends as code 0 starts to track, so that code 0's sample
                // recovers from the comparator's kick exactly as every later one does.
                // Code 0 goes on A, so B is marked as holding the best until then.
                PRIME: begin
                    state  <= TRACK;
                    code   <= 4'd0;
                    samp_a <= 1'b1;
                    compare_phase <= 1'b0;
                end
                TRACK: begin
                    state  <= HOLD;
                    samp_a <= 1'b0;
                    samp_b <= 1'b0;
                    compare_phase <= 1'b1;
                end
                HOLD: begin
                    compare_phase <= 1'b0;
                    best      <= next_best;
                    best_on_b <= next_on_b;
                    if (code == 4'd15) begin
                        state <= FINISHED;
                        code  <= next_best;
                        done  <= 1'b1;
                    end else begin
                        state  <= TRACK;
                        code   <= code + 4'd1;
                        samp_a <= next_on_b;
                        samp_b <= ~next_on_b;
                    end
                end
                default: ;
            endcase
        end
    end

    // STROBE
    // The comparator is strobed for the second half of each hold, from the falling edge to
    // the rising edge that reads cmp and starts the next track. Its latch keeps the decision.
    logic strobe_armed;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) strobe_armed <= 1'b0;
        else        strobe_armed <= compare_phase;
    end

    assign strobe = compare_phase & strobe_armed;

    // SENSING CHAIN ENABLE
    // Taken from the pin ahead of the synchroniser, so that the chain starts to wake as en rises.
    assign sense = en & ~done;

endmodule

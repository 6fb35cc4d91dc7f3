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
    output logic       done
);

    typedef enum logic [1:0] {
        IDLE,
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
        end else if (!en_sync) begin
            state  <= IDLE;
            samp_a <= 1'b0;
            samp_b <= 1'b0;
            done   <= 1'b0;
        end else if (start) begin
            // Code 0 goes on A, so B is marked as holding the best until then.
            state     <= TRACK;
            code      <= 4'd0;
            best      <= 4'd0;
            best_on_b <= 1'b1;
            samp_a    <= 1'b1;
            samp_b    <= 1'b0;
            done      <= 1'b0;
        end else begin
            case (state)
                TRACK: begin
                    state  <= HOLD;
                    samp_a <= 1'b0;
                    samp_b <= 1'b0;
                end
                HOLD: begin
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
    // The comparator is strobed on the falling edge, half a clock after the hold, so that
    // its decision is ready at the rising edge that reads cmp. Code 0 has nothing to compare.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) strobe <= 1'b0;
        else        strobe <= (state == HOLD) && (code != 4'd0);
    end

endmodule

`timescale 1ns/1ps

// Power-up offset search of the amplifier by successive approximation on a
// sign-magnitude current trim. After the synchronised reset release it waits
// for the DAC reference and the comparator, decides the sign at code zero,
// then keeps each magnitude bit from the MSB while the decision still equals
// the sign, four clocks a decision. The last two bits, where the comparator's
// noise decides most often, take the majority of three strobes, two clocks
// each further strobe. A rising edge on recalibrate reruns the search, and
// code and full_scale hold the last result until it ends.
module rimcalamp_cal (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        recalibrate,
    input  logic        decision,
    output logic        cal,
    output logic        strobe,
    output logic        sign,
    output logic [9:0]  magnitude,
    output logic        done,
    output logic        full_scale,
    output logic [10:0] code
);

    // eight settling cycles after reset release
    localparam logic [2:0] LAST_WAIT = 3'd7;
    // step 10 decides the sign, steps 9 to 0 the magnitude bits
    localparam logic [3:0] SIGN_STEP = 4'd10;
    // steps below this one take three votes
    localparam logic [3:0] VOTED_STEPS = 4'd2;

    typedef enum logic [2:0] {
        WAIT,
        SET,
        SETTLE,
        STROBE,
        CAPTURE,
        FINISHED
    } state_t;

    state_t     state;
    logic [2:0] wait_count;
    logic [3:0] step;

    logic [9:0] kept;
    logic       keep;
    logic       agree;
    logic       voted;
    logic       last_vote;
    logic [1:0] votes;
    logic [1:0] agreeing;

    // reset synchroniser
    logic [1:0] reset_stages;
    logic       reset_synced_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_stages <= 2'b00;
        else
            reset_stages <= {reset_stages[0], 1'b1};
    end

    assign reset_synced_n = reset_stages[1];

    // recalibrate synchroniser and edge detector
    // The stages reset high, so that a request already high during reset
    // counts as served by the search that follows reset release.
    logic [2:0] recalibrate_stages;
    logic       restart;

    always_ff @(posedge clk or negedge reset_synced_n) begin
        if (!reset_synced_n)
            recalibrate_stages <= 3'b111;
        else
            recalibrate_stages <= {recalibrate_stages[1:0], recalibrate};
    end

    assign restart = recalibrate_stages[1] && !recalibrate_stages[2];

    // not yet overcorrected
    assign agree = (decision == sign);

    // majority of three on the voted steps
    assign voted = (step < VOTED_STEPS);
    assign last_vote = !voted || votes == 2'd2;
    assign keep = voted ? (agreeing + agree >= 2'd2) : agree;

    always_comb begin
        kept = magnitude;
        if (step != SIGN_STEP)
            kept[step] = keep;
    end

    always_ff @(posedge clk or negedge reset_synced_n) begin
        if (!reset_synced_n) begin
            state      <= WAIT;
            wait_count <= '0;
            step       <= SIGN_STEP;
            votes      <= '0;
            agreeing   <= '0;
            cal        <= 1'b1;
            strobe     <= 1'b0;
            sign       <= 1'b0;
            magnitude  <= '0;
            done       <= 1'b0;
            full_scale <= 1'b0;
            code       <= '0;
        end else if (restart) begin
            state      <= WAIT;
            wait_count <= '0;
            step       <= SIGN_STEP;
            votes      <= '0;
            agreeing   <= '0;
            cal        <= 1'b1;
            strobe     <= 1'b0;
            sign       <= 1'b0;
            magnitude  <= '0;
            done       <= 1'b0;
        end else begin
            case (state)
                WAIT: begin
                    wait_count <= wait_count + 3'd1;
                    if (wait_count == LAST_WAIT)
                        state <= SET;
                end
                SET: begin
                    state <= SETTLE;
                end
                SETTLE: begin
                    state  <= STROBE;
                    strobe <= 1'b1;
                end
                STROBE: begin
                    state  <= CAPTURE;
                    strobe <= 1'b0;
                end
                CAPTURE: begin
                    if (!last_vote) begin
                        votes    <= votes + 2'd1;
                        agreeing <= agreeing + {1'b0, agree};
                        strobe   <= 1'b1;
                        state    <= STROBE;
                    end else if (step == SIGN_STEP) begin
                        sign         <= decision;
                        magnitude[9] <= 1'b1;
                        step         <= 4'd9;
                        state        <= SET;
                    end else if (step == 4'd0) begin
                        magnitude  <= kept;
                        code       <= {sign, kept};
                        full_scale <= &kept;
                        done       <= 1'b1;
                        cal        <= 1'b0;
                        state      <= FINISHED;
                    end else begin
                        magnitude           <= kept;
                        magnitude[step - 1] <= 1'b1;
                        step                <= step - 4'd1;
                        votes               <= '0;
                        agreeing            <= '0;
                        state               <= SET;
                    end
                end
                default: begin
                    state <= FINISHED;
                end
            endcase
        end
    end

endmodule

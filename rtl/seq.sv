module seq #(
    parameter int ENTRY_WAIT = 56,  // chopping periods for the DAC to settle, from power-up at worst
    parameter int RELEASE = 2,      // periods at code 63, sign = 1
    parameter int STEP = 4,         // periods a code
    parameter int RELEASE_MAX = 16  // periods at most for out to fall in the release
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic [5:0] start,
    input  logic       out,
    output logic       sign,
    output logic [5:0] dac,
    output logic [5:0] trip_code,
    output logic       done
);

    typedef enum logic [2:0] {IDLE, SETTLE, FREE, STEPPING, FINISHED} state_t;

    state_t     state;
    logic [5:0] count;
    logic [1:0] enable_sync;
    logic       out_q;
    logic       out_last;
    logic [5:0] decided;

    // count holds every wait
    if (ENTRY_WAIT > 64 || RELEASE_MAX > 64 || STEP > 64 || RELEASE > RELEASE_MAX)
        $error("seq: a wait does not fit count");

    // test_en comes from the tester, asynchronous to clk
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) enable_sync <= 2'b00;
        else        enable_sync <= {enable_sync[0], test_en};

    // out is launched by the latch at the falling edge of clk, so it is stable at the rising edge
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            out_q    <= 1'b0;
            out_last <= 1'b0;
            decided  <= '0;
        end else begin
            out_q    <= out;
            out_last <= out_q;
            decided  <= dac;
        end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state     <= IDLE;
            count     <= '0;
            sign      <= 1'b0;
            dac       <= '0;
            trip_code <= '0;
            done      <= 1'b0;
        end else if (!enable_sync[1]) begin
            state     <= IDLE;
            count     <= '0;
            sign      <= 1'b0;
            dac       <= '0;
            trip_code <= '0;
            done      <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    state <= SETTLE;
                    count <= '0;
                end

                SETTLE:
                    if (count == 6'(ENTRY_WAIT - 1)) begin
                        state <= FREE;
                        count <= '0;
                        sign  <= 1'b1;
                        dac   <= '1;
                    end else begin
                        count <= count + 1'b1;
                    end

                // release the output; arm only once it reads low
                FREE:
                    if (count >= 6'(RELEASE - 1) && !out_q) begin
                        state <= STEPPING;
                        count <= '0;
                        sign  <= 1'b0;
                        dac   <= start;
                    end else if (count == 6'(RELEASE_MAX - 1)) begin
                        // out never fell: code 0 reports a failed release
                        state     <= FINISHED;
                        sign      <= 1'b0;
                        dac       <= '0;
                        trip_code <= '0;
                        done      <= 1'b1;
                    end else begin
                        count <= count + 1'b1;
                    end

                STEPPING:
                    if (out_q && !out_last) begin
                        state     <= FINISHED;
                        dac       <= decided;
                        trip_code <= decided;
                        done      <= 1'b1;
                    end else if (count == 6'(STEP - 1)) begin
                        count <= '0;
                        if (dac == '1) begin
                            state     <= FINISHED;
                            trip_code <= dac;
                            done      <= 1'b1;
                        end else begin
                            dac <= dac + 1'b1;
                        end
                    end else begin
                        count <= count + 1'b1;
                    end

                FINISHED: ;

                default: state <= IDLE;
            endcase
        end

endmodule

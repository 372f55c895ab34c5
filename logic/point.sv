// Measurement point sequencer
module point (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        abort,
    input  logic        go,
    input  logic        seed_wanted,
    input  logic        count_wanted,
    input  logic        arrived,
    input  logic [7:0]  settle,
    input  logic [9:0]  dwell_cycles,
    output logic        seed,
    output logic        count,
    output logic        clear,
    output logic        done
);
    typedef enum logic [2:0] {IDLE, MOVE, SETTLE, SEED, COUNT} state_t;

    state_t     state;
    logic [9:0] timer;
    logic [9:0] cycles;
    logic       seeding;
    logic       counting;
    logic       finish;
    logic [1:0] late;

    assign cycles = dwell_cycles == '0 ? 10'd1 : dwell_cycles;

    assign seed = state == SEED;
    assign count = state == COUNT;
    assign clear = state == MOVE;

    always_ff @(posedge clk) begin
        if (!rst_n || abort) begin
            state <= IDLE;
            timer <= '0;
            seeding <= 1'b0;
            counting <= 1'b0;
            finish <= 1'b0;
        end else begin
            finish <= 1'b0;
            case (state)
                IDLE:
                    if (go) begin
                        seeding <= seed_wanted;
                        counting <= count_wanted;
                        state <= MOVE;
                    end

                // restart the settling wait after the last delay step
                MOVE:
                    if (arrived) begin
                        timer <= '0;
                        state <= SETTLE;
                    end

                SETTLE:
                    if (timer >= 10'(settle)) begin
                        timer <= '0;
                        if (seeding)
                            state <= SEED;
                        else if (counting)
                            state <= COUNT;
                        else begin
                            state <= IDLE;
                            finish <= 1'b1;
                        end
                    end else
                        timer <= timer + 10'd1;

                // shift in two cycles of middle-slicer bits
                SEED:
                    if (timer == 10'd1) begin
                        timer <= '0;
                        if (counting)
                            state <= COUNT;
                        else begin
                            state <= IDLE;
                            finish <= 1'b1;
                        end
                    end else
                        timer <= timer + 10'd1;

                COUNT:
                    if (timer + 10'd1 >= cycles) begin
                        timer <= '0;
                        state <= IDLE;
                        finish <= 1'b1;
                    end else
                        timer <= timer + 10'd1;

                default: state <= IDLE;
            endcase
        end
    end

    // Hold done back two cycles: the checkers count a cycle after the bits, and the sequencer
    // decides on registered counts.
    always_ff @(posedge clk) begin
        if (!rst_n || abort)
            late <= '0;
        else
            late <= {late[0], finish};
    end

    assign done = late[1];
endmodule

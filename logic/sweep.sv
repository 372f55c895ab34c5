// Threshold search
module sweep (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        start,
    input  logic [2:0]  slicer,
    input  logic [6:0]  origin,
    input  logic        eval,
    input  logic [11:0] errors,
    input  logic        expired,
    output logic [6:0]  code,
    output logic        finished,
    output logic [5:0]  clipped,
    output logic [5:0]  timed_out,
    output logic [29:0] half
);
    // an opening this narrow is a lucky count at an eye's edge, so the search goes on
    localparam logic [6:0] MIN_OPENING = 7'd6;

    typedef enum logic [2:0] {IDLE, SEARCH, HOLD, UP, DOWN, DONE, FLAGGED} state_t;

    state_t      state;
    logic [6:0]  upper;
    logic [6:0]  lower;
    logic [6:0]  centre;
    logic [6:0]  edge_high;
    logic        toggle;
    logic        clip;
    logic [11:0] end_errors;

    logic        erred;
    logic        at_end;
    logic [6:0]  edge_low;
    logic        finish;
    logic        narrow;
    logic [6:0]  reach_up;
    logic [6:0]  reach_down;
    logic [6:0]  range_up;
    logic [6:0]  range_down;
    logic        can_down;
    logic        can_up;
    logic        go_down;
    logic [4:0]  opening_up;
    logic [4:0]  opening_down;
    logic [6:0]  midway;
    logic        fewer_at_end;

    // half the distance between the edges, saturating
    function automatic logic [4:0] opening(input logic [6:0] high, input logic [6:0] low);
        logic [6:0] distance;
        distance = (high - low) >> 1;
        return distance > 7'd31 ? 5'd31 : distance[4:0];
    endfunction

    assign edge_low = state == UP ? 7'd0 : code;

    // Register what the state and code imply; a point lasts several cycles, so each term has
    // stood a cycle by the time its counts are judged.
    always_ff @(posedge clk) begin
        logic [6:0] up_reach;
        logic [6:0] down_reach;

        // find both edges of an opening, the end code standing in for a missing one
        up_reach = state == SEARCH ? upper : (edge_high > upper ? edge_high : upper);
        down_reach = state == SEARCH ? lower : (edge_low < lower ? edge_low : lower);
        if (!rst_n) begin
            erred <= 1'b0;
            at_end <= 1'b0;
            narrow <= 1'b0;
            reach_up <= '0;
            reach_down <= '0;
            range_up <= '0;
            range_down <= '0;
            opening_up <= '0;
            opening_down <= '0;
            midway <= '0;
            fewer_at_end <= 1'b0;
        end else begin
            erred <= errors != '0;
            at_end <= code == 7'd0 || code == 7'd127;
            narrow <= (state == UP ? code : edge_high) - edge_low < MIN_OPENING;

            // widen the searched range over a rejected opening
            reach_up <= up_reach;
            reach_down <= down_reach;
            range_up <= up_reach + 7'd1;
            range_down <= down_reach - 7'd1;

            // settle midway between the edges
            opening_up <= opening(code, 7'd0);
            opening_down <= opening(edge_high, code);
            midway <= 7'((8'(edge_high) + 8'(code)) >> 1);
            fewer_at_end <= end_errors < errors;
        end
    end

    assign finish = (state == UP && (erred || code == 7'd127) && centre == '0)
                 || (state == DOWN && (erred || code == '0));
    assign can_down = reach_down != '0;
    assign can_up = reach_up != 7'd127;
    assign go_down = can_down && (toggle || !can_up);

    always_ff @(posedge clk) begin
        if (!rst_n || clear) begin
            state <= IDLE;
            code <= '0;
            upper <= '0;
            lower <= '0;
            centre <= '0;
            edge_high <= '0;
            toggle <= 1'b0;
            clip <= 1'b0;
            end_errors <= '0;
            clipped <= '0;
            timed_out <= '0;
            half <= '0;
        end else if (start) begin
            state <= SEARCH;
            code <= origin;
            upper <= origin;
            lower <= origin;
            toggle <= 1'b0;
        end else if ((state == SEARCH || state == HOLD) && expired) begin
            state <= FLAGGED;
            timed_out[slicer] <= 1'b1;
        end else if (eval) begin
            if (state == SEARCH && !erred) begin
                // step out from an error-free code
                centre <= code;
                clip <= code == 7'd127;
                edge_high <= code;
                if (code == 7'd127) begin
                    code <= code - 7'd1;
                    state <= DOWN;
                end else begin
                    code <= code + 7'd1;
                    state <= UP;
                end
            end else if (state == UP && !erred && code != 7'd127)
                code <= code + 7'd1;
            else if (state == UP && centre != '0) begin
                edge_high <= code;
                clip <= clip || !erred;
                code <= centre - 7'd1;
                state <= DOWN;
            end else if (state == DOWN && !erred && code != '0)
                code <= code - 7'd1;
            else if (finish && !narrow) begin
                // settle midway between the edges
                if (state == UP) begin
                    half[5 * slicer +: 5] <= opening_up;
                    clipped[slicer] <= 1'b1;
                    code <= code >> 1;
                end else begin
                    half[5 * slicer +: 5] <= opening_down;
                    clipped[slicer] <= clip || !erred;
                    code <= midway;
                end
                state <= DONE;
            end else if (state == SEARCH || finish) begin
                // alternate up and down from the origin, or hold at the end with fewer errors
                upper <= reach_up;
                lower <= reach_down;
                state <= SEARCH;
                if (state == SEARCH && at_end && !(upper == 7'd127 && lower == '0))
                    end_errors <= errors;
                if (go_down) begin
                    lower <= range_down;
                    code <= range_down;
                    toggle <= 1'b0;
                end else if (can_up) begin
                    upper <= range_up;
                    code <= range_up;
                    toggle <= 1'b1;
                end else begin
                    state <= HOLD;
                    if (state == SEARCH && fewer_at_end)
                        code <= code == '0 ? 7'd127 : 7'd0;
                end
            end
        end
    end

    assign finished = state == DONE || state == FLAGGED;
endmodule

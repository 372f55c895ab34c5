// Mission-mode burst timer and probes
module mission (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        restart,
    input  logic [15:0] period,
    output logic        due,
    input  logic [13:0] work,
    input  logic [9:0]  half,
    input  logic [7:0]  margin,
    input  logic [1:0]  flagged,
    input  logic [23:0] errors,
    input  logic        store_high,
    output logic [13:0] probe_high,
    output logic [13:0] probe_low,
    output logic [13:0] stepped,
    output logic [1:0]  pinned,
    input  logic [1:0]  middle_flagged,
    input  logic [23:0] middle_errors,
    input  logic [5:0]  delay_work,
    input  logic [5:0]  delay_half,
    input  logic        store_delay_high,
    output logic [5:0]  delay_high,
    output logic [5:0]  delay_low,
    output logic [5:0]  delay_stepped
);
    logic [15:0] timer;
    logic [23:0] high_errors;
    logic [12:0] middle_sum;
    logic [12:0] middle_high;

    // count the period from the start of the last burst
    always_ff @(posedge clk) begin
        if (!rst_n || !enable || restart)
            timer <= '0;
        else if (timer != 16'hffff)
            timer <= timer + 16'd1;
    end

    assign due = enable && timer >= period;

    // keep the high probe's counts
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            high_errors <= '0;
            middle_high <= '0;
        end else begin
            if (store_high)
                high_errors <= errors;
            if (store_delay_high)
                middle_high <= middle_sum;
        end
    end

    // probe a slicer of each bank at its half-opening less the margin, and step away from errors
    for (genvar b = 0; b < 2; b++) begin : g_bank
        logic [6:0]  code;
        logic [4:0]  opening;
        logic [6:0]  distance;
        logic [7:0]  up;
        logic [7:0]  down;
        logic [11:0] high_count;
        logic [11:0] low_count;
        logic        lower;
        logic        raise;

        assign code = work[7 * b +: 7];
        assign opening = half[5 * b +: 5];
        assign distance = 8'(opening) > margin ? 7'(8'(opening) - margin) : 7'd1;
        assign up = 8'(code) + 8'(distance);
        assign down = 8'(code) - 8'(distance);
        assign probe_high[7 * b +: 7] = flagged[b] ? code : (up > 8'd127 ? 7'd127 : up[6:0]);
        assign probe_low[7 * b +: 7] = flagged[b] ? code : (down[7] ? 7'd0 : down[6:0]);

        assign high_count = high_errors[12 * b +: 12];
        assign low_count = errors[12 * b +: 12];
        assign lower = !flagged[b] && high_count > low_count;
        assign raise = !flagged[b] && low_count > high_count;
        assign pinned[b] = (lower && code == 7'd0) || (raise && code == 7'd127);
        assign stepped[7 * b +: 7] = pinned[b] ? code : (lower ? code - 7'd1 :
                                                          (raise ? code + 7'd1 : code));
    end

    // probe the delay likewise on the middle slicers
    logic [5:0] delay_distance;
    logic [6:0] delay_up;
    logic [6:0] delay_down;
    logic       earlier;
    logic       later;

    assign middle_sum = (middle_flagged[0] ? 13'd0 : 13'(middle_errors[11:0]))
                      + (middle_flagged[1] ? 13'd0 : 13'(middle_errors[23:12]));
    // probe one step inside the middle eye's edges, so both probes see its jitter tails
    assign delay_distance = delay_half > 6'd1 ? delay_half - 6'd1 : 6'd1;
    assign delay_up = 7'(delay_work) + 7'(delay_distance);
    assign delay_down = 7'(delay_work) - 7'(delay_distance);
    assign delay_high = delay_up > 7'd63 ? 6'd63 : delay_up[5:0];
    assign delay_low = delay_down[6] ? 6'd0 : delay_down[5:0];
    assign earlier = middle_high > middle_sum && delay_work != 6'd0;
    assign later = middle_sum > middle_high && delay_work != 6'd63;
    assign delay_stepped = earlier ? delay_work - 6'd1 : (later ? delay_work + 6'd1 : delay_work);
endmodule

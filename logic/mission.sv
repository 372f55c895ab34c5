// Mission-mode burst timer and probes
module mission (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        restart,
    input  logic [15:0] period,
    output logic        due,
    input  logic [41:0] codes,
    input  logic [29:0] half,
    input  logic [5:0]  flagged,
    input  logic [5:0]  clipped,
    input  logic [7:0]  margin,
    input  logic [71:0] errors,
    input  logic        store_high,
    input  logic        store_low,
    input  logic [1:0]  level,
    output logic [41:0] probe_high,
    output logic [41:0] probe_low,
    output logic [41:0] stepped,
    output logic [5:0]  pinned,
    input  logic [5:0]  delay_work,
    input  logic [2:0]  vernier_work,
    input  logic [5:0]  delay_half,
    input  logic        store_delay_high,
    output logic [5:0]  delay_high,
    output logic [5:0]  delay_low,
    output logic [5:0]  delay_stepped,
    output logic [2:0]  vernier_stepped,
    output logic [12:0] middle_sum
);
    // vernier codes walked back after a rotator step: less than one rotator step at every corner
    localparam logic [2:0] VERNIER_BACK = 3'd2;

    logic [15:0] timer;
    logic [71:0] high_errors;
    logic [12:0] middle_high;
    logic [41:0] stepped_next;
    logic [41:0] high_next;
    logic [41:0] low_next;
    logic [5:0]  pinned_next;
    logic [5:0]  clean;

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

    // Probe every slicer on both sides and step away from the side with more errors. Each
    // probe distance starts at the half-opening less the margin and then follows the eye's
    // edges: it widens after two clean probes and narrows after two that both erred, so that
    // the counts compare tails and the loop has no dead band. A clipped slicer keeps its
    // distance, because its missing edge would pull the code to the end.
    for (genvar s = 0; s < 6; s++) begin : g_slicer
        logic [6:0]  code;
        logic [4:0]  opening;
        logic [4:0]  start;
        logic [4:0]  distance;
        logic [7:0]  up;
        logic [7:0]  down;
        logic [11:0] high_count;
        logic [11:0] low_count;
        logic        lower;
        logic        raise;
        logic        at_end;

        assign code = codes[7 * s +: 7];
        assign opening = half[5 * s +: 5];
        assign start = 8'(opening) > margin ? 5'(8'(opening) - margin) : 5'd1;
        assign up = 8'(code) + 8'(distance);
        assign down = 8'(code) - 8'(distance);
        assign high_next[7 * s +: 7] = flagged[s] ? code : (up > 8'd127 ? 7'd127 : up[6:0]);
        assign low_next[7 * s +: 7] = flagged[s] ? code : (down[7] ? 7'd0 : down[6:0]);
        assign at_end = up >= 8'd127 || down[7] || down == 8'd0;

        assign high_count = high_errors[12 * s +: 12];
        assign low_count = errors[12 * s +: 12];
        assign lower = !flagged[s] && high_count > low_count;
        assign raise = !flagged[s] && low_count > high_count;
        assign pinned_next[s] = (lower && code == 7'd0) || (raise && code == 7'd127);
        assign stepped_next[7 * s +: 7] = pinned_next[s] ? code : (lower ? code - 7'd1 :
                                                               (raise ? code + 7'd1 : code));

        // follow the edges after the level's low probe
        always_ff @(posedge clk) begin
            if (!rst_n || !enable)
                distance <= start;
            else if (store_low && 2'(s % 3) == level && !flagged[s] && !clipped[s]) begin
                if (high_count == '0 && clean[s] && !at_end && distance != 5'd31)
                    distance <= distance + 5'd1;
                else if (high_count != '0 && !clean[s] && distance > 5'd1)
                    distance <= distance - 5'd1;
            end
        end
    end

    // probe the delay likewise on the middle slicers
    logic [5:0] delay_distance;
    logic [6:0] delay_up;
    logic [6:0] delay_down;
    logic       earlier;
    logic       later;

    // probe one step inside the middle eye's edges, so both probes see its jitter tails
    assign delay_distance = delay_half > 6'd1 ? delay_half - 6'd1 : 6'd1;
    assign delay_up = 7'(delay_work) + 7'(delay_distance);
    assign delay_down = 7'(delay_work) - 7'(delay_distance);
    assign delay_high = delay_up > 7'd63 ? 6'd63 : delay_up[5:0];
    assign delay_low = delay_down[6] ? 6'd0 : delay_down[5:0];
    assign earlier = middle_high > middle_sum && (delay_work != 6'd0 || vernier_work != 3'd0);
    assign later = middle_sum > middle_high && (delay_work != 6'd63 || vernier_work != 3'd7);

    // Step the vernier, and at its end the rotator one code with the vernier walked back, so
    // that the phase moves by about one vernier step and never wraps.
    always_comb begin
        delay_stepped = delay_work;
        vernier_stepped = vernier_work;
        if (later) begin
            if (vernier_work != 3'd7)
                vernier_stepped = vernier_work + 3'd1;
            else begin
                delay_stepped = delay_work + 6'd1;
                vernier_stepped = vernier_work - VERNIER_BACK;
            end
        end else if (earlier) begin
            if (vernier_work != 3'd0)
                vernier_stepped = vernier_work - 3'd1;
            else begin
                delay_stepped = delay_work - 6'd1;
                vernier_stepped = vernier_work + VERNIER_BACK;
            end
        end
    end

    // Register the probes, the steps, each slicer's clean count and the middle slicers' sum. A
    // level's codes and flags stand a cycle before its probes are taken, and the point's done
    // comes after the counts have stood a cycle.
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            probe_high <= '0;
            probe_low <= '0;
            stepped <= '0;
            pinned <= '0;
            clean <= '0;
            middle_sum <= '0;
        end else begin
            probe_high <= high_next;
            probe_low <= low_next;
            stepped <= stepped_next;
            pinned <= pinned_next;
            for (int s = 0; s < 6; s++)
                clean[s] <= errors[12 * s +: 12] == '0;
            middle_sum <= (flagged[1] ? 13'd0 : 13'(errors[23:12]))
                        + (flagged[4] ? 13'd0 : 13'(errors[59:48]));
        end
    end
endmodule

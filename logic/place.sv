// Sample placement from a delay scan
module place (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clear,
    input  logic       valid,
    input  logic [5:0] step,
    input  logic       open,
    input  logic [6:0] ui_codes,
    output logic       ready,
    output logic [5:0] sample,
    output logic [5:0] half,
    output logic       any_open,
    output logic [6:0] distance,
    output logic       fallback,
    output logic       off_ui
);
    // a lone open step or a shorter gap is noise at an eye's edge
    localparam int MIN_GAP = 2;
    localparam logic [6:0] UI_TOLERANCE = 7'd4;

    logic [63:0] open_map;
    logic        walking;
    logic [2:0]  finishing;
    logic [7:0]  index;
    logic        previous_open;
    logic        have_bound;
    logic [7:0]  bound;
    logic [7:0]  since_bound;
    logic        have_first;
    logic [7:0]  first_at;
    logic [7:0]  first_bound;
    logic [7:0]  first_stop;
    logic        have_second;
    logic [7:0]  second_at;
    logic [7:0]  second_bound;
    logic [7:0]  first_middle;
    logic [7:0]  second_middle;
    logic [5:0]  run_middle;
    logic [6:0]  run_length;
    logic [6:0]  first_size;
    logic [5:0]  raw;
    logic [6:0]  late;
    logic [5:0]  early;
    logic        early_fits;
    logic [5:0]  run_centre;
    logic [7:0]  spacing;
    logic [6:0]  eye;
    logic [5:0]  line_start;
    logic [6:0]  line_length;
    logic [5:0]  best_start;
    logic [6:0]  best_length;

    logic        bit_open;
    logic        gap_here;
    logic        walk_done;
    logic [6:0]  miss;

    // keep the scan's open steps, and its longest open run for a scan without a gap
    always_ff @(posedge clk) begin
        if (!rst_n || clear) begin
            open_map <= '0;
            line_start <= '0;
            line_length <= '0;
            best_start <= '0;
            best_length <= '0;
        end else if (valid) begin
            open_map[step] <= open;
            if (open) begin
                if (line_length == '0)
                    line_start <= step;
                line_length <= line_length + 7'd1;
                if (line_length + 7'd1 > best_length) begin
                    best_start <= line_length == '0 ? step : line_start;
                    best_length <= line_length + 7'd1;
                end
            end else
                line_length <= '0;
        end
    end

    // Walk the kept scan round the period twice and a half, one step a cycle, because the
    // rotator's 64 codes are one period and a gap can span its ends. The walk stops at the
    // second gap, after a whole period past the first, or after two periods without a gap. A
    // gap ends where the next run has two open steps, at least MIN_GAP closed steps after the
    // last two open ones (the bound).
    assign bit_open = open_map[index[5:0]];
    assign gap_here = bit_open && previous_open && have_bound && since_bound >= 8'(MIN_GAP + 2);
    assign walk_done = (gap_here && have_first) || (have_first && index == first_stop)
                     || (!have_first && index == 8'd127);

    always_ff @(posedge clk) begin
        if (!rst_n || clear) begin
            walking <= 1'b0;
            finishing <= '0;
            ready <= 1'b0;
            index <= '0;
            previous_open <= 1'b0;
            have_bound <= 1'b0;
            bound <= '0;
            since_bound <= '0;
            have_first <= 1'b0;
            first_at <= '0;
            first_bound <= '0;
            first_stop <= '0;
            have_second <= 1'b0;
            second_at <= '0;
            second_bound <= '0;
            first_middle <= '0;
            second_middle <= '0;
            run_middle <= '0;
            run_length <= '0;
            first_size <= '0;
            raw <= '0;
            late <= '0;
            early <= '0;
            early_fits <= 1'b0;
            run_centre <= '0;
            spacing <= '0;
            eye <= '0;
            sample <= '0;
            half <= '0;
            distance <= '0;
            fallback <= 1'b0;
            off_ui <= 1'b0;
        end else if (valid && step == 6'd63) begin
            walking <= 1'b1;
            ready <= 1'b0;
            index <= '0;
            previous_open <= 1'b0;
            have_bound <= 1'b0;
            have_first <= 1'b0;
            have_second <= 1'b0;
        end else if (walking) begin
            previous_open <= bit_open;
            index <= index + 8'd1;
            if (bit_open && previous_open) begin
                have_bound <= 1'b1;
                bound <= index;
                since_bound <= 8'd1;
            end else if (since_bound != 8'hff)
                since_bound <= since_bound + 8'd1;

            // keep where each gap ends and its bound
            if (gap_here && !have_first) begin
                have_first <= 1'b1;
                first_at <= index;
                first_bound <= bound;
                first_stop <= index + 8'd63;
            end
            if (gap_here && have_first) begin
                have_second <= 1'b1;
                second_at <= index;
                second_bound <= bound;
            end

            if (walk_done) begin
                walking <= 1'b0;
                finishing <= 3'd1;
            end
        end else if (finishing == 3'd1) begin
            // middles of the gaps, and the open run between them
            finishing <= 3'd2;
            first_middle <= (first_bound + first_at - 8'd1) >> 1;
            second_middle <= (second_bound + second_at - 8'd1) >> 1;
            run_middle <= 6'((first_at - 8'd1 + second_bound) >> 1);
            run_length <= 7'(second_bound - first_at + 8'd2);
            first_size <= 7'(first_at - first_bound - 8'd2);
        end else if (finishing == 3'd2) begin
            // Place half a UI either side of a lone gap, and the middle of the longest run
            finishing <= 3'd3;
            late <= 7'(first_middle[5:0]) + 7'(ui_codes >> 1);
            early <= first_middle[5:0] - 6'(ui_codes >> 1);
            early_fits <= 7'(first_middle[5:0]) >= 7'(ui_codes >> 1);
            run_centre <= best_start + 6'((best_length - 7'd1) >> 1);
            spacing <= second_middle - first_middle;
            eye <= ui_codes > first_size ? ui_codes - first_size : 7'd0;
        end else if (finishing == 3'd3) begin
            // Place after a lone gap, or before it where after runs past code 63. A lone gap
            // means the codes span less than a period, so the point must not wrap.
            finishing <= 3'd4;
            raw <= have_second ? run_middle :
                   (have_first ? (late <= 7'd63 ? 6'(late) : (early_fits ? early : 6'd63))
                               : run_centre);
            half <= have_second ? 6'(run_length >> 1) :
                    (have_first ? 6'(eye >> 1) : 6'(best_length >> 1));
            distance <= have_second ? (spacing > 8'd127 ? 7'd127 : spacing[6:0]) : 7'd0;
            fallback <= !have_second;
            off_ui <= have_second && miss > UI_TOLERANCE;
        end else if (finishing == 3'd4) begin
            // keep the centred point in codes 16 to 47, one UI away where it fits, so that
            // drift of 16 codes either way fits
            finishing <= '0;
            ready <= 1'b1;
            sample <= raw < 6'd16 && 7'(raw) + ui_codes <= 7'd63 ? 6'(7'(raw) + ui_codes)
                    : raw > 6'd47 && 7'(raw) >= ui_codes ? 6'(7'(raw) - ui_codes) : raw;
        end
    end

    assign any_open = best_length != '0;

    // the gaps' spacing as a check of ui_codes
    assign miss = spacing > 8'(ui_codes) ? 7'(spacing - 8'(ui_codes)) : 7'(8'(ui_codes) - spacing);
endmodule

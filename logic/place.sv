// Sample placement from a delay scan
module place (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clear,
    input  logic       valid,
    input  logic [5:0] step,
    input  logic       open,
    input  logic [6:0] ui_codes,
    output logic [5:0] sample,
    output logic [5:0] half,
    output logic       any_open
);
    // a lone open step or a shorter gap is noise at an eye's edge
    localparam int MIN_GAP = 2;

    logic       previous_open;
    logic       have_bound;
    logic [5:0] bound;
    logic       have_gap;
    logic [5:0] gap_middle;
    logic [6:0] gap_size;
    logic [5:0] run_start;
    logic [6:0] run_length;
    logic [5:0] best_start;
    logic [6:0] best_length;
    logic [6:0] gap_length;
    logic [6:0] half_ui;
    logic [6:0] early;
    logic [6:0] late;
    logic [5:0] middle_run;
    logic [6:0] eye;

    // closed steps between the last qualifying open step and this run's start
    assign gap_length = 7'(step) - 7'(bound) - 7'd2;

    always_ff @(posedge clk) begin
        if (!rst_n || clear) begin
            previous_open <= 1'b0;
            have_bound <= 1'b0;
            bound <= '0;
            have_gap <= 1'b0;
            gap_middle <= '0;
            gap_size <= '0;
            run_start <= '0;
            run_length <= '0;
            best_start <= '0;
            best_length <= '0;
        end else if (valid) begin
            previous_open <= open;
            if (open) begin
                // track the longest open run, earliest on a tie
                if (run_length == '0)
                    run_start <= step;
                run_length <= run_length + 7'd1;
                if (run_length + 7'd1 > best_length) begin
                    best_start <= run_length == '0 ? step : run_start;
                    best_length <= run_length + 7'd1;
                end

                // close a gap once the next run has two open steps
                if (previous_open) begin
                    if (have_bound && !have_gap && 7'(step) > 7'(bound) + 7'd2
                            && gap_length >= 7'(MIN_GAP)) begin
                        have_gap <= 1'b1;
                        gap_middle <= 6'((7'(bound) + 7'(step) - 7'd1) >> 1);
                        gap_size <= gap_length;
                    end
                    have_bound <= 1'b1;
                    bound <= step;
                end
            end else
                run_length <= '0;
        end
    end

    // half a UI from the gap's middle, early if the line reaches it
    assign half_ui = ui_codes >> 1;
    assign early = 7'(gap_middle) - half_ui;
    assign late = 7'(gap_middle) + half_ui;
    assign middle_run = best_start + 6'((best_length - 7'd1) >> 1);

    assign sample = !have_gap ? middle_run :
                    (!early[6] ? early[5:0] : (late > 7'd63 ? 6'd63 : late[5:0]));

    assign any_open = best_length != '0;

    // half the eye: a UI less the gap, or half the longest run
    assign eye = ui_codes > gap_size ? ui_codes - gap_size : 7'd0;
    assign half = have_gap ? 6'(eye >> 1) : 6'(best_length >> 1);
endmodule

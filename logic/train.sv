// Training and mission sequencer
module train (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        por_n,
    input  logic        start,
    input  logic        soft_reset,
    input  logic        mission_en,
    input  logic        manual,
    input  logic        write_delay,
    input  logic [5:0]  write_code,
    input  logic [6:0]  write_value,
    input  logic [2:0]  write_vernier,
    input  logic [9:0]  dwell_cycles,
    input  logic [15:0] timeout,
    input  logic [15:0] period,
    input  logic [7:0]  margin,
    input  logic [6:0]  ui_codes,
    input  logic [7:0]  settle,
    input  logic [71:0] errors,
    input  logic [6:0]  even_state,
    input  logic [6:0]  odd_state,
    output logic [41:0] code,
    output logic [5:0]  step,
    output logic [2:0]  vernier,
    output logic        seed,
    output logic        count,
    output logic        clear,
    output logic        burst,
    output logic        payload,
    output logic [31:0] status,
    output logic [29:0] halfwidth,
    output logic [5:0]  delay_half,
    output logic [9:0]  place_report
);
    typedef enum logic [3:0] {
        IDLE, SCAN, PLACE, THRESHOLD, RESCAN, VERNIER, FINAL, DONE,
        CHECK, HIGH, LOW, DELAY_HIGH, DELAY_LOW, RESTORE
    } phase_t;

    localparam logic [41:0] RESET_CODES = {7'd95, 7'd64, 7'd33, 7'd95, 7'd64, 7'd33};
    localparam logic [3:0] LAST_TRIAL = 4'd8;
    localparam logic [2:0] VERNIER_MIDDLE = 3'd4;

    // The vernier's points sit this many codes inside half a UI from the sample, on the slopes
    // of both gaps, where the counts move with the phase, and count four dwells. The distance
    // comes from ui_codes rather than from the scan, because a balance point moves with the
    // distance when the two edges differ, and the scan's half-opening varies by a code.
    localparam logic [6:0] PARK_IN = 7'd3;
    localparam logic [5:0] LAST_TRIM = 6'd16;
    localparam logic [5:0] LAST_CHOICE = 6'd34;

    phase_t      phase;
    logic        pending;
    logic [1:0]  level;
    logic [2:0]  slicer;
    logic [5:0]  target;
    logic [41:0] work;
    logic [5:0]  delay_work;
    logic [2:0]  vernier_target;
    logic [2:0]  vernier_work;
    logic [5:0]  centre_step;
    logic [5:0]  trim;
    logic        resweep;
    logic [12:0] middle_sum;
    logic [8:0]  trim_held;
    logic signed [9:0]  pair_diff;
    logic        pair_ready;
    logic        sum_ready;
    logic signed [12:0] sum_diff;
    logic signed [15:0] sum_running;
    logic signed [17:0] slope;
    logic signed [20:0] fitted;
    logic signed [20:0] term;
    logic        loading;
    logic [2:0]  above;
    logic        trained;
    logic        locked;
    logic        odd_first;
    logic        failed;
    logic [5:0]  pinned;
    logic [5:0]  scan_step;
    logic [5:0]  walk_target;
    logic [7:0]  trial;
    logic [1:0]  found;
    logic [13:0] good;
    logic [15:0] search_timer;
    logic        first_point;
    logic        go;
    logic        seed_wanted;
    logic        count_wanted;
    logic        seeded;

    logic        point_done;
    logic        abort;
    logic        begin_training;
    logic [5:0]  erred;
    logic [5:0]  flagged;
    logic        clean;
    logic [1:0]  middle_clean;
    logic [1:0]  found_now;
    logic [13:0] good_now;
    logic        trials_over;
    logic        place_valid;
    logic        place_open;
    logic        place_clear;
    logic        place_ready;
    logic [5:0]  sample;
    logic [5:0]  sample_half;
    logic        any_open;
    logic [6:0]  gap_distance;
    logic        place_fallback;
    logic        place_off_ui;
    logic [2:0]  vernier_walk_target;
    logic [9:0]  point_dwell;
    logic [8:0]  middle_count;
    logic [2:0]  trim_pair;
    logic        trim_late;
    logic [2:0]  trim_code;
    logic [5:0]  trim_base;
    logic [5:0]  park;
    logic [5:0]  park_late;
    logic [5:0]  park_early;
    logic [2:0]  above_next;
    logic        pair_done;
    logic        fit_clear;
    logic        choosing;
    logic        sweep_start;
    logic        sweep_eval;
    logic [2:0]  next_slicer;
    logic [6:0]  sweep_origin;
    logic        sweep_clear;
    logic        expired;
    logic [6:0]  sweep_code;
    logic [11:0] slicer_errors;
    logic        finished;
    logic [5:0]  clipped;
    logic [5:0]  timed_out;
    logic        even_first_match;
    logic        odd_first_match;
    logic        mission_due;
    logic        mission_restart;
    logic        store_high;
    logic        store_delay_high;
    logic [1:0]  next_level;
    logic [41:0] probe_high;
    logic [41:0] probe_low;
    logic [41:0] stepped;
    logic [5:0]  mission_pinned;
    logic [5:0]  delay_high;
    logic [5:0]  delay_low;
    logic [5:0]  delay_stepped;
    logic [2:0]  vernier_stepped;
    logic        store_low;

    // middle code of a coarse trial: 64, 68, 60, 72, ... 48
    function automatic logic [6:0] trial_code(input logic [3:0] t);
        logic [6:0] offset;
        offset = 7'({t[3:1] + {2'd0, t[0]}, 2'b00});
        return t[0] ? 7'd64 + offset : 7'd64 - offset;
    endfunction

    // judge the last point's counts, registered
    always_ff @(posedge clk) begin
        if (!rst_n)
            erred <= '0;
        else
            for (int s = 0; s < 6; s++)
                erred[s] <= errors[12 * s +: 12] != '0;
    end

    assign flagged = timed_out | pinned;
    assign clean = (erred & ~flagged) == '0;
    assign middle_clean = {~erred[4], ~erred[1]};
    assign found_now = found | middle_clean;
    assign good_now = {found[1] ? good[13:7] : code[34:28], found[0] ? good[6:0] : code[13:7]};
    assign trials_over = (found_now[0] && found_now[1])
                       || (!found_now[0] && trial[3:0] == LAST_TRIAL)
                       || (!found_now[1] && trial[7:4] == LAST_TRIAL);
    assign expired = search_timer >= timeout;

    assign abort = soft_reset || (manual && phase != IDLE) || (start && !manual);
    assign begin_training = start && !manual && !soft_reset;

    // feed the placement with each finished scan step
    assign place_clear = begin_training || soft_reset
                       || (phase == THRESHOLD && !pending && finished && slicer == 3'd5);
    assign place_valid = point_done && ((phase == SCAN && trials_over) || phase == RESCAN);
    assign place_open = phase == SCAN ? found_now[0] && found_now[1] : clean;

    // search e1 and o1 from the placed step's good codes, then e0 o0 e2 o2
    assign sweep_clear = begin_training || soft_reset;
    assign next_slicer = slicer == 3'd1 ? 3'd4 : (slicer == 3'd4 ? 3'd0 :
                         (slicer == 3'd0 ? 3'd3 : (slicer == 3'd3 ? 3'd2 : 3'd5)));
    assign sweep_start = !abort && ((phase == PLACE && point_done && trials_over)
                                    || (phase == THRESHOLD && !pending && finished
                                        && slicer != 3'd5));
    assign sweep_origin = phase == PLACE ? (found_now[0] ? good_now[6:0] : 7'd64) :
                          (next_slicer == 3'd4 ? (found[1] ? good[13:7] : 7'd64) :
                          (next_slicer == 3'd0 || next_slicer == 3'd3 ? 7'd33 : 7'd95));
    assign sweep_eval = !abort && point_done && phase == THRESHOLD;
    assign slicer_errors = errors[12 * slicer +: 12];

    // walk the mission's levels 1, 0, 2
    assign next_level = level == 2'd1 ? 2'd0 : 2'd2;
    assign store_high = point_done && phase == HIGH;
    assign store_delay_high = point_done && phase == DELAY_HIGH;
    assign store_low = point_done && phase == LOW;
    assign mission_restart = phase == DONE && mission_due && mission_en && !failed && !manual;


    point measure (
        .clk(clk), .rst_n(rst_n), .abort(abort), .go(go), .seed_wanted(seed_wanted),
        .count_wanted(count_wanted), .arrived(step == target && vernier == vernier_target),
        .settle(settle), .dwell_cycles(point_dwell), .seed(seed), .count(count), .clear(clear),
        .done(point_done)
    );

    place placement (
        .clk(clk), .rst_n(rst_n), .clear(place_clear), .valid(place_valid),
        .step(scan_step), .open(place_open), .ui_codes(ui_codes), .ready(place_ready),
        .sample(sample), .half(sample_half), .any_open(any_open), .distance(gap_distance),
        .fallback(place_fallback), .off_ui(place_off_ui)
    );

    assign place_report = {place_off_ui, place_fallback, 1'b0, gap_distance};

    sweep search (
        .clk(clk), .rst_n(rst_n), .clear(sweep_clear), .start(sweep_start), .slicer(slicer),
        .origin(sweep_origin), .eval(sweep_eval), .errors(slicer_errors), .expired(expired),
        .code(sweep_code), .finished(finished), .clipped(clipped), .timed_out(timed_out),
        .half(halfwidth)
    );

    bank_order order (
        .even_state(even_state), .odd_state(odd_state), .even_first(even_first_match),
        .odd_first(odd_first_match)
    );

    mission bursts (
        .clk(clk), .rst_n(rst_n), .enable(phase >= DONE && mission_en && !manual),
        .restart(mission_restart), .period(period), .due(mission_due), .codes(work),
        .half(halfwidth), .flagged(flagged), .clipped(clipped), .margin(margin),
        .errors(errors), .store_high(store_high), .store_low(store_low), .level(level),
        .probe_high(probe_high), .probe_low(probe_low), .stepped(stepped),
        .pinned(mission_pinned), .delay_work(delay_work), .vernier_work(vernier_work),
        .delay_half(delay_half), .store_delay_high(store_delay_high),
        .delay_high(delay_high), .delay_low(delay_low), .delay_stepped(delay_stepped),
        .vernier_stepped(vernier_stepped), .middle_sum(middle_sum)
    );

    // Vernier training: a seeding point at the sample, then codes 0 to 7, each parked early
    // and late of the sample, in turn from the side the rotator already stands on.
    assign trim_pair = 3'((trim - 6'd1) >> 1);
    assign trim_late = trim[0] ^ trim_pair[0] ^ 1'b1;
    assign trim_code = trim_pair;
    assign trim_base = trim == '0 && !resweep ? sample : centre_step;
    assign above_next = above + 3'(fitted > 0);
    assign pair_done = point_done && phase == VERNIER && trim != '0 && !trim[0];
    assign fit_clear = phase != VERNIER || (choosing && trim == LAST_CHOICE);
    assign choosing = phase == VERNIER && !pending && place_ready && any_open && trim > LAST_TRIM;

    // The middle slicers' count saturates at 511. The point's dwell, the parking distance and
    // the parked steps are registered, being set long before they are used.
    assign middle_count = |middle_sum[12:9] ? 9'd511 : middle_sum[8:0];

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            point_dwell <= '0;
            park <= '0;
            park_late <= '0;
            park_early <= '0;
        end else begin
            point_dwell <= phase != VERNIER ? dwell_cycles :
                           (dwell_cycles > 10'd255 ? 10'd1023 : {dwell_cycles[7:0], 2'b00});
            park <= (ui_codes >> 1) > PARK_IN ? 6'((ui_codes >> 1) - PARK_IN) : 6'd1;
            park_late <= 7'(centre_step) + 7'(park) > 7'd63 ? 6'd63 : centre_step + park;
            park_early <= centre_step > park ? centre_step - park : 6'd0;
        end
    end

    // Sum each code's difference, early count less late, and the running sums, one addition
    // a cycle in the two cycles after its pair.
    always_ff @(posedge clk) begin
        if (!rst_n || fit_clear) begin
            pair_diff <= '0;
            pair_ready <= 1'b0;
            sum_ready <= 1'b0;
            sum_diff <= '0;
            sum_running <= '0;
        end else begin
            pair_ready <= pair_done;
            sum_ready <= pair_ready;
            if (pair_done)
                pair_diff <= trim_late ? 10'(trim_held) - 10'(middle_count)
                                       : 10'(middle_count) - 10'(trim_held);
            if (pair_ready)
                sum_diff <= sum_diff + 13'(pair_diff);
            if (sum_ready)
                sum_running <= sum_running + 16'(sum_diff);
        end
    end

    // Fit a straight line through the eight differences: with A their sum, Q the sum of their
    // running sums and B = 9 A - 2 Q their sum weighted by 2c - 7, the line at code x is
    // (2x - 7) B + 21 A over 168. Walk it over x = 0.5 to 6.5: the half-codes where a falling
    // line is still above zero give the code. Each step adds, or loads, one signed term lined
    // up the step before, so that a cycle holds one addition from registers; the first step
    // waits for the last pair's sums.
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            slope <= '0;
            fitted <= '0;
            term <= '0;
            loading <= 1'b0;
            above <= '0;
        end else if (choosing) begin
            fitted <= loading ? term : fitted + term;
            loading <= trim == LAST_TRIM + 6'd2 || trim == LAST_TRIM + 6'd6;
            case (trim)
                LAST_TRIM + 6'd2: term <= 21'(sum_diff) <<< 3;
                LAST_TRIM + 6'd3: term <= 21'(sum_diff);
                LAST_TRIM + 6'd4: term <= -(21'(sum_running) <<< 1);
                LAST_TRIM + 6'd6: term <= 21'(sum_diff) <<< 4;
                LAST_TRIM + 6'd7: term <= 21'(sum_diff) <<< 2;
                LAST_TRIM + 6'd8: term <= 21'(sum_diff);
                LAST_TRIM + 6'd9: term <= -(21'(slope) <<< 1);
                LAST_TRIM + 6'd10: term <= -(21'(slope) <<< 2);
                LAST_TRIM + 6'd11: term <= 21'(slope) <<< 1;
                default: ;
            endcase
            if (trim == LAST_TRIM + 6'd6)
                slope <= 18'(fitted);
            if (trim == LAST_TRIM + 6'd11)
                above <= '0;
            else if (trim > LAST_TRIM + 6'd11)
                above <= above_next;
        end
    end

    // Walk the delay home one step a cycle under the functional reset too, because ck250 rides
    // the line and a jump of several steps can put a runt on it. Only the power-on reset, taken
    // before the clock is in use, forces the step.
    always_ff @(posedge clk) begin
        if (!por_n) begin
            step <= '0;
            vernier <= VERNIER_MIDDLE;
        end else begin
            if (step < walk_target)
                step <= step + 6'd1;
            else if (step > walk_target)
                step <= step - 6'd1;
            if (vernier < vernier_walk_target)
                vernier <= vernier + 3'd1;
            else if (vernier > vernier_walk_target)
                vernier <= vernier - 3'd1;
        end
    end

    assign walk_target = rst_n ? target : '0;
    assign vernier_walk_target = rst_n ? vernier_target : VERNIER_MIDDLE;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            phase <= IDLE;
            pending <= 1'b0;
            level <= 2'd1;
            slicer <= 3'd1;
            code <= RESET_CODES;
            target <= '0;
            work <= RESET_CODES;
            delay_work <= '0;
            vernier_target <= VERNIER_MIDDLE;
            vernier_work <= VERNIER_MIDDLE;
            centre_step <= '0;
            trim <= '0;
            resweep <= 1'b0;
            trim_held <= '0;
            trained <= 1'b0;
            locked <= 1'b0;
            odd_first <= 1'b0;
            failed <= 1'b0;
            pinned <= '0;
            scan_step <= '0;
            trial <= '0;
            found <= '0;
            good <= '0;
            delay_half <= '0;
            search_timer <= '0;
            first_point <= 1'b0;
            go <= 1'b0;
            seed_wanted <= 1'b0;
            count_wanted <= 1'b0;
            seeded <= 1'b0;
            burst <= 1'b0;
        end else begin
            go <= 1'b0;

            if (search_timer != 16'hffff)
                search_timer <= search_timer + 16'd1;

            // take the bank order from any seeded point where both banks lock
            if (point_done && seeded && middle_clean == 2'b11) begin
                if (even_first_match)
                    odd_first <= 1'b0;
                else if (odd_first_match)
                    odd_first <= 1'b1;
            end

            if (soft_reset) begin
                phase <= IDLE;
                pending <= 1'b0;
                code <= RESET_CODES;
                target <= '0;
                vernier_target <= VERNIER_MIDDLE;
                trained <= 1'b0;
                locked <= 1'b0;
                odd_first <= 1'b0;
                failed <= 1'b0;
                pinned <= '0;
                delay_half <= '0;
                burst <= 1'b0;
            end else if (manual && phase != IDLE) begin
                phase <= IDLE;
                pending <= 1'b0;
                burst <= 1'b0;

                // put back the working point that a burst had probed away from
                if (phase > DONE) begin
                    code <= work;
                    target <= delay_work;
                    vernier_target <= vernier_work;
                end
            end else if (begin_training) begin
                phase <= SCAN;
                pending <= 1'b0;
                code <= RESET_CODES;
                vernier_target <= VERNIER_MIDDLE;
                trained <= 1'b0;
                locked <= 1'b0;
                failed <= 1'b0;
                pinned <= '0;
                scan_step <= '0;
                trial <= '0;
                found <= '0;
                delay_half <= '0;
                burst <= 1'b0;
            end else begin
                case (phase)
                    // follow register writes while idle
                    IDLE, DONE: begin
                        for (int s = 0; s < 6; s++)
                            if (write_code[s])
                                code[7 * s +: 7] <= write_value;
                        if (write_delay) begin
                            target <= write_value[5:0];
                            vernier_target <= write_vernier;
                        end
                        work <= code;
                        delay_work <= target;
                        vernier_work <= vernier_target;

                        // Return to the trained state when manual mode ends, so that mission
                        // mode resumes. Only manual mode leaves a trained sequencer idle.
                        if (phase == IDLE && trained && !manual)
                            phase <= DONE;
                        if (mission_restart) begin
                            phase <= CHECK;
                            level <= 2'd1;
                            burst <= 1'b1;
                        end
                    end

                    // try middle codes at each step, each bank on its own checker
                    SCAN, PLACE:
                        if (!pending && phase == PLACE && !place_ready) begin
                        end else if (!pending && phase == PLACE && !any_open) begin
                            failed <= 1'b1;
                            trained <= 1'b1;
                            phase <= DONE;
                        end else if (!pending) begin
                            code[13:7] <= trial_code(trial[3:0]);
                            code[34:28] <= trial_code(trial[7:4]);
                            target <= phase == SCAN ? scan_step : sample;
                            go <= 1'b1;
                            seed_wanted <= 1'b1;
                            count_wanted <= 1'b1;
                            seeded <= 1'b1;
                            pending <= 1'b1;
                        end else if (point_done) begin
                            pending <= 1'b0;
                            found <= found_now;
                            good <= good_now;
                            if (!trials_over) begin
                                if (!found_now[0])
                                    trial[3:0] <= trial[3:0] + 4'd1;
                                if (!found_now[1])
                                    trial[7:4] <= trial[7:4] + 4'd1;
                            end else begin
                                trial <= '0;
                                if (phase == PLACE) begin
                                    // keep the middle eye's half-opening for the mission probes
                                    delay_half <= sample_half;
                                    phase <= THRESHOLD;
                                    slicer <= 3'd1;
                                    first_point <= 1'b1;
                                    search_timer <= '0;
                                end else begin
                                    found <= '0;
                                    if (scan_step != 6'd63)
                                        scan_step <= scan_step + 6'd1;
                                    else
                                        phase <= PLACE;
                                end
                            end
                        end

                    // thresholds on a seeded, free-running checker, one slicer at a time
                    THRESHOLD:
                        if (!pending) begin
                            for (int s = 0; s < 6; s++)
                                if (3'(s) == slicer)
                                    code[7 * s +: 7] <= sweep_code;
                            if (finished) begin
                                if (slicer == 3'd5) begin
                                    phase <= RESCAN;
                                    scan_step <= '0;
                                end else begin
                                    slicer <= next_slicer;
                                    first_point <= 1'b1;
                                    search_timer <= '0;
                                end
                            end else begin
                                go <= 1'b1;
                                seed_wanted <= first_point;
                                count_wanted <= 1'b1;
                                seeded <= first_point;
                                first_point <= 1'b0;
                                pending <= 1'b1;
                            end
                        end else if (point_done)
                            pending <= 1'b0;

                    // rescan the delay with all six slicers
                    RESCAN:
                        if (!pending) begin
                            target <= scan_step;
                            go <= 1'b1;
                            seed_wanted <= 1'b1;
                            count_wanted <= 1'b1;
                            seeded <= 1'b1;
                            pending <= 1'b1;
                        end else if (point_done) begin
                            pending <= 1'b0;
                            if (scan_step != 6'd63)
                                scan_step <= scan_step + 6'd1;
                            else begin
                                phase <= VERNIER;
                                trim <= '0;
                                resweep <= 1'b0;
                            end
                        end

                    // balance the two edges' counts with the vernier about the placed sample
                    VERNIER:
                        if (!pending && !place_ready) begin
                        end else if (!pending && !any_open)
                            phase <= FINAL;

                        // step through the line's fit
                        else if (!pending && trim > LAST_TRIM) begin
                            if (trim != LAST_CHOICE)
                                trim <= trim + 6'd1;

                            // Sweep once more a rotator step over when the balance falls on an
                            // end code of the vernier, so that it ends near the middle.
                            else if (!resweep && slope < 0 && above_next == 3'd7
                                     && centre_step != 6'd63) begin
                                centre_step <= centre_step + 6'd1;
                                resweep <= 1'b1;
                                trim <= '0;
                            end else if (!resweep && slope < 0 && above_next == 3'd0
                                         && centre_step != 6'd0) begin
                                centre_step <= centre_step - 6'd1;
                                resweep <= 1'b1;
                                trim <= '0;
                            end else begin
                                vernier_target <= slope < 0 ? above_next : VERNIER_MIDDLE;
                                phase <= FINAL;
                            end
                        end else if (!pending) begin
                            centre_step <= trim_base;
                            target <= trim == '0 ? trim_base : (trim_late ? park_late : park_early);
                            vernier_target <= trim == '0 ? VERNIER_MIDDLE : trim_code;
                            go <= 1'b1;
                            seed_wanted <= trim == '0;
                            count_wanted <= trim != '0;
                            seeded <= trim == '0;
                            pending <= 1'b1;
                        end else if (point_done) begin
                            pending <= 1'b0;
                            if (trim[0])
                                trim_held <= middle_count;
                            trim <= trim + 6'd1;
                        end

                    // check the lock at the trained phase
                    FINAL:
                        if (!pending) begin
                            if (!any_open) begin
                                failed <= 1'b1;
                                trained <= 1'b1;
                                phase <= DONE;
                            end else begin
                                target <= centre_step;
                                go <= 1'b1;
                                seed_wanted <= 1'b1;
                                count_wanted <= 1'b1;
                                seeded <= 1'b1;
                                pending <= 1'b1;
                            end
                        end else if (point_done) begin
                            pending <= 1'b0;
                            locked <= clean;
                            trained <= 1'b1;
                            phase <= DONE;
                        end

                    // mission burst: lock check, then each level's probes, then the delay's
                    CHECK, HIGH, LOW, DELAY_HIGH, DELAY_LOW, RESTORE:
                        if (!pending) begin
                            go <= 1'b1;
                            seed_wanted <= phase == CHECK;
                            count_wanted <= phase != RESTORE;
                            seeded <= phase == CHECK;
                            pending <= 1'b1;
                            case (phase)
                                CHECK: code <= work;
                                HIGH, LOW:
                                    for (int s = 0; s < 6; s++)
                                        if (2'(s % 3) == level)
                                            code[7 * s +: 7] <= phase == HIGH
                                                ? probe_high[7 * s +: 7]
                                                : probe_low[7 * s +: 7];
                                DELAY_HIGH: begin
                                    code <= work;
                                    target <= delay_high;
                                end
                                DELAY_LOW: target <= delay_low;
                                default: begin
                                    target <= delay_work;
                                    vernier_target <= vernier_work;
                                end
                            endcase
                        end else if (point_done) begin
                            pending <= 1'b0;
                            case (phase)
                                CHECK: begin
                                    locked <= clean;
                                    phase <= HIGH;
                                end
                                HIGH: phase <= LOW;
                                LOW: begin
                                    for (int s = 0; s < 6; s++)
                                        if (2'(s % 3) == level) begin
                                            work[7 * s +: 7] <= stepped[7 * s +: 7];
                                            code[7 * s +: 7] <= work[7 * s +: 7];
                                            pinned[s] <= pinned[s] | mission_pinned[s];
                                        end
                                    level <= next_level;
                                    if (level == 2'd2)
                                        phase <= DELAY_HIGH;
                                    else
                                        phase <= HIGH;
                                end
                                DELAY_HIGH: phase <= DELAY_LOW;
                                DELAY_LOW: begin
                                    delay_work <= delay_stepped;
                                    vernier_work <= vernier_stepped;
                                    phase <= RESTORE;
                                end
                                default: begin
                                    burst <= 1'b0;
                                    phase <= DONE;
                                end
                            endcase
                        end

                    default: phase <= IDLE;
                endcase
            end
        end
    end

    assign payload = phase == DONE && trained && !failed;
    assign status = {4'd0, 4'(phase), 1'b0, clipped, timed_out, flagged, failed, odd_first,
                     locked, trained, phase >= SCAN && phase <= FINAL};
endmodule

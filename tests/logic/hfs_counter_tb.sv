`timescale 1ps / 1ps

module hfs_counter_tb;

    `include "logic_cases.svh"

    localparam int CLK_REF_PERIOD_PS = 100_000;
    localparam int HOLDOFF_CYCLES = 32;
    localparam int WINDOW_CYCLES = 19;
    localparam int WATCHDOG_PS = 1_000_000_000;

    logic       clk_ref = 1'b0;
    logic       rst_n;
    logic       en;
    logic       ring_clk;
    logic [7:0] threshold;
    logic [7:0] count;
    logic       flag;
    logic       valid;

    hfs_counter dut (
        .clk_ref(clk_ref),
        .rst_n(rst_n),
        .en(en),
        .ring_clk(ring_clk),
        .threshold(threshold),
        .count(count),
        .flag(flag),
        .valid(valid)
    );

    always #(CLK_REF_PERIOD_PS / 2) clk_ref = ~clk_ref;

    // ring clock
    // A setting takes effect at the end of the running half-cycle, so the ring never
    // gives a runt pulse. At the clamp, cycles alternate between the shortest high
    // time and the shortest low time, each within the clamp period.
    int    ring_period_ps = 0;
    int    ring_offset_ps = 0;
    bit    ring_short_pulses = 1'b0;
    bit    ring_short_high_turn = 1'b0;
    logic  ring_rest_level = 1'b0;
    event  ring_setting;

    function automatic int ring_half_ps(input logic level);
        if (!ring_short_pulses)
            return level ? ring_period_ps / 2 : ring_period_ps - ring_period_ps / 2;
        else if (ring_short_high_turn)
            return level ? CLAMP_SHORT_HIGH_PS : ring_period_ps - CLAMP_SHORT_HIGH_PS;
        else
            return level ? ring_period_ps - CLAMP_SHORT_LOW_PS : CLAMP_SHORT_LOW_PS;
    endfunction

    initial begin
        ring_clk = 1'b0;
        forever begin
            if (ring_period_ps == 0) begin
                ring_clk = ring_rest_level;
                @(ring_setting);
                if (ring_period_ps != 0) #(ring_offset_ps);
            end else begin
                ring_clk = ~ring_clk;
                if (ring_clk) ring_short_high_turn = ~ring_short_high_turn;
                #(ring_half_ps(ring_clk));
            end
        end
    end

    // expected schedule
    // Windows are counted from the first clk_ref edge after rst_n rises, where the
    // counter's sequencer starts, so valid is checked to the cycle.
    logic [1:0] model_sync = 2'b00;
    int         model_holdoff = 0;
    int         model_frame = WINDOW_CYCLES - 1;
    int         model_window = 0;
    int         model_ended_window = -1;
    bit         model_clean = 1'b0;
    bit         model_valid = 1'b0;
    bit         model_publish = 1'b0;
    event       model_step;

    always @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            model_sync = 2'b00;
            model_holdoff = 0;
            model_frame = WINDOW_CYCLES - 1;
            model_clean = 1'b0;
            model_valid = 1'b0;
            model_publish = 1'b0;
        end else begin
            model_publish = 1'b0;
            if (!model_sync[1]) begin
                model_clean = 1'b0;
                model_valid = 1'b0;
            end else if (model_frame == WINDOW_CYCLES - 1) begin
                if (model_clean) begin
                    model_publish = 1'b1;
                    model_valid = 1'b1;
                end
                model_clean = (model_holdoff == HOLDOFF_CYCLES);
            end

            if (!model_sync[1]) model_holdoff = 0;
            else if (model_holdoff < HOLDOFF_CYCLES) model_holdoff++;

            if (model_frame == WINDOW_CYCLES - 1) begin
                model_frame = 0;
                model_ended_window = model_window;
                model_window++;
            end else begin
                model_frame++;
            end

            model_sync = {model_sync[0], en};
            -> model_step;
        end
    end

    // scoreboard
    string case_name = "power-up reset";
    int    ring_expected = 0;
    int    ring_allowed = 0;
    int    ring_changed_window = 0;
    int    held_count = 0;
    bit    held_flag = 1'b0;
    bit    checking = 1'b0;
    int    checks = 0;
    int    failures = 0;

    task automatic miss(input string what);
        failures++;
        $display("miss: %s: %s at %0d ns", case_name, what, $time / 1000);
    endtask

    task automatic check_window;
        int published;
        int lowest;
        int highest;

        published = count;
        lowest = ring_expected - ring_allowed;
        highest = ring_expected + ring_allowed;
        if (flag !== (published >= threshold))
            miss($sformatf("flag %0d with count %0d and threshold %0d", flag, published, threshold));
        if (ring_changed_window == model_ended_window) begin
            $display("note: window %0d count %0d flag %0d, ring changed in the window", model_ended_window,
                     published, flag);
            return;
        end

        $display("note: window %0d count %0d flag %0d, expected %0d within %0d", model_ended_window,
                 published, flag, ring_expected, ring_allowed);

        if (published < lowest || published > highest)
            miss($sformatf("count %0d, expected %0d within %0d", published, ring_expected, ring_allowed));
        if (lowest >= threshold && !flag)
            miss($sformatf("flag 0, expected 1 for count %0d and threshold %0d", ring_expected, threshold));
        if (highest < threshold && flag)
            miss($sformatf("flag 1, expected 0 for count %0d and threshold %0d", ring_expected, threshold));
    endtask

    always @(negedge clk_ref) begin
        if (checking) begin
            checks++;
            if ((^{count, flag, valid}) === 1'bx) begin
                miss($sformatf("unknown output, count %b flag %b valid %b", count, flag, valid));
            end else if (valid !== model_valid) begin
                miss($sformatf("valid %0d, expected %0d", valid, model_valid));
            end else if (!model_valid) begin
                if (count != 0 || flag)
                    miss($sformatf("count %0d and flag %0d while not valid", count, flag));
            end else if (model_publish) begin
                check_window();
                held_count = count;
                held_flag = flag;
            end else if (count != held_count || flag !== held_flag) begin
                miss($sformatf("count %0d and flag %0d changed from %0d and %0d between windows",
                               count, flag, held_count, held_flag));
            end
        end
    end

    // stimulus helpers
    task automatic start_case(input string name);
        case_name = name;
        $display("note: case %s at %0d ns", name, $time / 1000);
    endtask

    task automatic wait_frame(input int frame, input int delay_ps);
        do @(model_step); while (model_frame != frame);
        #(delay_ps);
    endtask

    task automatic wait_windows(input int windows);
        repeat (windows) begin
            do @(model_step); while (model_frame != 0);
        end
    endtask

    task automatic ring_running(input int period, input int expected, input int allowed,
                                input int offset_ps, input bit short_pulses);
        ring_period_ps = period;
        ring_offset_ps = offset_ps;
        ring_short_pulses = short_pulses;
        ring_expected = expected;
        ring_allowed = allowed;
        ring_changed_window = model_window;
        -> ring_setting;
    endtask

    task automatic ring_stopped(input logic level);
        ring_period_ps = 0;
        ring_rest_level = level;
        ring_expected = 0;
        ring_allowed = 0;
        ring_changed_window = model_window;
        -> ring_setting;
    endtask

    task automatic ring_clamp(input int offset_ps);
        ring_running(CLAMP_PERIOD_PS, CLAMP_COUNT, CLAMP_TOLERANCE, offset_ps, 1'b1);
    endtask

    task automatic ring_at_45ua(input int offset_ps);
        ring_running(SENSED_45UA_PERIOD_PS, SENSED_45UA_COUNT, SENSED_45UA_TOLERANCE, offset_ps, 1'b0);
    endtask

    task automatic ring_at_100ua(input int offset_ps);
        ring_running(SENSED_100UA_PERIOD_PS, SENSED_100UA_COUNT, SENSED_100UA_TOLERANCE, offset_ps, 1'b0);
    endtask

    initial begin
        #(WATCHDOG_PS);
        $display("hfs_counter_tb watchdog: the sequence did not end");
        $fatal(1, "watchdog");
    end

    // sequence
    initial begin : stimulus
        string name;
        int period;
        int expected;
        int allowed;

        rst_n = 1'b0;
        en = 1'b1;
        threshold = 8'd4;
        ring_stopped(1'b0);
        checking = 1'b1;
        start_case("power-up reset");
        #(320_000);
        rst_n = 1'b1;
        wait_windows(4);

        // sensed current sweep
        for (int index = 0; index < SWEEP_CASES; index++) begin
            sweep_case(index, name, period, expected, allowed);
            wait_frame(7, 23_000 + 1_000 * index);
            start_case(name);
            if (period == 0) ring_stopped(index % 2);
            else ring_running(period, expected, allowed, 3_217 * (index + 1), 1'b0);
            wait_windows(8);
        end

        wait_frame(6, 31_000);
        start_case("clamp");
        ring_clamp(2_711);
        wait_windows(5);

        wait_frame(5, 13_000);
        start_case("1 mhz");
        ring_running(SLOW_PERIOD_PS, SLOW_COUNT, SLOW_TOLERANCE, 157_000, 1'b0);
        wait_windows(5);

        // ring stops in mid-window
        wait_frame(4, 61_000);
        start_case("stop from 1 mhz, held low");
        ring_stopped(1'b0);
        wait_windows(4);

        wait_frame(9, 5_000);
        start_case("clamp before a stop");
        ring_clamp(1_333);
        wait_windows(3);
        wait_frame(6, 47_000);
        start_case("stop from the clamp, held high");
        ring_stopped(1'b1);
        wait_windows(4);

        // en falls in mid-window
        wait_frame(2, 19_000);
        start_case("100 ua before en falls");
        ring_at_100ua(4_021);
        wait_windows(3);
        wait_frame(8, 11_000);
        start_case("en falls at 100 ua, then the ring stops");
        en = 1'b0;
        #(370_000);
        ring_stopped(1'b0);
        wait_windows(3);
        // en is sampled at the edge into frame 5, so the hold-off ends one cycle
        // after a window starts, and that window must not be published
        wait_frame(4, 27_000);
        start_case("en rises with the ring stopped");
        en = 1'b1;
        wait_windows(6);

        wait_frame(3, 9_000);
        start_case("clamp before en falls");
        ring_clamp(3_001);
        wait_windows(3);
        wait_frame(12, 7_000);
        start_case("en falls at the clamp");
        en = 1'b0;
        wait_windows(1);
        wait_frame(5, 15_000);
        start_case("ring at 45 ua while en is low");
        ring_at_45ua(8_887);
        wait_windows(2);
        // the hold-off ends at the edge that starts a window, which is published
        wait_frame(3, 61_000);
        start_case("en rises at 45 ua");
        en = 1'b1;
        wait_windows(6);

        wait_frame(4, 43_000);
        start_case("100 ua before a short en pulse");
        ring_at_100ua(6_007);
        wait_windows(2);
        wait_frame(9, 52_000);
        start_case("en low for three cycles at 100 ua");
        en = 1'b0;
        #(3 * CLK_REF_PERIOD_PS);
        en = 1'b1;
        wait_windows(6);

        // rst_n pulse in mid-window
        wait_frame(6, 37_000);
        start_case("45 ua before a reset");
        ring_at_45ua(5_113);
        wait_windows(2);
        wait_frame(9, 33_000);
        start_case("rst_n pulse at 45 ua");
        rst_n = 1'b0;
        #(267_000);
        rst_n = 1'b1;
        wait_windows(6);

        // threshold extremes
        wait_frame(5, 29_000);
        start_case("threshold 0, ring stopped");
        ring_stopped(1'b0);
        threshold = 8'd0;
        wait_windows(4);

        wait_frame(5, 29_000);
        start_case("threshold 1, ring stopped");
        threshold = 8'd1;
        wait_windows(4);

        wait_frame(5, 29_000);
        start_case("threshold 1 at 100 ua");
        ring_at_100ua(7_919);
        wait_windows(4);

        wait_frame(5, 29_000);
        start_case("threshold 255 at 100 ua");
        threshold = 8'd255;
        wait_windows(4);

        wait_frame(5, 29_000);
        start_case("threshold 255 at the clamp");
        ring_clamp(4_409);
        wait_windows(4);

        $display("hfs_counter_tb checks %0d failures %0d", checks, failures);
        if (failures != 0) $fatal(1, "%0d failing checks", failures);
        $finish;
    end

endmodule

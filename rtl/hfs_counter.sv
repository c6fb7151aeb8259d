`timescale 1ns / 1ps

module hfs_counter (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       en,
    input  logic       ring_clk,
    input  logic [7:0] threshold,
    output logic [7:0] count,
    output logic       flag,
    output logic       valid
);

    localparam int GATE_CYCLES = 16;
    localparam int WINDOW_CYCLES = 19;
    localparam int CLEAR_PHASE = 17;
    localparam int HOLDOFF_CYCLES = 32;

    logic [1:0] enable_sync;
    logic       enabled;
    logic [5:0] holdoff;
    logic       holdoff_done;
    logic [4:0] phase;
    logic [4:0] phase_next;
    logic       window_start;
    logic       gate;
    logic       ring_clear;
    logic       window_clean;
    logic [7:0] gray_sync_first;
    logic [7:0] gray_sync;
    logic [7:0] sampled_count;

    logic [1:0] ring_release_sync;
    logic       ring_active;
    logic [1:0] gate_sync;
    logic [7:0] ring_count;
    logic [7:0] ring_count_next;
    logic [7:0] ring_gray;

    // enable synchronizer
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) enable_sync <= 2'b00;
        else enable_sync <= {enable_sync[0], en};
    end

    assign enabled = enable_sync[1];

    // hold-off after reset or enable
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) holdoff <= '0;
        else if (!enabled) holdoff <= '0;
        else if (!holdoff_done) holdoff <= holdoff + 6'd1;
    end

    assign holdoff_done = (holdoff == 6'(HOLDOFF_CYCLES));

    // window sequencer
    assign phase_next = (phase == 5'(WINDOW_CYCLES - 1)) ? 5'd0 : phase + 5'd1;
    assign window_start = (phase_next == 5'd0);

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) phase <= 5'(WINDOW_CYCLES - 1);
        else phase <= phase_next;
    end

    // gate and ring clear
    // The clear is high for the middle gap cycle only and low for the last,
    // so that the ring counter is released before the gate rises. It rises on
    // the edge at which the first gray flop takes the count, and reaches the
    // ring flops only through its own flop and the release flop's reset, a
    // path that the flow times for hold.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            gate <= 1'b0;
            ring_clear <= 1'b1;
        end else begin
            gate <= enabled && (phase_next < 5'(GATE_CYCLES));
            ring_clear <= !enabled || (phase_next == 5'(CLEAR_PHASE));
        end
    end

    // gray count into the reference domain
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            gray_sync_first <= '0;
            gray_sync <= '0;
        end else begin
            gray_sync_first <= ring_gray;
            gray_sync <= gray_sync_first;
        end
    end

    always_comb begin
        for (int bit_index = 0; bit_index < 8; bit_index++)
            sampled_count[bit_index] = ^(gray_sync >> bit_index);
    end

    // publish count, flag and valid
    // A window is published only if the hold-off had ended when it began.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            window_clean <= 1'b0;
            count <= '0;
            flag <= 1'b0;
            valid <= 1'b0;
        end else if (!enabled) begin
            window_clean <= 1'b0;
            count <= '0;
            flag <= 1'b0;
            valid <= 1'b0;
        end else if (window_start) begin
            window_clean <= holdoff_done;
            if (window_clean) begin
                count <= sampled_count;
                flag <= (sampled_count >= threshold);
                valid <= 1'b1;
            end
        end
    end

    // ring counter release
    always_ff @(posedge ring_clk or posedge ring_clear) begin
        if (ring_clear) ring_release_sync <= 2'b00;
        else ring_release_sync <= {ring_release_sync[0], 1'b1};
    end

    assign ring_active = ring_release_sync[1];

    // gate synchronizer
    // It is reset by rst_n alone. The gate is low while rst_n is low, so its
    // release can't make the first flop metastable.
    always_ff @(posedge ring_clk or negedge rst_n) begin
        if (!rst_n) gate_sync <= 2'b00;
        else gate_sync <= {gate_sync[0], gate};
    end

    // ring counter
    assign ring_count_next = ring_count + 8'd1;

    always_ff @(posedge ring_clk or negedge ring_active) begin
        if (!ring_active) begin
            ring_count <= '0;
            ring_gray <= '0;
        end else if (gate_sync[1] && (ring_count != 8'hff)) begin
            ring_count <= ring_count_next;
            ring_gray <= ring_count_next ^ (ring_count_next >> 1);
        end
    end

endmodule

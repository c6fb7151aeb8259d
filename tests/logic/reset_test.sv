`timescale 1ps / 1ps

module hfs_counter_reset_test;

    localparam int CLK_REF_PERIOD_PS = 100_000;
    localparam int RING_HIGH_PS = 11_113;
    localparam int RING_LOW_PS = 11_109;
    localparam int SETUPS = 6;
    localparam int OUTPUT_BITS = 10;
    localparam int CYCLES_AFTER_RESET = 200;

    logic                  clk_ref = 1'b0;
    logic                  rst_n;
    logic                  running_ring_clk = 1'b0;
    logic [SETUPS-1:0]     en;
    logic [SETUPS-1:0]     ring_clk;
    logic [SETUPS-1:0][7:0] count;
    logic [SETUPS-1:0]     flag;
    logic [SETUPS-1:0]     valid;
    logic [7:0]            threshold = 8'd4;

    always #(CLK_REF_PERIOD_PS / 2) clk_ref = ~clk_ref;

    initial begin
        #(3_700);
        forever begin
            running_ring_clk = 1'b1;
            #(RING_HIGH_PS);
            running_ring_clk = 1'b0;
            #(RING_LOW_PS);
        end
    end

    // one counter for each ring state and en level
    function automatic string setup_name(input int index);
        string ring;
        case (index / 2)
            0: ring = "ring running";
            1: ring = "ring held low";
            default: ring = "ring held high";
        endcase
        return $sformatf("%s, en %0d", ring, index % 2);
    endfunction

    for (genvar index = 0; index < SETUPS; index++) begin : setup
        assign en[index] = index % 2;
        assign ring_clk[index] = (index / 2 == 0) ? running_ring_clk : (index / 2 == 2);

        hfs_counter dut (
            .clk_ref(clk_ref),
            .rst_n(rst_n),
            .en(en[index]),
            .ring_clk(ring_clk[index]),
            .threshold(threshold),
            .count(count[index]),
            .flag(flag[index]),
            .valid(valid[index])
        );
    end

    // unknown outputs after reset
    bit seen [SETUPS][OUTPUT_BITS];
    bit after_reset = 1'b0;
    int checks = 0;
    int unknown_outputs = 0;

    function automatic string bit_name(input int position);
        if (position < 8) return $sformatf("count[%0d]", position);
        return position == 8 ? "flag" : "valid";
    endfunction

    task automatic check_outputs;
        logic [OUTPUT_BITS-1:0] outputs;

        for (int index = 0; index < SETUPS; index++) begin
            outputs = {valid[index], flag[index], count[index]};
            checks++;
            for (int position = 0; position < OUTPUT_BITS; position++) begin
                if (outputs[position] !== 1'b0 && outputs[position] !== 1'b1 && !seen[index][position]) begin
                    seen[index][position] = 1'b1;
                    unknown_outputs++;
                    $display("unknown: %s: %s is %b at %0d ns", setup_name(index), bit_name(position),
                             outputs[position], $time / 1000);
                end
            end
        end
    endtask

    always @(count or flag or valid) if (after_reset) check_outputs();
    always @(negedge clk_ref) if (after_reset) check_outputs();

    initial begin
        // clocks run for a while on unknown state before reset
        repeat (5) @(posedge clk_ref);
        #(23_000);
        rst_n = 1'b0;
        #(1);
        after_reset = 1'b1;
        check_outputs();
        #(3 * CLK_REF_PERIOD_PS);
        rst_n = 1'b1;
        repeat (CYCLES_AFTER_RESET) @(posedge clk_ref);
        #(CLK_REF_PERIOD_PS / 2);
        check_outputs();

        $display("hfs_counter_reset_test checks %0d unknown_outputs %0d", checks, unknown_outputs);
        if (unknown_outputs != 0) $fatal(1, "%0d output bits unknown after reset", unknown_outputs);
        $finish;
    end

endmodule

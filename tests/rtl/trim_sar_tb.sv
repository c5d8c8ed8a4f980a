// Self-checking bench for trim_sar

`timescale 1ns / 1ps

module trim_sar_tb;

    // Bench clock and search length
    localparam real PERIOD_NS    = 62.5;
    localparam int  STEP_CYCLES  = 22;
    localparam int  RAMP_CYCLES  = 16;
    localparam int  SEARCH_CYCLES = 5 * STEP_CYCLES;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       test = 1'b0;
    logic       cmp;
    logic [4:0] code;
    logic       int_rst, preset, cmp_clk, sdo, done;

    int passed = 0;
    int failed = 0;
    int target = 0;
    int ramp_count = 0;
    int decisions = 0;
    logic [4:0] ramp_code;

    trim_sar dut (
        .clk(clk), .rst_n(rst_n), .test(test), .cmp(cmp),
        .code(code), .int_rst(int_rst), .preset(preset),
        .cmp_clk(cmp_clk), .sdo(sdo), .done(done)
    );

    // Run the bench clock
    always #(PERIOD_NS / 2) clk = ~clk;

    // Test for unknown outputs
    // Icarus misreads $isunknown on a concatenation, so the outputs go through a vector.
    function automatic bit unknown_output(input logic [9:0] outputs);
        return $isunknown(outputs);
    endfunction

    // Count one check
    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL at %0t: %s", $realtime, what);
        end
    endtask

    // Model the replica and comparator
    // cmp is unknown from each reset until a decision, so an early sample shows as x in code.
    always @(posedge int_rst) cmp <= 1'bx;
    always @(posedge cmp_clk) begin
        decisions++;
        cmp <= #2 (code <= target[4:0]);
    end

    // Count ramp periods and watch the code during the ramp
    always @(posedge int_rst) ramp_count = 0;
    always @(negedge clk) begin
        if (rst_n && test && !int_rst && !cmp_clk) begin
            if (ramp_count == 0) ramp_code = code;
            ramp_count++;
        end
    end
    always @(posedge cmp_clk) begin
        check(ramp_count == RAMP_CYCLES,
              $sformatf("ramp of %0d periods before cmp_clk", ramp_count));
        check(code == ramp_code, "code moved during the ramp");
        ramp_count = 0;
    end

    // Check that preset follows int_rst
    always @(negedge clk) begin
        if (rst_n && preset !== int_rst) begin
            failed++;
            $display("FAIL at %0t: preset differs from int_rst", $realtime);
        end
    end

    // Flag any unknown output out of reset
    always @(negedge clk) begin
        if (rst_n && unknown_output({code, int_rst, preset, cmp_clk, sdo, done})) begin
            failed++;
            $display("FAIL at %0t: unknown output", $realtime);
        end
    end

    // Check the idle outputs
    task automatic check_idle(input string when);
        check(!unknown_output({code, int_rst, preset, cmp_clk, sdo, done}),
              $sformatf("unknown output %s", when));
        check(code === 5'b10000 && int_rst === 1'b1 && preset === 1'b1 &&
              cmp_clk === 1'b0 && sdo === 1'b0 && done === 1'b0,
              $sformatf("idle outputs %s", when));
    endtask

    // Run one search and check its result and sdo
    task automatic search(input int goal);
        int cycles;
        logic [4:0] shifted;
        target = goal;
        decisions = 0;
        @(negedge clk) test = 1'b1;
        cycles = 0;
        while (!done && cycles < SEARCH_CYCLES + 10) begin
            @(posedge clk);
            cycles++;
            #1;
        end
        check(cycles == SEARCH_CYCLES + 1,
              $sformatf("done after %0d cycles for target %0d", cycles, goal));
        check(decisions == 5, $sformatf("%0d decisions for target %0d", decisions, goal));
        check(code === goal[4:0], $sformatf("code %0d for target %0d", code, goal));
        check(int_rst === 1'b1 && preset === 1'b1, "reset and preset after the search");
        // Read sdo in the five periods after done rises
        for (int k = 4; k >= 0; k--) begin
            @(negedge clk);
            shifted[k] = sdo;
            if (k > 0) @(posedge clk);
        end
        check(shifted === goal[4:0], $sformatf("sdo code %0d for target %0d", shifted, goal));
        // Check that sdo falls and the result holds
        repeat (8) begin
            @(negedge clk);
            check(sdo === 1'b0 && done === 1'b1 && code === goal[4:0],
                  $sformatf("hold after shift for target %0d", goal));
        end
        @(negedge clk) test = 1'b0;
        @(posedge clk) #1;
        check_idle($sformatf("after test falls, target %0d", goal));
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 12);
        // Test the reset from an unknown state, before any clock edge
        $display("reset test");
        cmp = 1'bx;
        test = 1'bx;
        rst_n = 1'bx;
        #5 rst_n = 1'b0;
        #1 check_idle("in reset");
        #200 test = 1'b0;
        @(negedge clk) rst_n = 1'b1;
        repeat (3) @(negedge clk);
        check_idle("after reset");

        // Run the search on every target
        for (int goal = 0; goal < 32; goal++) begin
            $display("search for target %0d", goal);
            search(goal);
        end

        // Reset in the middle of a search
        $display("reset during a search");
        target = 11;
        @(negedge clk) test = 1'b1;
        repeat (50) @(negedge clk);
        #7 rst_n = 1'b0;
        #1 check_idle("in reset during a search");
        @(negedge clk) rst_n = 1'b1;
        @(negedge clk) test = 1'b0;
        @(negedge clk);
        check_idle("after reset during a search");

        // Drop test in the middle of a search
        $display("test falls during a search");
        @(negedge clk) test = 1'b1;
        repeat (30) @(negedge clk);
        test = 1'b0;
        @(posedge clk) #1;
        check_idle("after test falls during a search");

        // Search again after the interruptions
        $display("search after the interruptions");
        search(21);

        $display("%0d passed, %0d failed", passed, failed);
        // Print the count as the bench's figure
        $display("failures = %0d", failed);
        $finish;
    end

endmodule

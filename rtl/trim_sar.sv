// RC trim search logic

`timescale 1ns / 1ps

module trim_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic       cmp,
    output logic [4:0] code,
    output logic       int_rst,
    output logic       preset,
    output logic       cmp_clk,
    output logic       sdo,
    output logic       done
);

    // Step timing in clock cycles
    localparam logic [4:0] RAMP_START = 5'd4;
    localparam logic [4:0] DECIDE     = 5'd20;
    localparam logic [4:0] LAST_CYCLE = 5'd21;

    logic       searching;
    logic [2:0] bit_index;
    logic [4:0] cycle;
    logic [3:0] shift;

    // Return every register to idle
    task automatic go_idle();
        searching <= 1'b0;
        bit_index <= 3'd4;
        cycle     <= 5'd0;
        shift     <= 4'd0;
        code      <= 5'b10000;
        int_rst   <= 1'b1;
        preset    <= 1'b1;
        cmp_clk   <= 1'b0;
        sdo       <= 1'b0;
        done      <= 1'b0;
    endtask

    // Register every output so that none glitches
    always_ff @(posedge clk or negedge rst_n) begin
        // Keep rst_n alone in the first condition, because synthesis infers
        // the asynchronous reset only from it (slang refuses !rst_n || !test).
        if (!rst_n) begin
            go_idle();
        end else if (!test) begin
            go_idle();
        end else if (!searching && !done) begin
            // Start cycle 0 of bit 4, whose trial is already set
            searching <= 1'b1;
            cycle     <= 5'd0;
        end else if (searching) begin
            cycle <= cycle + 5'd1;
            // Start the ramp
            if (cycle == RAMP_START - 5'd1) begin
                int_rst <= 1'b0;
                preset  <= 1'b0;
            end
            // Clock the comparator after 16 ramp periods
            if (cycle == DECIDE - 5'd1)
                cmp_clk <= 1'b1;
            // Keep or clear the trial bit
            if (cycle == DECIDE) begin
                cmp_clk         <= 1'b0;
                code[bit_index] <= cmp;
            end
            // Finish the step
            if (cycle == LAST_CYCLE) begin
                cycle   <= 5'd0;
                int_rst <= 1'b1;
                preset  <= 1'b1;
                if (bit_index == 3'd0) begin
                    searching <= 1'b0;
                    done      <= 1'b1;
                    sdo       <= code[4];
                    shift     <= code[3:0];
                end else begin
                    bit_index           <= bit_index - 3'd1;
                    code[bit_index - 1] <= 1'b1;
                end
            end
        end else begin
            // Shift the code out, then hold sdo low
            sdo   <= shift[3];
            shift <= {shift[2:0], 1'b0};
        end
    end

endmodule

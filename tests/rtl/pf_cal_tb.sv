`timescale 1ns / 1ps

module pf_cal_tb;

    `include "pf_cal_model.svh"

    localparam int RANDOM_SEARCHES = 2000;
    localparam real EDGE_MV = 0.05;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic start = 1'b0;
    logic decision;
    logic trim_sign;
    logic [4:0] trim;
    logic strobe;
    logic done;

    real offset_mv;
    real comparator_mv = 0.0;
    int failures = 0;
    int strobes;
    int cycles_from_start;
    int first_strobe;

    pf_cal dut (.*);

    always #5 clk = ~clk;

    // behavioural dac and comparator on the trimmed offset
    real residual_mv;
    always_comb begin
        residual_mv = offset_mv - (trim_sign ? LSB_POS_MV * trim : -LSB_NEG_MV * trim);
        decision = strobe ? (residual_mv + comparator_mv > 0.0) : 1'b0;
    end

    always @(posedge clk) begin
        cycles_from_start <= cycles_from_start + 1;
        if (strobe) begin
            strobes <= strobes + 1;
            if (first_strobe < 0) first_strobe <= cycles_from_start;
            if (done) begin
                $display("FAIL strobe while done");
                failures++;
            end
        end
    end

    task automatic run_search(input real offset, input real comparator, output int code);
        offset_mv = offset;
        comparator_mv = comparator;
        strobes = 0;
        first_strobe = -1;
        @(negedge clk);
        start = 1'b1;
        cycles_from_start = -2;
        repeat (3) @(negedge clk);
        start = 1'b0;
        repeat (60) @(negedge clk);
        code = trim_sign ? int'(trim) : -int'(trim);
        if (!done || strobes != 6 || first_strobe < 12) begin
            $display("FAIL offset %0.3f mV: done %0d strobes %0d first strobe at cycle %0d", offset, done, strobes,
                     first_strobe);
            failures++;
        end
    endtask

    function automatic int floor_code(input real offset);
        real lsb;
        int magnitude;
        lsb = offset > 0.0 ? LSB_POS_MV : LSB_NEG_MV;
        magnitude = int'($floor((offset < 0.0 ? -offset : offset) / lsb));
        if (magnitude > 31) magnitude = 31;
        return offset > 0.0 ? magnitude : -magnitude;
    endfunction

    // the code with no comparator offset
    task automatic check_code(input real offset);
        int code;
        run_search(offset, 0.0, code);
        if (code != floor_code(offset)) begin
            $display("FAIL offset %0.3f mV: code %0d expected %0d", offset, code, floor_code(offset));
            failures++;
        end
    endtask

    // within half an lsb plus the comparator's offset of the true code, or full scale beyond the range
    task automatic check_bound(input real offset, input real comparator);
        int code;
        real seen, lsb, centre, error, allowed;
        run_search(offset, comparator, code);
        seen = offset + comparator;
        lsb = seen > 0.0 ? LSB_POS_MV : LSB_NEG_MV;
        if ((seen < 0.0 ? -seen : seen) >= 31 * lsb) begin
            if (code != (seen > 0.0 ? 31 : -31)) begin
                $display("FAIL offset %0.3f mV, comparator %0.3f mV beyond the range: code %0d", offset, comparator,
                         code);
                failures++;
            end
        end else begin
            centre = (seen > 0.0 ? 1.0 : -1.0) * ((code < 0 ? -code : code) + 0.5) * lsb;
            error = offset - centre;
            allowed = 0.5 * lsb + (comparator < 0.0 ? -comparator : comparator) + 1e-6;
            if ((error < 0.0 ? -error : error) > allowed) begin
                $display("FAIL offset %0.3f mV, comparator %0.3f mV: code %0d is %0.3f mV from the offset", offset,
                         comparator, code, error);
                failures++;
            end
        end
    endtask

    int unknown_outputs = 0;

    task automatic check_known(input string when);
        if ((^{trim_sign, trim, strobe, done}) === 1'bx) begin
            $display("FAIL unknown output %s: sign %b trim %b strobe %b done %b", when, trim_sign, trim, strobe, done);
            unknown_outputs++;
        end
    endtask

    int seed = 1;
    int span_uv = int'(1000.0 * (RANGE_POS_MV > RANGE_NEG_MV ? RANGE_POS_MV : RANGE_NEG_MV) + 4000.0 * LSB_POS_MV);
    int sigma_uv = int'(1000.0 * COMPARATOR_SIGMA_MV);
    real edges[6];

    initial begin
        edges = '{31 * LSB_POS_MV - EDGE_MV, 31 * LSB_POS_MV + EDGE_MV, 32 * LSB_POS_MV + EDGE_MV,
                  31 * LSB_NEG_MV - EDGE_MV, 31 * LSB_NEG_MV + EDGE_MV, 0.5 * LSB_POS_MV};
        offset_mv = 0.0;
        #1 rst_n = 1'b0;
        #1 check_known("in reset");
        repeat (3) @(negedge clk);
        check_known("in reset");
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        check_known("after reset");

        // idle after reset until start
        repeat (200) @(negedge clk);
        if (done || strobe || trim != 0 || trim_sign != 0) begin
            $display("FAIL not idle at code 0 before start");
            failures++;
        end

        for (int step = -90; step <= 90; step++) check_code(step * 0.83 + 0.1);

        // range edges and just beyond, both signs
        foreach (edges[i]) begin
            check_code(edges[i]);
            check_code(-edges[i]);
        end

        // seeded offsets across the range and past it, each with its own comparator offset
        for (int i = 0; i < RANDOM_SEARCHES; i++) begin
            real offset, comparator;
            offset = $dist_uniform(seed, -span_uv, span_uv) / 1000.0;
            comparator = $dist_normal(seed, 0, sigma_uv) / 1000.0;
            check_bound(offset, comparator);
        end

        // a repeated start searches again from code 0
        check_code(40.1);
        check_code(-5.2);

        // reset in the middle of a search returns to code 0 and idles
        offset_mv = 30.0;
        @(negedge clk);
        start = 1'b1;
        repeat (3) @(negedge clk);
        start = 1'b0;
        repeat (20) @(negedge clk);
        rst_n = 1'b0;
        #1 check_known("in a second reset");
        if (trim != 0 || trim_sign || done || strobe) begin
            $display("FAIL reset during a search left code %b sign %b", trim, trim_sign);
            failures++;
        end
        @(negedge clk);
        rst_n = 1'b1;

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (failures == 0 && unknown_outputs == 0) $display("PASS");
        $finish;
    end

endmodule

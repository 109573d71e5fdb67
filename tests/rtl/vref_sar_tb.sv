// Self-checking testbench of vref_sar around a behavioural model of the reference

`timescale 1ns / 1ps

module vref_sar_tb;

    parameter int WAIT_COUNT   = 4;
    parameter int SEARCH_LEAD  = 1;
    parameter int SETTLE_COUNT = 9;

    localparam int LOAD_FALL  = 2;
    localparam int FINAL_FALL = WAIT_COUNT + SEARCH_LEAD + 6;
    localparam int READY_FALL = FINAL_FALL + SETTLE_COUNT;
    localparam int WATCH      = READY_FALL + 4;
    localparam int LOAD_READY = LOAD_FALL + SETTLE_COUNT;

    logic       en;
    logic       clk = 1'b0;
    logic       cmp;
    logic       load = 1'b0;
    logic [5:0] code_in = 6'd0;
    logic       search, ready;
    logic [5:0] code;

    int  failures = 0;
    int  runs = 0;
    real raw_error = 0.0;

    logic       search_at [0:WATCH];
    logic       ready_at  [0:WATCH];
    logic [5:0] code_at   [0:WATCH];

    vref_sar #(
        .WAIT_COUNT  (WAIT_COUNT),
        .SEARCH_LEAD (SEARCH_LEAD),
        .SETTLE_COUNT(SETTLE_COUNT)
    ) dut (
        .en     (en),
        .clk    (clk),
        .cmp    (cmp),
        .load   (load),
        .code_in(code_in),
        .search (search),
        .ready  (ready),
        .code   (code)
    );

    // Clock, high from 550 ns to 1050 ns of every period
    initial begin
        #550;
        forever begin
            clk = 1'b1;
            #500;
            clk = 1'b0;
            #500;
        end
    end

    // Reference and comparator model
    // The mirror error is counted in LSB of the output branch current, and a
    // larger code raises that current. The comparator tap sits half an LSB up.
    // Strobes outside the search, and those of the lead periods, give X so that
    // the logic fails loudly if it ever uses them.
    int strobes = 0;

    function automatic real mirror_error(input logic [5:0] value);
        return raw_error + $itor(value) - 32.0;
    endfunction

    always @(posedge clk) begin
        if (search !== 1'b1) begin
            strobes = 0;
            cmp <= #5 1'bx;
        end else begin
            strobes = strobes + 1;
            if (strobes <= SEARCH_LEAD)
                cmp <= #5 1'bx;
            else
                cmp <= #5 (mirror_error(code) > 0.5);
        end
    end

    // Checking helpers
    task automatic fail(input string what);
        failures = failures + 1;
        $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
    endtask

    task automatic check_reset(input string when);
        if (search !== 1'b0 || ready !== 1'b0 || code !== 6'd32)
            fail($sformatf("%s: search %b ready %b code %0d, expected the reset state", when, search, ready, code));
    endtask

    task automatic power_down(input int periods);
        en = 1'b0;
        #1;
        check_reset("en low");
        repeat (periods) begin
            @(negedge clk);
            #2;
            check_reset("powered down");
        end
    endtask

    // Raise en at the given time into a period. We are 52 ns into one here.
    task automatic enable_at(input real phase);
        #(phase - 52.0);
        en = 1'b1;
    endtask

    task automatic record(input int falls);
        search_at[0] = search;
        ready_at[0]  = ready;
        code_at[0]   = code;
        for (int fall = 1; fall <= falls; fall++) begin
            @(negedge clk);
            #2;
            search_at[fall] = search;
            ready_at[fall]  = ready;
            code_at[fall]   = code;
        end
    endtask

    function automatic int expected_code(input real error);
        real ideal;
        ideal = $floor(32.5 - error);
        if (ideal < 0.0)
            return 0;
        if (ideal > 63.0)
            return 63;
        return $rtoi(ideal);
    endfunction

    // Search timing and result, from the recorded falling edges
    task automatic check_search(input string name, input real error);
        int want;
        real residual;
        bit search_ok, ready_ok, hold_ok;

        search_ok = 1;
        ready_ok  = 1;
        hold_ok   = 1;
        want      = expected_code(error);
        for (int fall = 0; fall <= WATCH; fall++) begin
            if (search_at[fall] !== (fall >= WAIT_COUNT && fall < FINAL_FALL))
                search_ok = 0;
            if (ready_at[fall] !== (fall >= READY_FALL))
                ready_ok = 0;
            if (fall < WAIT_COUNT + SEARCH_LEAD && code_at[fall] !== 6'd32)
                hold_ok = 0;
            if (fall >= FINAL_FALL && code_at[fall] !== code_at[FINAL_FALL])
                hold_ok = 0;
        end

        if (!search_ok)
            fail($sformatf("%s: search not high from falling edge %0d to %0d", name, WAIT_COUNT, FINAL_FALL - 1));
        if (!ready_ok)
            fail($sformatf("%s: ready did not rise at falling edge %0d", name, READY_FALL));
        if (!hold_ok)
            fail($sformatf("%s: code moved outside the decisions", name));

        if (code_at[FINAL_FALL] !== 6'(want)) begin
            fail($sformatf("%s: raw error %0.2f LSB gave code %0d, expected %0d", name, error, code_at[FINAL_FALL], want));
        end else if (error > -31.5 && error < 32.5) begin
            residual = mirror_error(code_at[FINAL_FALL]);
            if (residual > 0.5 || residual < -0.5)
                fail($sformatf("%s: residual %0.2f LSB after code %0d", name, residual, want));
        end
        runs = runs + 1;
    endtask

    task automatic search_run(input string name, input real error, input real phase);
        power_down(2);
        raw_error = error;
        enable_at(phase);
        record(WATCH);
        check_search(name, error);
    endtask

    // Load runs skip the search and settle on code_in. load rises before en
    // (rise_after 0) or 100 ns after the given falling edge, and drops 100 ns
    // after the falling edge drop_after.
    task automatic load_run(input logic [5:0] value, input int rise_after, input int drop_after);
        bit search_ok, ready_ok, code_ok;

        power_down(2);
        raw_error = 10.0;
        code_in   = value;
        load      = (rise_after == 0);
        enable_at(300.0);
        fork
            if (rise_after > 0) begin
                repeat (rise_after) @(negedge clk);
                #100;
                load = 1'b1;
            end
            begin
                repeat (drop_after) @(negedge clk);
                #100;
                load = 1'b0;
            end
        join_none
        record(WATCH);

        search_ok = 1;
        ready_ok  = 1;
        code_ok   = 1;
        for (int fall = 0; fall <= WATCH; fall++) begin
            if (search_at[fall] !== 1'b0)
                search_ok = 0;
            if (ready_at[fall] !== (fall >= LOAD_READY))
                ready_ok = 0;
            if (code_at[fall] !== (fall >= LOAD_FALL ? value : 6'd32))
                code_ok = 0;
        end
        if (!search_ok)
            fail($sformatf("load %0d: search rose", value));
        if (!ready_ok)
            fail($sformatf("load %0d: ready did not rise at falling edge %0d", value, LOAD_READY));
        if (!code_ok)
            fail($sformatf("load %0d: code not applied at falling edge %0d", value, LOAD_FALL));
        runs = runs + 1;
    endtask

    initial begin
        #(1000.0 * 20000);
        $fatal(1, "testbench did not finish");
    end

    initial begin
        int offset;
        real error;

        #1;

        // Every code boundary, 0.25 and 0.75 LSB either side, both signs
        for (int boundary = -34; boundary <= 34; boundary++) begin
            for (offset = 0; offset < 2; offset++) begin
                error = $itor(boundary) + (offset == 0 ? 0.25 : 0.75);
                search_run($sformatf("sweep %0.2f", error), error, (boundary % 2 == 0) ? 200.0 : 800.0);
            end
        end

        // Ends of the range
        search_run("far low", -100.0, 400.0);
        search_run("far high", 100.0, 400.0);
        search_run("just above code 63", -31.75, 400.0);
        search_run("just below code 0", 32.75, 400.0);
        search_run("exact 63", -31.0, 400.0);
        search_run("exact 0", 32.0, 400.0);

        // Load with several codes
        load_run(6'd0, 0, WATCH);
        load_run(6'd1, 0, WATCH);
        load_run(6'd21, 0, WATCH);
        load_run(6'd32, 0, WATCH);
        load_run(6'd42, 0, WATCH);
        load_run(6'd62, 0, WATCH);
        load_run(6'd63, 0, WATCH);

        // Load is sampled once, on the second falling edge
        load_run(6'd9, LOAD_FALL - 1, WATCH);
        load_run(6'd54, 0, LOAD_FALL);

        power_down(2);
        raw_error = 3.75;
        code_in   = 6'd50;
        enable_at(600.0);
        fork
            begin
                repeat (LOAD_FALL) @(negedge clk);
                #100;
                load = 1'b1;
            end
        join_none
        record(WATCH);
        load = 1'b0;
        check_search("load after its sampling edge", 3.75);

        // en dropping mid-search, then a fresh search
        for (int decisions = 0; decisions <= 5; decisions++) begin
            power_down(2);
            raw_error = 12.25;
            enable_at(200.0);
            record(WAIT_COUNT + SEARCH_LEAD + decisions);
            #300;
            if (search !== 1'b1)
                fail($sformatf("drop after %0d decisions: search was not high", decisions));
            search_run($sformatf("restart after %0d decisions", decisions), -20.75, 700.0);
        end

        // en dropping in the wait, the settling and after ready
        power_down(2);
        enable_at(200.0);
        record(WAIT_COUNT - 1);
        search_run("restart from the wait", 0.25, 200.0);

        power_down(2);
        raw_error = 0.75;
        enable_at(200.0);
        record(FINAL_FALL);
        search_run("restart from the settling", -0.25, 200.0);

        power_down(2);
        raw_error = -0.75;
        enable_at(200.0);
        record(WATCH);
        search_run("restart after ready", 5.25, 200.0);

        power_down(2);
        $display("checked %0d enable runs", runs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

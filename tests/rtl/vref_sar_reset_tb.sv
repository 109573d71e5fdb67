// Power-down test of vref_sar: no output may stay X or Z after reset

`timescale 1ns / 1ps

module vref_sar_reset_tb;

    // en sits at 0 from time zero, so no edge of en resets the flip-flops and
    // only the running clock can.
    logic       en = 1'b0;
    logic       clk = 1'b0;
    logic       cmp = 1'bx;
    logic       load = 1'bx;
    logic [5:0] code_in = 6'bx;
    logic       search, ready;
    logic [5:0] code;

    logic [7:0] outputs;
    logic [7:0] unknown = '0;

    assign outputs = {search, ready, code};

    vref_sar dut (
        .en     (en),
        .clk    (clk),
        .cmp    (cmp),
        .load   (load),
        .code_in(code_in),
        .search (search),
        .ready  (ready),
        .code   (code)
    );

    initial begin
        #550;
        forever begin
            clk = 1'b1;
            #500;
            clk = 1'b0;
            #500;
        end
    end

    // Comparator stand-in, unknown until the search starts
    always @(posedge clk)
        cmp <= #5 (search === 1'b1) ? (code > 6'd40) : 1'bx;

    task automatic note_unknown();
        for (int bit_index = 0; bit_index < 8; bit_index++)
            if ($isunknown(outputs[bit_index]))
                unknown[bit_index] = 1'b1;
    endtask

    // Sample just after each falling edge and again mid-period
    task automatic check(input int falls);
        repeat (falls) begin
            @(negedge clk);
            #2;
            note_unknown();
            #500;
            note_unknown();
        end
    endtask

    task automatic wait_falls(input int falls);
        repeat (falls) @(negedge clk);
        #2;
    endtask

    initial begin
        // Powered down, inputs floating, then pulled low
        wait_falls(1);
        check(3);
        load    = 1'b0;
        code_in = 6'b0;
        check(2);

        // Search with code_in still unknown
        code_in = 6'bx;
        #300;
        en = 1'b1;
        check(20);

        // Load, with the comparator unknown throughout
        en = 1'b0;
        check(2);
        load    = 1'b1;
        code_in = 6'd17;
        #300;
        en = 1'b1;
        check(12);

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule

// Enable-time search logic of the ARTFUL reference.
//
// After en rises we hold the mirror at code 32 for WAIT_COUNT clock periods,
// then raise search and run a 6-bit successive approximation from the MSB,
// clearing the trial bit whenever the comparator says the output branch
// current is too high. Search drops with the final code, and ready follows
// SETTLE_COUNT periods later. With load high at the second falling clock edge
// after enable we skip the search and settle on code_in instead.

`timescale 1ns / 1ps

// The settle is nine periods because the core carries 10 to 15% more or less
// current in search at the temperature ends, and the loop takes about seven
// periods after the search to bring VREF back within 0.5%.
module vref_sar #(
    parameter int WAIT_COUNT   = 4,
    parameter int SEARCH_LEAD  = 1,
    parameter int SETTLE_COUNT = 9
) (
    input  logic       en,
    input  logic       clk,
    input  logic       cmp,
    input  logic       load,
    input  logic [5:0] code_in,
    output logic       search,
    output logic       ready,
    output logic [5:0] code
);

    localparam int WAIT_OR_SETTLE = WAIT_COUNT > SETTLE_COUNT ? WAIT_COUNT : SETTLE_COUNT;
    localparam int LONGEST = WAIT_OR_SETTLE > SEARCH_LEAD ? WAIT_OR_SETTLE : SEARCH_LEAD;
    localparam int COUNT_BITS = LONGEST > 1 ? $clog2(LONGEST) : 1;

    if (WAIT_COUNT < 2 || SETTLE_COUNT < 1 || SEARCH_LEAD < 0) begin : check_parameters
        $error("vref_sar needs WAIT_COUNT >= 2, SETTLE_COUNT >= 1 and SEARCH_LEAD >= 0");
    end

    typedef enum logic [2:0] {
        WAIT,
        LEAD,
        DECIDE,
        SETTLE,
        DONE
    } state_t;

    state_t                state, state_next;
    logic [COUNT_BITS-1:0] count, count_next;
    logic [5:0]            trial, trial_next;
    logic [5:0]            code_next;
    logic                  search_next, ready_next;

    // Next state
    always_comb begin
        state_next  = state;
        count_next  = count;
        trial_next  = trial;
        code_next   = code;
        search_next = search;
        ready_next  = ready;

        case (state)
            // en is released asynchronously, so the first edge after it may
            // change nothing but the counter LSB. That is why load is sampled
            // on the second edge and WAIT_COUNT must be 2 or more.
            WAIT: begin
                if (count == COUNT_BITS'(1) && load) begin
                    count_next = '0;
                    code_next  = code_in;
                    state_next = SETTLE;
                end else if (count == COUNT_BITS'(WAIT_COUNT - 1)) begin
                    count_next  = '0;
                    search_next = 1'b1;
                    state_next  = SEARCH_LEAD > 0 ? LEAD : DECIDE;
                end else begin
                    count_next = count + 1'b1;
                end
            end

            LEAD: begin
                if (count == COUNT_BITS'(SEARCH_LEAD - 1)) begin
                    count_next = '0;
                    state_next = DECIDE;
                end else begin
                    count_next = count + 1'b1;
                end
            end

            // cmp is the decision strobed on the rise half a period ago
            DECIDE: begin
                code_next  = (cmp ? code & ~trial : code) | (trial >> 1);
                trial_next = trial >> 1;
                if (trial == 6'b000001) begin
                    search_next = 1'b0;
                    state_next  = SETTLE;
                end
            end

            SETTLE: begin
                if (count == COUNT_BITS'(SETTLE_COUNT - 1)) begin
                    ready_next = 1'b1;
                    state_next = DONE;
                end else begin
                    count_next = count + 1'b1;
                end
            end

            default: ;
        endcase
    end

    // Registers
    // The falling edge lands in the recharge phase, when every plate of the
    // capacitor array sits at VDD, so the code may change there.
    always_ff @(negedge clk or negedge en) begin
        if (!en) begin
            state  <= WAIT;
            count  <= '0;
            trial  <= 6'b100000;
            code   <= 6'd32;
            search <= 1'b0;
            ready  <= 1'b0;
        end else begin
            state  <= state_next;
            count  <= count_next;
            trial  <= trial_next;
            code   <= code_next;
            search <= search_next;
            ready  <= ready_next;
        end
    end

endmodule

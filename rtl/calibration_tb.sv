// Self-checking testbench of the calibration logic with a behavioural comparator and trim DAC.
`timescale 1ns/1ps

module calibration_tb;

    localparam time PERIOD       = 1000;
    localparam int  MARGIN       = 11;
    localparam int  CODE_MAX     = 31;
    localparam int  NOMINAL_CODE = 21;
    localparam int  CYCLE_LIMIT  = 100;
    localparam int  HOLD_CYCLES  = 40;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       comp  = 1'b0;
    logic [4:0] trim;
    logic       done;
    logic       saturated;

    int failures = 0;

    calibration dut (
        .clk(clk), .rst_n(rst_n), .start(start), .comp(comp),
        .trim(trim), .done(done), .saturated(saturated)
    );

    always #(PERIOD / 2) clk = ~clk;

    // COMPARATOR AND TRIM DAC
    // The comparator decides on the rising edge from the code held through the
    // cycle before it, so comp is 1 while the trim code is at most the flip code.
    int         flip_code   = 0;
    int         wrong_code  = -1;  // trial code that gets one wrong decision
    int         wrong_vote  = 0;   // which of the three counted decisions at it
    int         wrong_given = 0;
    int         decisions   = 0;   // decisions at the present code, from 0
    logic [4:0] last_trim   = '0;

    always @(posedge clk) begin : comparator
        int   index;
        logic decision;

        index    = (trim === last_trim) ? decisions + 1 : 0;
        decision = (trim <= flip_code);

        // The logic votes on decisions 1 to 3 at each code, since decision 0 follows the change too closely.
        if (!done && trim == wrong_code && index == wrong_vote + 1 && wrong_given == 0) begin
            decision    = !decision;
            wrong_given = 1;
        end

        decisions <= index;
        last_trim <= trim;
        comp      <= decision;
    end

    // CHECKS
    task automatic fail(input string message);
        failures++;
        $display("FAILED %s", message);
    endtask

    task automatic expect_outputs(input string name, input int code, input bit flag, input bit finished);
        if (trim !== code[4:0])
            fail($sformatf("%s: trim %0d, expected %0d", name, trim, code));
        if (saturated !== flag)
            fail($sformatf("%s: saturated %b, expected %b", name, saturated, flag));
        if (done !== finished)
            fail($sformatf("%s: done %b, expected %b", name, done, finished));
    endtask

    // ONE SEARCH
    // Reset for three cycles, then start either after five idle cycles or held
    // from inside reset. Cycles are counted from start, or from the release of
    // reset when start came first, to done.
    task automatic search(input string name, input int flip, input bit start_in_reset = 0,
                          input int wrong_at = -1, input int vote = 0);
        int expected_code;
        bit expected_flag;
        int cycles;
        logic [4:0] final_code;
        logic final_flag;
        bit moved;

        expected_code = (flip + MARGIN > CODE_MAX) ? CODE_MAX : flip + MARGIN;
        expected_flag = (flip == 0) || (flip + MARGIN > CODE_MAX);

        @(negedge clk);
        rst_n       = 1'b0;
        start       = start_in_reset;
        flip_code   = flip;
        wrong_code  = wrong_at;
        wrong_vote  = vote;
        wrong_given = 0;
        repeat (3) @(negedge clk);
        expect_outputs({name, ", in reset"}, NOMINAL_CODE, 1'b0, 1'b0);

        rst_n = 1'b1;
        if (!start_in_reset) begin
            repeat (5) @(negedge clk);
            expect_outputs({name, ", before start"}, NOMINAL_CODE, 1'b0, 1'b0);
            start = 1'b1;
        end

        cycles = 0;
        while (done !== 1'b1 && cycles < CYCLE_LIMIT) begin
            @(negedge clk);
            cycles++;
            if (done !== 1'b1 && saturated !== 1'b0)
                fail($sformatf("%s: saturated %b before done, cycle %0d", name, saturated, cycles));
        end
        if (done !== 1'b1) begin
            fail($sformatf("%s: done not asserted within %0d cycles", name, CYCLE_LIMIT));
        end else begin
            $display("%s: trim %0d, saturated %b, done after %0d cycles", name, trim, saturated, cycles);
            expect_outputs(name, expected_code, expected_flag, 1'b1);
            if (wrong_at >= 0 && wrong_given != 1)
                fail($sformatf("%s: the wrong decision at code %0d was never given", name, wrong_at));

            // After done, the comparator moves and start falls and rises again.
            final_code = trim;
            final_flag = saturated;
            flip_code  = CODE_MAX - flip;
            moved      = 0;
            for (int cycle = 1; cycle <= HOLD_CYCLES; cycle++) begin
                if (cycle == 10) start = 1'b0;
                if (cycle == 20) start = 1'b1;
                @(negedge clk);
                if (!moved && (trim !== final_code || saturated !== final_flag || done !== 1'b1)) begin
                    moved = 1;
                    fail($sformatf("%s: outputs moved at cycle %0d after done (trim %0d, saturated %b, done %b)",
                                   name, cycle, trim, saturated, done));
                end
            end
        end
        start = 1'b0;
    endtask

    // CASES
    initial begin
        search("flip code 0", 0);
        search("flip code 1", 1);
        search("flip code 10", 10);
        search("flip code 20", 20);
        search("flip code 21", 21);
        search("flip code 31", 31);

        // One wrong decision next to the flip, on the first vote and on the last
        search("flip code 10, one wrong vote at 11", 10, 0, 11, 0);
        search("flip code 10, one wrong vote at 10", 10, 0, 10, 2);

        search("flip code 7, start during reset", 7, 1);

        // Reset in the middle of a search returns the nominal code at once.
        @(negedge clk);
        flip_code = 15;
        rst_n     = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        start = 1'b1;
        repeat (14) @(negedge clk);
        rst_n = 1'b0;
        #1;
        expect_outputs("reset during a search", NOMINAL_CODE, 1'b0, 1'b0);
        start = 1'b0;
        search("flip code 15, after a reset during a search", 15);

        $display("failures = %0d", failures);
        $finish(0);
    end

    // A hung run ends with an error and no figure.
    initial begin
        #(PERIOD * 5000);
        $fatal(1, "calibration_tb did not finish within 5000 cycles");
    end

endmodule

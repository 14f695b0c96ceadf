// Reset test of the calibration logic: every output bit must be known after reset.
`timescale 1ns/1ps

module reset_tb;

    localparam time PERIOD = 1000;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       comp  = 1'b0;
    logic [4:0] trim;
    logic       done;
    logic       saturated;

    calibration dut (
        .clk(clk), .rst_n(rst_n), .start(start), .comp(comp),
        .trim(trim), .done(done), .saturated(saturated)
    );

    always #(PERIOD / 2) clk = ~clk;

    initial begin
        logic [6:0] outputs;
        int unknown;

        repeat (5) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);

        outputs = {trim, done, saturated};
        unknown = 0;
        foreach (outputs[bit_index])
            if ($isunknown(outputs[bit_index])) unknown++;
        if (unknown != 0)
            $display("FAILED unknown bits after reset: trim %b, done %b, saturated %b", trim, done, saturated);

        $display("unknown_outputs = %0d", unknown);
        $finish(0);
    end

    initial begin
        #(PERIOD * 100);
        $fatal(1, "reset_tb did not finish within 100 cycles");
    end

endmodule

`timescale 1us / 1ns

module reset_tb;

    localparam int SEED = 7;

    logic       clk;
    logic       rst_n;
    logic       test_en;
    logic [5:0] start;
    logic       out;
    logic       sign;
    logic [5:0] dac;
    logic [5:0] trip_code;
    logic       done;

    int checks = 0;
    int seed = SEED;

    seq dut (.*);

    task automatic check(input string label);
        $display("check %s sign=%b dac=%b trip_code=%b done=%b", label, sign, dac, trip_code, done);
        checks++;
    endtask

    // start and out undriven on odd periods, random on even ones
    task automatic tester_inputs(input int period);
        if (period % 2) begin
            start = 'x;
            out   = 1'bx;
        end else begin
            start = $random(seed);
            out   = $random(seed);
        end
    endtask

    initial begin
        clk     = 1'bx;
        rst_n   = 1'b0;
        test_en = 1'b0;
        start   = 'x;
        out     = 1'bx;

        // reset with no clock yet
        #1 check("reset_no_clock");

        // reset with the clock running
        clk = 1'b0;
        for (int period = 0; period < 3; period++) begin
            tester_inputs(period);
            #4 clk = 1'b1;
            #5 clk = 1'b0;
            check("reset_clocked");
        end

        // rst_n released between edges with test_en still low
        #2.3 rst_n = 1'b1;
        for (int period = 0; period < 20; period++) begin
            tester_inputs(period);
            #5 clk = 1'b1;
            #5 clk = 1'b0;
            check("test_en_low");
        end

        $display("end checks=%0d", checks);
        $finish;
    end

endmodule

`timescale 1ns/1ps

// Reset of rimcalamp_cal at power-up with the clock still stopped, and again
// in the middle of a search. From the first assertion on, every output bit is
// sampled 1 ns after each reset assertion and each rising clock edge, and at
// each falling edge. Each bit that is ever unknown or high-impedance counts once.
module rimcalamp_cal_reset_test;

    localparam realtime PERIOD = 50ns;
    localparam int TIMEOUT = 200;

    logic        clk = 1'b0;
    logic        clock_on = 1'b0;
    logic        rst_n;
    logic        recalibrate = 1'b0;
    logic        decision;
    logic        cal;
    logic        strobe;
    logic        sign;
    logic [9:0]  magnitude;
    logic        done;
    logic        full_scale;
    logic [10:0] code;

    rimcalamp_cal controller (.*);
    rimcalamp_analog_model analog_side (.cal, .strobe, .sign, .magnitude, .decision);

    always begin
        #(PERIOD / 2);
        if (clock_on)
            clk = ~clk;
    end

    localparam int WIDTH = 26;
    logic [WIDTH-1:0] outputs;
    logic [WIDTH-1:0] ever_unknown = '0;
    int               samples = 0;
    bit               armed = 1'b0;

    assign outputs = {cal, strobe, sign, magnitude, done, full_scale, code};

    function automatic string bit_name(input int index);
        if (index == 25) return "cal";
        if (index == 24) return "strobe";
        if (index == 23) return "sign";
        if (index >= 13) return $sformatf("magnitude[%0d]", index - 13);
        if (index == 12) return "done";
        if (index == 11) return "full_scale";
        return $sformatf("code[%0d]", index);
    endfunction

    task automatic sample;
        samples++;
        for (int k = 0; k < WIDTH; k++)
            if (outputs[k] === 1'bx || outputs[k] === 1'bz)
                ever_unknown[k] = 1'b1;
    endtask

    always @(negedge clk)
        if (armed)
            sample();

    always @(posedge clk)
        if (armed) begin
            #1;
            sample();
        end

    task automatic assert_reset;
        rst_n = 1'b0;
        armed = 1'b1;
        #1;
        sample();
    endtask

    task automatic run_to_done;
        int cycles;
        cycles = 0;
        while (done !== 1'b1 && cycles < TIMEOUT) begin
            @(posedge clk);
            #1;
            cycles++;
        end
        if (done !== 1'b1)
            $display("no search ended within %0d cycles", TIMEOUT);
        repeat (10) @(posedge clk);
    endtask

    initial begin
        int unknowns;

        // power-up: the clock stopped, rst_n unknown until it is asserted
        #5;
        assert_reset();
        #100;
        sample();
        clock_on = 1'b1;
        repeat (4) @(posedge clk);
        #(PERIOD / 3) rst_n = 1'b1;
        analog_side.offset_uv = 150.0;
        run_to_done();

        // again from reset, then reset in the middle of that search
        @(posedge clk);
        #(PERIOD / 5);
        assert_reset();
        @(posedge clk);
        #(PERIOD / 5) rst_n = 1'b1;
        analog_side.offset_uv = -90.0;
        repeat (27) @(posedge clk);
        #(PERIOD / 3);
        assert_reset();
        repeat (3) @(posedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
        run_to_done();

        unknowns = 0;
        for (int k = 0; k < WIDTH; k++)
            if (ever_unknown[k]) begin
                unknowns++;
                $display("unknown after reset: %s", bit_name(k));
            end
        $display("reset_samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule

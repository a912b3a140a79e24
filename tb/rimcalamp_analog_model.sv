`timescale 1ns/1ps

// Analog side of the calibration as the controller sees it. With cal high the
// shunt switch holds Y at vref, so out sits at vref plus the gain times the
// input offset, less the trim. A set sign bit sinks the trim from Z and pulls
// out down, and after calibration a half-LSB source in the sign's direction
// joins it. The comparator latches out against vref on the rising strobe
// while cal is high, and its decision is low while cal is low.
module rimcalamp_analog_model (
    input  logic       cal,
    input  logic       strobe,
    input  logic       sign,
    input  logic [9:0] magnitude,
    output logic       decision
);

    localparam real GAIN = 4.0;
    // DAC and amplifier settling, between one and two clocks
    localparam realtime SETTLING = 75ns;
    localparam realtime LATCH_DELAY = 5ns;

    // set by the bench for each case, all at out but the input offset
    real    offset_uv = 0.0;
    real    lsb_uv = 2000.0;
    real    comparator_offset_uv = 0.0;
    integer noise_uv = 0;
    integer seed = 1;

    real  trim_lsb = 0.0;
    logic latched = 1'b0;

    always @(cal or sign or magnitude) begin
        trim_lsb <= #(SETTLING) (sign ? 1.0 : -1.0) * (magnitude + (cal ? 0.0 : 0.5));
    end

    function automatic real out_uv();
        return GAIN * offset_uv - trim_lsb * lsb_uv;
    endfunction

    // out against vref as the comparator sees it, without noise
    function automatic real seen_uv();
        return out_uv() + comparator_offset_uv;
    endfunction

    always @(posedge strobe) begin
        if (cal === 1'b1)
            latched <= #(LATCH_DELAY) (seen_uv() + $dist_normal(seed, 0, noise_uv) > 0.0);
    end

    assign decision = cal & latched;

endmodule

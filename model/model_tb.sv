`timescale 1ns / 1ps

// One tap as a track and hold at 40 MS/s, as in the core bench: tap 7 tracks in the high
// half of every clock period and its held difference is printed 10 ns into each hold.
module model_single_tb #(
    parameter PARAMS = "",
    parameter real AMPLITUDE = 0.3,
    parameter real FREQUENCY = 0.9375e6,
    parameter int COUNT = 128,
    parameter int SETTLE = 8,
    parameter real STEP_NS = 0.1
);

    localparam real PERIOD_NS = 25.0;
    localparam real FALL_NS = 12.55;
    localparam real PI = 3.14159265358979;

    logic [15:0] ph = '0;
    real vinp, vinn, voutp, voutn;

    channel_model #(.PARAMS(PARAMS), .STEP_NS(STEP_NS)) dut (.*);

    // The input is updated half a step ahead of the model's steps with the value due at the
    // next step, so the model reads it on time and never races it.
    initial begin
        real phase;
        #(STEP_NS / 2);
        forever begin
            phase = 2.0 * PI * FREQUENCY * ($realtime + STEP_NS / 2) * 1e-9;
            vinp = 0.9 + AMPLITUDE * $sin(phase);
            vinn = 0.9 - AMPLITUDE * $sin(phase);
            #(STEP_NS);
        end
    end

    initial begin
        vinp = 0.9;
        vinn = 0.9;
        for (int k = 0; k < SETTLE + COUNT; k++) begin
            ph[7] = 1'b1;
            #(FALL_NS);
            ph[7] = 1'b0;
            #(10.0 - 0.05);
            if (k >= SETTLE)
                $display("sample %0d %.12e", k - SETTLE, dut.vtap[0][7] - dut.vtap[1][7]);
            #(PERIOD_NS - FALL_NS - 10.0 + 0.05);
        end
        $finish;
    end
endmodule

// Four channels, each four clock periods behind the one before, as they feed the ADC. The
// interleaved 10 MS/s stream keeps the second harmonics of the tones (1.8 to 2.2 MHz) apart
// from the third-order products, which a single channel at 2.5 MS/s would fold onto them.
module model_twotone_tb #(
    parameter PARAMS = "",
    parameter real AMPLITUDE1 = 0.15,
    parameter real AMPLITUDE2 = 0.15,
    parameter real FREQUENCY1 = 0.9e6,
    parameter real FREQUENCY2 = 1.1e6,
    parameter int COUNT = 400,
    parameter int SETTLE_FRAMES = 2,
    parameter real STEP_NS = 0.1
);

    localparam real PERIOD_NS = 25.0;
    localparam real FALL_NS = 12.55;
    localparam real PI = 3.14159265358979;
    localparam int CHANNELS = 4;

    logic [15:0] ph [0:CHANNELS-1];
    real vinp, vinn;
    real voutp [0:CHANNELS-1];
    real voutn [0:CHANNELS-1];

    for (genvar c = 0; c < CHANNELS; c++) begin : channel
        channel_model #(.PARAMS(PARAMS), .STEP_NS(STEP_NS)) dut (
            .ph(ph[c]), .vinp(vinp), .vinn(vinn), .voutp(voutp[c]), .voutn(voutn[c]));
    end

    initial begin
        real signal, due;
        #(STEP_NS / 2);
        forever begin
            due = ($realtime + STEP_NS / 2) * 1e-9;
            signal = AMPLITUDE1 * $sin(2.0 * PI * FREQUENCY1 * due)
                   + AMPLITUDE2 * $sin(2.0 * PI * FREQUENCY2 * due);
            vinp = 0.9 + signal;
            vinn = 0.9 - signal;
            #(STEP_NS);
        end
    end

    // clock periods; channel c reads its frame result one period after its phase 15
    initial begin
        int index, settle;
        index = 0;
        settle = SETTLE_FRAMES * 16 + 16;
        vinp = 0.9;
        vinn = 0.9;
        for (int c = 0; c < CHANNELS; c++) ph[c] = '0;
        for (int k = 0; index < COUNT; k++) begin
            for (int c = 0; c < CHANNELS; c++) ph[c][(k - 4 * c + 64) % 16] = 1'b1;
            #(FALL_NS);
            for (int c = 0; c < CHANNELS; c++) ph[c] = '0;
            #(PERIOD_NS - FALL_NS - 1.0);
            for (int c = 0; c < CHANNELS; c++)
                if ((k - 4 * c + 64) % 16 == 0 && k >= settle && index < COUNT) begin
                    $display("sample %0d %.12e", index, voutp[c] - voutn[c]);
                    index++;
                end
            #1.0;
        end
        $finish;
    end
endmodule

`timescale 1ns/1ps

module logic_tb #(
    parameter string PARAMS = ""
);

    localparam real PERIOD = 25.0;
    localparam real SLACK  = 0.001;
    localparam int  SHOWN  = 20;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic [1:0]  slot  = 2'd0;
    logic        sync  = 1'b0;
    logic [15:0] ph;

    phase_gen dut (.clk(clk), .rst_n(rst_n), .slot(slot), .sync(sync), .ph(ph));

    always #(PERIOD / 2) clk = ~clk;

    int failures = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= SHOWN)
            $display("FAIL logic_tb: %s (slot %0d, t = %0.3f ns)", message, slot, $realtime);
    endtask

    function automatic int load_of(input logic [1:0] s);
        return (16 - 4 * s) % 16;
    endfunction

    function automatic logic [15:0] rotl(input logic [15:0] x, input int n);
        logic [15:0] y;
        for (int i = 0; i < 16; i++) y[(i + n) % 16] = x[i];
        return y;
    endfunction

    // reference ring
    // The load stage takes a token only when no stage but the one before it
    // holds one, and the release waits two falling edges in the synchronizer.
    logic [15:0] expected = 16'd0;
    int          released_edges = 0;

    function automatic logic [15:0] expected_next(input logic [15:0] r, input int load);
        logic [15:0] next;
        logic [15:0] others;
        next = rotl(r, 1);
        others = r;
        others[(load + 15) % 16] = 1'b0;
        next[load] = (others == 16'd0);
        return next;
    endfunction

    always @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            expected <= 16'd0;
            released_edges <= 0;
        end else if (released_edges < 2) begin
            expected <= 16'd0;
            released_edges <= released_edges + 1;
        end else if (sync) begin
            expected <= 16'd1 << load_of(slot);
        end else begin
            expected <= expected_next(expected, load_of(slot));
        end
    end

    // outputs against the reference, a quarter period after each edge
    bit watch = 1'b0;
    int compared = 0;

    always @(posedge clk) begin
        #(PERIOD / 4);
        if (watch) begin
            if (ph !== expected)
                fail($sformatf("high half: ph %b, reference %b", ph, expected));
            compared++;
        end
    end

    always @(negedge clk) begin
        #(PERIOD / 4);
        if (watch) begin
            if (ph !== 16'd0) fail($sformatf("low half: ph %b", ph));
            compared++;
        end
    end

    // every change of ph
    // Overlap is expected only while a test holds extra tokens in the ring.
    bit          extra_tokens = 1'b0;
    bit          order_armed = 1'b0;
    int          last_phase = -1;
    realtime     last_rise = 0.0;
    realtime     rise_time [16];
    logic [15:0] ph_before = 16'd0;
    int          spacings = 0;

    function automatic real edge_offset(input realtime t, input realtime first);
        real cycles;
        cycles = (t - first) / PERIOD;
        return (cycles - $floor(cycles + 0.5)) * PERIOD;
    endfunction

    task automatic phase_rise(input int i);
        realtime now;
        now = $realtime;
        rise_time[i] = now;
        if (edge_offset(now, PERIOD / 2) > SLACK || edge_offset(now, PERIOD / 2) < -SLACK)
            fail($sformatf("ph[%0d] rises off the rising clock edge", i));
        if (order_armed && last_phase >= 0) begin
            if (i != (last_phase + 1) % 16)
                fail($sformatf("ph[%0d] follows ph[%0d]", i, last_phase));
            if (now - last_rise > PERIOD + SLACK || now - last_rise < PERIOD - SLACK)
                fail($sformatf("ph[%0d] rises %0.3f ns after ph[%0d]", i, now - last_rise, last_phase));
            spacings++;
        end
        last_phase = i;
        last_rise = now;
    endtask

    task automatic phase_fall(input int i);
        realtime width;
        width = $realtime - rise_time[i];
        if (width > PERIOD / 2 + SLACK || width < PERIOD / 2 - SLACK)
            fail($sformatf("ph[%0d] high for %0.3f ns", i, width));
    endtask

    always @(ph) begin
        if (watch) begin
            if ($isunknown(ph))
                fail($sformatf("ph unknown: %b", ph));
            else if (!extra_tokens && $countones(ph) > 1)
                fail($sformatf("two phases high: %b", ph));
            for (int i = 0; i < 16; i++) begin
                if (ph[i] === 1'b1 && ph_before[i] !== 1'b1) phase_rise(i);
                if (ph[i] !== 1'b1 && ph_before[i] === 1'b1) phase_fall(i);
            end
        end
        ph_before = ph;
    end

    task automatic rearm();
        last_phase = -1;
        order_armed = 1'b1;
    endtask

    // stimulus helpers
    // Every disturbance is placed in the low half of clk, where ph is zero,
    // so no pulse is cut short by the test itself.
    task automatic to_low_half();
        @(negedge clk);
        #(PERIOD / 4);
    endtask

    task automatic apply_reset();
        to_low_half();
        order_armed = 1'b0;
        rst_n = 1'b0;
        repeat (2) to_low_half();
        rst_n = 1'b1;
        watch = 1'b1;
    endtask

    // Icarus will not force from an automatic variable, hence the static copy.
    logic [15:0] deposited;

    task automatic deposit(input logic [15:0] value);
        to_low_half();
        deposited = value;
        force dut.ring = deposited;
        expected = deposited;
        #1 release dut.ring;
    endtask

    task automatic run_periods(input int n);
        repeat (n) @(negedge clk);
    endtask

    // one token within 16 periods of a start pattern, then one turn in order
    int starts = 0;
    int worst_settle = 0;

    task automatic check_start(input logic [15:0] start);
        int settle;
        int count;

        order_armed = 1'b0;
        extra_tokens = 1'b1;
        deposit(rotl(start, load_of(slot)));

        settle = -1;
        for (int k = 0; k <= 16 && settle < 0; k++) begin
            @(posedge clk);
            #(PERIOD / 4 + SLACK);
            count = $countones(ph);
            if (count == 1) settle = k;
        end
        if (settle < 0) begin
            fail($sformatf("start %b: %0d tokens after 16 periods", start, count));
            settle = 16;
        end
        if (settle > worst_settle) worst_settle = settle;

        extra_tokens = 1'b0;
        rearm();
        run_periods(17);
        starts++;
    endtask

    // frame sync at every place in the frame
    int syncs = 0;

    task automatic pulse_sync();
        @(posedge clk);
        sync <= 1'b1;
        @(posedge clk);
        sync <= 1'b0;
    endtask

    task automatic check_sync(input int offset);
        int load;
        load = load_of(slot);
        do begin
            @(negedge clk);
            #1;
        end while (expected !== 16'd1 << ((load + offset) % 16));
        order_armed = 1'b0;
        pulse_sync();
        #(PERIOD / 4);
        if (ph !== 16'd1 << load)
            fail($sformatf("sync at offset %0d: ph %b", offset, ph));
        rearm();
        run_periods(18);
        syncs++;
    endtask

    task automatic check_framed_sync(input int frames);
        int load;
        load = load_of(slot);
        rearm();
        repeat (frames) begin
            do begin
                @(negedge clk);
                #1;
            end while (expected !== 16'd1 << ((load + 15) % 16));
            pulse_sync();
            syncs++;
        end
        run_periods(4);
    endtask

    // channel model on the generator's phases
    real vinp = 0.9;
    real vinn = 0.9;
    real voutp;
    real voutn;

    channel_model #(.PARAMS(PARAMS)) model (.ph(ph), .vinp(vinp), .vinn(vinn),
                                            .voutp(voutp), .voutn(voutn));

    // tap weights from the model's own parameter file
    real cap [15];
    real cadc = -1.0;
    real cout = -1.0;
    real total;

    task automatic read_weights();
        int          fd;
        string       line;
        string       side;
        int          index;
        real         value;
        bit          seen [2][15];
        real         other [15];

        fd = $fopen(PARAMS, "r");
        if (fd == 0) begin
            $display("FAIL logic_tb: cannot open the model parameters %s", PARAMS);
            $fatal(1);
        end
        while ($fgets(line, fd)) begin
            if ($sscanf(line, "tap %d %s %f", index, side, value) == 3
                    && index >= 0 && index < 15 && (side == "p" || side == "n")) begin
                if (side == "p") cap[index] = value; else other[index] = value;
                seen[side == "n"][index] = 1'b1;
            end else if ($sscanf(line, "cadc %f", value) == 1) begin
                cadc = value;
            end else if ($sscanf(line, "cout %f", value) == 1) begin
                cout = value;
            end
        end
        $fclose(fd);

        total = cadc + cout;
        for (int i = 0; i < 15; i++) begin
            if (!seen[0][i] || !seen[1][i] || cadc <= 0.0 || cout < 0.0) begin
                $display("FAIL logic_tb: %s lacks tap %0d, cadc or cout", PARAMS, i);
                $fatal(1);
            end
            if (other[i] != cap[i])
                fail($sformatf("tap %0d differs between the sides, so the differential sum does not hold", i));
            total += cap[i];
        end
    endtask

    // Each period gets its own differential level, stepped in the low half
    // while no tap tracks, so the ideal model settles completely. The 0.1 mV
    // tolerance is far above the rounding of an ideal set and far below the
    // error of one lost, swapped or mistimed tap (tap 0 alone weighs 0.0048).
    localparam real TOLERANCE = 1e-4;

    bit  model_armed = 1'b0;
    real level [15];
    bit  sampled [15];
    int  frames_compared = 0;
    real worst_error = 0.0;
    int  seed = 1;

    always @(negedge clk) begin
        real sum;
        real error;
        bit  complete;
        logic [15:0] ended;

        ended = expected;
        #(PERIOD / 4);
        if (model_armed) begin
            if (ended === 16'h8000) begin
                sum = 0.0;
                complete = 1'b1;
                for (int i = 0; i < 15; i++) begin
                    sum += cap[i] * level[i];
                    complete &= sampled[i];
                    sampled[i] = 1'b0;
                end
                if (complete) begin
                    error = (voutp - voutn) - sum / total;
                    if (error > TOLERANCE || error < -TOLERANCE)
                        fail($sformatf("model output %0.6f V, FIR sum %0.6f V", voutp - voutn, sum / total));
                    if (error < 0.0) error = -error;
                    if (error > worst_error) worst_error = error;
                    frames_compared++;
                end
            end
            for (int i = 0; i < 15; i++) begin
                if (expected === 16'd1 << i) begin
                    level[i] = 1.2 * ($dist_uniform(seed, 0, 1000000) / 1.0e6) - 0.6;
                    vinp = 0.9 + level[i] / 2;
                    vinn = 0.9 - level[i] / 2;
                    sampled[i] = 1'b1;
                end
            end
        end
    end

    task automatic check_model(input int frames);
        for (int i = 0; i < 15; i++) sampled[i] = 1'b0;
        model_armed = 1'b1;
        run_periods(16 * frames + 1);
        model_armed = 1'b0;
    endtask

    // generator checks for one slot
    task automatic check_slot(input logic [1:0] s);
        slot = s;
        apply_reset();
        run_periods(3);
        rearm();
        run_periods(64);

        check_framed_sync(4);
        for (int offset = 0; offset < 16; offset++) check_sync(offset);

        check_start(16'h0000);
        for (int i = 0; i < 16; i++)
            for (int j = i + 1; j < 16; j++)
                check_start((16'd1 << i) | (16'd1 << j));
        check_start(16'hffff);
        check_start(16'h5555);
        check_start(16'h8001);

        // sync clears a full ring at once
        order_armed = 1'b0;
        extra_tokens = 1'b1;
        deposit(16'hffff);
        pulse_sync();
        #(PERIOD / 4);
        if (ph !== 16'd1 << load_of(slot))
            fail($sformatf("sync on a full ring: ph %b", ph));
        extra_tokens = 1'b0;
        rearm();
        run_periods(17);

        check_model(8);
    endtask

    initial begin
        #(40000 * PERIOD);
        $display("FAIL logic_tb: timeout");
        $fatal(1);
    end

    initial begin
        read_weights();
        for (int s = 0; s < 4; s++) check_slot(2'(s));

        if (spacings < 4 * 64 * 4)
            fail($sformatf("only %0d phase spacings checked", spacings));
        if (frames_compared < 4 * 7)
            fail($sformatf("only %0d model frames compared", frames_compared));

        $display("logic_tb: %0d starts, one token within %0d periods, %0d syncs, %0d spacings, %0d samples against the reference",
                 starts, worst_settle, syncs, spacings, compared);
        $display("logic_tb: %0d model frames, worst error %0.3g V", frames_compared, worst_error);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

`timescale 1ns / 1ps

// Parameter file, one entry a line, '#' starts a comment, SI units:
//   vcm V          common mode that v is taken from (v = Vside - vcm)
//   rsource OHM    source resistance in series with every tap, 0 if vinp/vinn are the pins
//   cadc F         ADC capacitor on each output
//   cout F         parasitic of each output node
//   tap I SIDE c g0 g1 g2 g3 p1 p2 p3 q0 t0 t1 t2
//     I is 0 to 14 and SIDE is p or n, each pair exactly once
//     c is the tap capacitance, the switch conducts G = g0 + g1*v + g2*v^2 + g3*v^3
//     and is open where G <= 0
//     held = V + p1*v + p2*v^2 + p3*v^3 + q0, with V the tracked tap voltage
//     the switch opens t0 + t1*v + t2*v^2 seconds after its phase falls
// Every entry is required, so a missing or garbled file stops the simulation.

module channel_model #(
    parameter PARAMS = "",
    parameter real STEP_NS = 0.1
) (
    input logic [15:0] ph,
    input real vinp,
    input real vinn,
    output real voutp,
    output real voutn
);

    localparam int TAPS = 15;
    // latest opening after the phase falls that the model carries a tap to: one 25 ns phase
    // slot, after which the next phase is under way and the tap is due to be shared
    localparam real LATEST_S = 25e-9;

    real vcm, rsource, cadc, cout;
    real cap [0:1][0:TAPS-1];
    real gon [0:1][0:TAPS-1][0:3];
    real poly [0:1][0:TAPS-1][0:3];
    real delay [0:1][0:TAPS-1][0:2];

    // tap voltages, index 0 is the p side
    real vtap [0:1][0:TAPS-1];
    real vlast [0:1][0:TAPS-1];
    real rate [0:1][0:TAPS-1];
    real tlast [0:TAPS-1];
    real trise [0:TAPS-1];

    // parameter file
    task automatic read_params();
        integer fd, count, number, index;
        string line, key, side, extra;
        real value;
        real f [0:13];
        bit seen_vcm, seen_rsource, seen_cadc, seen_cout;
        bit seen_tap [0:1][0:TAPS-1];
        int s;

        seen_vcm = 0;
        seen_rsource = 0;
        seen_cadc = 0;
        seen_cout = 0;
        foreach (seen_tap[a, b]) seen_tap[a][b] = 0;

        if (PARAMS == "") $fatal(1, "channel_model: no parameter file given (PARAMS)");
        fd = $fopen(PARAMS, "r");
        if (fd == 0) $fatal(1, "channel_model: cannot open parameter file %s", PARAMS);

        number = 0;
        while ($fgets(line, fd)) begin
            number++;
            for (int k = 0; k < line.len(); k++)
                if (line[k] == "#") begin
                    line = line.substr(0, k - 1);
                    break;
                end
            key = "";
            if ($sscanf(line, "%s", key) < 1 || key == "") continue;

            if (key == "tap") begin
                count = $sscanf(line, "%s %d %s %f %f %f %f %f %f %f %f %f %f %f %f %s",
                                key, index, side, f[0], f[1], f[2], f[3], f[4], f[5], f[6],
                                f[7], f[8], f[9], f[10], f[11], extra);
                if (count != 15 || index < 0 || index >= TAPS || !(side == "p" || side == "n"))
                    $fatal(1, "channel_model: %s line %0d: garbled tap entry", PARAMS, number);
                s = (side == "p") ? 0 : 1;
                if (seen_tap[s][index])
                    $fatal(1, "channel_model: %s line %0d: tap %0d %s given twice",
                           PARAMS, number, index, side);
                seen_tap[s][index] = 1;
                for (int k = 0; k < 12; k++)
                    if (f[k] != f[k] || f[k] > 1e30 || f[k] < -1e30)
                        $fatal(1, "channel_model: %s line %0d: value is not finite", PARAMS, number);
                if (f[0] <= 0.0)
                    $fatal(1, "channel_model: %s line %0d: tap capacitance must be positive",
                           PARAMS, number);
                cap[s][index] = f[0];
                for (int k = 0; k < 4; k++) gon[s][index][k] = f[1 + k];
                for (int k = 0; k < 3; k++) poly[s][index][k + 1] = f[5 + k];
                poly[s][index][0] = f[8];
                for (int k = 0; k < 3; k++) delay[s][index][k] = f[9 + k];
            end else begin
                count = $sscanf(line, "%s %f %s", key, value, extra);
                if (count != 2 || value != value)
                    $fatal(1, "channel_model: %s line %0d: garbled entry", PARAMS, number);
                if (key == "vcm" && !seen_vcm) begin
                    vcm = value;
                    seen_vcm = 1;
                end else if (key == "rsource" && !seen_rsource && value >= 0.0) begin
                    rsource = value;
                    seen_rsource = 1;
                end else if (key == "cadc" && !seen_cadc && value > 0.0) begin
                    cadc = value;
                    seen_cadc = 1;
                end else if (key == "cout" && !seen_cout && value >= 0.0) begin
                    cout = value;
                    seen_cout = 1;
                end else
                    $fatal(1, "channel_model: %s line %0d: unknown, repeated or invalid entry %s",
                           PARAMS, number, key);
            end
        end
        $fclose(fd);

        if (!(seen_vcm && seen_rsource && seen_cadc && seen_cout))
            $fatal(1, "channel_model: %s lacks one of vcm, rsource, cadc, cout", PARAMS);
        foreach (seen_tap[a, b])
            if (!seen_tap[a][b])
                $fatal(1, "channel_model: %s lacks tap %0d %s", PARAMS, b, a ? "n" : "p");
    endtask

    function automatic real gon_at(int s, int i, real v);
        return gon[s][i][0] + v * (gon[s][i][1] + v * (gon[s][i][2] + v * gon[s][i][3]));
    endfunction

    function automatic real held(int s, int i, real vt);
        real v = vt - vcm;
        return vt + poly[s][i][0] + v * (poly[s][i][1] + v * (poly[s][i][2] + v * poly[s][i][3]));
    endfunction

    function automatic real delay_at(int s, int i, real v);
        return delay[s][i][0] + v * (delay[s][i][1] + v * delay[s][i][2]);
    endfunction

    function automatic real input_of(int s);
        return s ? vinn : vinp;
    endfunction

    function automatic bit open_at(int s, int i, real u);
        return gon_at(s, i, u - vcm) <= 0.0;
    endfunction

    function automatic real tau_at(int s, int i, real u);
        return (rsource + 1.0 / gon_at(s, i, u - vcm)) * cap[s][i];
    endfunction

    // first-order tracking, exact for an input that is linear over the step
    function automatic real tracked(real start, real u, real slope, real tau, real span);
        return u + slope * (span - tau) + (start - u + slope * tau) * $exp(-span / tau);
    endfunction

    task automatic advance(int i);
        real dt, u;
        dt = ($realtime - tlast[i]) * 1e-9;
        if (dt <= 0.0) return;
        for (int s = 0; s < 2; s++) begin
            u = input_of(s);
            rate[s][i] = (u - vlast[s][i]) / dt;
            if (!open_at(s, i, vlast[s][i]))
                vtap[s][i] = tracked(vtap[s][i], vlast[s][i], rate[s][i],
                                     tau_at(s, i, vlast[s][i]), dt);
            vlast[s][i] = u;
        end
        tlast[i] = $realtime;
    endtask

    // the tap a span after its last step, on that step's input slope
    function automatic real carried(int s, int i, real span);
        real tau;
        if (open_at(s, i, vlast[s][i])) return vtap[s][i];
        tau = tau_at(s, i, vlast[s][i]);
        if (span < 0.0) return vtap[s][i] + span * (vlast[s][i] - vtap[s][i]) / tau;
        return tracked(vtap[s][i], vlast[s][i], rate[s][i], tau, span);
    endfunction

    initial begin
        read_params();
        for (int i = 0; i < TAPS; i++) begin
            vtap[0][i] = vcm;
            vtap[1][i] = vcm;
        end
        voutp = vcm;
        voutn = vcm;
    end

    // taps
    for (genvar i = 0; i < TAPS; i++) begin : tap
        bit tracking = 0;

        always @(posedge ph[i]) begin
            vlast[0][i] = vinp;
            vlast[1][i] = vinn;
            rate[0][i] = 0.0;
            rate[1][i] = 0.0;
            tlast[i] = $realtime;
            trise[i] = $realtime;
            tracking = 1;
            while (ph[i] === 1'b1) begin
                #(STEP_NS);
                if (ph[i] === 1'b1) advance(i);
            end
        end

        // The switch opens t0 + t1*v + t2*v^2 after the phase falls. The tap is held at once,
        // carried on from its last step with that step's input slope. Reading the input again
        // here would take a slope over a part step and tie the result to the input's update grid.
        always @(negedge ph[i]) if (tracking) begin
            real v, since, span;
            // no switch opens before its phase rose, where its tracking began, nor later than
            // a slot after its fall; a fitted delay outside that is held at the bound
            since = ($realtime - tlast[i]) * 1e-9;
            for (int s = 0; s < 2; s++) begin
                v = vtap[s][i] - vcm;
                span = since + delay_at(s, i, v);
                if (span < (trise[i] - tlast[i]) * 1e-9) span = (trise[i] - tlast[i]) * 1e-9;
                if (span > since + LATEST_S) span = since + LATEST_S;
                vtap[s][i] = held(s, i, carried(s, i, span));
            end
            tracking = 0;
        end
    end

    // output reset
    always @(posedge ph[14]) begin
        voutp = 0.5 * (voutp + voutn);
        voutn = voutp;
    end

    // charge sharing, the taps keep the shared voltage
    always @(negedge ph[15]) begin
        real charge_p, charge_n, total_p, total_n;
        charge_p = (cadc + cout) * voutp;
        charge_n = (cadc + cout) * voutn;
        total_p = cadc + cout;
        total_n = cadc + cout;
        for (int i = 0; i < TAPS; i++) begin
            charge_p += cap[0][i] * vtap[0][i];
            charge_n += cap[1][i] * vtap[1][i];
            total_p += cap[0][i];
            total_n += cap[1][i];
        end
        voutp = charge_p / total_p;
        voutn = charge_n / total_n;
        for (int i = 0; i < TAPS; i++) begin
            vtap[0][i] = voutp;
            vtap[1][i] = voutn;
        end
    end

endmodule

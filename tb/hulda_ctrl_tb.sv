`timescale 1ns / 1ps

module hulda_ctrl_tb;

    localparam real HALF_PERIOD = 1000.0 / 12.288 / 2.0;
    localparam int FIRST_LIMIT = 5716;
    localparam int SECOND_LIMIT = 11094;
    localparam int RAIL_SAMPLES = 2000;
    localparam int SINE_SAMPLES = 4096;

    logic        clk = 1'b0;
    logic        clock_enable = 1'b1;
    logic        rst_n;
    logic        pd = 1'b0;
    logic [11:0] din = 12'hxxx;
    logic        load, c1p, c1n, c2p, c2n, rst, share, hold;

    hulda_ctrl dut (.*);

    always begin
        #(HALF_PERIOD);
        if (clock_enable) clk = ~clk;
    end

    int failures = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= 20) $display("FAIL at %0.1f ns: %s", $realtime, message);
    endtask

    // word source
    typedef enum {RANDOM, MIDSCALE, RAIL_LOW, RAIL_HIGH, SINE} source_t;
    source_t source = MIDSCALE;
    int      sample_index = 0;
    int      seed = 7;

    function automatic logic [11:0] sine_word(input int n);
        real value;
        value = 2048.0 + 0.71 * 2048.0 * $sin(2.0 * 3.14159265358979 * 101.0 * n / 4096.0);
        return 12'($rtoi(value + 0.5));
    endfunction

    // DIN is valid from the rise of LOAD until just after the capture edge,
    // and unknown outside that window
    always @(posedge clk)
        if (load) begin
            #(0.3);
            din <= 12'hxxx;
        end

    always @(posedge load) begin
        case (source)
            RANDOM: din <= 12'($urandom(seed)) ^ 12'(sample_index * 2654435761);
            MIDSCALE: din <= 12'h800;
            RAIL_LOW: din <= 12'h000;
            RAIL_HIGH: din <= 12'hFFF;
            SINE: din <= sine_word(sample_index);
        endcase
        sample_index++;
    end

    // edge discipline and exclusivity
    realtime last_fall = 0.0;
    logic    in_reset = 1'b1;

    always @(negedge clk) last_fall = $realtime;

    always @(load or c1p or c1n or c2p or c2n or rst or share or hold) begin
        if (!in_reset && $realtime != last_fall) fail("output changed away from a falling edge");
        if ((c1p & c1n) | (c2p & c2n)) fail("both switches of one capacitor requested");
        if ((^{load, c1p, c1n, c2p, c2n, rst, share, hold}) === 1'bx)
            fail($sformatf("unknown output %b", {load, c1p, c1n, c2p, c2n, rst, share, hold}));
    end

    // reference of the selector and loop
    int first_ref, second_ref;
    logic [15:0] lfsr_ref;
    logic frozen_ref;
    int target_ref;
    longint sine_sum_sq, sine_error_sq, sine_target_sq;
    int sine_frames;
    real band_power, total_power;
    int band_a, band_b;
    int moving[0:37];
    int moving_count;

    function automatic int coefficient(input logic [11:0] x, input int k);
        return (x[k] ? (1 << k) : 0) - int'(x & ((12'd1 << k) - 12'd1));
    endfunction

    function automatic int saturate(input int value, input int limit);
        if (value > limit) return limit;
        if (value < -limit) return -limit;
        return value;
    endfunction

    // reference state from reset: zero integrals, the dither's specified seed
    task automatic reset_reference;
        first_ref = 0;
        second_ref = 0;
        lfsr_ref = 16'hACE1;
        frozen_ref = 1'b1;
    endtask

    task automatic check_selection(input logic [11:0] x, input logic [11:0] t);
        int reached, msb_reached, best, distance, residual, k, c, s;
        reached = 0;
        for (k = 0; k < 12; k++) reached += t[k] ? coefficient(x, k) : -coefficient(x, k);

        if (frozen_ref && x == 12'h800) begin
            if (t[11] !== 1'b1) fail($sformatf("mid-scale word after wake-up without the fixed last cycle, t %b", t));
            return;
        end
        frozen_ref = 1'b0;

        target_ref = int'(signed'({~lfsr_ref[4], lfsr_ref[3:0]}))
                   - ((first_ref >>> 1) + ((second_ref - (second_ref >>> 3)) >>> 2));

        // closest of the sixteen msb candidates
        msb_reached = 0;
        for (k = 8; k < 12; k++) msb_reached += t[k] ? coefficient(x, k) : -coefficient(x, k);
        best = 1 << 30;
        for (c = 0; c < 16; c++) begin
            s = 0;
            for (k = 0; k < 4; k++) s += c[k] ? coefficient(x, k + 8) : -coefficient(x, k + 8);
            distance = target_ref > s ? target_ref - s : s - target_ref;
            if (distance < best) best = distance;
        end
        distance = target_ref > msb_reached ? target_ref - msb_reached : msb_reached - target_ref;
        if (distance != best) fail($sformatf("msb choice not the closest for word %0d", x));

        // lsb cycles push toward the remaining difference
        residual = target_ref - msb_reached;
        if (residual != 0)
            for (k = 0; k < 8; k++) begin
                s = t[k] ? coefficient(x, k) : -coefficient(x, k);
                if (s != 0 && ((s > 0) != (residual > 0)))
                    fail($sformatf("lsb cycle %0d against the remaining difference, word %0d", k, x));
            end

        first_ref = saturate(first_ref + reached, FIRST_LIMIT);
        second_ref = saturate(second_ref + first_ref, SECOND_LIMIT);
        lfsr_ref = {1'b0, lfsr_ref[15:1]} ^ (lfsr_ref[0] ? 16'hB400 : 16'h0000);

        if (source == SINE) begin
            sine_frames++;
            sine_sum_sq += longint'(reached) * reached;
            sine_error_sq += longint'(reached - target_ref) * (reached - target_ref);
            sine_target_sq += longint'(target_ref) * target_ref;
            // two cascaded 19-sample sums, first null at 40 kHz
            for (k = 37; k > 0; k--) moving[k] = moving[k - 1];
            moving[0] = reached;
            moving_count++;
            if (moving_count >= 38) begin
                band_a = 0;
                for (k = 0; k < 38; k++) band_a += moving[k] * (k < 19 ? k + 1 : 38 - k);
                band_power += real'(band_a) * band_a;
                total_power += real'(reached) * reached;
            end
        end
    endtask

    // frame checker
    typedef enum {QUIET, PRESET, FRAME} mode_t;
    mode_t       mode = QUIET;
    int          index = 0;
    int          last_load = -1;
    int          clock_number = 0;
    int          frames_seen = 0;
    int          presets_seen = 0;
    logic [11:0] captured = 12'hxxx;
    logic [11:0] converting;
    logic [11:0] choice;
    logic        expect_quiet = 1'b1;
    int          quiet_grace = 0;
    int          wake_clocks = 0;
    int          wake_wait = 0;

    always @(posedge clk) begin
        logic [7:0] pins;
        logic [7:0] expected;
        logic       converted_bit;
        pins = {load, c1p, c1n, c2p, c2n, rst, share, hold};
        clock_number++;

        if (load) begin
            if (mode == FRAME && index == 15 && last_load >= 0 && clock_number - last_load != 16)
                fail($sformatf("load period %0d", clock_number - last_load));
            last_load = clock_number;
        end

        if (quiet_grace > 0) quiet_grace--;

        case (mode)
            QUIET: begin
                if (quiet_grace > 0) ;
                else if (pins != 8'd0 && (pd || !rst_n))
                    fail("output during reset or power-down");
                else if (pins != 8'd0) begin
                    // synchroniser, then a frame of wake-up wait after a power-down
                    if (wake_clocks < wake_wait + 2 || wake_clocks > wake_wait + 3)
                        fail($sformatf("preset starts %0d clocks after release", wake_clocks));
                    mode = PRESET;
                    index = 0;
                    presets_seen++;
                    frozen_ref = 1'b1;
                end
                if (!pd && rst_n) wake_clocks++;
            end
            PRESET: index++;
            FRAME: index = (index + 1) % 16;
        endcase

        if (mode == PRESET && index == 18) begin
            mode = FRAME;
            index = 0;
        end

        if (mode == PRESET) begin
            expected = index[0] ? 8'b0000_0011 : 8'b0100_1000;
            if (index == 2) expected[7] = 1'b1;
            if (pins != expected)
                fail($sformatf("preset clock %0d outputs %b, expected %b", index, pins, expected));
        end

        if (mode == FRAME) begin
            if (index == 0) begin
                converting = captured;
                frames_seen++;
            end
            converted_bit = converting[index > 0 && index < 13 ? index - 1 : 0];
            case (index)
                0: expected = 8'b1000_0100;
                13, 14, 15: expected = 8'b0000_0011;
                default: expected = 8'b0000_0010;
            endcase
            if (index >= 1 && index <= 12) begin
                if ((c1p | c1n) == (c2p | c2n)) fail($sformatf("clock %0d charges %s", index,
                    (c1p | c1n) ? "both capacitors" : "no capacitor"));
                if ((c1p | c2p) !== converted_bit || (c1n | c2n) !== ~converted_bit)
                    fail($sformatf("clock %0d reference does not follow bit %0d", index, index - 1));
                choice[index - 1] = c1p | c1n;
                expected[6:3] = pins[6:3];
            end
            if (pins != expected)
                fail($sformatf("frame clock %0d outputs %b, expected %b", index, pins, expected));
            if (index == 12) check_selection(converting, choice);
            if (index == 13) begin
                if (dut.first_integral > FIRST_LIMIT || dut.first_integral < -FIRST_LIMIT ||
                    dut.second_integral > SECOND_LIMIT || dut.second_integral < -SECOND_LIMIT)
                    fail("loop state beyond its bound");
                if (dut.first_integral != first_ref || dut.second_integral != second_ref)
                    fail("loop state differs from the reference");
            end
        end

        if (load) captured = din;
    end

    // Power-down enters just after a frame's check, where the logic and the
    // reference hold the same loop state. Elsewhere in a frame the logic has
    // already taken the next word into its loop, which the reference can't see.
    task automatic wait_after_check;
        do begin
            @(posedge clk);
            #(HALF_PERIOD / 3.0);
        end while (!(mode == FRAME && index == 12));
    endtask

    task automatic sleep_for(input int clocks);
        wait_after_check();
        pd = 1'b1;
        mode = QUIET;
        expect_quiet = 1'b1;
        quiet_grace = 3;
        repeat (clocks) @(posedge clk);
        wake_clocks = 0;
        wake_wait = 16;
        #(HALF_PERIOD / 2.0);
        pd = 1'b0;
    endtask

    task automatic run_frames(input int count);
        repeat (16 * count) @(posedge clk);
    endtask

    int presets_before;
    int frames_before;

    initial begin
        sine_sum_sq = 0;
        sine_error_sq = 0;
        sine_target_sq = 0;
        sine_frames = 0;
        band_power = 0.0;
        total_power = 0.0;
        moving_count = 0;

        // reset
        #1.0;
        rst_n = 1'b0;
        repeat (4) @(posedge clk);
        #(HALF_PERIOD / 2.0);
        rst_n = 1'b1;
        in_reset = 1'b0;
        reset_reference();
        source = MIDSCALE;
        run_frames(6);
        if (presets_seen != 1) fail("no preset after reset");
        source = RANDOM;
        run_frames(200);
        if (mode != FRAME || frames_seen < 200) fail("frames missing after reset");

        // power-down with CLK running
        presets_before = presets_seen;
        frames_before = frames_seen;
        sleep_for(40);
        source = MIDSCALE;
        run_frames(5);
        if (presets_seen != presets_before + 1) fail("no preset after power-down");
        if (frames_seen <= frames_before) fail("no frame after the preset");
        source = RANDOM;
        run_frames(50);

        // power-down with CLK stopped
        presets_before = presets_seen;
        wait_after_check();
        pd = 1'b1;
        mode = QUIET;
        expect_quiet = 1'b1;
        quiet_grace = 3;
        repeat (2) @(posedge clk);
        #(HALF_PERIOD / 2.0);
        clock_enable = 1'b0;
        #(500.0);
        pd = 1'b0;
        #(500.0);
        wake_clocks = 0;
        wake_wait = 16;
        clock_enable = 1'b1;
        run_frames(5);
        if (presets_seen != presets_before + 1) fail("no preset after power-down with CLK stopped");
        run_frames(20);

        // rails, then the sine
        source = RAIL_LOW;
        run_frames(RAIL_SAMPLES);
        source = RAIL_HIGH;
        run_frames(RAIL_SAMPLES);
        source = SINE;
        sample_index = 0;
        run_frames(SINE_SAMPLES + 2);

        if (sine_frames < SINE_SAMPLES) fail("sine samples missing");
        else begin
            // white reached sums would pass (sum of squared weights) times their power
            real suppression_db;
            suppression_db = 10.0 * $log10(band_power / (total_power * 4579.0));
            $display("sine: rms reached sum %0.1f, rms selector error %0.1f, rms target %0.1f (units of 2^-13)",
                     $sqrt(real'(sine_sum_sq) / sine_frames), $sqrt(real'(sine_error_sq) / sine_frames),
                     $sqrt(real'(sine_target_sq) / sine_frames));
            $display("sine: reached sum below 20 kHz %0.1f dB against an unshaped sum", suppression_db);
            if (suppression_db > -20.0) fail("reached sum does not track the target in band");
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule

// Self-checking bench of headsag_ctrl with models of the comparator, latch and burst oscillator

`timescale 1ns / 1ps

module headsag_ctrl_bench;

    localparam real SlowPeriod = 30517.578;
    localparam real FastPeriod = 40.0;
    localparam real LatchDelay = 1.0;
    localparam real FastCompareMin = 15.0;
    localparam real FastAutoZeroMin = 15.0;
    localparam real StillChain = 20.0;
    localparam int WarmCycles = 4;
    localparam real TimeLimit = 200.0e6;
    localparam int ShownFailures = 50;

    // inputs
    logic clk = 1'b0;
    logic fast = 1'b0;
    logic [2:0] thr = 3'd0;
    logic por_n;
    logic trip = 1'b1;
    logic osc = 1'b0;

    // outputs
    wire az, strobe, hdr_fast_n, hdr_slow_n, osc_en, flag, rst_n;
    wire [8:1] seg_vss;

    headsag_ctrl dut (
        .clk(clk),
        .fast(fast),
        .thr(thr),
        .por_n(por_n),
        .trip(trip),
        .osc(osc),
        .az(az),
        .strobe(strobe),
        .hdr_fast_n(hdr_fast_n),
        .hdr_slow_n(hdr_slow_n),
        .osc_en(osc_en),
        .seg_vss(seg_vss),
        .flag(flag),
        .rst_n(rst_n)
    );

    // failure count
    int checks = 0;
    int failures = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= ShownFailures) $display("failure at %0.3f ns: %s", $realtime, what);
        end
    endtask

    // clock source
    // A switch restarts the clock low, so a high phase can end early but a low one never does.
    real clk_period = SlowPeriod;
    realtime last_clk_rise = -1.0e9;
    int clk_rises = 0;
    logic [2:0] thr_at_edge = 3'd0;

    always begin : clock_source
        clk = 1'b0;
        #(clk_period / 2.0);
        clk = 1'b1;
        #(clk_period / 2.0);
    end

    task automatic switch_clock(input real period);
        clk_period = period;
        disable clock_source;
    endtask

    always @(posedge clk) begin
        last_clk_rise = $realtime;
        clk_rises++;
        thr_at_edge = thr;
    end

    // burst oscillator
    // The first rising edge comes osc_start after osc_en rises. After osc_en falls the ring
    // finishes its high pulse and starts no new one.
    real osc_period = 200.0;
    real osc_high = 100.0;
    real osc_start = 30.0;

    initial begin : burst_oscillator
        forever begin
            wait (osc_en === 1'b1);
            #(osc_start);
            while (osc_en === 1'b1) begin
                osc = 1'b1;
                #(osc_high);
                osc = 1'b0;
                #(osc_period - osc_high);
            end
        end
    end

    // rail and comparator
    real rail = 1.2;
    real offset = 0.0;

    function automatic real falling_threshold(input int tap);
        return 0.90 + 0.02 * tap;
    endfunction

    function automatic logic [8:1] thermometer(input int tap);
        logic [8:1] segments;
        for (int i = 1; i <= 8; i++) segments[i] = i <= tap;
        return segments;
    endfunction

    function automatic int tap_of(input logic [8:1] segments);
        int tap = 0;
        for (int i = 1; i <= 8; i++) tap += segments[i] === 1'b1;
        return tap;
    endfunction

    // rail levels 30 mV clear of the present code's switching points
    function automatic real rail_of(input byte level);
        case (level)
            "t": return falling_threshold(thr) + offset - 0.030;
            "b": return falling_threshold(thr) + offset + 0.010;
            default: return falling_threshold(thr + 1) + offset + 0.030;
        endcase
    endfunction

    // phase records
    realtime compare_rise = -1.0e9, az_rise = -1.0e9;
    realtime fast_on = -1.0e9, fast_off = -1.0e9, slow_on = -1.0e9, slow_off = -1.0e9;
    realtime seg_change = -1.0e9;
    int fast_on_rises = -100;
    bit fast_first_compare = 1'b0;
    bit compare_settled = 1'b0;
    bit compare_fast = 1'b0;
    int compare_tap = 0;

    always @(posedge az) az_rise = $realtime;
    always @(posedge hdr_fast_n) fast_off = $realtime;
    always @(negedge hdr_slow_n) slow_on = $realtime;
    always @(posedge hdr_slow_n) slow_off = $realtime;

    always @(negedge hdr_fast_n) begin : fast_header_on
        fast_on = $realtime;
        #0.001;
        fast_on_rises = clk_rises;
        fast_first_compare = 1'b1;
    end

    always @(seg_vss) begin : tap_change
        seg_change = $realtime;
        #0.001;
        check(az !== 1'b0, "tap unchanged during a compare");
    end

    // burst records
    realtime burst_start = -1.0e9, burst_strobe = -1.0e9;
    int burst_strobes = 0;
    int bursts = 0;
    logic [2:0] thr_at_burst = 3'd0;

    always @(posedge osc_en) begin : burst_begin
        burst_start = $realtime;
        burst_strobes = 0;
        #0.001;
        bursts++;
        thr_at_burst = thr_at_edge;
        check(burst_start == last_clk_rise, "a burst starts at a clk edge");
        check(az === 1'b1 && strobe === 1'b0, "a burst starts in auto-zero");
    end

    always @(negedge osc_en) begin : burst_end
        #0.001;
        if (por_n === 1'b1) begin
            check(az === 1'b1 && strobe === 1'b0, "a burst ends in auto-zero with the strobe low");
            check(burst_strobes == 1, "one strobe a burst");
            check($realtime - burst_start <= osc_start + 7.0 * osc_period,
                  "a burst ends within seven oscillator periods");
        end
    end

    always @(posedge az) begin : burst_release
        realtime released;
        released = $realtime;
        #0.001;
        if (osc_en === 1'b1 && por_n === 1'b1)
            check(burst_strobes == 1 && released - burst_strobe >= StillChain,
                  "auto-zero of a burst only after its strobe, on a still chain");
    end

    // header, auto-zero length, warm-up and tap at the start of a compare
    always @(negedge az) begin : compare_start
        bit on_fast, on_slow;
        realtime since, az_length;
        int expected_tap;
        compare_rise = $realtime;
        #0.001;
        on_fast = hdr_fast_n === 1'b0;
        on_slow = hdr_slow_n === 1'b0;
        check(on_fast != on_slow, "one header on at the start of a compare");
        compare_fast = on_fast;
        since = on_fast ? fast_on : slow_on;
        az_length = compare_rise - (az_rise > since ? az_rise : since);
        expected_tap = 0;
        compare_settled = 1'b0;
        if (on_fast) begin
            if (fast_first_compare) begin
                check(clk_rises - fast_on_rises >= WarmCycles,
                      "four warm-up cycles after the fast header is enabled");
                compare_settled = clk_rises - fast_on_rises >= WarmCycles &&
                                  az_length >= WarmCycles * FastPeriod;
                fast_first_compare = 1'b0;
            end else begin
                compare_settled = az_length >= FastAutoZeroMin;
            end
            expected_tap = thr_at_edge + flag;
        end else if (on_slow) begin
            check(compare_rise - slow_on >= 3.0 * osc_period,
                  "auto-zero of three oscillator periods in a burst");
            compare_settled = compare_rise - slow_on >= 3.0 * osc_period;
            expected_tap = thr_at_burst + flag;
        end
        compare_tap = tap_of(seg_vss);
        check(seg_vss === thermometer(expected_tap), "tap at thr + flag during a compare");
    end

    // reference confirmation
    bit ref_flag = 1'b1;
    bit ref_agree = 1'b0;
    bit ref_rst = 1'b0;
    int valid_since_por = 0;
    event converted;

    task automatic confirm(input bit decision);
        valid_since_por++;
        if (decision == ref_flag) begin
            ref_agree = 1'b0;
        end else if (ref_agree) begin
            ref_flag = decision;
            ref_agree = 1'b0;
            if (!decision) ref_rst = 1'b1;
        end else begin
            ref_agree = 1'b1;
        end
    endtask

    always @(negedge por_n) begin
        trip = 1'b1;
        ref_flag = 1'b1;
        ref_agree = 1'b0;
        ref_rst = 1'b0;
        valid_since_por = 0;
    end

    // latch
    // An unsettled compare, or a strobe outside one, reads as a trip.
    realtime strobe_rise = -1.0e9;
    int valid_fast = 0, valid_slow = 0, warm_strobes = 0;
    bit latched = 1'b1;
    bit latched_valid = 1'b0;

    function automatic bit on_through(input realtime on, input realtime off, input realtime from,
                                      input realtime to);
        return on < from && (off < on || off >= to);
    endfunction

    always @(posedge strobe) begin : latch_model
        bit held, header;
        realtime length;
        strobe_rise = $realtime;
        #0.001;
        check(por_n === 1'b1, "no strobe in reset");
        check(flag === ref_flag && rst_n === ref_rst,
              "flag and rst_n at a strobe follow the confirmed decisions");
        held = compare_rise < strobe_rise && (az_rise < compare_rise || az_rise == strobe_rise);
        header = compare_fast ? on_through(fast_on, fast_off, compare_rise, strobe_rise)
                              : on_through(slow_on, slow_off, compare_rise, strobe_rise);
        length = strobe_rise - compare_rise;
        latched_valid = held && header && compare_settled &&
                        (seg_change < compare_rise || seg_change >= strobe_rise) &&
                        length >= (compare_fast ? FastCompareMin : 0.95 * osc_high);
        if (latched_valid) begin
            latched = rail < falling_threshold(compare_tap) + offset;
            if (compare_fast) valid_fast++;
            else valid_slow++;
        end else begin
            latched = 1'b1;
            warm_strobes++;
            check(on_through(fast_on, fast_off, strobe_rise, strobe_rise) &&
                  clk_rises - fast_on_rises <= WarmCycles,
                  "a strobe outside a settled compare only in warm-up");
        end
        #(LatchDelay - 0.001);
        if (por_n === 1'b1) begin
            trip = latched;
            if (latched_valid) begin
                confirm(latched);
                ->converted;
            end
        end
    end

    always @(posedge strobe) begin : burst_strobe_order
        #0.001;
        if (osc_en === 1'b1) begin
            burst_strobes++;
            burst_strobe = strobe_rise;
            check(az === 1'b0, "burst strobe inside compare");
            check(strobe_rise - compare_rise >= 0.95 * osc_high &&
                  strobe_rise - compare_rise <= 1.05 * osc_high,
                  "compare for the oscillator's high phase before the strobe");
        end
    end

    // flag and rst_n
    int flag_rises = 0, flag_falls = 0, releases = 0;

    always @(flag or rst_n) begin : flag_change
        realtime moved;
        moved = $realtime;
        #0.001;
        if (por_n !== 1'b1) begin
            check(flag === 1'b1 && rst_n === 1'b0, "flag high and rst_n low in reset");
        end else begin
            check(moved == last_clk_rise, "flag and rst_n move only at a clk edge");
            check(flag === ref_flag && rst_n === ref_rst,
                  "flag and rst_n follow the confirmed decisions");
            if (hdr_fast_n === 1'b0)
                check(clk_rises - fast_on_rises == 0 || clk_rises - fast_on_rises > WarmCycles + 1,
                      "flag held in warm-up");
            if (rst_n === 1'b1) check(valid_since_por >= 2, "reset released after two comparisons");
            if (flag === 1'b1) flag_rises++;
            if (flag === 1'b0) flag_falls++;
        end
    end

    always @(posedge rst_n) releases++;

    // output invariants
    bit started = 1'b0;

    always @(az or strobe or hdr_fast_n or hdr_slow_n or osc_en or seg_vss or flag or rst_n or
             por_n) begin : invariants
        #0.001;
        if (started) begin
            check((^{az, strobe, hdr_fast_n, hdr_slow_n, osc_en, seg_vss, flag, rst_n}) !== 1'bx,
                  "no unknown output");
            check(!(az === 1'b0 && hdr_fast_n === 1'b1 && hdr_slow_n === 1'b1),
                  "no compare with both headers off");
            check(!(hdr_fast_n === 1'b0 && hdr_slow_n === 1'b0), "never both headers on");
            check(hdr_slow_n === ~osc_en, "slow header on only during a burst");
            if (por_n === 1'b0)
                check(az === 1'b1 && strobe === 1'b0 && hdr_fast_n === 1'b1 && hdr_slow_n === 1'b1 &&
                      osc_en === 1'b0, "reset state of the phases");
        end
    end

    // stimulus helpers
    task automatic wait_decisions(input int count);
        repeat (count) @(converted);
    endtask

    // one decision a letter, t below the falling threshold, b in the band, c above the release
    task automatic run_pattern(input string pattern);
        for (int i = 0; i < pattern.len(); i++) begin
            @(negedge az);
            rail = rail_of(pattern[i]);
            @(converted);
        end
    endtask

    // the last decision is counted before the next strobe
    task automatic expect_flag(input bit value, input string what);
        @(posedge strobe);
        #0.01;
        check(flag === value, what);
    endtask

    task automatic expect_state(input bit flag_value, input bit rst_value, input string what);
        @(posedge strobe);
        #0.01;
        check(flag === flag_value && rst_n === rst_value, what);
    endtask

    task automatic check_slow_edges(input int count);
        repeat (count) begin
            @(posedge clk);
            #0.01;
            check(osc_en === 1'b1 && burst_start == last_clk_rise, "every slow clk edge starts a burst");
        end
    endtask

    task automatic check_fast_cycles(input int count);
        repeat (count) begin
            @(posedge clk);
            #0.01;
            check(strobe === 1'b1 && az === 1'b1 && hdr_fast_n === 1'b0, "fast strobe with the clk");
            @(negedge clk);
            #0.01;
            check(strobe === 1'b0 && az === 1'b0, "fast compare while the clk is low");
        end
    endtask

    task automatic power_on(input bit fast_mode, input real period);
        por_n = 1'b0;
        fast = fast_mode;
        #(1.0) switch_clock(period);
        #(1000.0);
        check(flag === 1'b1 && rst_n === 1'b0 && az === 1'b1 && strobe === 1'b0 && osc_en === 1'b0,
              "reset state");
        #(3.0);
        por_n = 1'b1;
    endtask

    // changed only between bursts
    task automatic oscillator(input int set);
        wait (osc_en === 1'b0);
        #1.0;
        case (set % 5)
            0: begin osc_period = 200.0; osc_high = 100.0; osc_start = 30.0; end
            1: begin osc_period = 170.0; osc_high = 70.0; osc_start = 12.0; end
            2: begin osc_period = 500.0; osc_high = 280.0; osc_start = 55.0; end
            3: begin osc_period = 230.0; osc_high = 120.0; osc_start = 41.0; end
            // ff, 125 C, 0.9 V
            default: begin osc_period = 212.0; osc_high = 51.0; osc_start = 76.0; end
        endcase
    endtask

    // to the slow mode at 32.768 kHz in one of three orders
    task automatic leave_fast(input int order);
        case (order % 3)
            0: begin
                @(posedge clk);
                #5.0 fast = 1'b0;
                repeat (2) @(posedge clk);
                @(negedge clk);
                #3.0 switch_clock(SlowPeriod);
            end
            1: begin
                @(negedge clk);
                #5.0 fast = 1'b0;
                repeat (3) @(posedge clk);
                @(negedge clk);
                #3.0 switch_clock(SlowPeriod);
            end
            default: begin
                @(negedge clk);
                #3.0 switch_clock(SlowPeriod);
                #(1000.0) fast = 1'b0;
            end
        endcase
    endtask

    task automatic enter_fast;
        @(negedge clk);
        #3.0 switch_clock(FastPeriod);
        @(posedge clk);
        #5.0 fast = 1'b1;
    endtask

    // slow mode at 32.768 kHz with flag settled high or low
    task automatic settle_slow(input bit high, input int order);
        if (fast === 1'b1) leave_fast(order);
        else if (clk_period != SlowPeriod) begin
            @(negedge clk);
            #3.0 switch_clock(SlowPeriod);
        end
        run_pattern(high ? "ttt" : "ccc");
        rail = rail_of(high ? "t" : "c");
        check(flag === high, "flag settled in slow mode");
        check_slow_edges(2);
    endtask

    // a point in the next burst
    task automatic burst_phase(input int phase);
        @(posedge osc_en);
        case (phase)
            0: #(osc_start / 2.0);
            1: begin @(posedge osc); #(osc_high / 2.0); end
            2: begin repeat (3) @(posedge osc); #(osc_high / 2.0); end
            3: begin repeat (4) @(posedge osc); #(osc_high / 2.0); end
            4: begin repeat (5) @(posedge osc); #(osc_high / 2.0); end
            5: begin repeat (5) @(posedge osc); @(negedge osc); #((osc_period - osc_high) / 2.0); end
            6: begin @(negedge osc_en); #20.0; end
            default: #2.0;
        endcase
    endtask

    // a change of mode or clock at one phase of a burst that a one-conversion spike decides
    // Kinds 0 and 1 start the 25 MHz clock one or five edges before fast rises (design review W3).
    // Kinds 2 and 3 raise fast first and change the clock before or after the next slow edge.
    // Kind 4 is a short pulse of fast, and kind 5 the 25 MHz clock in slow mode and back.
    int changes = 0;

    task automatic mode_change(input int kind, input int phase, input bit high);
        bit slow_after;
        real base;
        settle_slow(high, kind + phase);
        base = rail;
        slow_after = kind >= 4;
        fork
            begin
                @(posedge osc_en);
                @(negedge az);
                rail = rail_of(high ? "c" : "t");
                @(converted);
                rail = base;
            end
            begin
                burst_phase(phase);
                changes++;
                case (kind)
                    0, 1: begin
                        switch_clock(FastPeriod);
                        repeat (kind == 0 ? 1 : 5) @(posedge clk);
                        #7.0 fast = 1'b1;
                    end
                    2: begin
                        fast = 1'b1;
                        #(500.0);
                        @(negedge clk);
                        #3.0 switch_clock(FastPeriod);
                    end
                    3: begin
                        fast = 1'b1;
                        @(posedge clk);
                        #(1000.0) switch_clock(FastPeriod);
                    end
                    4: begin
                        fast = 1'b1;
                        #(60.0) fast = 1'b0;
                    end
                    default: begin
                        switch_clock(FastPeriod);
                        #(5000.0);
                        burst_phase(phase);
                        switch_clock(SlowPeriod);
                    end
                endcase
            end
        join
        wait_decisions(3);
        expect_flag(high, "one spike across a change of mode or clock leaves flag");
        if (!slow_after) begin
            check(hdr_fast_n === 1'b0, "fast mode after the change");
            check_fast_cycles(2);
        end
        run_pattern(high ? "cc" : "tt");
        expect_flag(!high, "two decisions after a change of mode or clock move flag");
        run_pattern(high ? "tt" : "cc");
        expect_flag(high, "two decisions move flag back");
    endtask

    // power-on in either mode
    task automatic power_on_tests;
        // slow mode, rail in the band, then above the release point
        thr = 3'd3;
        offset = 0.004;
        oscillator(0);
        rail = rail_of("b");
        power_on(1'b0, SlowPeriod);
        wait_decisions(4);
        expect_state(1'b1, 1'b0, "power-on in the band holds flag and reset, slow mode");
        run_pattern("cc");
        expect_state(1'b0, 1'b1, "reset released after two clear decisions, slow mode");

        // a trip between two clear decisions starts the count again
        rail = rail_of("c");
        power_on(1'b0, SlowPeriod);
        run_pattern("ctc");
        expect_state(1'b1, 1'b0, "a trip before the release clears the count");
        run_pattern("c");
        expect_state(1'b0, 1'b1, "release after two clear decisions in a row");

        // fast mode, rail in the band, then above the release point
        thr = 3'd0;
        offset = -0.006;
        rail = rail_of("b");
        power_on(1'b1, FastPeriod);
        wait_decisions(5);
        expect_state(1'b1, 1'b0, "power-on in the band holds flag and reset, fast mode");
        run_pattern("cc");
        expect_state(1'b0, 1'b1, "reset released after two clear decisions, fast mode");

        // fast mode, rail above the release point from the start
        thr = 3'd7;
        offset = 0.0;
        rail = rail_of("c");
        power_on(1'b1, FastPeriod);
        @(negedge hdr_fast_n);
        repeat (WarmCycles + 1) begin
            @(posedge clk);
            #0.01;
            check(flag === 1'b1 && rst_n === 1'b0, "flag and reset held in warm-up after power-on");
        end
        wait_decisions(2);
        expect_state(1'b0, 1'b1, "reset released after warm-up and two decisions");
        check_fast_cycles(4);
    endtask

    // one spike changes nothing, two equal decisions in a row move flag
    task automatic confirmation_tests(input bit fast_mode);
        if (fast_mode) enter_fast;
        else settle_slow(1'b0, 0);
        run_pattern("ccc");
        expect_flag(1'b0, "flag low on a clear rail");
        run_pattern("tcc");
        expect_flag(1'b0, "one trip leaves flag low");
        run_pattern("tctct");
        expect_flag(1'b0, "alternating decisions leave flag low");
        run_pattern("tt");
        expect_flag(1'b1, "two trips raise flag");
        rail = rail_of("t");
        run_pattern("ctt");
        expect_flag(1'b1, "one clear decision leaves flag high");
        run_pattern("btb");
        expect_flag(1'b1, "a rail in the band leaves flag high");
        run_pattern("ctctc");
        expect_flag(1'b1, "alternating decisions leave flag high");
        run_pattern("cc");
        expect_flag(1'b0, "two clear decisions lower flag");
        run_pattern("bbb");
        expect_flag(1'b0, "a rail in the band leaves flag low");
        rail = rail_of("c");
    endtask

    // each code trips below its falling threshold and releases above the next step
    task automatic tap_tests;
        enter_fast;
        for (int code = 0; code < 8; code++) begin
            @(negedge clk);
            #7.0 thr = 3'(code);
            offset = 0.003 * (code - 3);
            run_pattern("ccc");
            expect_flag(1'b0, "flag low above the release point");
            rail = falling_threshold(code) + offset + 0.005;
            wait_decisions(3);
            expect_flag(1'b0, "no trip 5 mV above the falling threshold");
            rail = falling_threshold(code) + offset - 0.005;
            wait_decisions(3);
            expect_flag(1'b1, "flag 5 mV below the falling threshold");
            rail = falling_threshold(code + 1) + offset - 0.005;
            wait_decisions(3);
            expect_flag(1'b1, "flag held 5 mV below the release point");
            rail = falling_threshold(code + 1) + offset + 0.005;
            wait_decisions(3);
            expect_flag(1'b0, "flag released 5 mV above the release point");
        end
        offset = 0.0;
    endtask

    // thr changed at every phase of a fast cycle and of a burst
    task automatic thr_change_tests;
        rail = 0.985;
        offset = 0.0;
        for (int step = 0; step < 24; step++) begin
            @(posedge clk);
            #(1.0 + 1.7 * step) thr = 3'((step * 5 + 3) % 8);
            repeat (1 + step % 3) @(posedge clk);
        end
        check_fast_cycles(3);
        for (int round = 0; round < 2; round++) begin
            if (round == 0) settle_slow(1'b0, 1);
            else begin
                @(negedge clk);
                #3.0 switch_clock(FastPeriod);
            end
            rail = 0.985;
            for (int phase = 0; phase < 8; phase++) begin
                oscillator(phase);
                burst_phase(phase);
                thr = 3'((phase * 3 + round + 1) % 8);
                wait_decisions(1);
            end
        end
        enter_fast;
        rail = rail_of("c");
    endtask

    // power-on reset at every phase of a burst and of a fast cycle
    task automatic reset_tests;
        for (int phase = 0; phase < 8; phase++) begin
            thr = 3'(phase);
            settle_slow(1'b0, phase);
            burst_phase(phase);
            por_n = 1'b0;
            #(500.0);
            #(3.0) por_n = 1'b1;
            run_pattern("ccc");
            expect_state(1'b0, 1'b1, "release after a reset in a burst");
        end
        enter_fast;
        for (int phase = 0; phase < 4; phase++) begin
            @(posedge clk);
            #(3.0 + 10.0 * phase) por_n = 1'b0;
            #(98.3) por_n = 1'b1;
            run_pattern("ccc");
            expect_state(1'b0, 1'b1, "release after a reset in fast mode");
        end
    endtask

    // random rail, code, mode, clock, oscillator and resets with a fixed seed
    // Inputs change between clk edges and the clock changes while low, as a clock mux would.
    integer seed = 20261221;
    int random_decisions = 0;

    function automatic real uniform();
        return ($random(seed) & 32'hffff) / 65536.0;
    endfunction

    task automatic between_edges;
        @(clk);
        #(1.0 + uniform() * (clk_period / 2.0 - 2.0));
    endtask

    task automatic random_run(input int steps);
        int action, decisions_before;
        decisions_before = valid_fast + valid_slow;
        for (int step = 0; step < steps; step++) begin
            action = ($random(seed) & 32'h7fffffff) % 100;
            if (action < 30) begin
                rail = falling_threshold(thr) + offset - 0.040 + 0.100 * uniform();
            end else if (action < 40) begin
                between_edges;
                thr = $random(seed);
            end else if (action < 55) begin
                between_edges;
                fast = !fast;
            end else if (action < 65) begin
                @(negedge clk);
                #(1.0 + uniform() * (clk_period / 2.0 - 2.0));
                switch_clock(clk_period == SlowPeriod ? FastPeriod : SlowPeriod);
            end else if (action < 70) begin
                between_edges;
                fast = !fast;
                #(10.0 + 190.0 * uniform()) fast = !fast;
            end else if (action < 75) begin
                oscillator($random(seed) & 3);
            end else if (action < 77) begin
                between_edges;
                por_n = 1'b0;
                between_edges;
                por_n = 1'b1;
            end else if (action < 80) begin
                offset = 0.015 * (2.0 * uniform() - 1.0);
            end
            #(uniform() * (clk_period == SlowPeriod ? 80000.0 : 3000.0));
        end
        random_decisions = valid_fast + valid_slow - decisions_before;
    endtask

    // scenarios
    initial begin : scenarios
        #1.0 por_n = 1'b0;
        #0.5 started = 1'b1;

        power_on_tests;
        oscillator(1);
        confirmation_tests(1'b0);
        oscillator(2);
        confirmation_tests(1'b1);
        tap_tests;
        thr_change_tests;

        for (int kind = 0; kind < 6; kind++) begin
            for (int phase = 0; phase < 8; phase++) begin
                for (int high = 0; high < 2; high++) begin
                    oscillator(kind + phase + high);
                    thr = 3'((kind * 3 + phase + high) % 8);
                    offset = 0.004 * ((kind + phase) % 3) - 0.004;
                    mode_change(kind, phase, high != 0);
                end
            end
        end

        reset_tests;
        random_run(2000);

        // normal operation after the random run
        offset = 0.0;
        if (fast !== 1'b1) enter_fast;
        run_pattern("ccc");
        expect_state(1'b0, 1'b1, "fast conversions after the random run");
        settle_slow(1'b1, 0);
        settle_slow(1'b0, 0);

        // coverage
        check(valid_slow >= 1000, $sformatf("slow decisions (%0d)", valid_slow));
        check(valid_fast >= 1000, $sformatf("fast decisions (%0d)", valid_fast));
        check(warm_strobes >= 250, $sformatf("warm-up strobes (%0d)", warm_strobes));
        check(flag_rises >= 150 && flag_falls >= 150,
              $sformatf("flag moves (%0d up, %0d down)", flag_rises, flag_falls));
        check(releases >= 16, $sformatf("reset releases (%0d)", releases));
        check(changes == 96, $sformatf("mode and clock changes (%0d)", changes));
        check(bursts >= 1000, $sformatf("bursts (%0d)", bursts));
        check(random_decisions >= 1000, $sformatf("decisions in the random run (%0d)", random_decisions));

        $display("decisions: %0d slow, %0d fast, %0d in the random run; %0d warm-up strobes; %0d bursts",
                 valid_slow, valid_fast, random_decisions, warm_strobes, bursts);
        $display("flag: %0d rises, %0d falls, %0d reset releases", flag_rises, flag_falls, releases);
        $display("headsag_ctrl bench: checks %0d failures %0d", checks, failures);
        $finish;
    end

    initial begin : time_limit
        #(TimeLimit);
        check(1'b0, "the bench ends within its time limit");
        $display("headsag_ctrl bench: checks %0d failures %0d", checks, failures);
        $finish;
    end

endmodule

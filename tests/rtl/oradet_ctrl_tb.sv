// ORADET control logic testbench
`timescale 1ps/1ps

module oradet_ctrl_tb;

    localparam int HALF_PERIOD = 806;
    localparam int DONE_LIMIT  = 176;
    localparam int WAKE_WAIT   = 64;
    localparam int SLOT        = 16;

    // Cycles from release pulse n-1 to pulse n
    function automatic int release_gap(input int n);
        case (n)
            1:       return 8*SLOT;
            2:       return 4*SLOT;
            3:       return 2*SLOT;
            default: return SLOT;
        endcase
    endfunction

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       decision;
    logic       damp;
    logic       step_en = 1'b1;
    logic       sleep = 1'b0;
    logic [3:0] trim;
    logic       step_on;
    logic       arm;
    logic [6:0] seg_release;
    logic       done;
    logic       precharge_n;

    oradet_ctrl dut (
        .clk(clk), .rst_n(rst_n), .decision(decision), .damp(damp),
        .step_en(step_en), .sleep(sleep), .trim(trim), .step_on(step_on),
        .arm(arm), .seg_release(seg_release), .done(done),
        .precharge_n(precharge_n)
    );

    always #HALF_PERIOD clk = !clk;

    int cycle = 0;
    always @(posedge clk) cycle <= cycle + 1;

    int failures = 0;
    int unknown_outputs = 0;

    task automatic check(input logic condition, input string message);
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL at cycle %0d: %s", cycle, message);
        end
    endtask

    // Synthetic sensor
    // In calibration decision = trim > threshold, either as a level or as
    // one-cycle pulses every 8 cycles. Otherwise the bench drives it. Sleep
    // forces it low, or unknown when sleep_unknown is set.
    int   threshold = 8;
    logic model_on = 1'b0;
    logic sparse = 1'b0;
    logic sparse_slot = 1'b0;
    logic forced = 1'b0;
    logic sleep_unknown = 1'b0;

    always @(posedge clk) sparse_slot <= (cycle % 8) == 2;

    always @* begin
        if (sleep === 1'b1)
            decision = sleep_unknown ? 1'bx : 1'b0;
        else if (model_on)
            decision = (trim > threshold) && (!sparse || sparse_slot);
        else
            decision = forced;
    end

    // Hold latches of the seven dynamic segments
    // Set-dominant: decision sets every latch while armed, and sleep sets
    // them all; a release line clears its own. stuck_once makes segment 3
    // ignore its next release pulse.
    logic [6:0] latch;
    logic       stuck_once = 1'b0;

    always @(decision or arm or seg_release or sleep) begin
        for (int k = 0; k < 7; k++)
            if (sleep === 1'b1 || (decision === 1'b1 && arm === 1'b1))
                latch[k] = 1'b1;
            else if (seg_release[k] === 1'b1 && !(stuck_once && k == 3))
                latch[k] = 1'b0;
    end

    always @(negedge seg_release[3]) stuck_once = 1'b0;

    assign #150 damp = |latch;

    // Record outputs between edges
    logic       watching_unknown = 1'b0;
    logic [5:0] unknown_ports = '0;
    logic [6:0] last_release = 7'h7F;
    logic       last_arm = 1'b0;
    int         pulse_count = 0;
    int         pulse_cycle [0:63];
    int         pulse_index [0:63];
    int         arm_rise_cycle = -1;
    int         arm_fall_cycle = -1;
    int         step_rise_cycle = -1;
    int         precharge_low = 0;
    int         precharge_run = 0;
    int         precharge_rise_cycle = -1;
    logic       last_precharge_n = 1'b1;

    // Time each precharge
    always @(negedge clk) begin
        if (precharge_n === 1'b0)
            precharge_low++;
        if (precharge_n === 1'b1 && last_precharge_n === 1'b0) begin
            precharge_run = precharge_low;
            precharge_rise_cycle = cycle;
        end
        if (precharge_n === 1'b1)
            precharge_low = 0;
        last_precharge_n = precharge_n;
    end
    logic       last_step_on = 1'b0;

    always @(negedge clk) begin
        if (watching_unknown) begin
            logic [5:0] now_unknown;
            now_unknown = {(^trim) === 1'bx, step_on === 1'bx || step_on === 1'bz,
                           arm === 1'bx || arm === 1'bz, (^seg_release) === 1'bx,
                           done === 1'bx || done === 1'bz,
                           precharge_n === 1'bx || precharge_n === 1'bz};
            if ((now_unknown & ~unknown_ports) != 0) begin
                unknown_ports |= now_unknown;
                $display("FAIL at cycle %0d: unknown output (trim %b step_on %b arm %b release %b done %b)",
                         cycle, trim, step_on, arm, seg_release, done);
                failures++;
            end
        end

        if (seg_release !== 7'h7F && seg_release !== 7'h00 && (^seg_release) !== 1'bx) begin
            check($countones(seg_release) == 1, $sformatf("several release lines high: %b", seg_release));
            check(seg_release !== last_release, "release pulse longer than one cycle");
            if (pulse_count < 64) begin
                pulse_cycle[pulse_count] = cycle;
                pulse_index[pulse_count] = $clog2(seg_release);
            end
            pulse_count++;
        end
        last_release = seg_release;

        if (arm === 1'b1 && last_arm === 1'b0) arm_rise_cycle = cycle;
        if (arm === 1'b0 && last_arm === 1'b1) arm_fall_cycle = cycle;
        last_arm = arm;

        if (step_on === 1'b1 && last_step_on !== 1'b1) step_rise_cycle = cycle;
        last_step_on = step_on;
    end

    // Bench steps
    int release_cycle;
    int longest_search = 0;

    function automatic int search_code(input int index);
        case (index)
            0:       return 0;
            1:       return 3;
            2:       return 7;
            3:       return 8;
            4:       return 12;
            default: return 15;
        endcase
    endfunction

    task automatic start_calibration(input int code, input logic sparse_pulses, input logic step_enable);
        threshold = code;
        sparse    = sparse_pulses;
        step_en   = step_enable;
        model_on  = 1'b1;
        @(posedge clk) #200 rst_n = 1'b0;
        repeat (4) @(posedge clk);
        #400 rst_n = 1'b1;
        release_cycle = cycle;
    endtask

    task automatic wait_done(input int limit, output int cycles);
        cycles = -1;
        for (int n = 0; n < limit; n++) begin
            @(negedge clk);
            if (done === 1'b1) begin
                cycles = cycle - release_cycle;
                return;
            end
            check(arm === 1'b0, "arm high before done");
        end
    endtask

    task automatic pulse_decision(input int cycles);
        @(negedge clk) forced = 1'b1;
        repeat (cycles) @(negedge clk);
        forced = 1'b0;
    endtask

    task automatic arm_drop_cycles(input logic after_decision, output int cycles);
        int start;
        if (after_decision)
            wait (decision === 1'b1);
        start = cycle;
        cycles = -1;
        for (int n = 0; n < 8; n++) begin
            @(negedge clk);
            if (arm === 1'b0) begin
                cycles = cycle - start;
                return;
            end
        end
    endtask

    // Check that the precharge holds through the start of the wake wait
    task automatic hold_precharge_on_wake(input int cycles, input string label);
        int released;
        released = 0;
        for (int n = 0; n < cycles; n++) begin
            @(negedge clk);
            if (precharge_n !== 1'b0) released++;
        end
        check(released == 0,
              $sformatf("%s: precharge off in %0d of the first %0d wake cycles", label, released, cycles));
    endtask

    task automatic wait_idle(input int limit);
        int quiet;
        quiet = 0;
        for (int n = 0; n < limit && quiet < 48; n++) begin
            @(negedge clk);
            if (seg_release === 7'h00 && arm === 1'b1 && damp === 1'b0) quiet++;
            else quiet = 0;
        end
        check(quiet >= 48, "sequencer did not return to idle with arm high");
    endtask

    // Check k pulses from first, in order 0..6, with the release gaps
    task automatic check_pulse_train(input int first, input int count, input string label);
        check(pulse_count >= first + count,
              $sformatf("%s: %0d release pulses, expected %0d", label, pulse_count - first, count));
        for (int n = first; n < first + count && n < pulse_count && n < 64; n++) begin
            check(pulse_index[n] == (n - first) % 7,
                  $sformatf("%s: pulse %0d released segment %0d", label, n - first, pulse_index[n]));
            if (n > first && (n - first) % 7 != 0)
                check(pulse_cycle[n] - pulse_cycle[n - 1] == release_gap((n - first) % 7),
                      $sformatf("%s: pulses %0d and %0d %0d cycles apart", label, (n - first - 1) % 7,
                                (n - first) % 7, pulse_cycle[n] - pulse_cycle[n - 1]));
        end
    endtask

    task automatic calibrate(input int code, input logic sparse_pulses, input logic step_enable,
                             output int cycles);
        start_calibration(code, sparse_pulses, step_enable);
        wait_done(300, cycles);
        check(cycles > 0 && cycles <= DONE_LIMIT,
              $sformatf("done %0d cycles after reset, limit %0d", cycles, DONE_LIMIT));
        check(trim == code, $sformatf("threshold %0d gave trim %0d", code, trim));
        check(step_on === step_enable, $sformatf("step_on %b with step_en %b", step_on, step_enable));
        check(seg_release === 7'h00, "release lines not low after done");
        check(arm === 1'b1, "arm low after done");
        if (step_enable)
            check(step_rise_cycle > release_cycle && cycle - step_rise_cycle >= 8,
                  $sformatf("arm %0d cycles after step_on", cycle - step_rise_cycle));
        model_on = 1'b0;
    endtask

    initial begin
        int cycles;
        int drop;
        int first;
        int quiet_start;

        decision = 1'b0;

        // Reset test
        $display("reset test");
        #100 rst_n = 1'b0;
        #1;
        watching_unknown = 1'b1;
        check({trim, step_on, arm, seg_release, done, precharge_n} === {4'b1000, 1'b0, 1'b0, 7'h7F, 1'b0, 1'b1},
              $sformatf("reset values: trim %b step_on %b arm %b release %b done %b precharge_n %b",
                        trim, step_on, arm, seg_release, done, precharge_n));
        repeat (4) @(posedge clk);

        // Search against the synthetic sensor
        // Threshold 7 uses pulsed decisions, and threshold 8 runs with the step disabled.
        for (int n = 0; n < 6; n++) begin
            int code;
            code = search_code(n);
            calibrate(code, code == 7, code != 8, cycles);
            $display("search threshold %0d: trim %0d, done after %0d cycles", code, trim, cycles);
            check(precharge_run >= 15 && precharge_run <= 17 && precharge_n === 1'b1,
                  $sformatf("start-up precharge of %0d cycles", precharge_run));
            if (cycles > longest_search) longest_search = cycles;
        end
        $display("done_cycles = %0d", longest_search);

        // Release after a seen decision
        $display("release sequence");
        calibrate(8, 1'b0, 1'b1, cycles);
        repeat (10) @(negedge clk);
        first = pulse_count;
        fork
            pulse_decision(4);
            arm_drop_cycles(1'b1, drop);
        join
        check(drop >= 0 && drop <= 3, $sformatf("arm dropped %0d cycles after decision", drop));
        check(latch === 7'h7F, "decision did not switch every segment off");
        quiet_start = cycle;
        wait_idle(400);
        check_pulse_train(first, 7, "release");
        if (pulse_count > first) begin
            $display("arm dropped after %0d cycles, first release %0d cycles after the decision fell",
                     drop, pulse_cycle[first] - quiet_start);
            check(pulse_cycle[first] - quiet_start >= SLOT && pulse_cycle[first] - quiet_start <= SLOT + 4,
                  $sformatf("first release %0d cycles after the decision fell", pulse_cycle[first] - quiet_start));
            check(arm_rise_cycle == pulse_cycle[first], "arm did not return with the first release pulse");
        end
        check(pulse_count == first + 7, "extra release pulses");
        check(latch === 7'h00, "segments left off after the release");
        if (pulse_count >= first + 7)
            $display("release_cycles = %0d", pulse_cycle[first + 6] - quiet_start);

        // Decision during the quiet wait restarts it
        $display("quiet wait restart");
        first = pulse_count;
        pulse_decision(2);
        repeat (10) @(negedge clk);
        check(pulse_count == first, "release pulse during the quiet wait");
        pulse_decision(2);
        quiet_start = cycle;
        wait_idle(400);
        check_pulse_train(first, 7, "restarted wait");
        if (pulse_count > first)
            check(pulse_cycle[first] - quiet_start >= SLOT,
                  $sformatf("first release %0d cycles after the second decision", pulse_cycle[first] - quiet_start));

        // Decision in the middle of the release
        $display("decision during release");
        first = pulse_count;
        pulse_decision(3);
        wait (pulse_count == first + 3);
        @(negedge clk);
        check(arm === 1'b1, "arm low while segments are back");
        check(latch === 7'h78, $sformatf("latches %b after three releases", latch));
        fork
            pulse_decision(2);
            arm_drop_cycles(1'b1, drop);
        join
        check(drop >= 0 && drop <= 3, $sformatf("arm dropped %0d cycles after the second decision", drop));
        check(latch === 7'h7F, "second decision did not switch every segment off");
        quiet_start = cycle;
        wait (pulse_count == first + 4);
        check(pulse_index[first + 3] == 0, "release did not restart from segment 0");
        check(pulse_cycle[first + 3] - quiet_start >= SLOT, "restarted release came early");
        fork
            begin
                wait_idle(400);
            end
            begin
                while (pulse_count < first + 10) begin
                    @(negedge clk);
                    if (pulse_count > first + 3 && pulse_count < first + 10)
                        check(arm === 1'b1, "arm low during the release");
                end
            end
        join
        check_pulse_train(first + 3, 7, "restarted release");

        // Decision in the long gap after the first release
        $display("decision in the first gap");
        first = pulse_count;
        pulse_decision(2);
        wait (pulse_count == first + 1);
        repeat (50) @(negedge clk);
        check(latch === 7'h7E, $sformatf("latches %b in the first gap", latch));
        check(arm === 1'b1, "arm low in the first gap");
        fork
            pulse_decision(2);
            arm_drop_cycles(1'b1, drop);
        join
        check(drop >= 0 && drop <= 3, $sformatf("arm dropped %0d cycles after a decision in the gap", drop));
        check(latch === 7'h7F, "decision in the gap did not switch every segment off");
        quiet_start = cycle;
        wait (pulse_count == first + 2);
        check(pulse_index[first + 1] == 0, "release did not restart from segment 0 after the gap");
        check(pulse_cycle[first + 1] - quiet_start >= SLOT && pulse_cycle[first + 1] - quiet_start <= SLOT + 4,
              $sformatf("restarted release %0d cycles after the decision in the gap",
                        pulse_cycle[first + 1] - quiet_start));
        wait_idle(600);
        check_pulse_train(first + 1, 7, "release after the gap");
        check(pulse_count == first + 8, $sformatf("%0d pulses around the gap", pulse_count - first));

        // Short decision that the synchroniser misses
        $display("short damp pulse");
        first = pulse_count;
        @(posedge clk) #500 forced = 1'b1;
        #150 forced = 1'b0;
        check(latch === 7'h7F, "short decision did not set the latches");
        quiet_start = cycle;
        arm_drop_cycles(1'b0, drop);
        check(drop >= 0 && drop <= 4, $sformatf("arm dropped %0d cycles after damp", drop));
        wait_idle(400);
        check_pulse_train(first, 7, "damp only");
        if (pulse_count > first)
            check(pulse_cycle[first] - quiet_start >= SLOT + 2,
                  $sformatf("first release %0d cycles after damp", pulse_cycle[first] - quiet_start));
        check(pulse_count == first + 7, "extra pulses after damp only");

        // Damp still high after the last pulse
        $display("damp after the last pulse");
        first = pulse_count;
        stuck_once = 1'b1;
        pulse_decision(2);
        wait_idle(800);
        check_pulse_train(first, 14, "repeated release");
        check(pulse_count == first + 14, $sformatf("%0d pulses with a stuck latch", pulse_count - first));

        // Sleep after calibration, decision unknown
        $display("sleep and wake after calibration");
        first = pulse_count;
        sleep_unknown = 1'b1;
        @(negedge clk) sleep = 1'b1;
        repeat (4) @(negedge clk);
        check(arm === 1'b0 && seg_release === 7'h00, "arm or release high in sleep");
        check(precharge_n === 1'b0, "no precharge in sleep");
        repeat (150) begin
            @(negedge clk);
            check(trim == 8 && done === 1'b1 && step_on === 1'b1, "trim, done or step_on lost in sleep");
            check(arm === 1'b0, "arm high in sleep");
        end
        sleep = 1'b0;
        sleep_unknown = 1'b0;
        quiet_start = cycle;
        hold_precharge_on_wake(38, "wake after calibration");
        wait_idle(600);
        check_pulse_train(first, 7, "wake");
        if (pulse_count > first) begin
            $display("first release %0d cycles after wake", pulse_cycle[first] - quiet_start);
            check(pulse_cycle[first] - quiet_start >= WAKE_WAIT + SLOT,
                  $sformatf("first release %0d cycles after wake", pulse_cycle[first] - quiet_start));
            check(arm_rise_cycle == pulse_cycle[first], "arm did not return with the first release after wake");
            check(precharge_rise_cycle - quiet_start >= 38 && precharge_rise_cycle - quiet_start <= 44,
                  $sformatf("precharge ended %0d cycles after wake", precharge_rise_cycle - quiet_start));
            check(arm_rise_cycle - precharge_rise_cycle >= 36,
                  $sformatf("arm %0d cycles after precharge", arm_rise_cycle - precharge_rise_cycle));
        end
        check(trim == 8 && done === 1'b1, "trim or done lost over sleep");
        repeat (200) @(negedge clk);
        check(pulse_count == first + 7, $sformatf("%0d release pulses after wake", pulse_count - first));

        // Decision while the rail recovers from sleep
        // A decision in the first three blocks of the wake wait leaves the
        // precharge at 40 cycles, and a later one holds it for 16 cycles more.
        for (int n = 0; n < 2; n++) begin
            int decision_start;
            int decision_end;
            decision_start = (n == 0) ? 5 : 20;
            decision_end   = (n == 0) ? 15 : 50;
            $display("decision in wake cycles %0d to %0d", decision_start, decision_end);
            first = pulse_count;
            @(negedge clk) sleep = 1'b1;
            repeat (100) @(negedge clk);
            sleep = 1'b0;
            quiet_start = cycle;
            repeat (decision_start) @(negedge clk);
            forced = 1'b1;
            repeat (decision_end - decision_start) @(negedge clk);
            forced = 1'b0;
            wait_idle(700);
            check_pulse_train(first, 7, "wake after a decision");
            $display("precharge ended %0d cycles after wake, arm %0d cycles later",
                     precharge_rise_cycle - quiet_start, arm_rise_cycle - precharge_rise_cycle);
            if (n == 0)
                check(precharge_rise_cycle - quiet_start >= 38 && precharge_rise_cycle - quiet_start <= 44,
                      $sformatf("precharge ended %0d cycles after wake", precharge_rise_cycle - quiet_start));
            else
                check(precharge_rise_cycle - quiet_start - decision_end >= 16
                      && precharge_rise_cycle - quiet_start - decision_end <= 22,
                      $sformatf("precharge ended %0d cycles after the decision fell",
                                precharge_rise_cycle - quiet_start - decision_end));
            check(arm_rise_cycle - precharge_rise_cycle >= 36,
                  $sformatf("arm %0d cycles after precharge", arm_rise_cycle - precharge_rise_cycle));
            check(pulse_count == first + 7, $sformatf("%0d release pulses after wake", pulse_count - first));
            check(latch === 7'h00 && trim == 8 && done === 1'b1, "segments, trim or done wrong after wake");
        end

        // Sleep during the search
        $display("sleep during the search");
        start_calibration(5, 1'b0, 1'b1);
        repeat (90) @(negedge clk);
        sleep = 1'b1;
        repeat (6) @(negedge clk);
        check(trim == 4'b1000 && done === 1'b0 && step_on === 1'b0, $sformatf("search kept in sleep, trim %b", trim));
        check(seg_release === 7'h00, "release lines high in sleep");
        repeat (100) @(negedge clk);
        check(trim == 4'b1000 && done === 1'b0, "search ran in sleep");
        sleep = 1'b0;
        release_cycle = cycle;
        hold_precharge_on_wake(38, "wake during the search");
        repeat (WAKE_WAIT - 38) @(negedge clk);
        check(seg_release === 7'h00 && trim == 4'b1000, "search restarted before the wake wait");
        repeat (6) @(negedge clk);
        check(seg_release === 7'h7F, "segments not released for the search after wake");
        wait_done(300, cycles);
        check(cycles > 0 && cycles <= WAKE_WAIT + DONE_LIMIT + 4, $sformatf("done %0d cycles after wake", cycles));
        check(trim == 5, $sformatf("search after wake gave trim %0d", trim));
        model_on = 1'b0;

        // Sleep while settling
        $display("sleep while settling");
        start_calibration(11, 1'b0, 1'b1);
        @(posedge step_on);
        @(negedge clk) sleep = 1'b1;
        repeat (20) @(negedge clk);
        check(done === 1'b0 && step_on === 1'b0 && trim == 4'b1000, "settling search kept in sleep");
        sleep = 1'b0;
        release_cycle = cycle;
        hold_precharge_on_wake(38, "wake while settling");
        wait_done(400 - 38, cycles);
        check(trim == 11 && done === 1'b1, $sformatf("search after wake gave trim %0d", trim));
        model_on = 1'b0;

        // Reset released during sleep
        $display("reset released during sleep");
        threshold = 2;
        sparse = 1'b0;
        model_on = 1'b1;
        @(negedge clk) sleep = 1'b1;
        rst_n = 1'b0;
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        repeat (120) begin
            @(negedge clk);
            check(trim == 4'b1000 && done === 1'b0 && arm === 1'b0, "search ran during sleep after reset");
        end
        check(seg_release === 7'h00, "release lines high in sleep after reset");
        sleep = 1'b0;
        release_cycle = cycle;
        hold_precharge_on_wake(38, "wake after reset in sleep");
        wait_done(400 - 38, cycles);
        check(cycles > WAKE_WAIT && cycles <= WAKE_WAIT + DONE_LIMIT + 4,
              $sformatf("done %0d cycles after wake", cycles));
        check(trim == 2, $sformatf("search after wake gave trim %0d", trim));
        model_on = 1'b0;

        repeat (20) @(negedge clk);
        unknown_outputs = $countones(unknown_ports);
        $display("reset_unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #20_000_000;
        $display("FAIL: bench timed out");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule

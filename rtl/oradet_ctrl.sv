// ORADET control logic
`timescale 1ns/10ps

module oradet_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       decision,
    input  logic       damp,
    input  logic       step_en,
    input  logic       sleep,
    output logic [3:0] trim,
    output logic       step_on,
    output logic       arm,
    output logic [6:0] seg_release,
    output logic       done,
    output logic       precharge_n
);

    // Synchronise reset release
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // Synchronise decision, damp and sleep
    // These flops are cleared by rst_n, not reset_n, so that a sleep held
    // through reset is already seen in the first cycle after reset_n rises.
    logic [1:0] decision_sync;
    logic [1:0] damp_sync;
    logic [1:0] sleep_sync;
    logic       decided;
    logic       damped;
    logic       asleep;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            decision_sync <= 2'b00;
            damp_sync     <= 2'b00;
            sleep_sync    <= 2'b00;
        end else begin
            decision_sync <= {decision_sync[0], decision};
            damp_sync     <= {damp_sync[0], damp};
            sleep_sync    <= {sleep_sync[0], sleep};
        end

    assign decided = decision_sync[1];
    assign damped  = damp_sync[1];
    assign asleep  = sleep_sync[1];

    // Hold the state one-hot, with listening set while idle or releasing
    logic searching;
    logic settling;
    logic idle;
    logic releasing;
    logic listening;
    logic sleeping;
    logic waking;

    logic [7:0] tick;
    logic [7:0] block;
    logic       timer_hold;
    logic [7:0] quiet;
    logic       quiet_restart;
    logic       quiet_clear;
    logic [6:0] rounds;

    logic step_end_soon;
    logic settle_end_soon;
    logic slot_end_soon;
    logic round_end_soon;
    logic wake_end_soon;
    logic step_end;
    logic last_step;
    logic settle_end;
    logic slot_pulse;
    logic round_pulse;
    logic last_slot;
    logic wake_search;
    logic wake_release;
    logic wake_hold;

    logic [3:0] probe;
    logic [3:0] judge;
    logic       ahead;
    logic       discard;
    logic [7:0] slot;
    logic       hold_lines;

    // Hold the wake precharge while the VDL is ahead
    // On a collapsed rail the precharge switches hold the CDL only once the
    // rail is back, so the VDL runs ahead while the rail recovers, up to
    // about 40 cycles after wake at ss_cold. A decision in blocks 3 and 4
    // returns the ring to block 3, which ends the precharge 16 cycles after
    // the decision falls. The hold is not registered, so that it reaches the
    // ring in the last cycle of block 4, and it waits for done because the
    // search itself handles a decision that stays high at mid code.
    assign wake_hold = waking & done & decided & (block[3] | block[4]);

    // Count search, settle and wake phases in 8-cycle blocks
    // Both rings are one-hot. A search step lasts 5 blocks, settling 1 block
    // and wake at least 8 blocks.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            tick  <= 8'd1;
            block <= 8'd1;
        end else if (timer_hold) begin
            tick  <= 8'd1;
            block <= 8'd1;
        end else if (wake_hold) begin
            tick  <= 8'd1;
            block <= 8'b0000_1000;
        end else begin
            tick <= {tick[6:0], tick[7]};
            if (tick[7])
                block <= {block[6:0], block[7]};
        end

    // Count release rounds of 16 cycles
    // quiet is a Johnson counter, so that its clear, which a decision must
    // reach in one cycle, loads only eight flops. A decision, or a damp with
    // no decision seen, restarts the quiet wait. A release slot lasts one or
    // more rounds, and rounds holds those still to run in the current slot.
    assign quiet_clear = quiet_restart | (decided & listening) | (damped & idle);

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)         quiet <= 8'd0;
        else if (quiet_clear) quiet <= 8'd0;
        else                  quiet <= {quiet[6:0], !quiet[7]};

    // Decode phase ends two cycles ahead
    // The *_soon flags are high in the next-to-last cycle of a phase and the
    // end flags in its last cycle. Each is a registered AND of a few flops.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            step_end_soon   <= 1'b0;
            settle_end_soon <= 1'b0;
            slot_end_soon   <= 1'b0;
            round_end_soon  <= 1'b0;
            wake_end_soon   <= 1'b0;
        end else begin
            step_end_soon   <= tick[5] & block[4] & searching & !asleep;
            settle_end_soon <= tick[5] & block[0] & settling  & !asleep;
            slot_end_soon   <= quiet[5] & !quiet[4] & releasing & !asleep & !decided & !rounds[0];
            round_end_soon  <= quiet[5] & !quiet[4] & releasing & !asleep & !decided & rounds[0];
            wake_end_soon   <= tick[5] & block[7] & waking    & !asleep;
        end

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            step_end      <= 1'b0;
            last_step     <= 1'b0;
            settle_end    <= 1'b0;
            slot_pulse    <= 1'b0;
            round_pulse   <= 1'b0;
            last_slot     <= 1'b0;
            wake_search   <= 1'b0;
            wake_release  <= 1'b0;
            timer_hold    <= 1'b0;
            quiet_restart <= 1'b0;
        end else begin
            step_end      <= step_end_soon & !asleep;
            last_step     <= step_end_soon & !asleep & probe[0];
            settle_end    <= settle_end_soon & !asleep;
            slot_pulse    <= slot_end_soon & !asleep & !decided & !slot[7];
            round_pulse   <= round_end_soon & !asleep & !decided;
            last_slot     <= slot_end_soon & !asleep & !decided & slot[7];
            wake_search   <= wake_end_soon & !asleep & !done;
            wake_release  <= wake_end_soon & !asleep & done;
            timer_hold    <= asleep | step_end_soon | settle_end_soon | wake_end_soon;
            quiet_restart <= !asleep & (((slot_end_soon | round_end_soon) & !decided)
                                        | (wake_end_soon & done));
        end

    // Collect the verdict over the last block of each step
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) ahead <= 1'b0;
        else          ahead <= searching & block[4] & !asleep & (ahead | decided);

    // Step the probe and judge its bit one cycle after the step ends
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            probe <= 4'b1000;
            judge <= 4'b0000;
        end else begin
            judge <= {4{step_end}} & probe;
            if (wake_search)
                probe <= 4'b1000;
            else if (step_end)
                probe <= probe >> 1;
        end

    // Discard an unfinished search in sleep
    // The sensor forces decision low in sleep, which a running search
    // would store as code 15. The discard lands one cycle after sleep.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) discard <= 1'b0;
        else          discard <= asleep & !done;

    // Clear the judged bit when VDL was ahead, and try the next bit
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)     trim <= 4'b1000;
        else if (discard) trim <= 4'b1000;
        else              trim <= (judge & {4{!ahead}}) | (~judge & trim) | (judge >> 1);

    // Switch the step in with the last trial
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)     step_on <= 1'b0;
        else if (discard) step_on <= 1'b0;
        else              step_on <= step_on | (last_step & step_en);

    // Move between states
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            searching <= 1'b1;
            settling  <= 1'b0;
            idle      <= 1'b0;
            releasing <= 1'b0;
            listening <= 1'b0;
            sleeping  <= 1'b0;
            waking    <= 1'b0;
        end else begin
            searching <= !asleep & ((searching & !last_step) | wake_search);
            settling  <= !asleep & (last_step | (settling & !settle_end));
            idle      <= !asleep & (settle_end | last_slot | (idle & !decided & !damped));
            releasing <= !asleep & (wake_release | (idle & (decided | damped))
                                    | (releasing & !last_slot));
            listening <= !asleep & (settle_end | wake_release | listening);
            sleeping  <= asleep;
            waking    <= !asleep & (sleeping | (waking & !wake_search & !wake_release));
        end

    // Flag the end of calibration
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) done <= 1'b0;
        else          done <= done | (settle_end & !asleep);

    // Step the release slot
    // slot[k] marks the segment released at the next slot end, and slot[7]
    // the last slot, which checks that damp has fallen.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            slot <= 8'd1;
        else if (!releasing || decided)
            slot <= 8'd1;
        else if (slot_pulse)
            slot <= slot << 1;

    // Lengthen the first release slots
    // The first releases lift the rail most, so the gaps before releases 1,
    // 2 and 3 last 8, 4 and 2 rounds, about one on-ramp of the segment
    // before, and the later gaps one round. The load follows the slot that
    // is ending.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            rounds <= 7'b0000000;
        else if (!releasing || decided)
            rounds <= 7'b0000000;
        else if (slot_pulse)
            rounds <= ({7{slot[0]}} & 7'b1111111) | ({7{slot[1]}} & 7'b0000111)
                    | ({7{slot[2]}} & 7'b0000001);
        else if (round_pulse)
            rounds <= rounds >> 1;

    // Drive the release lines
    // Every line is held high from reset until calibration ends, so that all
    // segments stay on, and low in sleep, so that the driver keeps them off.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) hold_lines <= 1'b1;
        else          hold_lines <= !asleep & (wake_search | (hold_lines & !settle_end_soon));

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            seg_release <= 7'h7F;
        else
            seg_release <= {7{!asleep}} & ({7{hold_lines}} | (slot[6:0] & {7{slot_pulse & !decided}}));

    // Arm the hold latches
    // arm drops while every segment is off, and returns with the first
    // release pulse so that a decision during the release switches every
    // segment off again.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            arm <= 1'b0;
        else
            arm <= !asleep & !(decided & listening) & !(damped & idle)
                 & (arm | settle_end | slot_pulse);

    // Precharge the filters
    // The filter nodes are held at the rail for the first two blocks of the
    // first search step, in sleep and for at least the first five blocks of
    // the wake wait, so the search and the release never start on filters
    // still charging. Precharge stays off in reset, so that a reset can hold
    // mid code with the step bypassed on settled filters for the offset test.
    // The sleeping term covers the cycle between asleep falling and waking
    // rising, which would otherwise release the filters for one cycle on the
    // collapsed rail.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            precharge_n <= 1'b1;
        else
            precharge_n <= !(asleep | sleeping | (searching & probe[3] & (block[0] | block[1]))
                             | (waking & (block[0] | block[1] | block[2] | block[3] | block[4])));

endmodule

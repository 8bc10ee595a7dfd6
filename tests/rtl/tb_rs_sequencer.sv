`timescale 1ps/1ps

module tb_rs_sequencer;

    localparam int TICK_PS = 2000;

    logic tick = 1'b0;
    logic en_sync = 1'b0;
    logic rst_n = 1'b0;
    logic fast = 1'b1;
    logic pd_int, charge, reset_cm, reset_dm_req, neutral_req, ready, fast_q;

    int passed = 0;
    int failed = 0;

    rs_sequencer dut (
        .tick(tick), .en_sync(en_sync), .rst_n(rst_n), .fast(fast),
        .pd_int(pd_int), .charge(charge), .reset_cm(reset_cm),
        .reset_dm_req(reset_dm_req), .neutral_req(neutral_req),
        .ready(ready), .fast_q(fast_q)
    );

    always #(TICK_PS / 2) tick = ~tick;

    // reference model: the state follows from the tick edges counted since release
    int  ref_edges = 0;
    logic ref_fast = 1'b0;

    always @(posedge tick or negedge en_sync or negedge rst_n) begin
        if (!en_sync || !rst_n) begin
            ref_edges = 0;
            ref_fast  = 1'b0;
        end else begin
            if (ref_edges == 0)
                ref_fast = fast;
            ref_edges = ref_edges + 1;
        end
    end

    function automatic int ref_state(input int edges, input logic rng);
        int n_charge, n_settle;
        n_charge = rng ? dut.CHARGE_FAST : dut.CHARGE_SLOW;
        n_settle = rng ? dut.SETTLE_FAST : dut.SETTLE_SLOW;
        if (edges < 2)                           return 0;
        if (edges < 2 + n_charge)                return 1;
        if (edges < 2 + n_charge + n_settle)     return 2;
        return 3;
    endfunction

    // pd charge reset_cm reset_dm_req neutral_req ready, per state
    function automatic logic [5:0] state_outputs(input int s);
        case (s)
            0:       return 6'b101110;
            1:       return 6'b011110;
            2:       return 6'b000110;
            default: return 6'b000001;
        endcase
    endfunction

    function automatic logic [5:0] outputs_now();
        return {pd_int, charge, reset_cm, reset_dm_req, neutral_req, ready};
    endfunction

    // Icarus returns 1 from $isunknown on a concatenation, so the reduction is used
    function automatic logic known_outputs();
        return (^{pd_int, charge, reset_cm, reset_dm_req, neutral_req, ready, fast_q}) !== 1'bx;
    endfunction

    task automatic check(input string what, input logic ok);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0t ps: %s (outputs %b, fast_q %b)", $time, what,
                     outputs_now(), fast_q);
        end
    endtask

    // compare against the reference shortly after every tick edge while enabled
    logic compare_on = 1'b0;
    int   mismatches = 0;
    always @(posedge tick) begin
        #10;
        if (compare_on) begin
            if (outputs_now() !== state_outputs(ref_state(ref_edges, ref_fast))
                || (ref_edges > 0 && fast_q !== ref_fast)) begin
                mismatches++;
                $display("mismatch at %0t ps: edge %0d outputs %b expected %b fast_q %b",
                         $time, ref_edges, outputs_now(),
                         state_outputs(ref_state(ref_edges, ref_fast)), fast_q);
            end
        end
    end

    // tick edges spent in each state after a release, measured on the outputs
    task automatic measure_wake(input logic rng, input string tag);
        int lengths[4];
        int s, previous, edges;
        lengths = '{0, 0, 0, 0};
        previous = 0;
        edges = 0;
        while (edges < 200 && !(ready === 1'b1 && lengths[3] >= 5)) begin
            @(posedge tick);
            #20;
            edges++;
            case (outputs_now())
                6'b101110: s = 0;
                6'b011110: s = 1;
                6'b000110: s = 2;
                6'b000001: s = 3;
                default:   s = -1;
            endcase
            check({tag, ": outputs form a table row"}, s >= 0);
            if (s < 0)
                break;
            check({tag, ": states never go back"}, s >= previous);
            previous = s;
            lengths[s]++;
        end
        check({tag, ": OFF holds one tick after release"}, lengths[0] == 1);
        check({tag, ": CHARGE length"}, lengths[1] == (rng ? dut.CHARGE_FAST : dut.CHARGE_SLOW));
        check({tag, ": SETTLE length"}, lengths[2] == (rng ? dut.SETTLE_FAST : dut.SETTLE_SLOW));
        check({tag, ": RUN reached"}, lengths[3] >= 5);
        check({tag, ": fast_q latched"}, fast_q === rng);
        $display("%s: OFF %0d, CHARGE %0d, SETTLE %0d ticks after release", tag,
                 lengths[0], lengths[1], lengths[2]);
    endtask

    task automatic release_between_edges();
        @(negedge tick);
        #300;
        en_sync = 1'b1;
    endtask

    initial begin
        // reset with the tick running
        rst_n = 1'b0;
        en_sync = 1'b0;
        repeat (3) @(posedge tick);
        #50;
        check("no unknown output in reset",
              known_outputs());
        check("reset gives OFF", outputs_now() === 6'b101110);
        rst_n = 1'b1;
        repeat (2) @(posedge tick);
        #50;
        check("OFF while en_sync is low", outputs_now() === 6'b101110);
        check("no unknown output after reset",
              known_outputs());
        compare_on = 1'b1;

        // fast range wake
        fast = 1'b1;
        release_between_edges();
        measure_wake(1'b1, "fast wake");

        // a range change while awake waits for the next wake
        fast = 1'b0;
        repeat (4) @(posedge tick);
        #20;
        check("fast change ignored while awake", fast_q === 1'b1 && ready === 1'b1);

        // en low acts at once, even between edges
        @(negedge tick);
        #200;
        en_sync = 1'b0;
        #1;
        check("en_sync low gives OFF at once", outputs_now() === 6'b101110);

        // slow range wake
        repeat (2) @(posedge tick);
        release_between_edges();
        measure_wake(1'b0, "slow wake");

        // en pulse shorter than a tick, in the high and in the low tick phase
        @(posedge tick);
        #300;
        en_sync = 1'b0;
        #1;
        check("short en pulse in high phase gives OFF", outputs_now() === 6'b101110);
        #400;
        en_sync = 1'b1;
        measure_wake(1'b0, "wake after short pulse, high phase");

        fast = 1'b1;
        @(negedge tick);
        #100;
        en_sync = 1'b0;
        #1;
        check("short en pulse in low phase gives OFF", outputs_now() === 6'b101110);
        #500;
        en_sync = 1'b1;
        measure_wake(1'b1, "wake after short pulse, low phase");

        // short pulse across a tick edge
        @(negedge tick);
        #(TICK_PS / 2 - 300);
        en_sync = 1'b0;
        #600;
        en_sync = 1'b1;
        measure_wake(1'b1, "wake after short pulse across an edge");

        // rst_n low pulse while awake
        @(negedge tick);
        #200;
        rst_n = 1'b0;
        #1;
        check("rst_n low gives OFF at once", outputs_now() === 6'b101110);
        #300;
        rst_n = 1'b1;
        measure_wake(1'b1, "wake after rst_n pulse");

        // en low in the middle of CHARGE and of SETTLE
        en_sync = 1'b0;
        repeat (2) @(posedge tick);
        release_between_edges();
        repeat (5) @(posedge tick);
        #20;
        check("in CHARGE before the abort", charge === 1'b1);
        en_sync = 1'b0;
        #1;
        check("abort in CHARGE gives OFF", outputs_now() === 6'b101110);
        repeat (2) @(posedge tick);
        release_between_edges();
        repeat (dut.CHARGE_FAST + 10) @(posedge tick);
        #20;
        check("in SETTLE before the abort", outputs_now() === 6'b000110);
        en_sync = 1'b0;
        #1;
        check("abort in SETTLE gives OFF", outputs_now() === 6'b101110);
        repeat (2) @(posedge tick);
        release_between_edges();
        measure_wake(1'b1, "wake after aborts");

        compare_on = 1'b0;
        check("outputs match the reference model at every tick", mismatches == 0);

        // $fatal would print after the closing line, so the Icarus task sets the exit code
        $display("%0d passed, %0d failed", passed, failed);
        $finish_and_return(failed != 0);
    end

    initial begin
        #(TICK_PS * 5000);
        $display("FAIL: time-out");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish_and_return(1);
    end

endmodule

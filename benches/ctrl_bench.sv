// =============================================================================
// ctrl_bench.sv: self-checking bench of sram_ctrl in the timed model
// =============================================================================

`timescale 1ns/1ps

module ctrl_bench;

    localparam real PERIOD_NS      = 10.0;
    localparam real T_WAKE_NS      = 6.25;
    localparam real T_RST_NS       = 2.0;
    localparam real RST_PULSE_NS   = 7.0;
    localparam real POWER_DOWN_NS  = 1000.0;
    localparam real PHASE_STEP_NS  = 0.5;
    localparam real ENTRY_DELAY_NS = 1.0;    // wake falls this long after an edge
    localparam real RESET_DELAY_NS = 1.0;    // rst_n falls this long after an edge
    localparam real EDGE_NS        = 0.01;   // margin around a timed change of dout
    localparam int  TRIM_CODE      = 2;      // benches/trim_codes.csv

    logic        clk   = 1'b0;
    logic        ce    = 1'b0;
    logic        we    = 1'b0;
    logic [3:0]  addr  = 4'd0;
    logic [15:0] din   = 16'd0;
    logic [1:0]  trim  = TRIM_CODE;
    logic        wake  = 1'b0;
    logic        rst_n = 1'b0;
    wire  [15:0] dout;
    wire         ready;

    sram16x16 #(
`include "timing.svh"
        .CORNER ("tt")
    ) dut (
        .clk   (clk),
        .ce    (ce),
        .we    (we),
        .addr  (addr),
        .din   (din),
        .trim  (trim),
        .wake  (wake),
        .rst_n (rst_n),
        .dout  (dout),
        .ready (ready)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    // =========================================================================
    // Reference and checks
    // =========================================================================
    logic [15:0] stored [16];      // what each word must hold
    bit          known  [16];      // cleared where a word may be lost
    logic [15:0] shown;            // what dout must show between reads
    bit          shown_known;
    integer      checks      = 0;
    integer      failures    = 0;
    integer      rule_breaks = 0;  // accesses that the pin rules forbid, on purpose
    real         wake_time   = 0.0;
    real         first_edge  = 0.0;    // first edge that t_wake allows
    real         last_rise   = 0.0;
    integer      seed        = 7;

    always @(posedge clk)
        last_rise = $realtime;

    task automatic check(input bit ok, input string what);
        checks = checks + 1;
        if (!ok) begin
            failures = failures + 1;
            $display("FAIL at %0.3f ns: %s", $realtime, what);
        end
    endtask

    function automatic logic [15:0] unique_word(input int address, input bit inverse);
        logic [3:0] nibble;
        nibble = address;
        unique_word = {nibble, ~nibble, nibble, ~nibble} ^ (inverse ? 16'hFFFF : 16'h0000);
    endfunction

    function automatic logic [15:0] noise();
        noise = $random(seed);
    endfunction

    // =========================================================================
    // Cycles
    // =========================================================================
    // Each cycle starts and ends at a falling edge, where the inputs change.

    task automatic cycle(input logic enable, input logic write, input int address, input logic [15:0] data);
        ce   = enable;
        we   = write;
        addr = address;
        din  = data;
        @(posedge clk);
        if (shown_known)
            check(dout === shown, $sformatf("dout %h held, expected %h", dout, shown));
        if (enable)
            check(ready === 1'b1, "ready low at an access edge");
        @(negedge clk);
        ce = 1'b0;
    endtask

    task automatic idle(input int count);
        repeat (count) cycle(1'b0, 1'b0, noise(), noise());
    endtask

    // an access at an edge where ready is low, which the pin rules forbid
    task automatic attempt(input logic write, input int address, input logic [15:0] data);
        ce   = 1'b1;
        we   = write;
        addr = address;
        din  = data;
        @(posedge clk);
        check(ready === 1'b0, "ready high at an attempted access");
        rule_breaks = rule_breaks + 1;
        @(negedge clk);
        ce = 1'b0;
    endtask

    task automatic write(input int address, input logic [15:0] data);
        cycle(1'b1, 1'b1, address, data);
        stored[address] = data;
        known[address]  = 1'b1;
    endtask

    // dout keeps its word until the access time, then shows the word read
    task automatic read(input int address);
        ce   = 1'b1;
        we   = 1'b0;
        addr = address;
        din  = noise();
        @(posedge clk);
        check(ready === 1'b1, "ready low at an access edge");
        #(dut.access_ns - EDGE_NS);
        if (shown_known && (!known[address] || stored[address] !== shown))
            check(dout === shown, $sformatf("dout %h moved ahead of the access time, expected %h", dout, shown));
        #(2 * EDGE_NS);
        if (known[address])
            check(dout === stored[address],
                  $sformatf("read of word %0d gave %h, expected %h", address, dout, stored[address]));
        shown       = dout;
        shown_known = known[address];
        @(negedge clk);
        ce = 1'b0;
    endtask

    task automatic read_all();
        for (int address = 0; address < 16; address++)
            read(address);
    endtask

    // =========================================================================
    // Power-down and wake
    // =========================================================================
    typedef enum {IDLE, DURING_READ, DURING_WRITE} entry_kind;

    // wake falls 2 ns after an idle edge or 2 ns into an access, the clock
    // keeps running, and the power-down lasts POWER_DOWN_NS
    task automatic power_down(input entry_kind kind, input int address);
        ce   = (kind != IDLE);
        we   = (kind == DURING_WRITE);
        addr = address;
        din  = ~stored[address];
        @(posedge clk);
        #(ENTRY_DELAY_NS);
        wake = 1'b0;
        if (kind == DURING_WRITE)
            known[address] = 1'b0;
        #(EDGE_NS);
        check(dout === 16'h0000 && ready === 1'b0, "dout or ready not low in power-down");
        @(negedge clk);
        ce = 1'b0;
        #(POWER_DOWN_NS);
        check(dout === 16'h0000 && ready === 1'b0, "dout or ready not low at the end of a power-down");
        shown       = 16'h0000;
        shown_known = 1'b1;
    endtask

    // wake rises offset_ns after a falling edge and ready must rise at
    // release; the task returns ahead of the first edge that t_wake allows,
    // at its falling edge where that is still to come
    task automatic wake_up(input real offset_ns);
        @(negedge clk);
        #(offset_ns);
        wake = 1'b1;
        wake_time  = $realtime;
        first_edge = last_rise + PERIOD_NS * $ceil((wake_time + T_WAKE_NS - last_rise) / PERIOD_NS);
        #(dut.T_RELEASE_NS - EDGE_NS);
        check(ready === 1'b0, "ready high ahead of release");
        #(2 * EDGE_NS);
        check(ready === 1'b1, "ready low after release");
        if ($realtime < first_edge - PERIOD_NS / 2)
            #(first_edge - PERIOD_NS / 2 - $realtime);
    endtask

    // the first access at the first legal edge, a read of a word that is not
    // 0 or a write read back at the next edge
    task automatic first_access(input int address, input bit is_read);
        real edge_time;
        edge_time = first_edge;
        check(edge_time - wake_time >= T_WAKE_NS && edge_time - wake_time < T_WAKE_NS + PERIOD_NS,
              "first access not at the first edge that t_wake allows");
        if (is_read) begin
            fork
                begin
                    #(wake_time + dut.wake_ns(edge_time - wake_time, PERIOD_NS) - $realtime - EDGE_NS);
                    check(dout === 16'h0000, "dout moved ahead of wake_ns");
                    #(2 * EDGE_NS);
                    check(dout === stored[address], "first read after wake not valid at wake_ns");
                end
            join_none
            read(address);
            check(last_rise == edge_time, "first read not at the first legal edge");
        end
        else begin
            write(address, unique_word(address, stored[address] == unique_word(address, 1'b0)));
            check(last_rise == edge_time, "first write not at the first legal edge");
            read(address);
        end
    endtask

    task automatic check_all_words();
        for (int address = 0; address < 16; address++)
            if (!known[address])
                write(address, unique_word(address, 1'b0));
        read_all();
    endtask

    // =========================================================================
    // Reset
    // =========================================================================
    // rst_n falls 1 ns into an access for the shortest pulse; the task
    // returns as rst_n rises, 2 ns ahead of an edge, the first that t_rst
    // allows
    task automatic reset_during(input bit is_write, input int address);
        ce   = 1'b1;
        we   = is_write;
        addr = address;
        din  = ~stored[address];
        @(posedge clk);
        #(RESET_DELAY_NS);
        rst_n = 1'b0;
        if (is_write)
            known[address] = 1'b0;
        #(EDGE_NS);
        check(ready === 1'b0, "ready high in reset");
        check(dout === 16'h0000, "dout not cleared by reset");
        shown       = 16'h0000;
        shown_known = 1'b1;
        @(negedge clk);
        ce = 1'b0;
        #(RST_PULSE_NS - (PERIOD_NS / 2 - RESET_DELAY_NS));
        rst_n = 1'b1;
    endtask

    // =========================================================================
    // Sequence
    // =========================================================================
    initial begin
        for (int address = 0; address < 16; address++) begin
            stored[address] = 'x;
            known[address]  = 1'b0;
        end
        shown       = 16'h0000;
        shown_known = 1'b1;

        // Power-up
        #(3 * PERIOD_NS);
        rst_n = 1'b1;
        wake_up(1.0);

        // Writes and reads in rising order, back to back
        for (int address = 0; address < 16; address++)
            write(address, unique_word(address, 1'b0));
        read_all();

        // Inverse words in falling order
        for (int address = 15; address >= 0; address--)
            write(address, unique_word(address, 1'b1));
        for (int address = 15; address >= 0; address--)
            read(address);

        // Each word read and at once overwritten, then read back
        for (int address = 0; address < 16; address++) begin
            read(address);
            write(address, unique_word(address, 1'b0));
            read(address);
        end

        // Alternating writes and reads of different words
        for (int address = 0; address < 16; address++) begin
            write(address, noise());
            read(15 - address);
        end
        read_all();

        // ce low, with we, address and data moving
        read(6);
        for (int count = 0; count < 8; count++)
            cycle(1'b0, 1'b1, noise(), noise());
        read_all();

        // Access while ready is low, in reset
        rst_n = 1'b0;
        shown = 16'h0000;
        attempt(1'b1, 3, ~stored[3]);
        attempt(1'b1, 0, ~stored[0]);
        attempt(1'b0, 4, noise());
        check(dout === 16'h0000, "a read in reset moved dout");
        rst_n = 1'b1;
        idle(1);
        read_all();

        // Reset during a write and during a read
        reset_during(1'b1, 7);
        write(7, unique_word(7, 1'b1));
        read(7);
        reset_during(1'b0, 5);
        read(5);
        check_all_words();

        // Power-down entry during a read and during a write
        power_down(DURING_READ, 5);
        wake_up(3.0);
        read(5);
        check_all_words();
        power_down(DURING_WRITE, 9);
        wake_up(3.0);
        check_all_words();

        // Access while ready is low, after wake and ahead of release
        power_down(IDLE, 0);
        @(negedge clk);
        ce   = 1'b1;
        we   = 1'b1;
        addr = 2;
        din  = ~stored[2];
        #(PERIOD_NS / 2 - 1.0);
        wake = 1'b1;
        @(posedge clk);
        check(ready === 1'b0, "ready high ahead of release");
        rule_breaks = rule_breaks + 1;
        @(negedge clk);
        ce = 1'b0;
        idle(1);
        check_all_words();

        // Wake at every phase, first access at the first legal edge
        for (int step = 0; step < PERIOD_NS / PHASE_STEP_NS; step++) begin
            power_down(entry_kind'(step % 3 == 0 ? DURING_READ : IDLE), step % 16);
            wake_up(step * PHASE_STEP_NS);
            first_access((3 * step + 1) % 16, step % 2 == 0);
            check_all_words();
        end

        // Wake exactly t_wake ahead of an edge and just after it
        power_down(IDLE, 0);
        wake_up(PERIOD_NS / 2 - (T_WAKE_NS - PERIOD_NS));
        first_access(3, 1'b0);
        power_down(IDLE, 0);
        wake_up(PERIOD_NS / 2 - (T_WAKE_NS - PERIOD_NS) - 0.001);
        first_access(11, 1'b1);
        check_all_words();

        // The model must have seen only the rule breaks made on purpose
        check(dut.rule_breaks == rule_breaks,
              $sformatf("%0d pin-rule breaks, %0d made on purpose", dut.rule_breaks, rule_breaks));

        $display("ctrl_bench: %0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

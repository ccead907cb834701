`timescale 1ns / 1ps

module sequencer_bench;

  localparam real PERIOD     = 2000.0;   // clk, 500 kHz
  localparam real WAKE_LIMIT = 20000.0;  // en rising to ready
  localparam real SETTLE     = 0.001;    // samples are taken 1 ps after the event, past the flops' updates
  localparam real TOLERANCE  = 1e-6;     // output error at ready, V
  localparam real VDD        = 1.2;
  localparam real SIGNAL     = 0.1;      // differential input of the signal cases, V
  localparam int  SEED       = 1;

  real  vdd = VDD;
  real  vss = 0.0;
  real  inp = VDD / 2.0;
  real  inn = VDD / 2.0;
  real  outp, outn;
  logic clk = 1'b0;
  logic en;
  logic ready;
  real  high_time = PERIOD / 2.0;

  int    failures = 0;
  int    checks = 0;
  string scene = "power-up";

  // Per wake-up record
  realtime t_en = -1.0, t_run = -1.0, t_release = -1.0;
  bit      asserted;     // int_rst seen high since en rose
  int      reasserts;    // int_rst rising while en is high
  bit      quiet = 1'b1; // zero differential input since en rose
  bit      forced = 1'b0;

  bit [8:0] visited;     // sequence states at which en fell
  logic [1:0] start_sync;
  logic [2:0] start_count;

  cullalias_model dut (.inp, .inn, .outp, .outn, .clk, .en, .ready, .vdd, .vss);

  // CLOCK
  initial forever begin
    #(PERIOD - high_time) clk = 1'b1;
    #(high_time) clk = 1'b0;
  end

  function automatic real middle();
    return (vdd + vss) / 2.0;
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  task automatic check(input bit pass, input string what);
    checks++;
    if (!pass) begin
      failures++;
      $display("FAIL at %.3f us, %s: %s", $realtime / 1000.0, scene, what);
    end
  endtask

  task automatic check_sleep(input string when);
    check(dut.control.bias_en === 1'b0 && dut.control.int_rst === 1'b1 && dut.control.run === 1'b0
          && dut.control.ready === 1'b0 && ready === 1'b0 && outp == vss && outn == vss,
          $sformatf("%s: not asleep (bias_en %b int_rst %b run %b ready %b outp %.4f outn %.4f)", when,
                    dut.control.bias_en, dut.control.int_rst, dut.control.run, ready, outp, outn));
  endtask

  // SLEEP MONITORS
  always @(negedge en) begin
    #(SETTLE);
    if (en === 1'b0) check_sleep("at en falling");
  end

  always @(clk) if (en === 1'b0) begin
    #(SETTLE);
    if (en === 1'b0) check_sleep("asleep at a clk edge");
  end

  // WAKE-UP MONITORS
  always @(posedge en) begin
    t_en = $realtime;
    t_run = -1.0;
    t_release = -1.0;
    reasserts = 0;
    quiet = inp == inn;
    #(SETTLE);
    asserted = dut.control.int_rst === 1'b1;
    check(dut.control.bias_en === 1'b1, "bias_en did not follow en");
    check(asserted, "integrators not in reset as en rose");
    check(ready === 1'b0, "ready high as en rose");
  end

  always @(posedge dut.control.run) if (en === 1'b1 && t_run < 0.0) t_run = $realtime;

  always @(posedge dut.control.int_rst) if (en === 1'b1) begin
    asserted = 1'b1;
    reasserts++;
  end

  always @(negedge dut.control.int_rst) if (en === 1'b1) begin
    t_release = $realtime;
    #(SETTLE);
    if (!forced) check(dut.control.run === 1'b1 && t_run >= 0.0 && t_release > t_run,
                       "integrators released before run rose");
  end

  // int_rst can fall in the time step in which ready rises, so the release time is read after the
  // settling delay.
  always @(posedge ready) if (en === 1'b1) begin : ready_checks
    realtime t_ready;
    t_ready = $realtime;
    #(SETTLE);
    check(dut.control.int_rst === 1'b0, "ready rose with the integrators in reset");
    check(asserted && t_release >= 0.0, "ready rose before int_rst was asserted and released");
    check(t_release < 0.0 || t_ready - t_release >= PERIOD - 1.0,
          $sformatf("ready rose %.3f us after the release, less than a filter cycle",
                    (t_ready - t_release) / 1000.0));
    if (quiet)
      check(magnitude(outp - middle()) <= TOLERANCE && magnitude(outn - middle()) <= TOLERANCE,
            $sformatf("outputs at ready off vdd/2 (outp %.6f outn %.6f, differential %.3g V)",
                      outp, outn, outp - outn));
  end

  // Outputs must sit at vdd/2 at every clk edge at which the integrators were held in reset.
  always @(clk) begin : held_outputs
    bit held;
    held = en === 1'b1 && dut.control.int_rst === 1'b1;
    #(SETTLE);
    if (held && en === 1'b1)
      check(outp == middle() && outn == middle(),
            $sformatf("outputs moved in reset (outp %.6f outn %.6f)", outp, outn));
  end

  // STIMULUS TASKS
  task automatic at_phase(input real offset);
    @(posedge clk);
    #(offset);
  endtask

  // Waits for ready and checks the whole wake-up. The first delay lets the en monitor record t_en.
  task automatic await_ready();
    #(SETTLE);
    while (ready !== 1'b1 && $realtime - t_en < WAKE_LIMIT + 2.0 * PERIOD) begin
      @(posedge clk);
      #(SETTLE);
    end
    check(ready === 1'b1, "no ready");
    if (ready !== 1'b1) return;
    check($realtime - t_en <= WAKE_LIMIT + SETTLE,
          $sformatf("ready %.3f us after en rose", ($realtime - t_en) / 1000.0));
    check(t_run > t_en, "run did not rise after en");
    check(t_release > t_run, "no release after run rose");
    check(reasserts == 0, "int_rst asserted again during the wake-up");
    repeat (2) @(posedge clk);
    #(SETTLE);
    check(ready === 1'b1 && dut.control.int_rst === 1'b0 && dut.control.run === 1'b1
          && dut.control.bias_en === 1'b1, "ready not held after the wake-up");
  endtask

  task automatic sleep_for(input real offset, input real duration);
    at_phase(offset);
    en = 1'b0;
    #(duration);
  endtask

  task automatic wake_at(input real offset);
    at_phase(offset);
    en = 1'b1;
    await_ready();
  endtask

  // Sequence state as en falls: 0 and 1 the synchroniser's first two codes, 2 to 7 the counts 0
  // to 5 after it, 8 ready.
  function automatic int state();
    if (dut.control.sync == 2'b00) return 0;
    if (dut.control.sync == 2'b01) return 1;
    if (dut.control.ready === 1'b1) return 8;
    return 2 + dut.control.count;
  endfunction

  // CASES
  real offsets[10];
  real widths[3];
  int  seed = SEED;

  initial begin
    // POWER-UP
    // en is x from time 0, so its first value gives the falling edge that resets the flops.
    #1 en = 1'b0;
    #(3.0 * PERIOD);
    scene = "first wake-up";
    wake_at(0.6 * PERIOD);

    // CLOCK PHASES
    // en falls, then rises two periods later, at each offset from the rising clk edge, at the
    // duty cycle's nominal value and at both of its limits.
    for (int duty = 45; duty <= 55; duty += 5) begin
      high_time = PERIOD * duty / 100.0;
      offsets = '{1.0, 3.0, high_time / 2.0, high_time - 3.0, high_time - 1.0, high_time + 1.0,
                  high_time + 3.0, (PERIOD + high_time) / 2.0, PERIOD - 3.0, PERIOD - 1.0};
      @(posedge clk);
      foreach (offsets[i]) begin
        scene = $sformatf("duty %0d %%, en toggled %.0f ns after the rising edge", duty, offsets[i]);
        sleep_for(offsets[i], PERIOD);
        wake_at(offsets[i]);
      end
    end
    high_time = PERIOD / 2.0;

    // SEQUENCE STATES
    // en rises just after a rising edge, the sequence runs for a number of edges, then en falls at
    // each offset and rises again after a glitch, a part of a period or more than a period.
    widths = '{2.0, 700.0, PERIOD + 300.0};
    offsets = '{1.0, 3.0, 500.0, 997.0, 1001.0, 1003.0, 1500.0, 1997.0, 1999.0, 1999.5};
    for (int edges = 0; edges <= 9; edges++)
      foreach (offsets[i])
        foreach (widths[j]) begin
          scene = $sformatf("en fell %0d edges into the wake-up, %.1f ns after the edge, low for %.0f ns",
                            edges, offsets[i], widths[j]);
          sleep_for(3.0, 2.0 * PERIOD);
          at_phase(0.5);
          en = 1'b1;
          repeat (edges) @(posedge clk);
          #(edges == 0 ? offsets[i] - 0.5 : offsets[i]);
          visited[state()] = 1'b1;
          en = 1'b0;
          #(widths[j]);
          en = 1'b1;
          await_ready();
        end
    scene = "state coverage";
    for (int s = 0; s <= 8; s++)
      check(visited[s], $sformatf("en never fell in sequence state %0d", s));

    // RANDOM TOGGLES
    for (int n = 0; n < 200; n++) begin
      real low, high;
      scene = $sformatf("random toggle %0d", n);
      low  = 0.5 + ($unsigned($random(seed)) % 6000000) / 1000.0;
      high = 0.5 + ($unsigned($random(seed)) % 30000000) / 1000.0;
      en = 1'b0;
      #(low);
      en = 1'b1;
      if (high > WAKE_LIMIT + SETTLE) begin
        #(WAKE_LIMIT + SETTLE);
        check(ready === 1'b1, "no ready 20 us after en rose");
        #(high - WAKE_LIMIT - SETTLE);
      end else
        #(high);
    end
    en = 1'b0;
    #(3.0 * PERIOD);
    scene = "wake-up after the random toggles";
    wake_at(0.6 * PERIOD);

    // SIGNAL DURING RESET
    // The input steps while the integrators are held, which must not move the outputs until the
    // release, and must move them after it.
    scene = "signal applied through the wake-up";
    sleep_for(3.0, 3.0 * PERIOD);
    inp = VDD / 2.0 + SIGNAL / 2.0;
    inn = VDD / 2.0 - SIGNAL / 2.0;
    wake_at(0.6 * PERIOD);
    repeat (4) @(posedge clk);
    #(SETTLE);
    check(magnitude(outp - outn) > 1e-3, "outputs do not follow the input after ready");

    // A wake-up with a quiet input, after sleeping with a signal at the input.
    scene = "quiet wake-up after a signal";
    sleep_for(3.0, PERIOD);
    inp = VDD / 2.0;
    inn = VDD / 2.0;
    #(2.0 * PERIOD);
    wake_at(0.6 * PERIOD);
    repeat (4) @(posedge clk);

    // START FROM EVERY CODE (DR8)
    // The counter and synchroniser are forced just after en rises, before the first gated edge, and
    // the sequence must still reset the integrators, release them and end with ready.
    for (int code = 0; code < 32; code++) begin
      {start_sync, start_count} = 5'(code);
      scene = $sformatf("start from sync %b count %0d", start_sync, start_count);
      sleep_for(3.0, 2.0 * PERIOD);
      at_phase(0.6 * PERIOD);
      forced = 1'b1;
      en = 1'b1;
      #1 force dut.control.sync = start_sync;
      force dut.control.count = start_count;
      #1 release dut.control.sync;
      release dut.control.count;
      #(12.0 * PERIOD);
      check(ready === 1'b1 && dut.control.int_rst === 1'b0 && dut.control.run === 1'b1,
            "sequence did not end with ready");
      forced = 1'b0;
    end

    en = 1'b0;
    #(2.0 * PERIOD);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

// clockgen phase and capture testbench

`timescale 1ns / 1ps

module clockgen_tb;

  localparam real PERIOD = 6.25;
  localparam real EIGHTH = PERIOD / 8;
  localparam real SETTLE = 0.001;
  localparam int SLOTS = 16;
  localparam int CAPTURE_SLOT = 6;
  localparam int LISTED = 20;

  // phases in each half-period slot, 0 to 7.5T from the left
  localparam logic [0:SLOTS-1] PHI1_SLOTS  = 16'b1111_1000_0000_0000;
  localparam logic [0:SLOTS-1] PHI1E_SLOTS = 16'b1111_0000_0000_0000;
  localparam logic [0:SLOTS-1] PHI2_SLOTS  = 16'b0000_0011_1111_1110;
  localparam logic [0:SLOTS-1] PHI2E_SLOTS = 16'b0000_0011_1111_1100;

  logic       clk = 1'b0;
  logic       rst_n;
  logic [2:0] cmp = 3'b000;
  logic       phi1;
  logic       phi1e;
  logic       phi2;
  logic       phi2e;
  logic [2:0] dacp;
  logic [2:0] dacn;
  logic [1:0] code;

  clockgen dut (
      .clk(clk),
      .rst_n(rst_n),
      .cmp(cmp),
      .phi1(phi1),
      .phi1e(phi1e),
      .phi2(phi2),
      .phi2e(phi2e),
      .dacp(dacp),
      .dacn(dacn),
      .code(code)
  );

  // expected code of every comparator pattern, bubbles included
  function automatic logic [1:0] expected_code(input logic [2:0] value);
    case (value)
      3'b000:  return 2'd0;
      3'b001:  return 2'd1;
      3'b010:  return 2'd1;
      3'b100:  return 2'd1;
      3'b011:  return 2'd2;
      3'b101:  return 2'd2;
      3'b110:  return 2'd2;
      3'b111:  return 2'd3;
      default: return 2'bxx;
    endcase
  endfunction

  // expected corrected thermometer of every comparator pattern
  function automatic logic [2:0] expected_thermometer(input logic [2:0] value);
    case (value)
      3'b000:  return 3'b000;
      3'b001:  return 3'b001;
      3'b010:  return 3'b001;
      3'b100:  return 3'b001;
      3'b011:  return 3'b011;
      3'b101:  return 3'b011;
      3'b110:  return 3'b011;
      3'b111:  return 3'b111;
      default: return 3'bxxx;
    endcase
  endfunction

  // Stimulus state

  logic [2:0] plan[0:1023];
  int         plan_length = 0;
  int         plan_next = 0;
  logic [2:0] pattern = 3'b000;
  logic [2:0] after = 3'b000;
  int         seed = 8191;

  // Failure log

  int failures = 0;
  int checks = 0;
  logic checking = 1'b0;
  logic running = 1'b0;
  int slot = 0;
  int conversions = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= LISTED)
      $display("clockgen_tb: mismatch at %.3f ns, conversion %0d, slot %.1fT: %s",
               $realtime, conversions, slot / 2.0, message);
    if (failures == LISTED + 1)
      $display("clockgen_tb: further mismatches are counted but not listed");
  endtask

  // Reference model

  logic [2:0] captured = 3'b000;
  logic       have_capture = 1'b0;
  logic       have_previous = 1'b0;
  real        capture_time = -1.0;
  int         pattern_count[0:7];
  logic       pair_seen[0:63];

  // count half-period slots from the first rising edge after reset, capture at 3T
  always @(clk or negedge rst_n) begin
    if (rst_n !== 1'b1) begin
      running = 1'b0;
      have_capture = 1'b0;
      have_previous = 1'b0;
    end else if (!running) begin
      if (clk === 1'b1) begin
        running = 1'b1;
        slot = 0;
      end
    end else begin
      slot = (slot + 1) % SLOTS;
      if (slot == CAPTURE_SLOT) begin
        if (have_previous) pair_seen[{captured, cmp}] = 1'b1;
        captured = cmp;
        capture_time = $realtime;
        have_capture = 1'b1;
        have_previous = 1'b1;
        pattern_count[cmp]++;
        conversions++;
        if (checking && cmp !== pattern) fail($sformatf("bench drives %b at 3T, planned %b", cmp, pattern));
      end
    end
  end

  // Sampled checks

  task automatic compare(input string name, input logic [2:0] actual, input logic [2:0] expected);
    checks++;
    if (actual !== expected) fail($sformatf("%s is %0b, expected %0b", name, actual, expected));
  endtask

  task automatic check_outputs();
    logic       high1;
    logic       high1e;
    logic       high2;
    logic       high2e;
    logic [2:0] thermometer;

    if (running) begin
      high1  = PHI1_SLOTS[slot];
      high1e = PHI1E_SLOTS[slot];
      high2  = PHI2_SLOTS[slot];
      high2e = PHI2E_SLOTS[slot];
    end else begin
      high1  = 1'b1;
      high1e = 1'b1;
      high2  = 1'b0;
      high2e = 1'b0;
    end
    thermometer = expected_thermometer(captured);

    compare("phi1", phi1, high1);
    compare("phi1e", phi1e, high1e);
    compare("phi2", phi2, high2);
    compare("phi2e", phi2e, high2e);
    compare("dacp", dacp, high2 ? thermometer : 3'b000);
    compare("dacn", dacn, high2 ? ~thermometer : 3'b000);

    // Before the first capture after reset the code only has to be known.
    if (have_capture) begin
      compare("code", code, expected_code(captured));
    end else begin
      checks++;
      if ($isunknown(code)) fail($sformatf("code is %b before the first capture", code));
    end
  endtask

  // check each half period a quarter period after its edge
  always @(clk) begin
    #(2 * EIGHTH);
    if (checking) check_outputs();
  end

  // Edge checks

  real phi1_fall = -1.0e9;
  real phi1e_fall = -1.0e9;
  real phi2_fall = -1.0e9;
  real phi2e_fall = -1.0e9;

  always @(negedge phi1) phi1_fall = $realtime;
  always @(negedge phi1e) phi1e_fall = $realtime;
  always @(negedge phi2) phi2_fall = $realtime;
  always @(negedge phi2e) phi2e_fall = $realtime;

  // Each check waits a picosecond, so that edges of the same time step have all been recorded.
  always @(posedge phi2) begin
    real now;
    now = $realtime;
    #(SETTLE);
    if (checking && rst_n === 1'b1) begin
      checks++;
      if (phi1 !== 1'b0) fail("phi2 rises while phi1 is high");
      else if (now - phi1_fall < PERIOD / 2 - SETTLE)
        fail($sformatf("phi2 rises %.3f ns after phi1 falls", now - phi1_fall));
    end
  end

  always @(posedge phi1) begin
    real now;
    now = $realtime;
    #(SETTLE);
    if (checking && rst_n === 1'b1) begin
      checks++;
      if (phi2 !== 1'b0) fail("phi1 rises while phi2 is high");
      else if (now - phi2_fall < PERIOD / 2 - SETTLE)
        fail($sformatf("phi1 rises %.3f ns after phi2 falls", now - phi2_fall));
    end
  end

  always @(negedge phi1) begin
    real now;
    now = $realtime;
    #(SETTLE);
    if (checking && rst_n === 1'b1) begin
      checks++;
      if (phi1e !== 1'b0 || phi1e_fall >= now - SETTLE) fail("phi1e does not fall before phi1");
    end
  end

  always @(negedge phi2) begin
    real now;
    now = $realtime;
    #(SETTLE);
    if (checking && rst_n === 1'b1) begin
      checks++;
      if (phi2e !== 1'b0 || phi2e_fall >= now - SETTLE) fail("phi2e does not fall before phi2");
    end
  end

  always @(phi1 or phi2) begin
    #(SETTLE);
    if (checking && phi1 === 1'b1 && phi2 === 1'b1) fail("phi1 and phi2 are high together");
  end

  always @(dacp or dacn or phi2) begin
    #(SETTLE);
    if (checking && phi2 !== 1'b1 && (dacp !== 3'b000 || dacn !== 3'b000))
      fail($sformatf("DAC lines %b and %b outside phi2", dacp, dacn));
  end

  // The code may change only on the capture edge, or under reset.
  always @(code) begin
    if (checking && rst_n === 1'b1 && !(running && slot == CAPTURE_SLOT && $realtime == capture_time))
      fail($sformatf("code changes to %b outside the capture edge", code));
  end

  // Stimulus

  task automatic add(input logic [2:0] value);
    plan[plan_length] = value;
    plan_length++;
  endtask

  // pick a pattern whose code differs from the planned one
  function automatic logic [2:0] decoy(input logic [2:0] value);
    logic [2:0] candidate;
    candidate = $random(seed);
    while (expected_code(candidate) == expected_code(value)) candidate = $random(seed);
    return candidate;
  endfunction

  // Drive the planned pattern only from 2.625T to 3.125T, with patterns of other codes
  // before and after it, so that a capture on any other edge reads a wrong code.
  always @(clk) begin
    #(EIGHTH);
    if (!running) begin
      cmp = $random(seed);
    end else begin
      case (slot)
        3: begin
          if (plan_next < plan_length) begin
            pattern = plan[plan_next];
            plan_next++;
          end
          after = decoy(pattern);
          cmp = decoy(pattern);
        end
        4: ;
        5: cmp = pattern;
        6: cmp = after;
        default: cmp = $random(seed);
      endcase
    end
  end

  task automatic wait_slot(input int target);
    do begin
      @(clk);
      #(SETTLE);
    end while (!(running && slot == target));
  endtask

  // assert reset in a slot, hold it for some cycles, release it in the high or low half
  task automatic reset_in_slot(input int target, input int cycles, input logic release_high);
    wait_slot(target);
    #(3 * EIGHTH - SETTLE);
    rst_n = 1'b0;
    repeat (cycles) @(posedge clk);
    if (!release_high) @(negedge clk);
    #(3 * EIGHTH);
    rst_n = 1'b1;
    if (release_high)
      $display("clockgen_tb: reset at %.1fT for %0d cycles, released with the clock high", target / 2.0, cycles);
    else
      $display("clockgen_tb: reset at %.1fT for %0d cycles, released with the clock low", target / 2.0, cycles);
  endtask

  // stop a hung run after 2000 conversions
  initial begin
    #(PERIOD * SLOTS / 2 * 2000);
    $display("clockgen_tb: stopped at the limit of 2000 conversions");
    $finish;
  end

  // Clock
  initial begin
    forever #(PERIOD / 2) clk = ~clk;
  end

  initial begin
    // plan ascending, descending, every ordered pair, then random
    for (int value = 0; value < 8; value++) add(value);
    for (int value = 7; value >= 0; value--) add(value);
    for (int first = 0; first < 8; first++)
      for (int second = 0; second < 8; second++) begin
        add(first);
        add(second);
      end
    for (int index = 0; index < 200; index++) add($random(seed));
    for (int value = 0; value < 8; value++) pattern_count[value] = 0;
    for (int pair = 0; pair < 64; pair++) pair_seen[pair] = 1'b0;
    $display("clockgen_tb: %0d conversions planned", plan_length);

    // start in reset
    rst_n = 1'bx;
    #1 rst_n = 1'b0;
    #1 checking = 1'b1;
    repeat (4) @(posedge clk);
    @(negedge clk);
    #(3 * EIGHTH);
    rst_n = 1'b1;

    // resets during the random patterns
    wait (conversions == 150);
    reset_in_slot(9, 3, 1'b1);
    wait (conversions == 200);
    reset_in_slot(5, 1, 1'b0);
    wait (conversions == 250);
    reset_in_slot(1, 2, 1'b1);
    wait (conversions == 300);
    reset_in_slot(14, 4, 1'b0);

    // finish the last planned conversion
    wait (plan_next == plan_length);
    wait_slot(CAPTURE_SLOT);
    wait_slot(0);
    checking = 1'b0;

    // coverage of patterns and ordered pairs
    for (int value = 0; value < 8; value++) begin
      if (pattern_count[value] < 8) fail($sformatf("pattern %b captured only %0d times", value[2:0], pattern_count[value]));
    end
    for (int pair = 0; pair < 64; pair++) begin
      if (!pair_seen[pair]) fail($sformatf("pattern %b never follows %b", pair[2:0], pair[5:3]));
    end

    $display("clockgen_tb: %0d conversions, %0d checks", conversions, checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

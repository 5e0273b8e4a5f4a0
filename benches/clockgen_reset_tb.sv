// clockgen reset test

`timescale 1ns / 1ps

module clockgen_reset_tb;

  localparam real PERIOD = 6.25;
  localparam int OUTPUT_BITS = 12;

  logic       clk;
  logic       rst_n;
  logic [2:0] cmp;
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

  int unknown = 0;
  int snapshots = 0;
  int seed = 4093;

  // count the output bits that are X or Z
  task automatic count_unknown(input string moment);
    logic [OUTPUT_BITS-1:0] outputs;
    int found;
    outputs = {phi1, phi1e, phi2, phi2e, dacp, dacn, code};
    found = 0;
    for (int index = 0; index < OUTPUT_BITS; index++) begin
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) found++;
    end
    $display("clockgen_reset_tb: %0d unknown %s (phi1 %b, phi1e %b, phi2 %b, phi2e %b, dacp %b, dacn %b, code %b)",
             found, moment, phi1, phi1e, phi2, phi2e, dacp, dacn, code);
    unknown += found;
    snapshots++;
  endtask

  // comparator outputs unknown, floating, half known or random
  function automatic logic [2:0] noise(input int index);
    case (index % 4)
      0: return 3'bxxx;
      1: return 3'bzzz;
      2: return {1'bx, 1'b1, 1'bz};
      default: return $random(seed);
    endcase
  endfunction

  initial begin
    clk = 1'bx;
    rst_n = 1'bx;
    cmp = 3'bxxx;

    // assert reset with the clock unknown
    #1 rst_n = 1'b0;
    #(2 * PERIOD);
    count_unknown("in reset with the clock unknown");

    // run the clock in reset with the comparator outputs moving
    for (int cycle = 0; cycle < 6; cycle++) begin
      clk = 1'b0;
      cmp = noise(2 * cycle);
      #(PERIOD / 2);
      clk = 1'b1;
      cmp = noise(2 * cycle + 1);
      #(PERIOD / 2);
    end
    clk = 1'b0;
    #(PERIOD / 4);
    count_unknown("after six clock cycles in reset");

    // release in the low half with the comparator outputs unknown
    cmp = 3'bxxx;
    rst_n = 1'b1;
    #(PERIOD / 8);
    count_unknown("right after release");

    // every half period up to the capture edge at 3T
    #(PERIOD / 8);
    for (int half = 0; half < 6; half++) begin
      clk = ~clk;
      #(PERIOD / 4);
      count_unknown($sformatf("at %.2fT after release", half / 2.0 + 0.25));
      #(PERIOD / 4);
    end

    $display("clockgen_reset_tb: %0d snapshots", snapshots);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule

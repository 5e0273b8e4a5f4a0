// mobshift phase generator

module clockgen (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] cmp,
    output logic       phi1,
    output logic       phi1e,
    output logic       phi2,
    output logic       phi2e,
    output logic [2:0] dacp,
    output logic [2:0] dacn,
    output logic [1:0] code
);

  logic [2:0] slot;
  logic [2:0] next_slot;
  logic       track_fall;
  logic       amplify_fall;
  logic [2:0] decision;
  logic [1:0] count;
  logic [2:0] thermometer;

  assign next_slot = slot + 3'd1;

  // count the decisions and rebuild a clean thermometer
  always_comb begin
    count = {1'b0, cmp[0]} + {1'b0, cmp[1]} + {1'b0, cmp[2]};
    thermometer[0] = (count > 2'd0);
    thermometer[1] = (count > 2'd1);
    thermometer[2] = (count > 2'd2);
  end

  // slot counter, rising-edge phases and capture at 3T
  // Reset holds the sampling phase, so that the top plates, VCMI and Cf
  // start the first conversion from their phi1e values.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      slot     <= 3'd7;
      phi1e    <= 1'b1;
      phi2e    <= 1'b0;
      decision <= 3'b000;
    end else begin
      slot  <= next_slot;
      phi1e <= (next_slot < 3'd2);
      phi2e <= (next_slot >= 3'd3) && (next_slot <= 3'd6);
      if (next_slot == 3'd3) begin
        decision <= thermometer;
      end
    end
  end

  // half-period extensions on the falling edge
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      track_fall   <= 1'b1;
      amplify_fall <= 1'b0;
    end else begin
      track_fall   <= phi1e;
      amplify_fall <= phi2e;
    end
  end

  assign phi1 = phi1e | track_fall;
  assign phi2 = phi2e | amplify_fall;

  // Gate the held decision with phi2. Both change on the 3T edge, so a DAC line
  // can glitch for about a gate delay. The DAC switches' own gate drivers absorb
  // it, and only the settled bottom-plate voltage sets the transferred charge.
  assign dacp = decision & {3{phi2}};
  assign dacn = ~decision & {3{phi2}};

  assign code = {decision[1], decision[0] ^ decision[1] ^ decision[2]};

endmodule

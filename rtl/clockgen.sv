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
  logic       amplify_rise;
  logic       amplify_fall;
  logic [2:0] dacp_rise;
  logic [2:0] dacp_fall;
  logic [2:0] dacn_rise;
  logic [2:0] dacn_fall;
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

  // slot counter and rising-edge phases
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      slot         <= 3'd7;
      phi1e        <= 1'b0;
      amplify_rise <= 1'b0;
      dacp_rise    <= 3'b000;
      dacn_rise    <= 3'b000;
      code         <= 2'd0;
    end else begin
      slot         <= next_slot;
      phi1e        <= (next_slot < 3'd2);
      amplify_rise <= (next_slot >= 3'd3) && (next_slot <= 3'd6);

      // capture at 3T
      if (next_slot == 3'd3) begin
        code      <= count;
        dacp_rise <= thermometer;
        dacn_rise <= ~thermometer;
      end else if (next_slot == 3'd7) begin
        dacp_rise <= 3'b000;
        dacn_rise <= 3'b000;
      end
    end
  end

  // half-period extensions on the falling edge
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      track_fall   <= 1'b0;
      amplify_fall <= 1'b0;
      dacp_fall    <= 3'b000;
      dacn_fall    <= 3'b000;
    end else begin
      track_fall   <= phi1e;
      amplify_fall <= amplify_rise;
      dacp_fall    <= dacp_rise;
      dacn_fall    <= dacn_rise;
    end
  end

  assign phi1  = phi1e | track_fall;
  assign phi2e = amplify_rise;
  assign phi2  = amplify_rise | amplify_fall;
  assign dacp  = dacp_rise | dacp_fall;
  assign dacn  = dacn_rise | dacn_fall;

endmodule

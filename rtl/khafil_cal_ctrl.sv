// Corner calibration logic of Khafil. A rising edge of cal_start runs a five-step successive
// approximation over the replica's code, most significant bit first and the half-step unit last.
// Each trial sets its bit, discharges the replica for 4 cycles, charges it for 16 and strobes the
// comparator for one, and keeps the bit if comp is high at the end of the strobe cycle. A table
// maps the replica's code to the filter's, and that code drives the arrays while cal_en is high;
// the trim pins pass through while it is low.
//
// A cal_start edge during a search is ignored and not kept for later, and cal_start already high
// when reset ends counts as an edge. The mux follows cal_en at once, the search carries on whatever
// cal_en does, and code keeps the previous result (7 after reset) until the search ends. While the
// clock is stopped everything holds, en included, so a search stopped while charging would strobe
// a node charged for too long. Outside a search dischg stays high and holds the replica node at vss.

`timescale 1ns / 1ps

module khafil_cal_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_start,
    input  logic       cal_en,
    input  logic [3:0] trim,
    input  logic       comp,
    output logic [3:0] code,
    output logic [4:0] replica,
    output logic       en,
    output logic       dischg,
    output logic       strobe,
    output logic       cal_done
);

  // last count of the 4 discharge and 16 charge cycles
  localparam logic [3:0] LastDischarge = 4'd3;
  localparam logic [3:0] LastCharge = 4'd15;
  localparam logic [3:0] ResetCode = 4'd7;

  typedef enum logic [1:0] {
    Idle,
    Discharge,
    Charge,
    Strobe
  } state_t;

  state_t     state;
  logic [2:0] start_sync;
  logic [3:0] count;
  logic [4:0] trial_bit;
  logic [3:0] code_cal;
  logic       start;
  logic [4:0] kept;
  logic [3:0] mapped;

  // cal_start may come from another clock domain, so it passes two flops before its edge is taken
  assign start = start_sync[1] & ~start_sync[2];

  // decision of the trial in its strobe cycle
  assign kept = comp ? replica : replica & ~trial_bit;

  // Filter code for each replica code, chosen from the model bench's runs at the four corners so
  // that the worst calibrated f-3dB error over R*C 0.78 to 1.25 is least. Remake it with
  // python3 -m benches.model.table build/runs/model_tt build/runs/model_ss_cold
  // build/runs/model_ss_hot build/runs/model_ff_cold, each folder a run of
  // signoff sim signoff/khafil.toml model --corner CORNER --samples 0 (here on the drawn
  // leaves at commit 971e31b).
  always_comb begin
    case (kept)
      5'd0: mapped = 4'd1;
      5'd1: mapped = 4'd1;
      5'd2: mapped = 4'd2;
      5'd3: mapped = 4'd2;
      5'd4: mapped = 4'd3;
      5'd5: mapped = 4'd3;
      5'd6: mapped = 4'd4;
      5'd7: mapped = 4'd4;
      5'd8: mapped = 4'd5;
      5'd9: mapped = 4'd5;
      5'd10: mapped = 4'd6;
      5'd11: mapped = 4'd6;
      5'd12: mapped = 4'd7;
      5'd13: mapped = 4'd7;
      5'd14: mapped = 4'd7;
      5'd15: mapped = 4'd8;
      5'd16: mapped = 4'd8;
      5'd17: mapped = 4'd9;
      5'd18: mapped = 4'd9;
      5'd19: mapped = 4'd10;
      5'd20: mapped = 4'd10;
      5'd21: mapped = 4'd11;
      5'd22: mapped = 4'd11;
      5'd23: mapped = 4'd12;
      5'd24: mapped = 4'd12;
      5'd25: mapped = 4'd13;
      5'd26: mapped = 4'd13;
      5'd27: mapped = 4'd14;
      5'd28: mapped = 4'd14;
      5'd29: mapped = 4'd15;
      5'd30: mapped = 4'd15;
      5'd31: mapped = 4'd15;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_sync <= '0;
      state      <= Idle;
      count      <= '0;
      trial_bit  <= '0;
      replica    <= '0;
      code_cal   <= ResetCode;
      en         <= 1'b0;
      dischg     <= 1'b1;
      strobe     <= 1'b0;
      cal_done   <= 1'b0;
    end else begin
      start_sync <= {start_sync[1:0], cal_start};

      case (state)
        Idle: begin
          if (start) begin
            state     <= Discharge;
            count     <= '0;
            trial_bit <= 5'b10000;
            replica   <= 5'b10000;
            en        <= 1'b1;
            cal_done  <= 1'b0;
          end
        end

        Discharge: begin
          if (count == LastDischarge) begin
            state  <= Charge;
            count  <= '0;
            dischg <= 1'b0;
          end else begin
            count <= count + 4'd1;
          end
        end

        Charge: begin
          if (count == LastCharge) begin
            state  <= Strobe;
            count  <= '0;
            strobe <= 1'b1;
          end else begin
            count <= count + 4'd1;
          end
        end

        Strobe: begin
          strobe <= 1'b0;
          dischg <= 1'b1;
          if (trial_bit[0]) begin
            state    <= Idle;
            replica  <= kept;
            code_cal <= mapped;
            en       <= 1'b0;
            cal_done <= 1'b1;
          end else begin
            state     <= Discharge;
            trial_bit <= trial_bit >> 1;
            replica   <= kept | (trial_bit >> 1);
          end
        end

        default: state <= Idle;
      endcase
    end
  end

  // code mux
  assign code = cal_en ? code_cal : trim;

endmodule

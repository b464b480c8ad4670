// Phase timer and output decoding for one biphasic stimulation channel.
`timescale 1ns / 1ps

module stim_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       chan_en,
    input  logic       trigger,
    input  logic [5:0] code,
    input  logic [9:0] cath_cycles,
    input  logic [9:0] gap_cycles,
    input  logic [9:0] anod_cycles,
    input  logic [9:0] short_cycles,
    output logic       bias_en,
    output logic       mirror_en,
    output logic       bridge_en,
    output logic       top_w,
    output logic       top_r,
    output logic       bot_w,
    output logic       bot_r,
    output logic       short_w,
    output logic       short_r,
    output logic       busy,
    output logic [5:0] dac_code
);

  localparam logic [9:0] BIAS_CYCLES = 10'd32;
  localparam logic [9:0] WAKE_CYCLES = 10'd5;

  typedef enum logic [3:0] {
    STANDBY,
    IDLE,
    BIAS,
    WAKE_C,
    CATHODIC,
    GAP,
    WAKE_A,
    ANODIC,
    DEAD,
    SHORT
  } state_t;

  state_t     state;
  logic [9:0] count;
  logic [5:0] code_q;
  logic [9:0] cath_q, gap_q, anod_q, short_q;

  // STATE LENGTHS
  // A gap shorter than the wake is spent wholly in WAKE_A, so the sink never sleeps with the bridge open.
  function automatic logic [9:0] length(state_t s);
    logic short_gap;
    short_gap = (cath_q != 0) && (gap_q < WAKE_CYCLES);
    case (s)
      BIAS:     length = BIAS_CYCLES;
      WAKE_C:   length = (cath_q != 0) ? WAKE_CYCLES : 10'd0;
      CATHODIC: length = cath_q;
      GAP:      length = (cath_q == 0 || anod_q == 0 || short_gap) ? 10'd0 : gap_q - WAKE_CYCLES;
      WAKE_A:   length = (anod_q == 0) ? 10'd0 : (short_gap ? gap_q : WAKE_CYCLES);
      ANODIC:   length = anod_q;
      DEAD:     length = 1;
      SHORT:    length = short_q;
      default:  length = 10'd0;
    endcase
  endfunction

  function automatic state_t successor(state_t s);
    case (s)
      BIAS:     successor = WAKE_C;
      WAKE_C:   successor = CATHODIC;
      CATHODIC: successor = GAP;
      GAP:      successor = WAKE_A;
      WAKE_A:   successor = ANODIC;
      ANODIC:   successor = DEAD;
      DEAD:     successor = SHORT;
      default:  successor = IDLE;
    endcase
  endfunction

  // first state after s that lasts at least a cycle
  function automatic state_t advance(state_t s);
    state_t candidate;
    logic   found;
    candidate = s;
    found     = 1'b0;
    for (int step = 0; step < 8; step++) begin
      if (!found) begin
        candidate = successor(candidate);
        found     = (candidate == IDLE) || (length(candidate) != 0);
      end
    end
    advance = candidate;
  endfunction

  // NEXT STATE
  state_t     state_next;
  logic [9:0] count_next;
  logic       capture;

  always_comb begin
    state_next = state;
    count_next = count;
    capture    = 1'b0;
    if (!chan_en) begin
      state_next = STANDBY;
    end else begin
      case (state)
        STANDBY: state_next = IDLE;
        IDLE: begin
          if (trigger) begin
            capture    = 1'b1;
            state_next = BIAS;
            count_next = BIAS_CYCLES - 1;
          end
        end
        default: begin
          if (count != 0) begin
            count_next = count - 1'b1;
          end else begin
            state_next = advance(state);
            count_next = length(state_next) - 1'b1;
          end
        end
      endcase
    end
  end

  // STATE REGISTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state   <= STANDBY;
      count   <= '0;
      code_q  <= '0;
      cath_q  <= '0;
      gap_q   <= '0;
      anod_q  <= '0;
      short_q <= '0;
    end else begin
      state <= state_next;
      count <= count_next;
      if (capture) begin
        code_q  <= code;
        cath_q  <= cath_cycles;
        gap_q   <= gap_cycles;
        anod_q  <= anod_cycles;
        short_q <= short_cycles;
      end
    end
  end

  // OUTPUT DECODING
  // Outputs are registered from the next state, so no switch control glitches on a state change.
  logic       live;
  logic       sink_awake;
  logic [5:0] code_next;

  assign code_next = capture ? code : code_q;
  assign live      = (code_next != 0);
  assign sink_awake = live && (state_next == WAKE_C || state_next == CATHODIC ||
                               state_next == WAKE_A || state_next == ANODIC);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bias_en   <= 1'b0;
      mirror_en <= 1'b0;
      bridge_en <= 1'b0;
      top_w     <= 1'b0;
      top_r     <= 1'b0;
      bot_w     <= 1'b0;
      bot_r     <= 1'b0;
      short_w   <= 1'b0;
      short_r   <= 1'b0;
      busy      <= 1'b0;
      dac_code  <= '0;
    end else begin
      bias_en   <= (state_next == BIAS || state_next == GAP ||
                    state_next == WAKE_C || state_next == CATHODIC ||
                    state_next == WAKE_A || state_next == ANODIC);
      mirror_en <= sink_awake;
      bridge_en <= (state_next != STANDBY);
      top_w     <= live && (state_next == WAKE_C || state_next == ANODIC);
      top_r     <= live && (state_next == CATHODIC || state_next == WAKE_A);
      bot_w     <= live && (state_next == WAKE_C || state_next == CATHODIC);
      bot_r     <= live && (state_next == WAKE_A || state_next == ANODIC);
      short_w   <= (state_next == IDLE || state_next == SHORT);
      short_r   <= (state_next == IDLE || state_next == SHORT);
      busy      <= !(state_next == STANDBY || state_next == IDLE);
      dac_code  <= sink_awake ? code_next : '0;
    end
  end

endmodule

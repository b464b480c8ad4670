// Phase timer and output decoding for one stimulation channel.
`timescale 1ns / 1ps

module stim_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        chan_en,
    input  logic        trigger,
    input  logic [5:0]  code,
    input  logic [9:0]  cath_cycles,
    input  logic [9:0]  gap_cycles,
    input  logic [9:0]  anod_cycles,
    input  logic [9:0]  short_cycles,
    input  logic        anodic_first,
    input  logic [5:0]  code_b,
    input  logic        triphasic,
    input  logic        alternate,
    input  logic [7:0]  pulse_count,
    input  logic [15:0] period_cycles,
    input  logic        comp_hit,       // asynchronous
    output logic        bias_en,
    output logic        mirror_en,
    output logic        bridge_en,
    output logic        top_w,
    output logic        top_r,
    output logic        bot_w,
    output logic        bot_r,
    output logic        short_w,
    output logic        short_r,
    output logic        busy,
    output logic [5:0]  dac_code,
    output logic [1:0]  param_error,
    output logic        compliance_flag
);

  localparam logic [9:0] BIAS_CYCLES = 10'd32;
  localparam logic [9:0] WAKE_CYCLES = 10'd5;
  localparam logic [10:0] WIDTH_SPREAD_MAX = 11'd84;
  localparam logic [2:0] BLANK_CYCLES = 3'd4;

  localparam logic [1:0] ACCEPTED = 2'd0;
  localparam logic [1:0] UNEQUAL_CHARGE = 2'd1;
  localparam logic [1:0] UNEQUAL_SHAPE = 2'd2;
  localparam logic [1:0] PERIOD_SHORT = 2'd3;

  typedef enum logic [3:0] {
    STANDBY,
    IDLE,
    BIAS,
    WAKE_1,
    PHASE_1,
    GAP_1,
    WAKE_2,
    PHASE_2,
    GAP_2,
    WAKE_3,
    PHASE_3,
    DEAD,
    SHORT,
    REST
  } state_t;

  state_t      state;
  logic [9:0]  count;
  logic [15:0] period_count;
  logic [7:0]  pulses_left;
  logic        stopping;          // chan_en fell during the pulse
  logic        anodic_now;        // phase order of the pulse in progress
  logic [2:0]  phase_age;

  logic [5:0]  code_q, code_b_q;
  logic [9:0]  cath_q, gap_q, anod_q, short_q;
  logic [15:0] period_q;
  logic        triphasic_q, alternate_q;

  // STATE LENGTHS
  // A gap shorter than the wake is spent wholly in the wake that follows, so the sink never
  // sleeps with the bridge open.
  function automatic logic short_gap(logic [9:0] leaving, logic [9:0] gap);
    short_gap = (leaving != 0) && (gap < WAKE_CYCLES);
  endfunction

  function automatic logic [9:0] gap_length(logic [9:0] leaving, logic [9:0] coming, logic [9:0] gap);
    gap_length = (leaving == 0 || coming == 0 || short_gap(leaving, gap)) ? 10'd0 : gap - WAKE_CYCLES;
  endfunction

  function automatic logic [9:0] wake_length(logic [9:0] leaving, logic [9:0] coming, logic [9:0] gap);
    wake_length = (coming == 0) ? 10'd0 : (short_gap(leaving, gap) ? gap : WAKE_CYCLES);
  endfunction

  // A gap and the wake after it last the gap, and a wake after a skipped phase lasts WAKE_CYCLES.
  function automatic logic [15:0] lead_in(logic [9:0] leaving, logic [9:0] coming, logic [9:0] gap);
    lead_in = (coming == 0) ? 16'd0 : (leaving == 0) ? 16'(WAKE_CYCLES) : 16'(gap);
  endfunction

  logic [9:0] third_q;
  assign third_q = triphasic_q ? cath_q : 10'd0;

  function automatic logic [9:0] length(state_t s);
    case (s)
      BIAS:    length = BIAS_CYCLES;
      WAKE_1:  length = wake_length(10'd0, cath_q, gap_q);
      PHASE_1: length = cath_q;
      GAP_1:   length = gap_length(cath_q, anod_q, gap_q);
      WAKE_2:  length = wake_length(cath_q, anod_q, gap_q);
      PHASE_2: length = anod_q;
      GAP_2:   length = gap_length(anod_q, third_q, gap_q);
      WAKE_3:  length = wake_length(anod_q, third_q, gap_q);
      PHASE_3: length = third_q;
      DEAD:    length = 10'd1;
      SHORT:   length = short_q;
      default: length = 10'd0;
    endcase
  endfunction

  // states of the pulse that last at least a cycle
  logic [SHORT:BIAS] present;

  always_comb begin
    for (int index = BIAS; index <= SHORT; index++) present[index] = (length(state_t'(index)) != 0);
  end

  // First state after s that lasts at least a cycle, IDLE at the end of the pulse. The pulse
  // states are declared in their order, so this is the next present one up the encoding.
  function automatic state_t advance(state_t s);
    advance = IDLE;
    for (int index = SHORT; index >= BIAS; index--)
      if (index > int'(s) && present[index]) advance = state_t'(index);
  endfunction

  function automatic logic in_pulse(state_t s);
    in_pulse = !(s == STANDBY || s == IDLE || s == REST);
  endfunction

  function automatic logic in_phase(state_t s);
    in_phase = (s == PHASE_1 || s == PHASE_2 || s == PHASE_3);
  endfunction

  // REFUSALS
  // Checked on the inputs at the trigger, in order of priority.
  logic [16:0] charge_first, charge_second;
  logic [10:0] width_first;
  logic [10:0] width_spread;
  logic        code_step;
  logic [15:0] requested_length;
  logic [1:0]  refusal;

  always_comb begin
    charge_first  = {11'd0, code} * {7'd0, cath_cycles};
    charge_second = {11'd0, code_b} * {7'd0, anod_cycles};
    if (triphasic) charge_first = charge_first << 1;

    width_first  = triphasic ? {cath_cycles, 1'b0} : {1'b0, cath_cycles};
    width_spread = (width_first > 11'(anod_cycles)) ? width_first - 11'(anod_cycles)
                                                    : 11'(anod_cycles) - width_first;
    code_step    = (code != code_b) && (cath_cycles != 0) && (anod_cycles != 0)
                   && (gap_cycles < WAKE_CYCLES);

    // every cycle from the first BIAS cycle to the last SHORT cycle
    requested_length = 16'(BIAS_CYCLES) + 16'(width_first) + 16'(anod_cycles) + 16'd1 + 16'(short_cycles)
                     + lead_in(10'd0, cath_cycles, gap_cycles) + lead_in(cath_cycles, anod_cycles, gap_cycles)
                     + lead_in(anod_cycles, triphasic ? cath_cycles : 10'd0, gap_cycles);

    if (charge_first != charge_second)
      refusal = UNEQUAL_CHARGE;
    else if (width_spread > WIDTH_SPREAD_MAX || code_step)
      refusal = UNEQUAL_SHAPE;
    else if (pulse_count >= 8'd2 && period_cycles < requested_length)
      refusal = PERIOD_SHORT;
    else
      refusal = ACCEPTED;
  end

  // NEXT STATE
  state_t      state_next;
  logic [9:0]  count_next;
  logic [15:0] period_count_next;
  logic [7:0]  pulses_left_next;
  logic        anodic_next;
  logic        accept, refuse;

  always_comb begin
    state_next        = state;
    count_next        = count;
    period_count_next = (period_count != 0) ? period_count - 1'b1 : period_count;
    pulses_left_next  = pulses_left;
    anodic_next       = anodic_now;
    accept            = 1'b0;
    refuse            = 1'b0;

    case (state)
      STANDBY: if (chan_en) state_next = IDLE;

      IDLE: begin
        if (!chan_en) begin
          state_next = STANDBY;
        end else if (trigger) begin
          if (refusal == ACCEPTED) accept = 1'b1;
          else refuse = 1'b1;
        end
      end

      REST: if (!chan_en) state_next = STANDBY;

      default: begin
        if (count != 0) begin
          count_next = count - 1'b1;
        end else begin
          state_next = advance(state);
          count_next = length(state_next) - 1'b1;
          if (state_next == IDLE) begin
            // End of the pulse: a dropped chan_en ends the train here.
            if (stopping || !chan_en) state_next = STANDBY;
            else if (pulses_left != 0) state_next = REST;
          end
        end
      end
    endcase

    // NEXT PULSE OF A TRAIN
    // The period runs from each BIAS start, so a pulse as long as the period has no rest.
    if (state_next == REST && period_count == 0) begin
      state_next       = BIAS;
      count_next       = BIAS_CYCLES - 1'b1;
      pulses_left_next = pulses_left - 1'b1;
      anodic_next      = anodic_now ^ alternate_q;
    end
    if (state_next == BIAS && state != BIAS) period_count_next = period_q - 1'b1;

    if (accept) begin
      state_next        = BIAS;
      count_next        = BIAS_CYCLES - 1'b1;
      period_count_next = period_cycles - 1'b1;
      pulses_left_next  = (pulse_count != 0) ? pulse_count - 1'b1 : 8'd0;
      anodic_next       = anodic_first;
    end
  end

  // STATE REGISTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= STANDBY;
      count        <= '0;
      period_count <= '0;
      pulses_left  <= '0;
      stopping     <= 1'b0;
      anodic_now   <= 1'b0;
      phase_age    <= '0;
      code_q       <= '0;
      code_b_q     <= '0;
      cath_q       <= '0;
      gap_q        <= '0;
      anod_q       <= '0;
      short_q      <= '0;
      period_q     <= '0;
      triphasic_q  <= 1'b0;
      alternate_q  <= 1'b0;
    end else begin
      state        <= state_next;
      count        <= count_next;
      period_count <= period_count_next;
      pulses_left  <= pulses_left_next;
      stopping     <= in_pulse(state_next) && (stopping || !chan_en);
      anodic_now   <= anodic_next;
      if (state_next != state) phase_age <= '0;
      else if (phase_age != BLANK_CYCLES) phase_age <= phase_age + 1'b1;
      if (accept) begin
        code_q      <= code;
        code_b_q    <= code_b;
        cath_q      <= cath_cycles;
        gap_q       <= gap_cycles;
        anod_q      <= anod_cycles;
        short_q     <= short_cycles;
        period_q    <= period_cycles;
        triphasic_q <= triphasic;
        alternate_q <= alternate;
      end
    end
  end

  // OUTPUT DECODING
  // Outputs are registered from the next state, so no switch control glitches on a state change.
  logic       waking, driving, second, cathodic, live, sink_awake;
  logic [5:0] phase_code;

  always_comb begin
    waking     = (state_next == WAKE_1 || state_next == WAKE_2 || state_next == WAKE_3);
    driving    = in_phase(state_next);
    second     = (state_next == WAKE_2 || state_next == PHASE_2);
    // a cathodic phase sinks from elec_w
    cathodic   = second ? anodic_next : !anodic_next;
    phase_code = second ? code_b_q : code_q;
    live       = (phase_code != 0);
    sink_awake = live && (waking || driving);
  end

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
      bias_en   <= in_pulse(state_next) && !(state_next == DEAD || state_next == SHORT);
      mirror_en <= sink_awake;
      bridge_en <= (state_next != STANDBY);
      top_w     <= live && ((waking && cathodic) || (driving && !cathodic));
      top_r     <= live && ((waking && !cathodic) || (driving && cathodic));
      bot_w     <= sink_awake && cathodic;
      bot_r     <= sink_awake && !cathodic;
      short_w   <= (state_next == IDLE || state_next == SHORT || state_next == REST);
      short_r   <= (state_next == IDLE || state_next == SHORT || state_next == REST);
      busy      <= !(state_next == STANDBY || state_next == IDLE);
      dac_code  <= sink_awake ? phase_code : '0;
    end
  end

  // PARAMETER ERROR
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) param_error <= ACCEPTED;
    else if (accept || refuse) param_error <= refusal;
  end

  // COMPLIANCE FLAG
  // The phase qualifier goes through the same two flip-flops as comp_hit, so the blanking of
  // a phase's first four cycles holds whatever the synchroniser's delay.
  logic hit_meta, hit_sync, qualified_meta, qualified_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hit_meta        <= 1'b0;
      hit_sync        <= 1'b0;
      qualified_meta  <= 1'b0;
      qualified_sync  <= 1'b0;
      compliance_flag <= 1'b0;
    end else begin
      hit_meta        <= comp_hit;
      hit_sync        <= hit_meta;
      qualified_meta  <= in_phase(state) && (phase_age == BLANK_CYCLES);
      qualified_sync  <= qualified_meta;
      if (accept) compliance_flag <= 1'b0;
      else if (hit_sync && qualified_sync) compliance_flag <= 1'b1;
    end
  end

endmodule

`timescale 1ps/1fs

module tumbler_quad_model #(
  // defaults: the model bench's fit at tt on the extracted core (signoff sim signoff/tumbler_quad.toml model
  // --corner tt); every run of the model bench overrides them at its corner, and model_mismatch and the logic bench
  // run on them
  // solver and supply
  parameter real TIME_STEP = 10e-12,
  parameter real SUPPLY_MINIMUM = 0.9,

  // gm sides, Norton current about the input common mode (A/V, A/V^2, A/V^3)
  parameter real INPUT_COUPLING_TIME = 2e-9,
  parameter real GM_P_A1 = 24.1e-3,
  parameter real GM_P_A2 = 0.0345,
  parameter real GM_P_A3 = -0.0991,
  parameter real GM_N_A1 = 24.1e-3,
  parameter real GM_N_A2 = 0.0343,
  parameter real GM_N_A3 = -0.0977,
  parameter real GM_OUTPUT_RESISTANCE = 380.0,

  // blocking capacitor and switch quad; the quad resistance is what the running quad shows the tia at the if
  parameter real BLOCKING_CAPACITANCE = 4.69e-12,
  parameter real SWITCH_RESISTANCE = 25.5,
  parameter real SWITCH_A2 = 0.0,
  // im2 trim: switch term and if offset with the lo running, each for one step of code (1/A, V), from the
  // model_check bench, which runs the trim on transistors
  parameter real TRIM_SWITCH_A2 = -0.272,
  parameter real TRIM_OFFSET = -0.265e-3,
  parameter real QUAD_RESISTANCE = 246.0,
  // relative change of the quad's current per square volt of if output, from the even-order common mode that the
  // if swing leaves on the summing nodes, where it moves the gate-source voltage of every switch (1/V^2)
  parameter real QUAD_MODULATION = 0.0329,

  // lo, with the duty error as a fraction of the period and the delay from the lo crossing to the gate_p edge
  parameter real LO_HYSTERESIS = 10e-3,
  parameter real LO_DELAY = 246e-12,
  parameter real LO_DUTY_ERROR = 0.0,
  parameter real LO_IDLE_TIME = 2e-9,

  // tia
  parameter real FEEDBACK_RESISTANCE = 1599.0,
  parameter real FEEDBACK_CAPACITANCE = 9.32e-12,
  parameter real TIA_A3 = -6.66e-3,
  parameter real TIA_OFFSET = 0.0,
  parameter real OUTPUT_COMMON_MODE = 0.503,
  parameter real OUTPUT_SWING = 0.38,

  // trim dac, in volts at the if: the step with the lo running, a 31st of the if difference between codes 31 and 0
  // in the model bench's two runs of the whole channel
  parameter real DAC_STEP = 1.008e-3,
  parameter real DAC_ZERO_CODE = 15.5,

  // comparator
  parameter real COMPARATOR_OFFSET = 0.0,
  parameter real COMPARATOR_DELAY = 300e-12
) (
  input real vdd,
  input real vss,
  input real rf_p,
  input real rf_n,
  input real lo_p,
  input real lo_n,
  output real if_p,
  output real if_n,
  input real ibias,
  input logic trim4,
  input logic trim3,
  input logic trim2,
  input logic trim1,
  input logic trim0,
  input logic half,
  input logic clk,
  output logic cmp,
  input logic im2_sign,
  input logic im2_mag2,
  input logic im2_mag1,
  input logic im2_mag0
);

  localparam real PICOSECOND = 1e-12;
  localparam real COUPLING_DECAY = $exp(-TIME_STEP / INPUT_COUPLING_TIME);
  localparam real BLOCKING_DECAY =
    $exp(-TIME_STEP / ((GM_OUTPUT_RESISTANCE + SWITCH_RESISTANCE) * BLOCKING_CAPACITANCE));
  localparam real TIA_DECAY = $exp(-TIME_STEP / (FEEDBACK_RESISTANCE * FEEDBACK_CAPACITANCE));

  localparam integer EDGE_SLOTS = 16;

  real time_now;

  // input coupling
  real rf_p_mean, rf_n_mean, lo_mean;
  real rf_p_ac, rf_n_ac;

  // gm and blocking capacitors
  real gm_p_current, gm_n_current;
  real blocking_p_voltage, blocking_n_voltage;
  real quad_p_current, quad_n_current;

  // lo edges and quad state
  real lo_now, lo_previous;
  logic lo_detected_high;
  real last_rise_crossing, lo_period;
  real edge_time [0:EDGE_SLOTS-1];
  logic edge_rising [0:EDGE_SLOTS-1];
  integer edge_first, edge_count;
  real last_lo_edge;
  logic quad_high;
  real high_fraction;

  // tia
  real tia_current;
  real tia_linear;
  real tia_output;
  real dac_shift;
  real trim_shift;
  real offset_gain;

  // comparator
  logic clk_previous;

  function automatic real finite(input real value);
    if (value != value || value > 1e30 || value < -1e30)
      return 0.0;
    return value;
  endfunction

  function automatic real limit(input real value, input real bound);
    if (value > bound)
      return bound;
    if (value < -bound)
      return -bound;
    return value;
  endfunction

  // a1 v + a2 v^2 + a3 v^3, with v held inside the range where the cubic still rises
  function automatic real polynomial(input real v, input real a1, input real a2, input real a3);
    real bound;
    bound = 1.0;
    if (a3 * a1 < 0.0)
      bound = $sqrt(-a1 / (3.0 * a3));
    if (bound > 1.0)
      bound = 1.0;
    v = limit(v, bound);
    return a1 * v + a2 * v * v + a3 * v * v * v;
  endfunction

  function automatic real lowpass(input real state, input real value);
    return value + (state - value) * COUPLING_DECAY;
  endfunction

  function automatic logic bit_set(input logic value);
    return value === 1'b1;
  endfunction

  task automatic reset_state;
    rf_p_mean = finite(rf_p - vss);
    rf_n_mean = finite(rf_n - vss);
    lo_mean = finite(lo_p - lo_n);
    lo_now = 0.0;
    lo_previous = 0.0;
    lo_detected_high = 1'b0;
    last_rise_crossing = -1.0;
    lo_period = 0.0;
    edge_first = 0;
    edge_count = 0;
    last_lo_edge = -1.0;
    quad_high = 1'b0;
    blocking_p_voltage = 0.0;
    blocking_n_voltage = 0.0;
    quad_p_current = 0.0;
    quad_n_current = 0.0;
    tia_linear = 0.0;
    tia_output = 0.0;
  endtask

  // a queue of quad edges, since the lo path may delay them by more than a period
  task automatic schedule_edge(input real moment, input logic rising);
    if (edge_count == EDGE_SLOTS)
      return;
    edge_time[(edge_first + edge_count) % EDGE_SLOTS] = moment;
    edge_rising[(edge_first + edge_count) % EDGE_SLOTS] = rising;
    edge_count += 1;
  endtask

  // rising and falling crossings of the lo difference, scheduled as quad edges after the lo delay
  task automatic detect_lo_edges;
    real crossing, shift;
    lo_now = finite(lo_p - lo_n) - lo_mean;
    lo_mean = lowpass(lo_mean, finite(lo_p - lo_n));
    shift = LO_DUTY_ERROR * lo_period / 2.0;
    if (!lo_detected_high && lo_now > LO_HYSTERESIS) begin
      crossing = time_now - TIME_STEP * (lo_now - LO_HYSTERESIS) / (lo_now - lo_previous);
      if (last_rise_crossing >= 0.0)
        lo_period = crossing - last_rise_crossing;
      last_rise_crossing = crossing;
      schedule_edge(crossing + LO_DELAY - shift, 1'b1);
      lo_detected_high = 1'b1;
    end else if (lo_detected_high && lo_now < -LO_HYSTERESIS) begin
      crossing = time_now - TIME_STEP * (lo_now + LO_HYSTERESIS) / (lo_now - lo_previous);
      schedule_edge(crossing + LO_DELAY + shift, 1'b0);
      lo_detected_high = 1'b0;
    end
    lo_previous = lo_now;
  endtask

  // fraction of the last step during which gate_p was high, with the edges that fell inside it
  task automatic advance_quad;
    real start, high_time, moment;
    start = time_now - TIME_STEP;
    high_time = 0.0;
    while (edge_count > 0 && edge_time[edge_first] <= time_now) begin
      moment = edge_time[edge_first];
      if (moment < start)
        moment = start;
      if (quad_high)
        high_time += moment - start;
      start = moment;
      quad_high = edge_rising[edge_first];
      last_lo_edge = moment;
      edge_first = (edge_first + 1) % EDGE_SLOTS;
      edge_count -= 1;
    end
    if (quad_high)
      high_time += time_now - start;
    high_fraction = high_time / TIME_STEP;
  endtask

  // one gm side into its blocking capacitor, the on switch and the tia's virtual ground
  task automatic advance_side(input real norton, inout real capacitor_voltage, output real current);
    real target, updated;
    target = norton * GM_OUTPUT_RESISTANCE;
    updated = target + (capacitor_voltage - target) * BLOCKING_DECAY;
    current = BLOCKING_CAPACITANCE * (updated - capacitor_voltage) / TIME_STEP;
    capacitor_voltage = updated;
  endtask

  // sign and magnitude, so -0 is 0
  function automatic real im2_code;
    real magnitude;
    magnitude = 4.0 * bit_set(im2_mag2) + 2.0 * bit_set(im2_mag1) + 1.0 * bit_set(im2_mag0);
    return bit_set(im2_sign) ? -magnitude : magnitude;
  endfunction

  function automatic real dac_code;
    return 16.0 * bit_set(trim4) + 8.0 * bit_set(trim3) + 4.0 * bit_set(trim2) + 2.0 * bit_set(trim1)
           + 1.0 * bit_set(trim0);
  endfunction

  task automatic advance;
    real quad_difference, swing;
    time_now = $realtime * PICOSECOND;

    if (finite(vdd - vss) < SUPPLY_MINIMUM) begin
      reset_state;
      if_p = vss;
      if_n = vss;
      return;
    end

    // gm sides about their own input mean, through the couplers
    rf_p_ac = finite(rf_p - vss) - rf_p_mean;
    rf_n_ac = finite(rf_n - vss) - rf_n_mean;
    rf_p_mean = lowpass(rf_p_mean, finite(rf_p - vss));
    rf_n_mean = lowpass(rf_n_mean, finite(rf_n - vss));
    gm_p_current = -polynomial(rf_p_ac, GM_P_A1, GM_P_A2, GM_P_A3);
    gm_n_current = -polynomial(rf_n_ac, GM_N_A1, GM_N_A2, GM_N_A3);
    advance_side(gm_p_current, blocking_p_voltage, quad_p_current);
    advance_side(gm_n_current, blocking_n_voltage, quad_n_current);

    // quad
    detect_lo_edges;
    advance_quad;
    quad_difference = quad_p_current - quad_n_current;
    tia_current = (2.0 * high_fraction - 1.0) * quad_difference * (1.0 + QUAD_MODULATION * tia_output * tia_output)
                  + (SWITCH_A2 + TRIM_SWITCH_A2 * im2_code()) * (quad_difference / 2.0) * (quad_difference / 2.0);

    // offset, multiplied by the running quad, and the trim dac, both as currents into RF
    offset_gain = 1.0;
    trim_shift = 0.0;
    if (last_lo_edge >= 0.0 && time_now - last_lo_edge < LO_IDLE_TIME) begin
      offset_gain = 1.0 + FEEDBACK_RESISTANCE / QUAD_RESISTANCE;
      trim_shift = TRIM_OFFSET * im2_code();
    end
    dac_shift = DAC_STEP * (dac_code() - DAC_ZERO_CODE) + (bit_set(half) ? 0.25 : -0.25) * DAC_STEP;
    tia_current += (TIA_OFFSET * offset_gain + trim_shift + dac_shift) / FEEDBACK_RESISTANCE;

    // tia, RF parallel CF, with its output held inside the swing so it cannot wind up
    swing = 2.0 * OUTPUT_SWING;
    tia_linear = tia_current * FEEDBACK_RESISTANCE
                 + (tia_linear - tia_current * FEEDBACK_RESISTANCE) * TIA_DECAY;
    tia_linear = limit(tia_linear, swing);
    tia_output = limit(tia_linear + TIA_A3 * tia_linear * tia_linear * tia_linear, swing);

    if_p = vss + OUTPUT_COMMON_MODE + tia_output / 2.0;
    if_n = vss + OUTPUT_COMMON_MODE - tia_output / 2.0;
  endtask

  initial begin
    if_p = 0.0;
    if_n = 0.0;
    cmp = 1'b0;
    clk_previous = 1'b0;
    reset_state;
    forever begin
      #(TIME_STEP / PICOSECOND);
      advance;
    end
  end

  // strobed on a falling clock moment, never on one out of x or z
  always @(clk) begin
    if (clk === 1'b0 && clk_previous === 1'b1 && finite(vdd - vss) >= SUPPLY_MINIMUM)
      cmp <= #(COMPARATOR_DELAY / PICOSECOND) (if_p - if_n > COMPARATOR_OFFSET);
    clk_previous = clk;
  end

  always @(vdd, vss)
    if (finite(vdd - vss) < SUPPLY_MINIMUM)
      cmp <= 1'b0;

endmodule

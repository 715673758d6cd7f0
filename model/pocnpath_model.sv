// pocnpath filter model
`timescale 1ps/1fs

module pocnpath_model #(
  parameter real F_LO = 400e6,
  parameter real R_SW = 82.7,
  parameter real R_SW_B = R_SW,
  parameter real C_D = 38.6e-12,
  parameter real C_RF = 108.0e-15,
  parameter real G_A = 2.07e-3,
  parameter real G_B = 2.43e-3,
  parameter real R_ISO = 266.0,
  parameter real R_PORT_HALF = 25.0,
  parameter real GAIN_OUT = 1.41,
  parameter real T_EDGE = 27.0e-12,
  parameter real T_STEP = 1.0 / (200.0 * F_LO)
) (
  input logic en_bias,
  input logic en_lo,
  input logic [2:0] cd_trim,
  input real emf,
  output real out
);

  localparam real G_ISO = 1.0 / R_ISO;
  localparam real G_PORT = 1.0 / R_PORT_HALF;

  // C_d units per I or Q pair: 24 fixed, then 1, 2 and 4 switched units on each flipped half
  function automatic int pair_units(input logic [2:0] code);
    case (code)
      3'd0: return 24;
      3'd1: return 26;
      3'd2: return 28;
      3'd3: return 30;
      3'd4: return 32;
      3'd5: return 34;
      3'd6: return 36;
      default: return 38;
    endcase
  endfunction

  // States: RF nodes and the voltage across each floating C_d, now and one step back
  real va_p, va_n, vb_p, vb_n, vi_a, vq_a, vi_b, vq_b;
  real va_p_old, va_n_old, vb_p_old, vb_n_old, vi_a_old, vq_a_old, vi_b_old, vq_b_old;

  // Port nodes, switch conductances and step coefficients
  real rf_p, rf_n;
  real ph1, ph2, ph3, ph4;
  real now, coefficient, c_d, g_a, g_b;
  logic started;

  // Each bank's baseband seen from its RF nodes, and its C_d voltages as offset + slope x RF difference
  real y_a, j_a, i_offset_a, i_slope_a, q_offset_a, q_slope_a;
  real y_b, j_b, i_offset_b, i_slope_b, q_offset_b, q_slope_b;
  real m_ap, m_an, m_bp, m_bn, load_a, load_b, source_a, source_b;
  real d_a, d_b, s_a, s_b, u, w, k_rf;

  // Set the switch conductances at a moment. Each phase ramps over T_EDGE inside its own quarter,
  // so only one conducts at a time.
  task set_phases(input real moment);
    real quarters, nearest, into, quarter, ramp, level;
    int active;

    // Snap a step that lands on a quarter boundary onto it. Rounding would otherwise give the
    // boundary step to either phase at random, which spreads spurs over every bin.
    quarters = 4.0 * (moment * F_LO - $floor(moment * F_LO));
    nearest = $floor(quarters + 0.5);
    if (quarters - nearest < 1.0e-6 && nearest - quarters < 1.0e-6)
      quarters = nearest;
    if (quarters >= 4.0)
      quarters -= 4.0;
    active = $rtoi(quarters);
    quarter = 0.25 / F_LO;
    into = (quarters - active) * quarter;
    ramp = T_EDGE > 0.0 ? (into < quarter - into ? into : quarter - into) / T_EDGE : 1.0;
    level = (ramp < 1.0 ? ramp : 1.0) / R_SW;
    ph1 = active == 0 ? level : 0.0;
    ph2 = active == 1 ? level : 0.0;
    ph3 = active == 2 ? level : 0.0;
    ph4 = active == 3 ? level : 0.0;
  endtask

  // Capacitor memory term: C x / h after a start, C (4 x - x_old) / 2h after that
  function real memory(input real value, input real value_old);
    return started ? (4.0 * value - value_old) / (2.0 * T_STEP) : value / T_STEP;
  endfunction

  // Reduce one bank's baseband to a Norton pair (admittance, current) at its RF difference d.
  // ph1 and ph3 reach the I pair with opposite polarity, ph2 and ph4 the Q pair. Only one phase
  // conducts at a time, so each pair is a series branch of R_sw, C_d and R_sw across the RF nodes:
  //   C_d dvI/dt = b_I d - a_I vI - sense g/2 vQ,   C_d dvQ/dt = b_Q d - a_Q vQ + sense g/2 vI
  // with a = (G+ + G-)/2, b = (G+ - G-)/2. Bank A has sense +1 (I to Q straight, Q to I crossed).
  task reduce_bank(input real g, input real sense, input real strength, input real vi, input real vi_old,
                   input real vq, input real vq_old,
                   output real admittance, output real current,
                   output real i_offset, output real i_slope, output real q_offset, output real q_slope);
    real a_i, b_i, a_q, b_q, p, q, t, det, m_i, m_q;
    a_i = strength * (ph1 + ph3) / 2.0;
    b_i = strength * (ph1 - ph3) / 2.0;
    a_q = strength * (ph2 + ph4) / 2.0;
    b_q = strength * (ph2 - ph4) / 2.0;
    p = coefficient * c_d + a_i;
    q = coefficient * c_d + a_q;
    t = sense * g / 2.0;
    det = p * q + t * t;
    m_i = c_d * memory(vi, vi_old);
    m_q = c_d * memory(vq, vq_old);
    i_offset = (q * m_i - t * m_q) / det;
    i_slope = (q * b_i - t * b_q) / det;
    q_offset = (p * m_q + t * m_i) / det;
    q_slope = (p * b_q + t * b_i) / det;

    // Current out of the p RF node into the switches is admittance d - current
    admittance = a_i + a_q - b_i * i_slope - b_q * q_slope;
    current = b_i * i_offset + b_q * q_offset;
  endtask

  initial begin
    va_p = 0.0; va_n = 0.0; vb_p = 0.0; vb_n = 0.0;
    vi_a = 0.0; vq_a = 0.0; vi_b = 0.0; vq_b = 0.0;
    out = 0.0;
    started = 1'b0;

    forever begin
      // Hold C_d and skip steps while the phases are held low; the RF nodes then sit on the
      // unloaded port and both banks are equal, so the output is zero.
      if (en_lo !== 1'b1) begin
        out = 0.0;
        wait (en_lo === 1'b1);
        va_p = emf / 2.0; vb_p = emf / 2.0;
        va_n = -emf / 2.0; vb_n = -emf / 2.0;
        started = 1'b0;
      end

      #(T_STEP * 1.0e12);
      now = $realtime * 1.0e-12;

      // Take the trim, bias and phases at the new moment
      c_d = C_D * pair_units(cd_trim) / pair_units(3'd3);
      g_a = en_bias === 1'b1 ? G_A : 0.0;
      g_b = en_bias === 1'b1 ? G_B : 0.0;
      set_phases(now);
      coefficient = started ? 1.5 / T_STEP : 1.0 / T_STEP;

      // Reduce both banks
      reduce_bank(g_a, 1.0, 1.0, vi_a, vi_a_old, vq_a, vq_a_old, y_a, j_a, i_offset_a, i_slope_a, q_offset_a, q_slope_a);
      reduce_bank(g_b, -1.0, R_SW / R_SW_B, vi_b, vi_b_old, vq_b, vq_b_old, y_b, j_b, i_offset_b, i_slope_b, q_offset_b, q_slope_b);

      // RF nodes: K v_p - G_iso rf_p + (Y d - J) = C_rf m_p, and the same on n with the current reversed
      k_rf = coefficient * C_RF + G_ISO;
      m_ap = C_RF * memory(va_p, va_p_old);
      m_an = C_RF * memory(va_n, va_n_old);
      m_bp = C_RF * memory(vb_p, vb_p_old);
      m_bn = C_RF * memory(vb_n, vb_n_old);
      load_a = k_rf + 2.0 * y_a;
      load_b = k_rf + 2.0 * y_b;
      source_a = m_ap - m_an + 2.0 * j_a;
      source_b = m_bp - m_bn + 2.0 * j_b;

      // Port difference u and sum w from (G_port + 2 G_iso) rf = G_port emf/2 + G_iso (v_a + v_b)
      u = (G_PORT * emf + G_ISO * (source_a / load_a + source_b / load_b))
        / (G_PORT + 2.0 * G_ISO - G_ISO * G_ISO * (1.0 / load_a + 1.0 / load_b));
      w = G_ISO * (m_ap + m_an + m_bp + m_bn) / k_rf / (G_PORT + 2.0 * G_ISO - 2.0 * G_ISO * G_ISO / k_rf);
      rf_p = (w + u) / 2.0;
      rf_n = (w - u) / 2.0;

      // Back-substitute the RF differences and sums, then the C_d voltages
      d_a = (source_a + G_ISO * u) / load_a;
      d_b = (source_b + G_ISO * u) / load_b;
      s_a = (m_ap + m_an + G_ISO * w) / k_rf;
      s_b = (m_bp + m_bn + G_ISO * w) / k_rf;
      va_p_old = va_p; va_n_old = va_n; vb_p_old = vb_p; vb_n_old = vb_n;
      vi_a_old = vi_a; vq_a_old = vq_a; vi_b_old = vi_b; vq_b_old = vq_b;
      va_p = (s_a + d_a) / 2.0;
      va_n = (s_a - d_a) / 2.0;
      vb_p = (s_b + d_b) / 2.0;
      vb_n = (s_b - d_b) / 2.0;
      vi_a = i_offset_a + i_slope_a * d_a;
      vq_a = q_offset_a + q_slope_a * d_a;
      vi_b = i_offset_b + i_slope_b * d_b;
      vq_b = q_offset_b + q_slope_b * d_b;
      started = 1'b1;

      out = GAIN_OUT * (d_a - d_b);
    end
  end

endmodule

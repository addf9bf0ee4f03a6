// Model parameters at ff_cold for the logic bench's cold-start sweep, copied unchanged from
// build/model-ff_cold/model/model_params.svh of a design run of benches/model.py --corner ff_cold --workers 1, with the circuits and model bench of commit bbb0802.
// Model parameters at ff_cold, written by benches/model.py from the run in build/model-ff_cold
// Every value comes from that run's block and ring simulations (schematic).

localparam real VDD = 7.350000000e-01;
localparam real VREF_V = 3.675000000e-01;
localparam real BIAS_START_S = 3.204588811e-08;

// ring
localparam real SKEW_GAIN_S_PER_V = 1.986984543e-10;
localparam real SKEW_STEP_V = 3.000000000e-02;
localparam real SKEW_SPAN_V = 2.000000000e-01;
localparam real SKEW_REACH_UP_S = 5.960953628e-12;
localparam real SKEW_REACH_DOWN_S = -6.107028350e-12;
localparam real SKEW_FREQUENCY_SHIFT_UP = -2.425190231e-02;
localparam real SKEW_FREQUENCY_SHIFT_DOWN = 3.536040597e-02;
localparam real SKEW_RESPONSE_S = 3.942500000e-10;
localparam integer SKEW_RANGE = 2;  // state of the skew's locked runs
localparam integer SKEW_BAND = 5;

// pump, buffers, detectors, DAC and comparator
localparam real PUMP_CURRENT_A = 1.018926250e-05;
localparam real PUMP_OFFSET_A = -8.639800000e-08;
localparam real PUMP_CQ_F = 1.155615359e-14;
localparam real BUFFER_DELAY_S = 5.065432779e-11;
localparam real DUTY_R1C1_S = 3.248636506e-09;
localparam real DUTY_R2C1_S = 3.248636506e-09;
localparam real DUTY_R2C2_S = 3.248636506e-09;
localparam real MON_R1C1_S = 5.197818409e-09;
localparam real MON_R2C1_S = 2.598909205e-09;
localparam real MON_R2C2_S = 5.197818409e-09;
localparam real RDAC_MID_V = 3.675190000e-01;
localparam real RDAC_STEP_V = 7.180196078e-04;
localparam real COMPARATOR_OFFSET_V = 6.250000000e-05;

localparam integer SKEW_POINTS = 5;

function automatic real skew_offset_v(input integer k);
  case (k)
    0: return -2.000000000e-01;
    1: return -3.000000000e-02;
    2: return 0.000000000e+00;
    3: return 3.000000000e-02;
    4: return 2.000000000e-01;
    default: return 0.0;
  endcase
endfunction

function automatic real skew_spacing_s(input integer k);
  case (k)
    0: return -6.107028350e-12;
    1: return -6.107028350e-12;
    2: return 0.000000000e+00;
    3: return 5.960953628e-12;
    4: return 5.960953628e-12;
    default: return 0.0;
  endcase
endfunction

function automatic real skew_duty(input integer phase, input integer k);
  case (phase * 5 + k)
    0: return -3.648200232e-02;  // I
    1: return -3.648200232e-02;  // I
    2: return 0.000000000e+00;  // I
    3: return 2.516670927e-02;  // I
    4: return 2.516670927e-02;  // I
    5: return 2.588824473e-02;  // Q
    6: return 2.588824473e-02;  // Q
    7: return 0.000000000e+00;  // Q
    8: return -3.645984351e-02;  // Q
    9: return -3.645984351e-02;  // Q
    10: return -3.667618398e-02;  // Ib
    11: return -3.667618398e-02;  // Ib
    12: return 0.000000000e+00;  // Ib
    13: return 2.501602589e-02;  // Ib
    14: return 2.501602589e-02;  // Ib
    15: return 2.596089649e-02;  // Qb
    16: return 2.596089649e-02;  // Qb
    17: return 0.000000000e+00;  // Qb
    18: return -3.629613214e-02;  // Qb
    19: return -3.629613214e-02;  // Qb
    default: return 0.0;
  endcase
endfunction

function automatic real ring_duty(input integer phase);
  case (phase)
    0: return 5.300391302e-01;  // I
    1: return 5.289902193e-01;  // Q
    2: return 5.302187637e-01;  // Ib
    3: return 5.288541239e-01;  // Qb
    default: return 0.0;
  endcase
endfunction

function automatic real fall_offset_s(input integer phase);
  case (phase)
    0: return -5.986354069e-14;  // I
    1: return -6.004808854e-14;  // Q
    2: return -7.570276357e-14;  // Ib
    3: return -7.037017705e-14;  // Qb
    default: return 0.0;
  endcase
endfunction

function automatic real trim_rise_step_s(input integer phase);
  case (phase)
    0: return 4.126279489e-13;  // I
    1: return 4.127022291e-13;  // Q
    2: return 4.138444948e-13;  // Ib
    3: return 4.135930996e-13;  // Qb
    default: return 0.0;
  endcase
endfunction

function automatic real trim_fall_step_s(input integer phase);
  case (phase)
    0: return 4.149158581e-13;  // I
    1: return 4.151058049e-13;  // Q
    2: return 4.168759250e-13;  // Ib
    3: return 4.164787296e-13;  // Qb
    default: return 0.0;
  endcase
endfunction

function automatic real free_running_hz(input integer range_code, input integer band);
  case (range_code * 16 + band)
    0: return 3.424927482e+09;  // range 0 band 0, fit
    1: return 3.328613523e+09;  // range 0 band 1, fit
    2: return 3.229691122e+09;  // range 0 band 2, fit
    3: return 3.132185937e+09;  // range 0 band 3, fit
    4: return 3.036493708e+09;  // range 0 band 4, fit
    5: return 2.941769464e+09;  // range 0 band 5, fit
    6: return 2.848029803e+09;  // range 0 band 6, fit
    7: return 2.755331001e+09;  // range 0 band 7, fit
    8: return 2.661196683e+09;  // range 0 band 8, measured
    9: return 2.573817222e+09;  // range 0 band 9, fit
    10: return 2.484701304e+09;  // range 0 band 10, fit
    11: return 2.396947660e+09;  // range 0 band 11, fit
    12: return 2.310321454e+09;  // range 0 band 12, fit
    13: return 2.224961758e+09;  // range 0 band 13, fit
    14: return 2.141040201e+09;  // range 0 band 14, fit
    15: return 2.062513036e+09;  // range 0 band 15, measured
    16: return 4.005140319e+09;  // range 1 band 0, fit
    17: return 3.892509928e+09;  // range 1 band 1, fit
    18: return 3.776829203e+09;  // range 1 band 2, fit
    19: return 3.662805782e+09;  // range 1 band 3, fit
    20: return 3.550902448e+09;  // range 1 band 4, fit
    21: return 3.440131084e+09;  // range 1 band 5, fit
    22: return 3.330511100e+09;  // range 1 band 6, fit
    23: return 3.222108305e+09;  // range 1 band 7, fit
    24: return 3.114983887e+09;  // range 1 band 8, measured
    25: return 3.009844496e+09;  // range 1 band 9, fit
    26: return 2.905631557e+09;  // range 1 band 10, fit
    27: return 2.803011675e+09;  // range 1 band 11, fit
    28: return 2.701710228e+09;  // range 1 band 12, fit
    29: return 2.601889848e+09;  // range 1 band 13, fit
    30: return 2.503751241e+09;  // range 1 band 14, fit
    31: return 2.409631226e+09;  // range 1 band 15, fit
    32: return 4.695498090e+09;  // range 2 band 0, measured
    33: return 4.559563919e+09;  // range 2 band 1, measured
    34: return 4.424059149e+09;  // range 2 band 2, measured
    35: return 4.290495695e+09;  // range 2 band 3, measured
    36: return 4.159415642e+09;  // range 2 band 4, measured
    37: return 4.029661544e+09;  // range 2 band 5, measured
    38: return 3.901256137e+09;  // range 2 band 6, measured
    39: return 3.774276506e+09;  // range 2 band 7, measured
    40: return 3.649148243e+09;  // range 2 band 8, measured
    41: return 3.525637344e+09;  // range 2 band 9, measured
    42: return 3.403565580e+09;  // range 2 band 10, measured
    43: return 3.283359871e+09;  // range 2 band 11, measured
    44: return 3.164698537e+09;  // range 2 band 12, measured
    45: return 3.047772077e+09;  // range 2 band 13, measured
    46: return 2.932815595e+09;  // range 2 band 14, measured
    47: return 2.819886878e+09;  // range 2 band 15, measured
    48: return 5.338803860e+09;  // range 3 band 0, fit
    49: return 5.188668904e+09;  // range 3 band 1, fit
    50: return 5.034467888e+09;  // range 3 band 2, fit
    51: return 4.882476041e+09;  // range 3 band 3, fit
    52: return 4.733310242e+09;  // range 3 band 4, fit
    53: return 4.585653346e+09;  // range 3 band 5, fit
    54: return 4.439531227e+09;  // range 3 band 6, fit
    55: return 4.295031606e+09;  // range 3 band 7, fit
    56: return 4.152236046e+09;  // range 3 band 8, measured
    57: return 4.012086502e+09;  // range 3 band 9, fit
    58: return 3.873171908e+09;  // range 3 band 10, fit
    59: return 3.736380840e+09;  // range 3 band 11, fit
    60: return 3.601347229e+09;  // range 3 band 12, fit
    61: return 3.468287863e+09;  // range 3 band 13, fit
    62: return 3.337470282e+09;  // range 3 band 14, fit
    63: return 3.212009435e+09;  // range 3 band 15, fit
    64: return 6.181883107e+09;  // range 4 band 0, fit
    65: return 6.008039532e+09;  // range 4 band 1, fit
    66: return 5.829487805e+09;  // range 4 band 2, fit
    67: return 5.653494107e+09;  // range 4 band 3, fit
    68: return 5.480772734e+09;  // range 4 band 4, fit
    69: return 5.309798544e+09;  // range 4 band 5, fit
    70: return 5.140601494e+09;  // range 4 band 6, fit
    71: return 4.973283160e+09;  // range 4 band 7, fit
    72: return 4.807937984e+09;  // range 4 band 8, measured
    73: return 4.645656672e+09;  // range 4 band 9, fit
    74: return 4.484805327e+09;  // range 4 band 10, fit
    75: return 4.326412845e+09;  // range 4 band 11, fit
    76: return 4.170055351e+09;  // range 4 band 12, fit
    77: return 4.015983864e+09;  // range 4 band 13, fit
    78: return 3.864508174e+09;  // range 4 band 14, fit
    79: return 3.719235129e+09;  // range 4 band 15, fit
    80: return 7.200557399e+09;  // range 5 band 0, fit
    81: return 6.998067216e+09;  // range 5 band 1, fit
    82: return 6.790093054e+09;  // range 5 band 2, fit
    83: return 6.585098442e+09;  // range 5 band 3, fit
    84: return 6.383915382e+09;  // range 5 band 4, fit
    85: return 6.184767412e+09;  // range 5 band 5, fit
    86: return 5.987689427e+09;  // range 5 band 6, fit
    87: return 5.792799739e+09;  // range 5 band 7, fit
    88: return 5.600208355e+09;  // range 5 band 8, measured
    89: return 5.411185709e+09;  // range 5 band 9, fit
    90: return 5.223828665e+09;  // range 5 band 10, fit
    91: return 5.039335665e+09;  // range 5 band 11, fit
    92: return 4.857212986e+09;  // range 5 band 12, fit
    93: return 4.677753012e+09;  // range 5 band 13, fit
    94: return 4.501316580e+09;  // range 5 band 14, fit
    95: return 4.332104889e+09;  // range 5 band 15, fit
    96: return 8.238138271e+09;  // range 6 band 0, fit
    97: return 8.006469800e+09;  // range 6 band 1, fit
    98: return 7.768527122e+09;  // range 6 band 2, fit
    99: return 7.533993341e+09;  // range 6 band 3, fit
    100: return 7.303820346e+09;  // range 6 band 4, fit
    101: return 7.075975691e+09;  // range 6 band 5, fit
    102: return 6.850499301e+09;  // range 6 band 6, fit
    103: return 6.627526535e+09;  // range 6 band 7, fit
    104: return 6.407183253e+09;  // range 6 band 8, measured
    105: return 6.190922953e+09;  // range 6 band 9, fit
    106: return 5.976568266e+09;  // range 6 band 10, fit
    107: return 5.765490323e+09;  // range 6 band 11, fit
    108: return 5.557124258e+09;  // range 6 band 12, fit
    109: return 5.351804587e+09;  // range 6 band 13, fit
    110: return 5.149944141e+09;  // range 6 band 14, fit
    111: return 4.956349502e+09;  // range 6 band 15, fit
    112: return 9.365535482e+09;  // range 7 band 0, measured
    113: return 9.109928307e+09;  // range 7 band 1, fit
    114: return 8.839192166e+09;  // range 7 band 2, fit
    115: return 8.572334739e+09;  // range 7 band 3, fit
    116: return 8.310439104e+09;  // range 7 band 4, fit
    117: return 8.051192705e+09;  // range 7 band 5, fit
    118: return 7.794640966e+09;  // range 7 band 6, fit
    119: return 7.540937903e+09;  // range 7 band 7, fit
    120: return 7.296446250e+09;  // range 7 band 8, measured
    121: return 7.044161243e+09;  // range 7 band 9, fit
    122: return 6.800264009e+09;  // range 7 band 10, fit
    123: return 6.560095124e+09;  // range 7 band 11, fit
    124: return 6.323011870e+09;  // range 7 band 12, fit
    125: return 6.089394866e+09;  // range 7 band 13, fit
    126: return 5.859713841e+09;  // range 7 band 14, fit
    127: return 5.639437824e+09;  // range 7 band 15, fit
    default: return 0.0;
  endcase
endfunction

function automatic real lock_half_range(input integer range_code, input integer band);
  case (range_code * 16 + band)
    0: return 5.241159462e-02;  // range 0 band 0, by range
    1: return 5.241159462e-02;  // range 0 band 1, by range
    2: return 5.241159462e-02;  // range 0 band 2, by range
    3: return 5.241159462e-02;  // range 0 band 3, by range
    4: return 5.241159462e-02;  // range 0 band 4, by range
    5: return 5.241159462e-02;  // range 0 band 5, by range
    6: return 5.241159462e-02;  // range 0 band 6, by range
    7: return 5.241159462e-02;  // range 0 band 7, by range
    8: return 5.241159462e-02;  // range 0 band 8, by range
    9: return 5.241159462e-02;  // range 0 band 9, by range
    10: return 5.241159462e-02;  // range 0 band 10, by range
    11: return 5.241159462e-02;  // range 0 band 11, by range
    12: return 5.241159462e-02;  // range 0 band 12, by range
    13: return 5.241159462e-02;  // range 0 band 13, by range
    14: return 5.241159462e-02;  // range 0 band 14, by range
    15: return 5.241159462e-02;  // range 0 band 15, by range
    16: return 5.241159462e-02;  // range 1 band 0, by range
    17: return 5.241159462e-02;  // range 1 band 1, by range
    18: return 5.241159462e-02;  // range 1 band 2, by range
    19: return 5.241159462e-02;  // range 1 band 3, by range
    20: return 5.241159462e-02;  // range 1 band 4, by range
    21: return 5.241159462e-02;  // range 1 band 5, by range
    22: return 5.241159462e-02;  // range 1 band 6, by range
    23: return 5.241159462e-02;  // range 1 band 7, by range
    24: return 5.241159462e-02;  // range 1 band 8, by range
    25: return 5.241159462e-02;  // range 1 band 9, by range
    26: return 5.241159462e-02;  // range 1 band 10, by range
    27: return 5.241159462e-02;  // range 1 band 11, by range
    28: return 5.241159462e-02;  // range 1 band 12, by range
    29: return 5.241159462e-02;  // range 1 band 13, by range
    30: return 5.241159462e-02;  // range 1 band 14, by range
    31: return 5.241159462e-02;  // range 1 band 15, by range
    32: return 5.241159462e-02;  // range 2 band 0, by range
    33: return 5.241159462e-02;  // range 2 band 1, by range
    34: return 5.241159462e-02;  // range 2 band 2, by range
    35: return 5.241159462e-02;  // range 2 band 3, by range
    36: return 5.241159462e-02;  // range 2 band 4, by range
    37: return 5.241159462e-02;  // range 2 band 5, measured
    38: return 5.241159462e-02;  // range 2 band 6, by range
    39: return 5.241159462e-02;  // range 2 band 7, by range
    40: return 5.241159462e-02;  // range 2 band 8, by range
    41: return 5.241159462e-02;  // range 2 band 9, by range
    42: return 5.241159462e-02;  // range 2 band 10, by range
    43: return 5.241159462e-02;  // range 2 band 11, by range
    44: return 5.241159462e-02;  // range 2 band 12, by range
    45: return 5.241159462e-02;  // range 2 band 13, by range
    46: return 5.241159462e-02;  // range 2 band 14, by range
    47: return 5.241159462e-02;  // range 2 band 15, by range
    48: return 5.241159462e-02;  // range 3 band 0, by range
    49: return 5.241159462e-02;  // range 3 band 1, by range
    50: return 5.241159462e-02;  // range 3 band 2, by range
    51: return 5.241159462e-02;  // range 3 band 3, by range
    52: return 5.241159462e-02;  // range 3 band 4, by range
    53: return 5.241159462e-02;  // range 3 band 5, by range
    54: return 5.241159462e-02;  // range 3 band 6, by range
    55: return 5.241159462e-02;  // range 3 band 7, by range
    56: return 5.241159462e-02;  // range 3 band 8, by range
    57: return 5.241159462e-02;  // range 3 band 9, by range
    58: return 5.241159462e-02;  // range 3 band 10, by range
    59: return 5.241159462e-02;  // range 3 band 11, by range
    60: return 5.241159462e-02;  // range 3 band 12, by range
    61: return 5.241159462e-02;  // range 3 band 13, by range
    62: return 5.241159462e-02;  // range 3 band 14, by range
    63: return 5.241159462e-02;  // range 3 band 15, by range
    64: return 5.241159462e-02;  // range 4 band 0, by range
    65: return 5.241159462e-02;  // range 4 band 1, by range
    66: return 5.241159462e-02;  // range 4 band 2, by range
    67: return 5.241159462e-02;  // range 4 band 3, by range
    68: return 5.241159462e-02;  // range 4 band 4, by range
    69: return 5.241159462e-02;  // range 4 band 5, by range
    70: return 5.241159462e-02;  // range 4 band 6, by range
    71: return 5.241159462e-02;  // range 4 band 7, by range
    72: return 5.241159462e-02;  // range 4 band 8, by range
    73: return 5.241159462e-02;  // range 4 band 9, by range
    74: return 5.241159462e-02;  // range 4 band 10, by range
    75: return 5.241159462e-02;  // range 4 band 11, by range
    76: return 5.241159462e-02;  // range 4 band 12, by range
    77: return 5.241159462e-02;  // range 4 band 13, by range
    78: return 5.241159462e-02;  // range 4 band 14, by range
    79: return 5.241159462e-02;  // range 4 band 15, by range
    80: return 5.241159462e-02;  // range 5 band 0, by range
    81: return 5.241159462e-02;  // range 5 band 1, by range
    82: return 5.241159462e-02;  // range 5 band 2, by range
    83: return 5.241159462e-02;  // range 5 band 3, by range
    84: return 5.241159462e-02;  // range 5 band 4, by range
    85: return 5.241159462e-02;  // range 5 band 5, by range
    86: return 5.241159462e-02;  // range 5 band 6, by range
    87: return 5.241159462e-02;  // range 5 band 7, by range
    88: return 5.241159462e-02;  // range 5 band 8, by range
    89: return 5.241159462e-02;  // range 5 band 9, by range
    90: return 5.241159462e-02;  // range 5 band 10, by range
    91: return 5.241159462e-02;  // range 5 band 11, by range
    92: return 5.241159462e-02;  // range 5 band 12, by range
    93: return 5.241159462e-02;  // range 5 band 13, by range
    94: return 5.241159462e-02;  // range 5 band 14, by range
    95: return 5.241159462e-02;  // range 5 band 15, by range
    96: return 5.241159462e-02;  // range 6 band 0, by range
    97: return 5.241159462e-02;  // range 6 band 1, by range
    98: return 5.241159462e-02;  // range 6 band 2, by range
    99: return 5.241159462e-02;  // range 6 band 3, by range
    100: return 5.241159462e-02;  // range 6 band 4, by range
    101: return 5.241159462e-02;  // range 6 band 5, by range
    102: return 5.241159462e-02;  // range 6 band 6, by range
    103: return 5.241159462e-02;  // range 6 band 7, by range
    104: return 5.241159462e-02;  // range 6 band 8, by range
    105: return 5.241159462e-02;  // range 6 band 9, by range
    106: return 5.241159462e-02;  // range 6 band 10, by range
    107: return 5.241159462e-02;  // range 6 band 11, by range
    108: return 5.241159462e-02;  // range 6 band 12, by range
    109: return 5.241159462e-02;  // range 6 band 13, by range
    110: return 5.241159462e-02;  // range 6 band 14, by range
    111: return 5.241159462e-02;  // range 6 band 15, by range
    112: return 5.241159462e-02;  // range 7 band 0, by range
    113: return 5.241159462e-02;  // range 7 band 1, by range
    114: return 5.241159462e-02;  // range 7 band 2, by range
    115: return 5.241159462e-02;  // range 7 band 3, by range
    116: return 5.241159462e-02;  // range 7 band 4, by range
    117: return 5.241159462e-02;  // range 7 band 5, by range
    118: return 5.241159462e-02;  // range 7 band 6, by range
    119: return 5.241159462e-02;  // range 7 band 7, by range
    120: return 5.241159462e-02;  // range 7 band 8, by range
    121: return 5.241159462e-02;  // range 7 band 9, by range
    122: return 5.241159462e-02;  // range 7 band 10, by range
    123: return 5.241159462e-02;  // range 7 band 11, by range
    124: return 5.241159462e-02;  // range 7 band 12, by range
    125: return 5.241159462e-02;  // range 7 band 13, by range
    126: return 5.241159462e-02;  // range 7 band 14, by range
    127: return 5.241159462e-02;  // range 7 band 15, by range
    default: return 0.0;
  endcase
endfunction

function automatic real injection_shift(input integer range_code, input integer band);
  case (range_code * 16 + band)
    0: return 1.218198235e-02;  // range 0 band 0, by range
    1: return 1.218198235e-02;  // range 0 band 1, by range
    2: return 1.218198235e-02;  // range 0 band 2, by range
    3: return 1.218198235e-02;  // range 0 band 3, by range
    4: return 1.218198235e-02;  // range 0 band 4, by range
    5: return 1.218198235e-02;  // range 0 band 5, by range
    6: return 1.218198235e-02;  // range 0 band 6, by range
    7: return 1.218198235e-02;  // range 0 band 7, by range
    8: return 1.218198235e-02;  // range 0 band 8, by range
    9: return 1.218198235e-02;  // range 0 band 9, by range
    10: return 1.218198235e-02;  // range 0 band 10, by range
    11: return 1.218198235e-02;  // range 0 band 11, by range
    12: return 1.218198235e-02;  // range 0 band 12, by range
    13: return 1.218198235e-02;  // range 0 band 13, by range
    14: return 1.218198235e-02;  // range 0 band 14, by range
    15: return 1.218198235e-02;  // range 0 band 15, by range
    16: return 1.218198235e-02;  // range 1 band 0, by range
    17: return 1.218198235e-02;  // range 1 band 1, by range
    18: return 1.218198235e-02;  // range 1 band 2, by range
    19: return 1.218198235e-02;  // range 1 band 3, by range
    20: return 1.218198235e-02;  // range 1 band 4, by range
    21: return 1.218198235e-02;  // range 1 band 5, by range
    22: return 1.218198235e-02;  // range 1 band 6, by range
    23: return 1.218198235e-02;  // range 1 band 7, by range
    24: return 1.218198235e-02;  // range 1 band 8, by range
    25: return 1.218198235e-02;  // range 1 band 9, by range
    26: return 1.218198235e-02;  // range 1 band 10, by range
    27: return 1.218198235e-02;  // range 1 band 11, by range
    28: return 1.218198235e-02;  // range 1 band 12, by range
    29: return 1.218198235e-02;  // range 1 band 13, by range
    30: return 1.218198235e-02;  // range 1 band 14, by range
    31: return 1.218198235e-02;  // range 1 band 15, by range
    32: return 1.218198235e-02;  // range 2 band 0, by range
    33: return 1.218198235e-02;  // range 2 band 1, by range
    34: return 1.218198235e-02;  // range 2 band 2, by range
    35: return 1.218198235e-02;  // range 2 band 3, by range
    36: return 1.218198235e-02;  // range 2 band 4, by range
    37: return 1.218198235e-02;  // range 2 band 5, measured
    38: return 1.218198235e-02;  // range 2 band 6, by range
    39: return 1.218198235e-02;  // range 2 band 7, by range
    40: return 1.218198235e-02;  // range 2 band 8, by range
    41: return 1.218198235e-02;  // range 2 band 9, by range
    42: return 1.218198235e-02;  // range 2 band 10, by range
    43: return 1.218198235e-02;  // range 2 band 11, by range
    44: return 1.218198235e-02;  // range 2 band 12, by range
    45: return 1.218198235e-02;  // range 2 band 13, by range
    46: return 1.218198235e-02;  // range 2 band 14, by range
    47: return 1.218198235e-02;  // range 2 band 15, by range
    48: return 1.218198235e-02;  // range 3 band 0, by range
    49: return 1.218198235e-02;  // range 3 band 1, by range
    50: return 1.218198235e-02;  // range 3 band 2, by range
    51: return 1.218198235e-02;  // range 3 band 3, by range
    52: return 1.218198235e-02;  // range 3 band 4, by range
    53: return 1.218198235e-02;  // range 3 band 5, by range
    54: return 1.218198235e-02;  // range 3 band 6, by range
    55: return 1.218198235e-02;  // range 3 band 7, by range
    56: return 1.218198235e-02;  // range 3 band 8, by range
    57: return 1.218198235e-02;  // range 3 band 9, by range
    58: return 1.218198235e-02;  // range 3 band 10, by range
    59: return 1.218198235e-02;  // range 3 band 11, by range
    60: return 1.218198235e-02;  // range 3 band 12, by range
    61: return 1.218198235e-02;  // range 3 band 13, by range
    62: return 1.218198235e-02;  // range 3 band 14, by range
    63: return 1.218198235e-02;  // range 3 band 15, by range
    64: return 1.218198235e-02;  // range 4 band 0, by range
    65: return 1.218198235e-02;  // range 4 band 1, by range
    66: return 1.218198235e-02;  // range 4 band 2, by range
    67: return 1.218198235e-02;  // range 4 band 3, by range
    68: return 1.218198235e-02;  // range 4 band 4, by range
    69: return 1.218198235e-02;  // range 4 band 5, by range
    70: return 1.218198235e-02;  // range 4 band 6, by range
    71: return 1.218198235e-02;  // range 4 band 7, by range
    72: return 1.218198235e-02;  // range 4 band 8, by range
    73: return 1.218198235e-02;  // range 4 band 9, by range
    74: return 1.218198235e-02;  // range 4 band 10, by range
    75: return 1.218198235e-02;  // range 4 band 11, by range
    76: return 1.218198235e-02;  // range 4 band 12, by range
    77: return 1.218198235e-02;  // range 4 band 13, by range
    78: return 1.218198235e-02;  // range 4 band 14, by range
    79: return 1.218198235e-02;  // range 4 band 15, by range
    80: return 1.218198235e-02;  // range 5 band 0, by range
    81: return 1.218198235e-02;  // range 5 band 1, by range
    82: return 1.218198235e-02;  // range 5 band 2, by range
    83: return 1.218198235e-02;  // range 5 band 3, by range
    84: return 1.218198235e-02;  // range 5 band 4, by range
    85: return 1.218198235e-02;  // range 5 band 5, by range
    86: return 1.218198235e-02;  // range 5 band 6, by range
    87: return 1.218198235e-02;  // range 5 band 7, by range
    88: return 1.218198235e-02;  // range 5 band 8, by range
    89: return 1.218198235e-02;  // range 5 band 9, by range
    90: return 1.218198235e-02;  // range 5 band 10, by range
    91: return 1.218198235e-02;  // range 5 band 11, by range
    92: return 1.218198235e-02;  // range 5 band 12, by range
    93: return 1.218198235e-02;  // range 5 band 13, by range
    94: return 1.218198235e-02;  // range 5 band 14, by range
    95: return 1.218198235e-02;  // range 5 band 15, by range
    96: return 1.218198235e-02;  // range 6 band 0, by range
    97: return 1.218198235e-02;  // range 6 band 1, by range
    98: return 1.218198235e-02;  // range 6 band 2, by range
    99: return 1.218198235e-02;  // range 6 band 3, by range
    100: return 1.218198235e-02;  // range 6 band 4, by range
    101: return 1.218198235e-02;  // range 6 band 5, by range
    102: return 1.218198235e-02;  // range 6 band 6, by range
    103: return 1.218198235e-02;  // range 6 band 7, by range
    104: return 1.218198235e-02;  // range 6 band 8, by range
    105: return 1.218198235e-02;  // range 6 band 9, by range
    106: return 1.218198235e-02;  // range 6 band 10, by range
    107: return 1.218198235e-02;  // range 6 band 11, by range
    108: return 1.218198235e-02;  // range 6 band 12, by range
    109: return 1.218198235e-02;  // range 6 band 13, by range
    110: return 1.218198235e-02;  // range 6 band 14, by range
    111: return 1.218198235e-02;  // range 6 band 15, by range
    112: return 1.218198235e-02;  // range 7 band 0, by range
    113: return 1.218198235e-02;  // range 7 band 1, by range
    114: return 1.218198235e-02;  // range 7 band 2, by range
    115: return 1.218198235e-02;  // range 7 band 3, by range
    116: return 1.218198235e-02;  // range 7 band 4, by range
    117: return 1.218198235e-02;  // range 7 band 5, by range
    118: return 1.218198235e-02;  // range 7 band 6, by range
    119: return 1.218198235e-02;  // range 7 band 7, by range
    120: return 1.218198235e-02;  // range 7 band 8, by range
    121: return 1.218198235e-02;  // range 7 band 9, by range
    122: return 1.218198235e-02;  // range 7 band 10, by range
    123: return 1.218198235e-02;  // range 7 band 11, by range
    124: return 1.218198235e-02;  // range 7 band 12, by range
    125: return 1.218198235e-02;  // range 7 band 13, by range
    126: return 1.218198235e-02;  // range 7 band 14, by range
    127: return 1.218198235e-02;  // range 7 band 15, by range
    default: return 0.0;
  endcase
endfunction


// Model parameters at ss_hot for the logic bench's cold-start sweep, copied unchanged from
// build/model-ss_hot/model/model_params.svh of a design run of benches/model.py --corner ss_hot --workers 1, with the circuits and model bench of commit bbb0802.
// Model parameters at ss_hot, written by benches/model.py from the run in build/model-ss_hot
// Every value comes from that run's block and ring simulations (schematic).

localparam real VDD = 6.650000000e-01;
localparam real VREF_V = 3.325000000e-01;
localparam real BIAS_START_S = 7.076266298e-08;

// ring
localparam real SKEW_GAIN_S_PER_V = -1.914545771e-12;
localparam real SKEW_STEP_V = 3.000000000e-02;
localparam real SKEW_SPAN_V = 2.000000000e-01;
localparam real SKEW_REACH_UP_S = -1.049852451e-13;
localparam real SKEW_REACH_DOWN_S = 4.061784817e-13;
localparam real SKEW_FREQUENCY_SHIFT_UP = 3.402133960e-03;
localparam real SKEW_FREQUENCY_SHIFT_DOWN = 1.055161932e-02;
localparam real SKEW_RESPONSE_S = 1.195500000e-09;
localparam integer SKEW_RANGE = 6;  // state of the skew's locked runs
localparam integer SKEW_BAND = 7;

// pump, buffers, detectors, DAC and comparator
localparam real PUMP_CURRENT_A = 6.098493750e-06;
localparam real PUMP_OFFSET_A = 7.351550000e-08;
localparam real PUMP_CQ_F = 2.393832525e-14;
localparam real BUFFER_DELAY_S = 9.077605124e-11;
localparam real DUTY_R1C1_S = 7.318404799e-09;
localparam real DUTY_R2C1_S = 7.318404799e-09;
localparam real DUTY_R2C2_S = 7.318404799e-09;
localparam real MON_R1C1_S = 1.170944768e-08;
localparam real MON_R2C1_S = 5.854723839e-09;
localparam real MON_R2C2_S = 1.170944768e-08;
localparam real RDAC_MID_V = 3.324560000e-01;
localparam real RDAC_STEP_V = 6.487647059e-04;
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
    0: return 4.061784817e-13;
    1: return 5.849037602e-14;
    2: return 0.000000000e+00;
    3: return -5.743637314e-14;
    4: return -1.049852451e-13;
    default: return 0.0;
  endcase
endfunction

function automatic real skew_duty(input integer phase, input integer k);
  case (phase * 5 + k)
    0: return -6.640394154e-03;  // I
    1: return -8.575965779e-04;  // I
    2: return 0.000000000e+00;  // I
    3: return 3.978149120e-04;  // I
    4: return -9.598350801e-04;  // I
    5: return -2.760260305e-03;  // Q
    6: return 3.603519220e-04;  // Q
    7: return 0.000000000e+00;  // Q
    8: return -8.552326612e-04;  // Q
    9: return -8.224709725e-03;  // Q
    10: return -6.546582426e-03;  // Ib
    11: return -8.467467820e-04;  // Ib
    12: return 0.000000000e+00;  // Ib
    13: return 3.882541566e-04;  // Ib
    14: return -9.711935896e-04;  // Ib
    15: return -2.895024747e-03;  // Qb
    16: return 3.316203385e-04;  // Qb
    17: return 0.000000000e+00;  // Qb
    18: return -8.276383308e-04;  // Qb
    19: return -8.142839144e-03;  // Qb
    default: return 0.0;
  endcase
endfunction

function automatic real ring_duty(input integer phase);
  case (phase)
    0: return 5.057483537e-01;  // I
    1: return 5.064001524e-01;  // Q
    2: return 5.057972938e-01;  // Ib
    3: return 5.062543534e-01;  // Qb
    default: return 0.0;
  endcase
endfunction

function automatic real fall_offset_s(input integer phase);
  case (phase)
    0: return -1.574158129e-12;  // I
    1: return -1.594664097e-12;  // Q
    2: return -1.594839392e-12;  // Ib
    3: return -1.591453762e-12;  // Qb
    default: return 0.0;
  endcase
endfunction

function automatic real trim_rise_step_s(input integer phase);
  case (phase)
    0: return 5.774158047e-13;  // I
    1: return 5.780042767e-13;  // Q
    2: return 5.783857619e-13;  // Ib
    3: return 5.783398176e-13;  // Qb
    default: return 0.0;
  endcase
endfunction

function automatic real trim_fall_step_s(input integer phase);
  case (phase)
    0: return 5.498144589e-13;  // I
    1: return 5.510455450e-13;  // Q
    2: return 5.514702873e-13;  // Ib
    3: return 5.513006855e-13;  // Qb
    default: return 0.0;
  endcase
endfunction

function automatic real free_running_hz(input integer range_code, input integer band);
  case (range_code * 16 + band)
    0: return 2.572830468e+09;  // range 0 band 0, fit
    1: return 2.457855339e+09;  // range 0 band 1, fit
    2: return 2.346805396e+09;  // range 0 band 2, fit
    3: return 2.240014222e+09;  // range 0 band 3, fit
    4: return 2.137578666e+09;  // range 0 band 4, fit
    5: return 2.039148561e+09;  // range 0 band 5, fit
    6: return 1.944748683e+09;  // range 0 band 6, fit
    7: return 1.854069761e+09;  // range 0 band 7, fit
    8: return 1.770000738e+09;  // range 0 band 8, measured
    9: return 1.683729527e+09;  // range 0 band 9, fit
    10: return 1.603783862e+09;  // range 0 band 10, fit
    11: return 1.527333255e+09;  // range 0 band 11, fit
    12: return 1.454175184e+09;  // range 0 band 12, fit
    13: return 1.384184709e+09;  // range 0 band 13, fit
    14: return 1.317393820e+09;  // range 0 band 14, fit
    15: return 1.251685368e+09;  // range 0 band 15, measured
    16: return 2.944679479e+09;  // range 1 band 0, fit
    17: return 2.813087092e+09;  // range 1 band 1, fit
    18: return 2.685987194e+09;  // range 1 band 2, fit
    19: return 2.563761582e+09;  // range 1 band 3, fit
    20: return 2.446521102e+09;  // range 1 band 4, fit
    21: return 2.333864977e+09;  // range 1 band 5, fit
    22: return 2.225821565e+09;  // range 1 band 6, fit
    23: return 2.122036895e+09;  // range 1 band 7, fit
    24: return 2.024252223e+09;  // range 1 band 8, measured
    25: return 1.927077532e+09;  // range 1 band 9, fit
    26: return 1.835577387e+09;  // range 1 band 10, fit
    27: return 1.748077438e+09;  // range 1 band 11, fit
    28: return 1.664345893e+09;  // range 1 band 12, fit
    29: return 1.584239754e+09;  // range 1 band 13, fit
    30: return 1.507795635e+09;  // range 1 band 14, fit
    31: return 1.433698125e+09;  // range 1 band 15, fit
    32: return 3.371752812e+09;  // range 2 band 0, fit
    33: return 3.221075291e+09;  // range 2 band 1, fit
    34: return 3.075541816e+09;  // range 2 band 2, fit
    35: return 2.935589555e+09;  // range 2 band 3, fit
    36: return 2.801345431e+09;  // range 2 band 4, fit
    37: return 2.672350541e+09;  // range 2 band 5, fit
    38: return 2.548637355e+09;  // range 2 band 6, fit
    39: return 2.429800566e+09;  // range 2 band 7, fit
    40: return 2.317833969e+09;  // range 2 band 8, measured
    41: return 2.206565819e+09;  // range 2 band 9, fit
    42: return 2.101795207e+09;  // range 2 band 10, fit
    43: return 2.001604948e+09;  // range 2 band 11, fit
    44: return 1.905729633e+09;  // range 2 band 12, fit
    45: return 1.814005525e+09;  // range 2 band 13, fit
    46: return 1.726474547e+09;  // range 2 band 14, fit
    47: return 1.641630513e+09;  // range 2 band 15, fit
    48: return 3.765975773e+09;  // range 3 band 0, fit
    49: return 3.597681143e+09;  // range 3 band 1, fit
    50: return 3.435131996e+09;  // range 3 band 2, fit
    51: return 3.278816616e+09;  // range 3 band 3, fit
    52: return 3.128876763e+09;  // range 3 band 4, fit
    53: return 2.984799882e+09;  // range 3 band 5, fit
    54: return 2.846622237e+09;  // range 3 band 6, fit
    55: return 2.713891135e+09;  // range 3 band 7, fit
    56: return 2.588833482e+09;  // range 3 band 8, measured
    57: return 2.464555938e+09;  // range 3 band 9, fit
    58: return 2.347535620e+09;  // range 3 band 10, fit
    59: return 2.235631187e+09;  // range 3 band 11, fit
    60: return 2.128546198e+09;  // range 3 band 12, fit
    61: return 2.026097771e+09;  // range 3 band 13, fit
    62: return 1.928332734e+09;  // range 3 band 14, fit
    63: return 1.833568795e+09;  // range 3 band 15, fit
    64: return 4.270668688e+09;  // range 4 band 0, fit
    65: return 4.079820247e+09;  // range 4 band 1, fit
    66: return 3.895487263e+09;  // range 4 band 2, fit
    67: return 3.718223457e+09;  // range 4 band 3, fit
    68: return 3.548189587e+09;  // range 4 band 4, fit
    69: return 3.384804408e+09;  // range 4 band 5, fit
    70: return 3.228109045e+09;  // range 4 band 6, fit
    71: return 3.077590137e+09;  // range 4 band 7, fit
    72: return 2.935773026e+09;  // range 4 band 8, measured
    73: return 2.794840570e+09;  // range 4 band 9, fit
    74: return 2.662137909e+09;  // range 4 band 10, fit
    75: return 2.535236732e+09;  // range 4 band 11, fit
    76: return 2.413800870e+09;  // range 4 band 12, fit
    77: return 2.297622936e+09;  // range 4 band 13, fit
    78: return 2.186756029e+09;  // range 4 band 14, fit
    79: return 2.079292409e+09;  // range 4 band 15, fit
    80: return 4.852242533e+09;  // range 5 band 0, fit
    81: return 4.635404612e+09;  // range 5 band 1, fit
    82: return 4.425969413e+09;  // range 5 band 2, fit
    83: return 4.224566063e+09;  // range 5 band 3, fit
    84: return 4.031377212e+09;  // range 5 band 4, fit
    85: return 3.845742462e+09;  // range 5 band 5, fit
    86: return 3.667708538e+09;  // range 5 band 6, fit
    87: return 3.496692169e+09;  // range 5 band 7, fit
    88: return 3.335562599e+09;  // range 5 band 8, measured
    89: return 3.175438152e+09;  // range 5 band 9, fit
    90: return 3.024664223e+09;  // range 5 band 10, fit
    91: return 2.880481816e+09;  // range 5 band 11, fit
    92: return 2.742508985e+09;  // range 5 band 12, fit
    93: return 2.610510098e+09;  // range 5 band 13, fit
    94: return 2.484545487e+09;  // range 5 band 14, fit
    95: return 2.362447618e+09;  // range 5 band 15, fit
    96: return 5.427231668e+09;  // range 6 band 0, measured
    97: return 5.184097839e+09;  // range 6 band 1, measured
    98: return 4.949871778e+09;  // range 6 band 2, measured
    99: return 4.724628297e+09;  // range 6 band 3, measured
    100: return 4.508571666e+09;  // range 6 band 4, measured
    101: return 4.300963315e+09;  // range 6 band 5, measured
    102: return 4.101855500e+09;  // range 6 band 6, measured
    103: return 3.910595911e+09;  // range 6 band 7, measured
    104: return 3.727079315e+09;  // range 6 band 8, measured
    105: return 3.551315028e+09;  // range 6 band 9, measured
    106: return 3.382693977e+09;  // range 6 band 10, measured
    107: return 3.221444687e+09;  // range 6 band 11, measured
    108: return 3.067140000e+09;  // range 6 band 12, measured
    109: return 2.919516394e+09;  // range 6 band 13, measured
    110: return 2.778641341e+09;  // range 6 band 14, measured
    111: return 2.644133696e+09;  // range 6 band 15, measured
    112: return 6.014368954e+09;  // range 7 band 0, measured
    113: return 5.746263457e+09;  // range 7 band 1, fit
    114: return 5.486637830e+09;  // range 7 band 2, fit
    115: return 5.236968857e+09;  // range 7 band 3, fit
    116: return 4.997482959e+09;  // range 7 band 4, fit
    117: return 4.767361477e+09;  // range 7 band 5, fit
    118: return 4.546662332e+09;  // range 7 band 6, fit
    119: return 4.334662477e+09;  // range 7 band 7, fit
    120: return 4.135397872e+09;  // range 7 band 8, measured
    121: return 3.936421034e+09;  // range 7 band 9, fit
    122: return 3.749514649e+09;  // range 7 band 10, fit
    123: return 3.570779422e+09;  // range 7 band 11, fit
    124: return 3.399741874e+09;  // range 7 band 12, fit
    125: return 3.236109905e+09;  // range 7 band 13, fit
    126: return 3.079958306e+09;  // range 7 band 14, fit
    127: return 2.928600101e+09;  // range 7 band 15, fit
    default: return 0.0;
  endcase
endfunction

function automatic real lock_half_range(input integer range_code, input integer band);
  case (range_code * 16 + band)
    0: return 5.004040963e-02;  // range 0 band 0, by range
    1: return 5.004040963e-02;  // range 0 band 1, by range
    2: return 5.004040963e-02;  // range 0 band 2, by range
    3: return 5.004040963e-02;  // range 0 band 3, by range
    4: return 5.004040963e-02;  // range 0 band 4, by range
    5: return 5.004040963e-02;  // range 0 band 5, by range
    6: return 5.004040963e-02;  // range 0 band 6, by range
    7: return 5.004040963e-02;  // range 0 band 7, by range
    8: return 5.004040963e-02;  // range 0 band 8, by range
    9: return 5.004040963e-02;  // range 0 band 9, by range
    10: return 5.004040963e-02;  // range 0 band 10, by range
    11: return 5.004040963e-02;  // range 0 band 11, by range
    12: return 5.004040963e-02;  // range 0 band 12, by range
    13: return 5.004040963e-02;  // range 0 band 13, by range
    14: return 5.004040963e-02;  // range 0 band 14, by range
    15: return 5.004040963e-02;  // range 0 band 15, by range
    16: return 5.004040963e-02;  // range 1 band 0, by range
    17: return 5.004040963e-02;  // range 1 band 1, by range
    18: return 5.004040963e-02;  // range 1 band 2, by range
    19: return 5.004040963e-02;  // range 1 band 3, by range
    20: return 5.004040963e-02;  // range 1 band 4, by range
    21: return 5.004040963e-02;  // range 1 band 5, by range
    22: return 5.004040963e-02;  // range 1 band 6, by range
    23: return 5.004040963e-02;  // range 1 band 7, by range
    24: return 5.004040963e-02;  // range 1 band 8, by range
    25: return 5.004040963e-02;  // range 1 band 9, by range
    26: return 5.004040963e-02;  // range 1 band 10, by range
    27: return 5.004040963e-02;  // range 1 band 11, by range
    28: return 5.004040963e-02;  // range 1 band 12, by range
    29: return 5.004040963e-02;  // range 1 band 13, by range
    30: return 5.004040963e-02;  // range 1 band 14, by range
    31: return 5.004040963e-02;  // range 1 band 15, by range
    32: return 5.004040963e-02;  // range 2 band 0, by range
    33: return 5.004040963e-02;  // range 2 band 1, by range
    34: return 5.004040963e-02;  // range 2 band 2, by range
    35: return 5.004040963e-02;  // range 2 band 3, by range
    36: return 5.004040963e-02;  // range 2 band 4, by range
    37: return 5.004040963e-02;  // range 2 band 5, by range
    38: return 5.004040963e-02;  // range 2 band 6, by range
    39: return 5.004040963e-02;  // range 2 band 7, by range
    40: return 5.004040963e-02;  // range 2 band 8, by range
    41: return 5.004040963e-02;  // range 2 band 9, by range
    42: return 5.004040963e-02;  // range 2 band 10, by range
    43: return 5.004040963e-02;  // range 2 band 11, by range
    44: return 5.004040963e-02;  // range 2 band 12, by range
    45: return 5.004040963e-02;  // range 2 band 13, by range
    46: return 5.004040963e-02;  // range 2 band 14, by range
    47: return 5.004040963e-02;  // range 2 band 15, by range
    48: return 5.004040963e-02;  // range 3 band 0, by range
    49: return 5.004040963e-02;  // range 3 band 1, by range
    50: return 5.004040963e-02;  // range 3 band 2, by range
    51: return 5.004040963e-02;  // range 3 band 3, by range
    52: return 5.004040963e-02;  // range 3 band 4, by range
    53: return 5.004040963e-02;  // range 3 band 5, by range
    54: return 5.004040963e-02;  // range 3 band 6, by range
    55: return 5.004040963e-02;  // range 3 band 7, by range
    56: return 5.004040963e-02;  // range 3 band 8, by range
    57: return 5.004040963e-02;  // range 3 band 9, by range
    58: return 5.004040963e-02;  // range 3 band 10, by range
    59: return 5.004040963e-02;  // range 3 band 11, by range
    60: return 5.004040963e-02;  // range 3 band 12, by range
    61: return 5.004040963e-02;  // range 3 band 13, by range
    62: return 5.004040963e-02;  // range 3 band 14, by range
    63: return 5.004040963e-02;  // range 3 band 15, by range
    64: return 5.004040963e-02;  // range 4 band 0, by range
    65: return 5.004040963e-02;  // range 4 band 1, by range
    66: return 5.004040963e-02;  // range 4 band 2, by range
    67: return 5.004040963e-02;  // range 4 band 3, by range
    68: return 5.004040963e-02;  // range 4 band 4, by range
    69: return 5.004040963e-02;  // range 4 band 5, by range
    70: return 5.004040963e-02;  // range 4 band 6, by range
    71: return 5.004040963e-02;  // range 4 band 7, by range
    72: return 5.004040963e-02;  // range 4 band 8, by range
    73: return 5.004040963e-02;  // range 4 band 9, by range
    74: return 5.004040963e-02;  // range 4 band 10, by range
    75: return 5.004040963e-02;  // range 4 band 11, by range
    76: return 5.004040963e-02;  // range 4 band 12, by range
    77: return 5.004040963e-02;  // range 4 band 13, by range
    78: return 5.004040963e-02;  // range 4 band 14, by range
    79: return 5.004040963e-02;  // range 4 band 15, by range
    80: return 5.004040963e-02;  // range 5 band 0, by range
    81: return 5.004040963e-02;  // range 5 band 1, by range
    82: return 5.004040963e-02;  // range 5 band 2, by range
    83: return 5.004040963e-02;  // range 5 band 3, by range
    84: return 5.004040963e-02;  // range 5 band 4, by range
    85: return 5.004040963e-02;  // range 5 band 5, by range
    86: return 5.004040963e-02;  // range 5 band 6, by range
    87: return 5.004040963e-02;  // range 5 band 7, by range
    88: return 5.004040963e-02;  // range 5 band 8, by range
    89: return 5.004040963e-02;  // range 5 band 9, by range
    90: return 5.004040963e-02;  // range 5 band 10, by range
    91: return 5.004040963e-02;  // range 5 band 11, by range
    92: return 5.004040963e-02;  // range 5 band 12, by range
    93: return 5.004040963e-02;  // range 5 band 13, by range
    94: return 5.004040963e-02;  // range 5 band 14, by range
    95: return 5.004040963e-02;  // range 5 band 15, by range
    96: return 5.004040963e-02;  // range 6 band 0, by range
    97: return 5.004040963e-02;  // range 6 band 1, by range
    98: return 5.004040963e-02;  // range 6 band 2, by range
    99: return 5.004040963e-02;  // range 6 band 3, by range
    100: return 5.004040963e-02;  // range 6 band 4, by range
    101: return 5.004040963e-02;  // range 6 band 5, by range
    102: return 5.004040963e-02;  // range 6 band 6, by range
    103: return 5.004040963e-02;  // range 6 band 7, measured
    104: return 5.004040963e-02;  // range 6 band 8, by range
    105: return 5.004040963e-02;  // range 6 band 9, by range
    106: return 5.004040963e-02;  // range 6 band 10, by range
    107: return 5.004040963e-02;  // range 6 band 11, by range
    108: return 5.004040963e-02;  // range 6 band 12, by range
    109: return 5.004040963e-02;  // range 6 band 13, by range
    110: return 5.004040963e-02;  // range 6 band 14, by range
    111: return 5.004040963e-02;  // range 6 band 15, by range
    112: return 5.004040963e-02;  // range 7 band 0, by range
    113: return 5.004040963e-02;  // range 7 band 1, by range
    114: return 5.004040963e-02;  // range 7 band 2, by range
    115: return 5.004040963e-02;  // range 7 band 3, by range
    116: return 5.004040963e-02;  // range 7 band 4, by range
    117: return 5.004040963e-02;  // range 7 band 5, by range
    118: return 5.004040963e-02;  // range 7 band 6, by range
    119: return 5.004040963e-02;  // range 7 band 7, by range
    120: return 5.004040963e-02;  // range 7 band 8, by range
    121: return 5.004040963e-02;  // range 7 band 9, by range
    122: return 5.004040963e-02;  // range 7 band 10, by range
    123: return 5.004040963e-02;  // range 7 band 11, by range
    124: return 5.004040963e-02;  // range 7 band 12, by range
    125: return 5.004040963e-02;  // range 7 band 13, by range
    126: return 5.004040963e-02;  // range 7 band 14, by range
    127: return 5.004040963e-02;  // range 7 band 15, by range
    default: return 0.0;
  endcase
endfunction

function automatic real injection_shift(input integer range_code, input integer band);
  case (range_code * 16 + band)
    0: return -4.100482379e-03;  // range 0 band 0, by range
    1: return -4.100482379e-03;  // range 0 band 1, by range
    2: return -4.100482379e-03;  // range 0 band 2, by range
    3: return -4.100482379e-03;  // range 0 band 3, by range
    4: return -4.100482379e-03;  // range 0 band 4, by range
    5: return -4.100482379e-03;  // range 0 band 5, by range
    6: return -4.100482379e-03;  // range 0 band 6, by range
    7: return -4.100482379e-03;  // range 0 band 7, by range
    8: return -4.100482379e-03;  // range 0 band 8, by range
    9: return -4.100482379e-03;  // range 0 band 9, by range
    10: return -4.100482379e-03;  // range 0 band 10, by range
    11: return -4.100482379e-03;  // range 0 band 11, by range
    12: return -4.100482379e-03;  // range 0 band 12, by range
    13: return -4.100482379e-03;  // range 0 band 13, by range
    14: return -4.100482379e-03;  // range 0 band 14, by range
    15: return -4.100482379e-03;  // range 0 band 15, by range
    16: return -4.100482379e-03;  // range 1 band 0, by range
    17: return -4.100482379e-03;  // range 1 band 1, by range
    18: return -4.100482379e-03;  // range 1 band 2, by range
    19: return -4.100482379e-03;  // range 1 band 3, by range
    20: return -4.100482379e-03;  // range 1 band 4, by range
    21: return -4.100482379e-03;  // range 1 band 5, by range
    22: return -4.100482379e-03;  // range 1 band 6, by range
    23: return -4.100482379e-03;  // range 1 band 7, by range
    24: return -4.100482379e-03;  // range 1 band 8, by range
    25: return -4.100482379e-03;  // range 1 band 9, by range
    26: return -4.100482379e-03;  // range 1 band 10, by range
    27: return -4.100482379e-03;  // range 1 band 11, by range
    28: return -4.100482379e-03;  // range 1 band 12, by range
    29: return -4.100482379e-03;  // range 1 band 13, by range
    30: return -4.100482379e-03;  // range 1 band 14, by range
    31: return -4.100482379e-03;  // range 1 band 15, by range
    32: return -4.100482379e-03;  // range 2 band 0, by range
    33: return -4.100482379e-03;  // range 2 band 1, by range
    34: return -4.100482379e-03;  // range 2 band 2, by range
    35: return -4.100482379e-03;  // range 2 band 3, by range
    36: return -4.100482379e-03;  // range 2 band 4, by range
    37: return -4.100482379e-03;  // range 2 band 5, by range
    38: return -4.100482379e-03;  // range 2 band 6, by range
    39: return -4.100482379e-03;  // range 2 band 7, by range
    40: return -4.100482379e-03;  // range 2 band 8, by range
    41: return -4.100482379e-03;  // range 2 band 9, by range
    42: return -4.100482379e-03;  // range 2 band 10, by range
    43: return -4.100482379e-03;  // range 2 band 11, by range
    44: return -4.100482379e-03;  // range 2 band 12, by range
    45: return -4.100482379e-03;  // range 2 band 13, by range
    46: return -4.100482379e-03;  // range 2 band 14, by range
    47: return -4.100482379e-03;  // range 2 band 15, by range
    48: return -4.100482379e-03;  // range 3 band 0, by range
    49: return -4.100482379e-03;  // range 3 band 1, by range
    50: return -4.100482379e-03;  // range 3 band 2, by range
    51: return -4.100482379e-03;  // range 3 band 3, by range
    52: return -4.100482379e-03;  // range 3 band 4, by range
    53: return -4.100482379e-03;  // range 3 band 5, by range
    54: return -4.100482379e-03;  // range 3 band 6, by range
    55: return -4.100482379e-03;  // range 3 band 7, by range
    56: return -4.100482379e-03;  // range 3 band 8, by range
    57: return -4.100482379e-03;  // range 3 band 9, by range
    58: return -4.100482379e-03;  // range 3 band 10, by range
    59: return -4.100482379e-03;  // range 3 band 11, by range
    60: return -4.100482379e-03;  // range 3 band 12, by range
    61: return -4.100482379e-03;  // range 3 band 13, by range
    62: return -4.100482379e-03;  // range 3 band 14, by range
    63: return -4.100482379e-03;  // range 3 band 15, by range
    64: return -4.100482379e-03;  // range 4 band 0, by range
    65: return -4.100482379e-03;  // range 4 band 1, by range
    66: return -4.100482379e-03;  // range 4 band 2, by range
    67: return -4.100482379e-03;  // range 4 band 3, by range
    68: return -4.100482379e-03;  // range 4 band 4, by range
    69: return -4.100482379e-03;  // range 4 band 5, by range
    70: return -4.100482379e-03;  // range 4 band 6, by range
    71: return -4.100482379e-03;  // range 4 band 7, by range
    72: return -4.100482379e-03;  // range 4 band 8, by range
    73: return -4.100482379e-03;  // range 4 band 9, by range
    74: return -4.100482379e-03;  // range 4 band 10, by range
    75: return -4.100482379e-03;  // range 4 band 11, by range
    76: return -4.100482379e-03;  // range 4 band 12, by range
    77: return -4.100482379e-03;  // range 4 band 13, by range
    78: return -4.100482379e-03;  // range 4 band 14, by range
    79: return -4.100482379e-03;  // range 4 band 15, by range
    80: return -4.100482379e-03;  // range 5 band 0, by range
    81: return -4.100482379e-03;  // range 5 band 1, by range
    82: return -4.100482379e-03;  // range 5 band 2, by range
    83: return -4.100482379e-03;  // range 5 band 3, by range
    84: return -4.100482379e-03;  // range 5 band 4, by range
    85: return -4.100482379e-03;  // range 5 band 5, by range
    86: return -4.100482379e-03;  // range 5 band 6, by range
    87: return -4.100482379e-03;  // range 5 band 7, by range
    88: return -4.100482379e-03;  // range 5 band 8, by range
    89: return -4.100482379e-03;  // range 5 band 9, by range
    90: return -4.100482379e-03;  // range 5 band 10, by range
    91: return -4.100482379e-03;  // range 5 band 11, by range
    92: return -4.100482379e-03;  // range 5 band 12, by range
    93: return -4.100482379e-03;  // range 5 band 13, by range
    94: return -4.100482379e-03;  // range 5 band 14, by range
    95: return -4.100482379e-03;  // range 5 band 15, by range
    96: return -4.100482379e-03;  // range 6 band 0, by range
    97: return -4.100482379e-03;  // range 6 band 1, by range
    98: return -4.100482379e-03;  // range 6 band 2, by range
    99: return -4.100482379e-03;  // range 6 band 3, by range
    100: return -4.100482379e-03;  // range 6 band 4, by range
    101: return -4.100482379e-03;  // range 6 band 5, by range
    102: return -4.100482379e-03;  // range 6 band 6, by range
    103: return -4.100482379e-03;  // range 6 band 7, measured
    104: return -4.100482379e-03;  // range 6 band 8, by range
    105: return -4.100482379e-03;  // range 6 band 9, by range
    106: return -4.100482379e-03;  // range 6 band 10, by range
    107: return -4.100482379e-03;  // range 6 band 11, by range
    108: return -4.100482379e-03;  // range 6 band 12, by range
    109: return -4.100482379e-03;  // range 6 band 13, by range
    110: return -4.100482379e-03;  // range 6 band 14, by range
    111: return -4.100482379e-03;  // range 6 band 15, by range
    112: return -4.100482379e-03;  // range 7 band 0, by range
    113: return -4.100482379e-03;  // range 7 band 1, by range
    114: return -4.100482379e-03;  // range 7 band 2, by range
    115: return -4.100482379e-03;  // range 7 band 3, by range
    116: return -4.100482379e-03;  // range 7 band 4, by range
    117: return -4.100482379e-03;  // range 7 band 5, by range
    118: return -4.100482379e-03;  // range 7 band 6, by range
    119: return -4.100482379e-03;  // range 7 band 7, by range
    120: return -4.100482379e-03;  // range 7 band 8, by range
    121: return -4.100482379e-03;  // range 7 band 9, by range
    122: return -4.100482379e-03;  // range 7 band 10, by range
    123: return -4.100482379e-03;  // range 7 band 11, by range
    124: return -4.100482379e-03;  // range 7 band 12, by range
    125: return -4.100482379e-03;  // range 7 band 13, by range
    126: return -4.100482379e-03;  // range 7 band 14, by range
    127: return -4.100482379e-03;  // range 7 band 15, by range
    default: return 0.0;
  endcase
endfunction


// Model parameters at tt for the logic bench, copied by benches/model.py --write-case
// from build/model-tt/model/model_params.svh, which follows unchanged.
// Model parameters at tt, written by benches/model.py from the run in build/model-tt
// Every value comes from that run's block and ring simulations (schematic).

localparam real VDD = 7.000000000e-01;
localparam real VREF_V = 3.500000000e-01;
localparam real BIAS_START_S = 7.589000000e-09;

// ring
localparam real SKEW_GAIN_S_PER_V = 2.979322585e-11;
localparam real SKEW_STEP_V = 3.000000000e-02;
localparam real SKEW_SPAN_V = 2.000000000e-01;
localparam real SKEW_REACH_UP_S = 5.958645171e-12;
localparam real SKEW_REACH_DOWN_S = -5.958645171e-12;
localparam real SKEW_FREQUENCY_SHIFT_UP = 8.793320149e-02;
localparam real SKEW_FREQUENCY_SHIFT_DOWN = 8.994953917e-02;

// pump, buffers, detectors, DAC and comparator
localparam real PUMP_CURRENT_A = 1.863087500e-06;
localparam real PUMP_OFFSET_A = -1.833000000e-08;
localparam real PUMP_CQ_F = 4.514084809e-15;
localparam real BUFFER_DELAY_S = 6.632200688e-11;
localparam real DUTY_R1C1_S = 8.084343812e-09;
localparam real DUTY_R2C1_S = 8.084343812e-09;
localparam real DUTY_R2C2_S = 8.084343812e-09;
localparam real MON_R1C1_S = 8.084343812e-09;
localparam real MON_R2C1_S = 4.042171906e-09;
localparam real MON_R2C2_S = 8.084343812e-09;
localparam real RDAC_MID_V = 3.499960000e-01;
localparam real RDAC_STEP_V = 6.835921569e-04;
localparam real COMPARATOR_OFFSET_V = 6.250000000e-05;

function automatic real ring_duty(input integer phase);
  case (phase)
    0: return 5.174517237e-01;  // I
    1: return 5.174000892e-01;  // Q
    2: return 5.175437628e-01;  // Ib
    3: return 5.173029688e-01;  // Qb
    default: return 0.0;
  endcase
endfunction

function automatic real skew_duty_per_v(input integer phase);
  case (phase)
    0: return -4.625628433e-02;  // I
    1: return -1.596269185e-01;  // Q
    2: return -4.596786429e-02;  // Ib
    3: return -1.602906843e-01;  // Qb
    default: return 0.0;
  endcase
endfunction

function automatic real fall_offset_s(input integer phase);
  case (phase)
    0: return -1.392421202e-13;  // I
    1: return -1.477371241e-13;  // Q
    2: return -1.474837061e-13;  // Ib
    3: return -1.456235224e-13;  // Qb
    default: return 0.0;
  endcase
endfunction

function automatic real trim_rise_step_s(input integer phase);
  case (phase)
    0: return 4.635446557e-13;  // I
    1: return 4.638664125e-13;  // Q
    2: return 4.640609175e-13;  // Ib
    3: return 4.640123312e-13;  // Qb
    default: return 0.0;
  endcase
endfunction

function automatic real trim_fall_step_s(input integer phase);
  case (phase)
    0: return 4.604072750e-13;  // I
    1: return 4.609730909e-13;  // Q
    2: return 4.613980090e-13;  // Ib
    3: return 4.613170126e-13;  // Qb
    default: return 0.0;
  endcase
endfunction

function automatic real free_running_hz(input integer range_code, input integer band);
  case (range_code * 16 + band)
    0: return 2.848985989e+09;  // range 0 band 0, measured
    1: return 2.735499169e+09;  // range 0 band 1, fit
    2: return 2.631908673e+09;  // range 0 band 2, fit
    3: return 2.530354121e+09;  // range 0 band 3, fit
    4: return 2.431903936e+09;  // range 0 band 4, fit
    5: return 2.336090119e+09;  // range 0 band 5, fit
    6: return 2.242592532e+09;  // range 0 band 6, fit
    7: return 2.151656404e+09;  // range 0 band 7, fit
    8: return 2.060521110e+09;  // range 0 band 8, measured
    9: return 1.977251595e+09;  // range 0 band 9, fit
    10: return 1.893911031e+09;  // range 0 band 10, fit
    11: return 1.812920371e+09;  // range 0 band 11, fit
    12: return 1.734485782e+09;  // range 0 band 12, fit
    13: return 1.658502360e+09;  // range 0 band 13, fit
    14: return 1.585161538e+09;  // range 0 band 14, fit
    15: return 1.512439468e+09;  // range 0 band 15, measured
    16: return 3.296387870e+09;  // range 1 band 0, fit
    17: return 3.173080555e+09;  // range 1 band 1, fit
    18: return 3.052919309e+09;  // range 1 band 2, fit
    19: return 2.935119686e+09;  // range 1 band 3, fit
    20: return 2.820921015e+09;  // range 1 band 4, fit
    21: return 2.709780436e+09;  // range 1 band 5, fit
    22: return 2.601326602e+09;  // range 1 band 6, fit
    23: return 2.495843967e+09;  // range 1 band 7, fit
    24: return 2.392248991e+09;  // range 1 band 8, measured
    25: return 2.293540667e+09;  // range 1 band 9, fit
    26: return 2.196868614e+09;  // range 1 band 10, fit
    27: return 2.102922364e+09;  // range 1 band 11, fit
    28: return 2.011941064e+09;  // range 1 band 12, fit
    29: return 1.923803030e+09;  // range 1 band 13, fit
    30: return 1.838730317e+09;  // range 1 band 14, fit
    31: return 1.757252735e+09;  // range 1 band 15, fit
    32: return 3.831087954e+09;  // range 2 band 0, fit
    33: return 3.687779222e+09;  // range 2 band 1, fit
    34: return 3.548126875e+09;  // range 2 band 2, fit
    35: return 3.411219224e+09;  // range 2 band 3, fit
    36: return 3.278496630e+09;  // range 2 band 4, fit
    37: return 3.149328173e+09;  // range 2 band 5, fit
    38: return 3.023282273e+09;  // range 2 band 6, fit
    39: return 2.900689523e+09;  // range 2 band 7, fit
    40: return 2.780290626e+09;  // range 2 band 8, measured
    41: return 2.665571034e+09;  // range 2 band 9, fit
    42: return 2.553218012e+09;  // range 2 band 10, fit
    43: return 2.444032940e+09;  // range 2 band 11, fit
    44: return 2.338293757e+09;  // range 2 band 12, fit
    45: return 2.235859039e+09;  // range 2 band 13, fit
    46: return 2.136986862e+09;  // range 2 band 14, fit
    47: return 2.042292974e+09;  // range 2 band 15, fit
    48: return 4.332209768e+09;  // range 3 band 0, fit
    49: return 4.170155673e+09;  // range 3 band 1, fit
    50: return 4.012236234e+09;  // range 3 band 2, fit
    51: return 3.857420509e+09;  // range 3 band 3, fit
    52: return 3.707337262e+09;  // range 3 band 4, fit
    53: return 3.561273048e+09;  // range 3 band 5, fit
    54: return 3.418739833e+09;  // range 3 band 6, fit
    55: return 3.280111456e+09;  // range 3 band 7, fit
    56: return 3.143963895e+09;  // range 3 band 8, measured
    57: return 3.014238517e+09;  // range 3 band 9, fit
    58: return 2.887189264e+09;  // range 3 band 10, fit
    59: return 2.763722343e+09;  // range 3 band 11, fit
    60: return 2.644152047e+09;  // range 3 band 12, fit
    61: return 2.528318453e+09;  // range 3 band 13, fit
    62: return 2.416513395e+09;  // range 3 band 14, fit
    63: return 2.309433163e+09;  // range 3 band 15, fit
    64: return 4.983844475e+09;  // range 4 band 0, measured
    65: return 4.797653076e+09;  // range 4 band 1, measured
    66: return 4.615970966e+09;  // range 4 band 2, measured
    67: return 4.437859596e+09;  // range 4 band 3, measured
    68: return 4.265192816e+09;  // range 4 band 4, measured
    69: return 4.097149827e+09;  // range 4 band 5, measured
    70: return 3.933169158e+09;  // range 4 band 6, measured
    71: return 3.773680901e+09;  // range 4 band 7, measured
    72: return 3.618730533e+09;  // range 4 band 8, measured
    73: return 3.467801162e+09;  // range 4 band 9, measured
    74: return 3.321634380e+09;  // range 4 band 10, measured
    75: return 3.179588975e+09;  // range 4 band 11, measured
    76: return 3.042026532e+09;  // range 4 band 12, measured
    77: return 2.908763066e+09;  // range 4 band 13, measured
    78: return 2.780134323e+09;  // range 4 band 14, measured
    79: return 2.655837002e+09;  // range 4 band 15, measured
    80: return 5.758140104e+09;  // range 5 band 0, fit
    81: return 5.542746522e+09;  // range 5 band 1, fit
    82: return 5.332848501e+09;  // range 5 band 2, fit
    83: return 5.127075769e+09;  // range 5 band 3, fit
    84: return 4.927593194e+09;  // range 5 band 4, fit
    85: return 4.733452501e+09;  // range 5 band 5, fit
    86: return 4.544005021e+09;  // range 5 band 6, fit
    87: return 4.359747642e+09;  // range 5 band 7, fit
    88: return 4.178787630e+09;  // range 5 band 8, measured
    89: return 4.006363638e+09;  // range 5 band 9, fit
    90: return 3.837496608e+09;  // range 5 band 10, fit
    91: return 3.673391020e+09;  // range 5 band 11, fit
    92: return 3.514464616e+09;  // range 5 band 12, fit
    93: return 3.360504836e+09;  // range 5 band 13, fit
    94: return 3.211899569e+09;  // range 5 band 14, fit
    95: return 3.069574287e+09;  // range 5 band 15, fit
    96: return 6.541059970e+09;  // range 6 band 0, fit
    97: return 6.296379862e+09;  // range 6 band 1, fit
    98: return 6.057942534e+09;  // range 6 band 2, fit
    99: return 5.824191401e+09;  // range 6 band 3, fit
    100: return 5.597585679e+09;  // range 6 band 4, fit
    101: return 5.377048163e+09;  // range 6 band 5, fit
    102: return 5.161841985e+09;  // range 6 band 6, fit
    103: return 4.952531593e+09;  // range 6 band 7, fit
    104: return 4.746966902e+09;  // range 6 band 8, measured
    105: return 4.551098851e+09;  // range 6 band 9, fit
    106: return 4.359271396e+09;  // range 6 band 10, fit
    107: return 4.172852783e+09;  // range 6 band 11, fit
    108: return 3.992317554e+09;  // range 6 band 12, fit
    109: return 3.817424249e+09;  // range 6 band 13, fit
    110: return 3.648613497e+09;  // range 6 band 14, fit
    111: return 3.486936603e+09;  // range 6 band 15, fit
    112: return 7.370005741e+09;  // range 7 band 0, measured
    113: return 7.111898740e+09;  // range 7 band 1, fit
    114: return 6.842578564e+09;  // range 7 band 2, fit
    115: return 6.578551547e+09;  // range 7 band 3, fit
    116: return 6.322595429e+09;  // range 7 band 4, fit
    117: return 6.073493482e+09;  // range 7 band 5, fit
    118: return 5.830413399e+09;  // range 7 band 6, fit
    119: return 5.593992733e+09;  // range 7 band 7, fit
    120: return 5.364058755e+09;  // range 7 band 8, measured
    121: return 5.140565673e+09;  // range 7 band 9, fit
    122: return 4.923892367e+09;  // range 7 band 10, fit
    123: return 4.713328467e+09;  // range 7 band 11, fit
    124: return 4.509409979e+09;  // range 7 band 12, fit
    125: return 4.311864167e+09;  // range 7 band 13, fit
    126: return 4.121188730e+09;  // range 7 band 14, fit
    127: return 3.946671352e+09;  // range 7 band 15, measured
    default: return 0.0;
  endcase
endfunction

function automatic real lock_half_range(input integer range_code, input integer band);
  case (range_code * 16 + band)
    0: return 4.296622902e-02;  // range 0 band 0, by range
    1: return 4.296622902e-02;  // range 0 band 1, by range
    2: return 4.296622902e-02;  // range 0 band 2, by range
    3: return 4.296622902e-02;  // range 0 band 3, by range
    4: return 4.296622902e-02;  // range 0 band 4, by range
    5: return 4.296622902e-02;  // range 0 band 5, by range
    6: return 4.296622902e-02;  // range 0 band 6, by range
    7: return 4.296622902e-02;  // range 0 band 7, by range
    8: return 4.296622902e-02;  // range 0 band 8, by range
    9: return 4.296622902e-02;  // range 0 band 9, by range
    10: return 4.296622902e-02;  // range 0 band 10, by range
    11: return 4.296622902e-02;  // range 0 band 11, by range
    12: return 4.296622902e-02;  // range 0 band 12, by range
    13: return 4.296622902e-02;  // range 0 band 13, by range
    14: return 4.296622902e-02;  // range 0 band 14, by range
    15: return 4.296622902e-02;  // range 0 band 15, measured
    16: return 4.250697376e-02;  // range 1 band 0, by range
    17: return 4.250697376e-02;  // range 1 band 1, by range
    18: return 4.250697376e-02;  // range 1 band 2, by range
    19: return 4.250697376e-02;  // range 1 band 3, by range
    20: return 4.250697376e-02;  // range 1 band 4, by range
    21: return 4.250697376e-02;  // range 1 band 5, by range
    22: return 4.250697376e-02;  // range 1 band 6, by range
    23: return 4.250697376e-02;  // range 1 band 7, by range
    24: return 4.250697376e-02;  // range 1 band 8, by range
    25: return 4.250697376e-02;  // range 1 band 9, by range
    26: return 4.250697376e-02;  // range 1 band 10, by range
    27: return 4.250697376e-02;  // range 1 band 11, by range
    28: return 4.250697376e-02;  // range 1 band 12, by range
    29: return 4.250697376e-02;  // range 1 band 13, by range
    30: return 4.250697376e-02;  // range 1 band 14, by range
    31: return 4.250697376e-02;  // range 1 band 15, by range
    32: return 4.204771850e-02;  // range 2 band 0, by range
    33: return 4.204771850e-02;  // range 2 band 1, by range
    34: return 4.204771850e-02;  // range 2 band 2, by range
    35: return 4.204771850e-02;  // range 2 band 3, by range
    36: return 4.204771850e-02;  // range 2 band 4, by range
    37: return 4.204771850e-02;  // range 2 band 5, by range
    38: return 4.204771850e-02;  // range 2 band 6, by range
    39: return 4.204771850e-02;  // range 2 band 7, by range
    40: return 4.204771850e-02;  // range 2 band 8, by range
    41: return 4.204771850e-02;  // range 2 band 9, by range
    42: return 4.204771850e-02;  // range 2 band 10, by range
    43: return 4.204771850e-02;  // range 2 band 11, by range
    44: return 4.204771850e-02;  // range 2 band 12, by range
    45: return 4.204771850e-02;  // range 2 band 13, by range
    46: return 4.204771850e-02;  // range 2 band 14, by range
    47: return 4.204771850e-02;  // range 2 band 15, by range
    48: return 4.158846324e-02;  // range 3 band 0, by range
    49: return 4.158846324e-02;  // range 3 band 1, by range
    50: return 4.158846324e-02;  // range 3 band 2, by range
    51: return 4.158846324e-02;  // range 3 band 3, by range
    52: return 4.158846324e-02;  // range 3 band 4, by range
    53: return 4.158846324e-02;  // range 3 band 5, by range
    54: return 4.158846324e-02;  // range 3 band 6, by range
    55: return 4.158846324e-02;  // range 3 band 7, by range
    56: return 4.158846324e-02;  // range 3 band 8, by range
    57: return 4.158846324e-02;  // range 3 band 9, by range
    58: return 4.158846324e-02;  // range 3 band 10, by range
    59: return 4.158846324e-02;  // range 3 band 11, by range
    60: return 4.158846324e-02;  // range 3 band 12, by range
    61: return 4.158846324e-02;  // range 3 band 13, by range
    62: return 4.158846324e-02;  // range 3 band 14, by range
    63: return 4.158846324e-02;  // range 3 band 15, by range
    64: return 4.112920798e-02;  // range 4 band 0, by range
    65: return 4.112920798e-02;  // range 4 band 1, by range
    66: return 4.112920798e-02;  // range 4 band 2, by range
    67: return 4.112920798e-02;  // range 4 band 3, by range
    68: return 4.112920798e-02;  // range 4 band 4, by range
    69: return 4.112920798e-02;  // range 4 band 5, by range
    70: return 4.112920798e-02;  // range 4 band 6, measured
    71: return 4.112920798e-02;  // range 4 band 7, by range
    72: return 4.112920798e-02;  // range 4 band 8, by range
    73: return 4.112920798e-02;  // range 4 band 9, by range
    74: return 4.112920798e-02;  // range 4 band 10, by range
    75: return 4.112920798e-02;  // range 4 band 11, by range
    76: return 4.112920798e-02;  // range 4 band 12, by range
    77: return 4.112920798e-02;  // range 4 band 13, by range
    78: return 4.112920798e-02;  // range 4 band 14, by range
    79: return 4.112920798e-02;  // range 4 band 15, by range
    80: return 4.042900298e-02;  // range 5 band 0, by range
    81: return 4.042900298e-02;  // range 5 band 1, by range
    82: return 4.042900298e-02;  // range 5 band 2, by range
    83: return 4.042900298e-02;  // range 5 band 3, by range
    84: return 4.042900298e-02;  // range 5 band 4, by range
    85: return 4.042900298e-02;  // range 5 band 5, by range
    86: return 4.042900298e-02;  // range 5 band 6, by range
    87: return 4.042900298e-02;  // range 5 band 7, by range
    88: return 4.042900298e-02;  // range 5 band 8, by range
    89: return 4.042900298e-02;  // range 5 band 9, by range
    90: return 4.042900298e-02;  // range 5 band 10, by range
    91: return 4.042900298e-02;  // range 5 band 11, by range
    92: return 4.042900298e-02;  // range 5 band 12, by range
    93: return 4.042900298e-02;  // range 5 band 13, by range
    94: return 4.042900298e-02;  // range 5 band 14, by range
    95: return 4.042900298e-02;  // range 5 band 15, by range
    96: return 3.972879798e-02;  // range 6 band 0, by range
    97: return 3.972879798e-02;  // range 6 band 1, by range
    98: return 3.972879798e-02;  // range 6 band 2, by range
    99: return 3.972879798e-02;  // range 6 band 3, by range
    100: return 3.972879798e-02;  // range 6 band 4, by range
    101: return 3.972879798e-02;  // range 6 band 5, by range
    102: return 3.972879798e-02;  // range 6 band 6, by range
    103: return 3.972879798e-02;  // range 6 band 7, by range
    104: return 3.972879798e-02;  // range 6 band 8, by range
    105: return 3.972879798e-02;  // range 6 band 9, by range
    106: return 3.972879798e-02;  // range 6 band 10, by range
    107: return 3.972879798e-02;  // range 6 band 11, by range
    108: return 3.972879798e-02;  // range 6 band 12, by range
    109: return 3.972879798e-02;  // range 6 band 13, by range
    110: return 3.972879798e-02;  // range 6 band 14, by range
    111: return 3.972879798e-02;  // range 6 band 15, by range
    112: return 3.902859298e-02;  // range 7 band 0, measured
    113: return 3.902859298e-02;  // range 7 band 1, by range
    114: return 3.902859298e-02;  // range 7 band 2, by range
    115: return 3.902859298e-02;  // range 7 band 3, by range
    116: return 3.902859298e-02;  // range 7 band 4, by range
    117: return 3.902859298e-02;  // range 7 band 5, by range
    118: return 3.902859298e-02;  // range 7 band 6, by range
    119: return 3.902859298e-02;  // range 7 band 7, by range
    120: return 3.902859298e-02;  // range 7 band 8, by range
    121: return 3.902859298e-02;  // range 7 band 9, by range
    122: return 3.902859298e-02;  // range 7 band 10, by range
    123: return 3.902859298e-02;  // range 7 band 11, by range
    124: return 3.902859298e-02;  // range 7 band 12, by range
    125: return 3.902859298e-02;  // range 7 band 13, by range
    126: return 3.902859298e-02;  // range 7 band 14, by range
    127: return 3.902859298e-02;  // range 7 band 15, by range
    default: return 0.0;
  endcase
endfunction

function automatic real injection_shift(input integer range_code, input integer band);
  case (range_code * 16 + band)
    0: return -5.188580644e-03;  // range 0 band 0, by range
    1: return -5.188580644e-03;  // range 0 band 1, by range
    2: return -5.188580644e-03;  // range 0 band 2, by range
    3: return -5.188580644e-03;  // range 0 band 3, by range
    4: return -5.188580644e-03;  // range 0 band 4, by range
    5: return -5.188580644e-03;  // range 0 band 5, by range
    6: return -5.188580644e-03;  // range 0 band 6, by range
    7: return -5.188580644e-03;  // range 0 band 7, by range
    8: return -5.188580644e-03;  // range 0 band 8, by range
    9: return -5.188580644e-03;  // range 0 band 9, by range
    10: return -5.188580644e-03;  // range 0 band 10, by range
    11: return -5.188580644e-03;  // range 0 band 11, by range
    12: return -5.188580644e-03;  // range 0 band 12, by range
    13: return -5.188580644e-03;  // range 0 band 13, by range
    14: return -5.188580644e-03;  // range 0 band 14, by range
    15: return -5.188580644e-03;  // range 0 band 15, measured
    16: return -2.326280892e-03;  // range 1 band 0, by range
    17: return -2.326280892e-03;  // range 1 band 1, by range
    18: return -2.326280892e-03;  // range 1 band 2, by range
    19: return -2.326280892e-03;  // range 1 band 3, by range
    20: return -2.326280892e-03;  // range 1 band 4, by range
    21: return -2.326280892e-03;  // range 1 band 5, by range
    22: return -2.326280892e-03;  // range 1 band 6, by range
    23: return -2.326280892e-03;  // range 1 band 7, by range
    24: return -2.326280892e-03;  // range 1 band 8, by range
    25: return -2.326280892e-03;  // range 1 band 9, by range
    26: return -2.326280892e-03;  // range 1 band 10, by range
    27: return -2.326280892e-03;  // range 1 band 11, by range
    28: return -2.326280892e-03;  // range 1 band 12, by range
    29: return -2.326280892e-03;  // range 1 band 13, by range
    30: return -2.326280892e-03;  // range 1 band 14, by range
    31: return -2.326280892e-03;  // range 1 band 15, by range
    32: return 5.360188594e-04;  // range 2 band 0, by range
    33: return 5.360188594e-04;  // range 2 band 1, by range
    34: return 5.360188594e-04;  // range 2 band 2, by range
    35: return 5.360188594e-04;  // range 2 band 3, by range
    36: return 5.360188594e-04;  // range 2 band 4, by range
    37: return 5.360188594e-04;  // range 2 band 5, by range
    38: return 5.360188594e-04;  // range 2 band 6, by range
    39: return 5.360188594e-04;  // range 2 band 7, by range
    40: return 5.360188594e-04;  // range 2 band 8, by range
    41: return 5.360188594e-04;  // range 2 band 9, by range
    42: return 5.360188594e-04;  // range 2 band 10, by range
    43: return 5.360188594e-04;  // range 2 band 11, by range
    44: return 5.360188594e-04;  // range 2 band 12, by range
    45: return 5.360188594e-04;  // range 2 band 13, by range
    46: return 5.360188594e-04;  // range 2 band 14, by range
    47: return 5.360188594e-04;  // range 2 band 15, by range
    48: return 3.398318611e-03;  // range 3 band 0, by range
    49: return 3.398318611e-03;  // range 3 band 1, by range
    50: return 3.398318611e-03;  // range 3 band 2, by range
    51: return 3.398318611e-03;  // range 3 band 3, by range
    52: return 3.398318611e-03;  // range 3 band 4, by range
    53: return 3.398318611e-03;  // range 3 band 5, by range
    54: return 3.398318611e-03;  // range 3 band 6, by range
    55: return 3.398318611e-03;  // range 3 band 7, by range
    56: return 3.398318611e-03;  // range 3 band 8, by range
    57: return 3.398318611e-03;  // range 3 band 9, by range
    58: return 3.398318611e-03;  // range 3 band 10, by range
    59: return 3.398318611e-03;  // range 3 band 11, by range
    60: return 3.398318611e-03;  // range 3 band 12, by range
    61: return 3.398318611e-03;  // range 3 band 13, by range
    62: return 3.398318611e-03;  // range 3 band 14, by range
    63: return 3.398318611e-03;  // range 3 band 15, by range
    64: return 6.260618363e-03;  // range 4 band 0, by range
    65: return 6.260618363e-03;  // range 4 band 1, by range
    66: return 6.260618363e-03;  // range 4 band 2, by range
    67: return 6.260618363e-03;  // range 4 band 3, by range
    68: return 6.260618363e-03;  // range 4 band 4, by range
    69: return 6.260618363e-03;  // range 4 band 5, by range
    70: return 6.260618363e-03;  // range 4 band 6, measured
    71: return 6.260618363e-03;  // range 4 band 7, by range
    72: return 6.260618363e-03;  // range 4 band 8, by range
    73: return 6.260618363e-03;  // range 4 band 9, by range
    74: return 6.260618363e-03;  // range 4 band 10, by range
    75: return 6.260618363e-03;  // range 4 band 11, by range
    76: return 6.260618363e-03;  // range 4 band 12, by range
    77: return 6.260618363e-03;  // range 4 band 13, by range
    78: return 6.260618363e-03;  // range 4 band 14, by range
    79: return 6.260618363e-03;  // range 4 band 15, by range
    80: return 8.814172186e-03;  // range 5 band 0, by range
    81: return 8.814172186e-03;  // range 5 band 1, by range
    82: return 8.814172186e-03;  // range 5 band 2, by range
    83: return 8.814172186e-03;  // range 5 band 3, by range
    84: return 8.814172186e-03;  // range 5 band 4, by range
    85: return 8.814172186e-03;  // range 5 band 5, by range
    86: return 8.814172186e-03;  // range 5 band 6, by range
    87: return 8.814172186e-03;  // range 5 band 7, by range
    88: return 8.814172186e-03;  // range 5 band 8, by range
    89: return 8.814172186e-03;  // range 5 band 9, by range
    90: return 8.814172186e-03;  // range 5 band 10, by range
    91: return 8.814172186e-03;  // range 5 band 11, by range
    92: return 8.814172186e-03;  // range 5 band 12, by range
    93: return 8.814172186e-03;  // range 5 band 13, by range
    94: return 8.814172186e-03;  // range 5 band 14, by range
    95: return 8.814172186e-03;  // range 5 band 15, by range
    96: return 1.136772601e-02;  // range 6 band 0, by range
    97: return 1.136772601e-02;  // range 6 band 1, by range
    98: return 1.136772601e-02;  // range 6 band 2, by range
    99: return 1.136772601e-02;  // range 6 band 3, by range
    100: return 1.136772601e-02;  // range 6 band 4, by range
    101: return 1.136772601e-02;  // range 6 band 5, by range
    102: return 1.136772601e-02;  // range 6 band 6, by range
    103: return 1.136772601e-02;  // range 6 band 7, by range
    104: return 1.136772601e-02;  // range 6 band 8, by range
    105: return 1.136772601e-02;  // range 6 band 9, by range
    106: return 1.136772601e-02;  // range 6 band 10, by range
    107: return 1.136772601e-02;  // range 6 band 11, by range
    108: return 1.136772601e-02;  // range 6 band 12, by range
    109: return 1.136772601e-02;  // range 6 band 13, by range
    110: return 1.136772601e-02;  // range 6 band 14, by range
    111: return 1.136772601e-02;  // range 6 band 15, by range
    112: return 1.392127983e-02;  // range 7 band 0, measured
    113: return 1.392127983e-02;  // range 7 band 1, by range
    114: return 1.392127983e-02;  // range 7 band 2, by range
    115: return 1.392127983e-02;  // range 7 band 3, by range
    116: return 1.392127983e-02;  // range 7 band 4, by range
    117: return 1.392127983e-02;  // range 7 band 5, by range
    118: return 1.392127983e-02;  // range 7 band 6, by range
    119: return 1.392127983e-02;  // range 7 band 7, by range
    120: return 1.392127983e-02;  // range 7 band 8, by range
    121: return 1.392127983e-02;  // range 7 band 9, by range
    122: return 1.392127983e-02;  // range 7 band 10, by range
    123: return 1.392127983e-02;  // range 7 band 11, by range
    124: return 1.392127983e-02;  // range 7 band 12, by range
    125: return 1.392127983e-02;  // range 7 band 13, by range
    126: return 1.392127983e-02;  // range 7 band 14, by range
    127: return 1.392127983e-02;  // range 7 band 15, by range
    default: return 0.0;
  endcase
endfunction


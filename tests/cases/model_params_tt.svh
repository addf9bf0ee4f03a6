// Model parameters at tt for the logic bench, copied by benches/model.py --write-case
// from build/model-tt/model/model_params.svh, which follows unchanged.
// Model parameters at tt, written by benches/model.py from the run in build/model-tt
// Every value comes from that run's block and ring simulations (schematic).

localparam real VDD = 7.000000000e-01;
localparam real VREF_V = 3.500000000e-01;
localparam real BIAS_START_S = 7.589000000e-09;

// ring
localparam real SKEW_GAIN_S_PER_V = 5.446081504e-11;
localparam real SKEW_STEP_V = 3.000000000e-02;
localparam real SKEW_SPAN_V = 2.000000000e-01;
localparam real SKEW_REACH_UP_S = 6.910704910e-12;
localparam real SKEW_REACH_DOWN_S = -5.218064340e-12;
localparam real SKEW_FREQUENCY_SHIFT_UP = 1.319553464e-03;
localparam real SKEW_FREQUENCY_SHIFT_DOWN = 1.616884057e-02;
localparam real SKEW_RESPONSE_S = 7.000000000e-10;

// pump, buffers, detectors, DAC and comparator
localparam real PUMP_CURRENT_A = 1.858393750e-06;
localparam real PUMP_OFFSET_A = -1.901650000e-08;
localparam real PUMP_CQ_F = 2.886176272e-15;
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
    0: return -5.218064340e-12;
    1: return -1.593105201e-12;
    2: return 0.000000000e+00;
    3: return 1.633824451e-12;
    4: return 6.910704910e-12;
    default: return 0.0;
  endcase
endfunction

function automatic real skew_duty(input integer phase, input integer k);
  case (phase * 5 + k)
    0: return -4.358574306e-02;  // I
    1: return -1.234926459e-02;  // I
    2: return 0.000000000e+00;  // I
    3: return 8.449059121e-03;  // I
    4: return 1.877408657e-02;  // I
    5: return 1.601117443e-02;  // Q
    6: return 8.266119319e-03;  // Q
    7: return 0.000000000e+00;  // Q
    8: return -1.275631964e-02;  // Q
    9: return -5.425143173e-02;  // Q
    10: return -4.349602463e-02;  // Ib
    11: return -1.237506331e-02;  // Ib
    12: return 0.000000000e+00;  // Ib
    13: return 8.312663533e-03;  // Ib
    14: return 1.866483795e-02;  // Ib
    15: return 1.588014573e-02;  // Qb
    16: return 8.259223768e-03;  // Qb
    17: return 0.000000000e+00;  // Qb
    18: return -1.264704736e-02;  // Qb
    19: return -5.398090308e-02;  // Qb
    default: return 0.0;
  endcase
endfunction

function automatic real ring_duty(input integer phase);
  case (phase)
    0: return 5.157177797e-01;  // I
    1: return 5.156836949e-01;  // Q
    2: return 5.158715700e-01;  // Ib
    3: return 5.155381090e-01;  // Qb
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
    0: return 2.802281866e+09;  // range 0 band 0, fit
    1: return 2.699333929e+09;  // range 0 band 1, fit
    2: return 2.597912368e+09;  // range 0 band 2, fit
    3: return 2.498464910e+09;  // range 0 band 3, fit
    4: return 2.401949842e+09;  // range 0 band 4, fit
    5: return 2.307901379e+09;  // range 0 band 5, fit
    6: return 2.216034302e+09;  // range 0 band 6, fit
    7: return 2.126619743e+09;  // range 0 band 7, fit
    8: return 2.038439366e+09;  // range 0 band 8, measured
    9: return 1.954918590e+09;  // range 0 band 9, fit
    10: return 1.872796176e+09;  // range 0 band 10, fit
    11: return 1.792908071e+09;  // range 0 band 11, fit
    12: return 1.715532793e+09;  // range 0 band 12, fit
    13: return 1.640520235e+09;  // range 0 band 13, fit
    14: return 1.568115172e+09;  // range 0 band 14, fit
    15: return 1.499485780e+09;  // range 0 band 15, measured
    16: return 3.258000213e+09;  // range 1 band 0, fit
    17: return 3.138310469e+09;  // range 1 band 1, fit
    18: return 3.020395326e+09;  // range 1 band 2, fit
    19: return 2.904775322e+09;  // range 1 band 3, fit
    20: return 2.792564586e+09;  // range 1 band 4, fit
    21: return 2.683221583e+09;  // range 1 band 5, fit
    22: return 2.576414712e+09;  // range 1 band 6, fit
    23: return 2.472459198e+09;  // range 1 band 7, fit
    24: return 2.371019263e+09;  // range 1 band 8, measured
    25: return 2.272835313e+09;  // range 1 band 9, fit
    26: return 2.177357822e+09;  // range 1 band 10, fit
    27: return 2.084477992e+09;  // range 1 band 11, fit
    28: return 1.994519636e+09;  // range 1 band 12, fit
    29: return 1.907308234e+09;  // range 1 band 13, fit
    30: return 1.823128368e+09;  // range 1 band 14, fit
    31: return 1.742543590e+09;  // range 1 band 15, fit
    32: return 3.793321416e+09;  // range 2 band 0, fit
    33: return 3.653965480e+09;  // range 2 band 1, fit
    34: return 3.516675730e+09;  // range 2 band 2, fit
    35: return 3.382058232e+09;  // range 2 band 3, fit
    36: return 3.251410177e+09;  // range 2 band 4, fit
    37: return 3.124101053e+09;  // range 2 band 5, fit
    38: return 2.999744772e+09;  // range 2 band 6, fit
    39: return 2.878708353e+09;  // range 2 band 7, fit
    40: return 2.760600848e+09;  // range 2 band 8, measured
    41: return 2.646284318e+09;  // range 2 band 9, fit
    42: return 2.535118943e+09;  // range 2 band 10, fit
    43: return 2.426978052e+09;  // range 2 band 11, fit
    44: return 2.322238660e+09;  // range 2 band 12, fit
    45: return 2.220697575e+09;  // range 2 band 13, fit
    46: return 2.122686136e+09;  // range 2 band 14, fit
    47: return 2.028860494e+09;  // range 2 band 15, fit
    48: return 4.295622352e+09;  // range 3 band 0, fit
    49: return 4.137813295e+09;  // range 3 band 1, fit
    50: return 3.982344023e+09;  // range 3 band 2, fit
    51: return 3.829900855e+09;  // range 3 band 3, fit
    52: return 3.681952753e+09;  // range 3 band 4, fit
    53: return 3.537785713e+09;  // range 3 band 5, fit
    54: return 3.396962524e+09;  // range 3 band 6, fit
    55: return 3.259898804e+09;  // range 3 band 7, fit
    56: return 3.126151835e+09;  // range 3 band 8, measured
    57: return 2.996697832e+09;  // range 3 band 9, fit
    58: return 2.870812252e+09;  // range 3 band 10, fit
    59: return 2.748351649e+09;  // range 3 band 11, fit
    60: return 2.629742961e+09;  // range 3 band 12, fit
    61: return 2.514756092e+09;  // range 3 band 13, fit
    62: return 2.403766254e+09;  // range 3 band 14, fit
    63: return 2.297516485e+09;  // range 3 band 15, fit
    64: return 4.952676056e+09;  // range 4 band 0, measured
    65: return 4.769287067e+09;  // range 4 band 1, measured
    66: return 4.590091551e+09;  // range 4 band 2, measured
    67: return 4.414383954e+09;  // range 4 band 3, measured
    68: return 4.243857418e+09;  // range 4 band 4, measured
    69: return 4.077688973e+09;  // range 4 band 5, measured
    70: return 3.915374686e+09;  // range 4 band 6, measured
    71: return 3.757393602e+09;  // range 4 band 7, measured
    72: return 3.603789182e+09;  // range 4 band 8, measured
    73: return 3.454025398e+09;  // range 4 band 9, measured
    74: return 3.308928356e+09;  // range 4 band 10, measured
    75: return 3.167778978e+09;  // range 4 band 11, measured
    76: return 3.031069359e+09;  // range 4 band 12, measured
    77: return 2.898534286e+09;  // range 4 band 13, measured
    78: return 2.770606233e+09;  // range 4 band 14, measured
    79: return 2.646934634e+09;  // range 4 band 15, measured
    80: return 5.726348810e+09;  // range 5 band 0, fit
    81: return 5.515978896e+09;  // range 5 band 1, fit
    82: return 5.308728070e+09;  // range 5 band 2, fit
    83: return 5.105511240e+09;  // range 5 band 3, fit
    84: return 4.908286632e+09;  // range 5 band 4, fit
    85: return 4.716102429e+09;  // range 5 band 5, fit
    86: return 4.528375801e+09;  // range 5 band 6, fit
    87: return 4.345660792e+09;  // range 5 band 7, fit
    88: return 4.167367234e+09;  // range 5 band 8, measured
    89: return 3.994796483e+09;  // range 5 band 9, fit
    90: return 3.826982676e+09;  // range 5 band 10, fit
    91: return 3.663734589e+09;  // range 5 band 11, fit
    92: return 3.505621361e+09;  // range 5 band 12, fit
    93: return 3.352336256e+09;  // range 5 band 13, fit
    94: return 3.204379459e+09;  // range 5 band 14, fit
    95: return 3.062741487e+09;  // range 5 band 15, fit
    96: return 6.511679928e+09;  // range 6 band 0, fit
    97: return 6.272459162e+09;  // range 6 band 1, fit
    98: return 6.036785247e+09;  // range 6 band 2, fit
    99: return 5.805698565e+09;  // range 6 band 3, fit
    100: return 5.581425897e+09;  // range 6 band 4, fit
    101: return 5.362884893e+09;  // range 6 band 5, fit
    102: return 5.149412791e+09;  // range 6 band 6, fit
    103: return 4.941639620e+09;  // range 6 band 7, fit
    104: return 4.738894271e+09;  // range 6 band 8, measured
    105: return 4.542656575e+09;  // range 6 band 9, fit
    106: return 4.351828207e+09;  // range 6 band 10, fit
    107: return 4.166191718e+09;  // range 6 band 11, fit
    108: return 3.986394300e+09;  // range 6 band 12, fit
    109: return 3.812087149e+09;  // range 6 band 13, fit
    110: return 3.643839049e+09;  // range 6 band 14, fit
    111: return 3.482776360e+09;  // range 6 band 15, fit
    112: return 7.359415661e+09;  // range 7 band 0, measured
    113: return 7.091194309e+09;  // range 7 band 1, fit
    114: return 6.824758214e+09;  // range 7 band 2, fit
    115: return 6.563508116e+09;  // range 7 band 3, fit
    116: return 6.309961457e+09;  // range 7 band 4, fit
    117: return 6.062894608e+09;  // range 7 band 5, fit
    118: return 5.821558297e+09;  // range 7 band 6, fit
    119: return 5.586664790e+09;  // range 7 band 7, fit
    120: return 5.359074799e+09;  // range 7 band 8, measured
    121: return 5.135603058e+09;  // range 7 band 9, fit
    122: return 4.919866135e+09;  // range 7 band 10, fit
    123: return 4.709998779e+09;  // range 7 band 11, fit
    124: return 4.506732661e+09;  // range 7 band 12, fit
    125: return 4.309673447e+09;  // range 7 band 13, fit
    126: return 4.119464162e+09;  // range 7 band 14, fit
    127: return 3.937378190e+09;  // range 7 band 15, fit
    default: return 0.0;
  endcase
endfunction

function automatic real lock_half_range(input integer range_code, input integer band);
  case (range_code * 16 + band)
    0: return 4.975023163e-02;  // range 0 band 0, by range
    1: return 4.975023163e-02;  // range 0 band 1, by range
    2: return 4.975023163e-02;  // range 0 band 2, by range
    3: return 4.975023163e-02;  // range 0 band 3, by range
    4: return 4.975023163e-02;  // range 0 band 4, by range
    5: return 4.975023163e-02;  // range 0 band 5, by range
    6: return 4.975023163e-02;  // range 0 band 6, by range
    7: return 4.975023163e-02;  // range 0 band 7, by range
    8: return 4.975023163e-02;  // range 0 band 8, by range
    9: return 4.975023163e-02;  // range 0 band 9, by range
    10: return 4.975023163e-02;  // range 0 band 10, by range
    11: return 4.975023163e-02;  // range 0 band 11, by range
    12: return 4.975023163e-02;  // range 0 band 12, by range
    13: return 4.975023163e-02;  // range 0 band 13, by range
    14: return 4.975023163e-02;  // range 0 band 14, by range
    15: return 4.975023163e-02;  // range 0 band 15, by range
    16: return 4.975023163e-02;  // range 1 band 0, by range
    17: return 4.975023163e-02;  // range 1 band 1, by range
    18: return 4.975023163e-02;  // range 1 band 2, by range
    19: return 4.975023163e-02;  // range 1 band 3, by range
    20: return 4.975023163e-02;  // range 1 band 4, by range
    21: return 4.975023163e-02;  // range 1 band 5, by range
    22: return 4.975023163e-02;  // range 1 band 6, by range
    23: return 4.975023163e-02;  // range 1 band 7, by range
    24: return 4.975023163e-02;  // range 1 band 8, by range
    25: return 4.975023163e-02;  // range 1 band 9, by range
    26: return 4.975023163e-02;  // range 1 band 10, by range
    27: return 4.975023163e-02;  // range 1 band 11, by range
    28: return 4.975023163e-02;  // range 1 band 12, by range
    29: return 4.975023163e-02;  // range 1 band 13, by range
    30: return 4.975023163e-02;  // range 1 band 14, by range
    31: return 4.975023163e-02;  // range 1 band 15, by range
    32: return 4.975023163e-02;  // range 2 band 0, by range
    33: return 4.975023163e-02;  // range 2 band 1, by range
    34: return 4.975023163e-02;  // range 2 band 2, by range
    35: return 4.975023163e-02;  // range 2 band 3, by range
    36: return 4.975023163e-02;  // range 2 band 4, by range
    37: return 4.975023163e-02;  // range 2 band 5, by range
    38: return 4.975023163e-02;  // range 2 band 6, by range
    39: return 4.975023163e-02;  // range 2 band 7, by range
    40: return 4.975023163e-02;  // range 2 band 8, by range
    41: return 4.975023163e-02;  // range 2 band 9, by range
    42: return 4.975023163e-02;  // range 2 band 10, by range
    43: return 4.975023163e-02;  // range 2 band 11, by range
    44: return 4.975023163e-02;  // range 2 band 12, by range
    45: return 4.975023163e-02;  // range 2 band 13, by range
    46: return 4.975023163e-02;  // range 2 band 14, by range
    47: return 4.975023163e-02;  // range 2 band 15, by range
    48: return 4.975023163e-02;  // range 3 band 0, by range
    49: return 4.975023163e-02;  // range 3 band 1, by range
    50: return 4.975023163e-02;  // range 3 band 2, by range
    51: return 4.975023163e-02;  // range 3 band 3, by range
    52: return 4.975023163e-02;  // range 3 band 4, by range
    53: return 4.975023163e-02;  // range 3 band 5, by range
    54: return 4.975023163e-02;  // range 3 band 6, by range
    55: return 4.975023163e-02;  // range 3 band 7, by range
    56: return 4.975023163e-02;  // range 3 band 8, by range
    57: return 4.975023163e-02;  // range 3 band 9, by range
    58: return 4.975023163e-02;  // range 3 band 10, by range
    59: return 4.975023163e-02;  // range 3 band 11, by range
    60: return 4.975023163e-02;  // range 3 band 12, by range
    61: return 4.975023163e-02;  // range 3 band 13, by range
    62: return 4.975023163e-02;  // range 3 band 14, by range
    63: return 4.975023163e-02;  // range 3 band 15, by range
    64: return 4.975023163e-02;  // range 4 band 0, by range
    65: return 4.975023163e-02;  // range 4 band 1, by range
    66: return 4.975023163e-02;  // range 4 band 2, by range
    67: return 4.975023163e-02;  // range 4 band 3, by range
    68: return 4.975023163e-02;  // range 4 band 4, by range
    69: return 4.975023163e-02;  // range 4 band 5, measured
    70: return 4.975023163e-02;  // range 4 band 6, by range
    71: return 4.975023163e-02;  // range 4 band 7, by range
    72: return 4.975023163e-02;  // range 4 band 8, by range
    73: return 4.975023163e-02;  // range 4 band 9, by range
    74: return 4.975023163e-02;  // range 4 band 10, by range
    75: return 4.975023163e-02;  // range 4 band 11, by range
    76: return 4.975023163e-02;  // range 4 band 12, by range
    77: return 4.975023163e-02;  // range 4 band 13, by range
    78: return 4.975023163e-02;  // range 4 band 14, by range
    79: return 4.975023163e-02;  // range 4 band 15, by range
    80: return 4.975023163e-02;  // range 5 band 0, by range
    81: return 4.975023163e-02;  // range 5 band 1, by range
    82: return 4.975023163e-02;  // range 5 band 2, by range
    83: return 4.975023163e-02;  // range 5 band 3, by range
    84: return 4.975023163e-02;  // range 5 band 4, by range
    85: return 4.975023163e-02;  // range 5 band 5, by range
    86: return 4.975023163e-02;  // range 5 band 6, by range
    87: return 4.975023163e-02;  // range 5 band 7, by range
    88: return 4.975023163e-02;  // range 5 band 8, by range
    89: return 4.975023163e-02;  // range 5 band 9, by range
    90: return 4.975023163e-02;  // range 5 band 10, by range
    91: return 4.975023163e-02;  // range 5 band 11, by range
    92: return 4.975023163e-02;  // range 5 band 12, by range
    93: return 4.975023163e-02;  // range 5 band 13, by range
    94: return 4.975023163e-02;  // range 5 band 14, by range
    95: return 4.975023163e-02;  // range 5 band 15, by range
    96: return 4.975023163e-02;  // range 6 band 0, by range
    97: return 4.975023163e-02;  // range 6 band 1, by range
    98: return 4.975023163e-02;  // range 6 band 2, by range
    99: return 4.975023163e-02;  // range 6 band 3, by range
    100: return 4.975023163e-02;  // range 6 band 4, by range
    101: return 4.975023163e-02;  // range 6 band 5, by range
    102: return 4.975023163e-02;  // range 6 band 6, by range
    103: return 4.975023163e-02;  // range 6 band 7, by range
    104: return 4.975023163e-02;  // range 6 band 8, by range
    105: return 4.975023163e-02;  // range 6 band 9, by range
    106: return 4.975023163e-02;  // range 6 band 10, by range
    107: return 4.975023163e-02;  // range 6 band 11, by range
    108: return 4.975023163e-02;  // range 6 band 12, by range
    109: return 4.975023163e-02;  // range 6 band 13, by range
    110: return 4.975023163e-02;  // range 6 band 14, by range
    111: return 4.975023163e-02;  // range 6 band 15, by range
    112: return 4.975023163e-02;  // range 7 band 0, by range
    113: return 4.975023163e-02;  // range 7 band 1, by range
    114: return 4.975023163e-02;  // range 7 band 2, by range
    115: return 4.975023163e-02;  // range 7 band 3, by range
    116: return 4.975023163e-02;  // range 7 band 4, by range
    117: return 4.975023163e-02;  // range 7 band 5, by range
    118: return 4.975023163e-02;  // range 7 band 6, by range
    119: return 4.975023163e-02;  // range 7 band 7, by range
    120: return 4.975023163e-02;  // range 7 band 8, by range
    121: return 4.975023163e-02;  // range 7 band 9, by range
    122: return 4.975023163e-02;  // range 7 band 10, by range
    123: return 4.975023163e-02;  // range 7 band 11, by range
    124: return 4.975023163e-02;  // range 7 band 12, by range
    125: return 4.975023163e-02;  // range 7 band 13, by range
    126: return 4.975023163e-02;  // range 7 band 14, by range
    127: return 4.975023163e-02;  // range 7 band 15, by range
    default: return 0.0;
  endcase
endfunction

function automatic real injection_shift(input integer range_code, input integer band);
  case (range_code * 16 + band)
    0: return 7.639299109e-03;  // range 0 band 0, by range
    1: return 7.639299109e-03;  // range 0 band 1, by range
    2: return 7.639299109e-03;  // range 0 band 2, by range
    3: return 7.639299109e-03;  // range 0 band 3, by range
    4: return 7.639299109e-03;  // range 0 band 4, by range
    5: return 7.639299109e-03;  // range 0 band 5, by range
    6: return 7.639299109e-03;  // range 0 band 6, by range
    7: return 7.639299109e-03;  // range 0 band 7, by range
    8: return 7.639299109e-03;  // range 0 band 8, by range
    9: return 7.639299109e-03;  // range 0 band 9, by range
    10: return 7.639299109e-03;  // range 0 band 10, by range
    11: return 7.639299109e-03;  // range 0 band 11, by range
    12: return 7.639299109e-03;  // range 0 band 12, by range
    13: return 7.639299109e-03;  // range 0 band 13, by range
    14: return 7.639299109e-03;  // range 0 band 14, by range
    15: return 7.639299109e-03;  // range 0 band 15, by range
    16: return 7.639299109e-03;  // range 1 band 0, by range
    17: return 7.639299109e-03;  // range 1 band 1, by range
    18: return 7.639299109e-03;  // range 1 band 2, by range
    19: return 7.639299109e-03;  // range 1 band 3, by range
    20: return 7.639299109e-03;  // range 1 band 4, by range
    21: return 7.639299109e-03;  // range 1 band 5, by range
    22: return 7.639299109e-03;  // range 1 band 6, by range
    23: return 7.639299109e-03;  // range 1 band 7, by range
    24: return 7.639299109e-03;  // range 1 band 8, by range
    25: return 7.639299109e-03;  // range 1 band 9, by range
    26: return 7.639299109e-03;  // range 1 band 10, by range
    27: return 7.639299109e-03;  // range 1 band 11, by range
    28: return 7.639299109e-03;  // range 1 band 12, by range
    29: return 7.639299109e-03;  // range 1 band 13, by range
    30: return 7.639299109e-03;  // range 1 band 14, by range
    31: return 7.639299109e-03;  // range 1 band 15, by range
    32: return 7.639299109e-03;  // range 2 band 0, by range
    33: return 7.639299109e-03;  // range 2 band 1, by range
    34: return 7.639299109e-03;  // range 2 band 2, by range
    35: return 7.639299109e-03;  // range 2 band 3, by range
    36: return 7.639299109e-03;  // range 2 band 4, by range
    37: return 7.639299109e-03;  // range 2 band 5, by range
    38: return 7.639299109e-03;  // range 2 band 6, by range
    39: return 7.639299109e-03;  // range 2 band 7, by range
    40: return 7.639299109e-03;  // range 2 band 8, by range
    41: return 7.639299109e-03;  // range 2 band 9, by range
    42: return 7.639299109e-03;  // range 2 band 10, by range
    43: return 7.639299109e-03;  // range 2 band 11, by range
    44: return 7.639299109e-03;  // range 2 band 12, by range
    45: return 7.639299109e-03;  // range 2 band 13, by range
    46: return 7.639299109e-03;  // range 2 band 14, by range
    47: return 7.639299109e-03;  // range 2 band 15, by range
    48: return 7.639299109e-03;  // range 3 band 0, by range
    49: return 7.639299109e-03;  // range 3 band 1, by range
    50: return 7.639299109e-03;  // range 3 band 2, by range
    51: return 7.639299109e-03;  // range 3 band 3, by range
    52: return 7.639299109e-03;  // range 3 band 4, by range
    53: return 7.639299109e-03;  // range 3 band 5, by range
    54: return 7.639299109e-03;  // range 3 band 6, by range
    55: return 7.639299109e-03;  // range 3 band 7, by range
    56: return 7.639299109e-03;  // range 3 band 8, by range
    57: return 7.639299109e-03;  // range 3 band 9, by range
    58: return 7.639299109e-03;  // range 3 band 10, by range
    59: return 7.639299109e-03;  // range 3 band 11, by range
    60: return 7.639299109e-03;  // range 3 band 12, by range
    61: return 7.639299109e-03;  // range 3 band 13, by range
    62: return 7.639299109e-03;  // range 3 band 14, by range
    63: return 7.639299109e-03;  // range 3 band 15, by range
    64: return 7.639299109e-03;  // range 4 band 0, by range
    65: return 7.639299109e-03;  // range 4 band 1, by range
    66: return 7.639299109e-03;  // range 4 band 2, by range
    67: return 7.639299109e-03;  // range 4 band 3, by range
    68: return 7.639299109e-03;  // range 4 band 4, by range
    69: return 7.639299109e-03;  // range 4 band 5, measured
    70: return 7.639299109e-03;  // range 4 band 6, by range
    71: return 7.639299109e-03;  // range 4 band 7, by range
    72: return 7.639299109e-03;  // range 4 band 8, by range
    73: return 7.639299109e-03;  // range 4 band 9, by range
    74: return 7.639299109e-03;  // range 4 band 10, by range
    75: return 7.639299109e-03;  // range 4 band 11, by range
    76: return 7.639299109e-03;  // range 4 band 12, by range
    77: return 7.639299109e-03;  // range 4 band 13, by range
    78: return 7.639299109e-03;  // range 4 band 14, by range
    79: return 7.639299109e-03;  // range 4 band 15, by range
    80: return 7.639299109e-03;  // range 5 band 0, by range
    81: return 7.639299109e-03;  // range 5 band 1, by range
    82: return 7.639299109e-03;  // range 5 band 2, by range
    83: return 7.639299109e-03;  // range 5 band 3, by range
    84: return 7.639299109e-03;  // range 5 band 4, by range
    85: return 7.639299109e-03;  // range 5 band 5, by range
    86: return 7.639299109e-03;  // range 5 band 6, by range
    87: return 7.639299109e-03;  // range 5 band 7, by range
    88: return 7.639299109e-03;  // range 5 band 8, by range
    89: return 7.639299109e-03;  // range 5 band 9, by range
    90: return 7.639299109e-03;  // range 5 band 10, by range
    91: return 7.639299109e-03;  // range 5 band 11, by range
    92: return 7.639299109e-03;  // range 5 band 12, by range
    93: return 7.639299109e-03;  // range 5 band 13, by range
    94: return 7.639299109e-03;  // range 5 band 14, by range
    95: return 7.639299109e-03;  // range 5 band 15, by range
    96: return 7.639299109e-03;  // range 6 band 0, by range
    97: return 7.639299109e-03;  // range 6 band 1, by range
    98: return 7.639299109e-03;  // range 6 band 2, by range
    99: return 7.639299109e-03;  // range 6 band 3, by range
    100: return 7.639299109e-03;  // range 6 band 4, by range
    101: return 7.639299109e-03;  // range 6 band 5, by range
    102: return 7.639299109e-03;  // range 6 band 6, by range
    103: return 7.639299109e-03;  // range 6 band 7, by range
    104: return 7.639299109e-03;  // range 6 band 8, by range
    105: return 7.639299109e-03;  // range 6 band 9, by range
    106: return 7.639299109e-03;  // range 6 band 10, by range
    107: return 7.639299109e-03;  // range 6 band 11, by range
    108: return 7.639299109e-03;  // range 6 band 12, by range
    109: return 7.639299109e-03;  // range 6 band 13, by range
    110: return 7.639299109e-03;  // range 6 band 14, by range
    111: return 7.639299109e-03;  // range 6 band 15, by range
    112: return 7.639299109e-03;  // range 7 band 0, by range
    113: return 7.639299109e-03;  // range 7 band 1, by range
    114: return 7.639299109e-03;  // range 7 band 2, by range
    115: return 7.639299109e-03;  // range 7 band 3, by range
    116: return 7.639299109e-03;  // range 7 band 4, by range
    117: return 7.639299109e-03;  // range 7 band 5, by range
    118: return 7.639299109e-03;  // range 7 band 6, by range
    119: return 7.639299109e-03;  // range 7 band 7, by range
    120: return 7.639299109e-03;  // range 7 band 8, by range
    121: return 7.639299109e-03;  // range 7 band 9, by range
    122: return 7.639299109e-03;  // range 7 band 10, by range
    123: return 7.639299109e-03;  // range 7 band 11, by range
    124: return 7.639299109e-03;  // range 7 band 12, by range
    125: return 7.639299109e-03;  // range 7 band 13, by range
    126: return 7.639299109e-03;  // range 7 band 14, by range
    127: return 7.639299109e-03;  // range 7 band 15, by range
    default: return 0.0;
  endcase
endfunction


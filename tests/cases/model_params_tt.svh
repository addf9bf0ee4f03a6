// Model parameters at tt for the logic bench, copied by benches/model.py --write-case
// from build/model-tt/model/model_params.svh, which follows unchanged.
// Model parameters at tt, written by benches/model.py from the run in build/model-tt
// Every value comes from that run's block and ring simulations (schematic).

localparam real VDD = 7.000000000e-01;
localparam real VREF_V = 3.500000000e-01;
localparam real BIAS_START_S = 7.589000000e-09;

// ring
localparam real SKEW_GAIN_S_PER_V = 3.560651002e-11;
localparam real SKEW_STEP_V = 3.000000000e-02;
localparam real SKEW_SPAN_V = 2.000000000e-01;
localparam real SKEW_REACH_UP_S = 7.121302004e-12;
localparam real SKEW_REACH_DOWN_S = -7.121302004e-12;
localparam real SKEW_FREQUENCY_SHIFT_UP = 9.194188575e-02;
localparam real SKEW_FREQUENCY_SHIFT_DOWN = 8.696368958e-02;

// pump, buffers, detectors, DAC and comparator
localparam real PUMP_CURRENT_A = 1.863093750e-06;
localparam real PUMP_OFFSET_A = -1.833150000e-08;
localparam real PUMP_CQ_F = 4.514050276e-15;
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
    0: return 5.147361384e-01;  // I
    1: return 5.146854001e-01;  // Q
    2: return 5.148381157e-01;  // Ib
    3: return 5.145870843e-01;  // Qb
    default: return 0.0;
  endcase
endfunction

function automatic real skew_duty_per_v(input integer phase);
  case (phase)
    0: return 1.416890519e-01;  // I
    1: return -3.404871915e-01;  // Q
    2: return 1.400165375e-01;  // Ib
    3: return -3.384277171e-01;  // Qb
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
    0: return 2.850957314e+09;  // range 0 band 0, measured
    1: return 2.744394137e+09;  // range 0 band 1, fit
    2: return 2.641200590e+09;  // range 0 band 2, fit
    3: return 2.540110983e+09;  // range 0 band 3, fit
    4: return 2.441892675e+09;  // range 0 band 4, fit
    5: return 2.346274123e+09;  // range 0 band 5, fit
    6: return 2.252865718e+09;  // range 0 band 6, fit
    7: return 2.161927447e+09;  // range 0 band 7, fit
    8: return 2.071828058e+09;  // range 0 band 8, measured
    9: return 1.987362932e+09;  // range 0 band 9, fit
    10: return 1.903782104e+09;  // range 0 band 10, fit
    11: return 1.822661389e+09;  // range 0 band 11, fit
    12: return 1.743988152e+09;  // range 0 band 12, fit
    13: return 1.667796582e+09;  // range 0 band 13, fit
    14: return 1.594147819e+09;  // range 0 band 14, fit
    15: return 1.523686477e+09;  // range 0 band 15, measured
    16: return 3.307144871e+09;  // range 1 band 0, fit
    17: return 3.185696528e+09;  // range 1 band 1, fit
    18: return 3.065909315e+09;  // range 1 band 2, fit
    19: return 2.948564359e+09;  // range 1 band 3, fit
    20: return 2.834552411e+09;  // range 1 band 4, fit
    21: return 2.723558263e+09;  // range 1 band 5, fit
    22: return 2.615129657e+09;  // range 1 band 6, fit
    23: return 2.509568385e+09;  // range 1 band 7, fit
    24: return 2.405960485e+09;  // range 1 band 8, measured
    25: return 2.306933654e+09;  // range 1 band 9, fit
    26: return 2.209912913e+09;  // range 1 band 10, fit
    27: return 2.115747873e+09;  // range 1 band 11, fit
    28: return 2.024423871e+09;  // range 1 band 12, fit
    29: return 1.935980591e+09;  // range 1 band 13, fit
    30: return 1.850489004e+09;  // range 1 band 14, fit
    31: return 1.769180266e+09;  // range 1 band 15, fit
    32: return 3.844626786e+09;  // range 2 band 0, fit
    33: return 3.703440485e+09;  // range 2 band 1, fit
    34: return 3.564185283e+09;  // range 2 band 2, fit
    35: return 3.427769257e+09;  // range 2 band 3, fit
    36: return 3.295227923e+09;  // range 2 band 4, fit
    37: return 3.166194848e+09;  // range 2 band 5, fit
    38: return 3.040144270e+09;  // range 2 band 6, fit
    39: return 2.917427029e+09;  // range 2 band 7, fit
    40: return 2.796980624e+09;  // range 2 band 8, measured
    41: return 2.681859811e+09;  // range 2 band 9, fit
    42: return 2.569071121e+09;  // range 2 band 10, fit
    43: return 2.459602244e+09;  // range 2 band 11, fit
    44: return 2.353436134e+09;  // range 2 band 12, fit
    45: return 2.250618926e+09;  // range 2 band 13, fit
    46: return 2.151233124e+09;  // range 2 band 14, fit
    47: return 2.056709974e+09;  // range 2 band 15, fit
    48: return 4.348382731e+09;  // range 3 band 0, fit
    49: return 4.188696991e+09;  // range 3 band 1, fit
    50: return 4.031195379e+09;  // range 3 band 2, fit
    51: return 3.876904956e+09;  // range 3 band 3, fit
    52: return 3.726996922e+09;  // range 3 band 4, fit
    53: return 3.581056827e+09;  // range 3 band 5, fit
    54: return 3.438490022e+09;  // range 3 band 6, fit
    55: return 3.299693317e+09;  // range 3 band 7, fit
    56: return 3.163464992e+09;  // range 3 band 8, measured
    57: return 3.033260064e+09;  // range 3 band 9, fit
    58: return 2.905692832e+09;  // range 3 band 10, fit
    59: return 2.781880406e+09;  // range 3 band 11, fit
    60: return 2.661803502e+09;  // range 3 band 12, fit
    61: return 2.545514302e+09;  // range 3 band 13, fit
    62: return 2.433106121e+09;  // range 3 band 14, fit
    63: return 2.326197738e+09;  // range 3 band 15, fit
    64: return 5.005320316e+09;  // range 4 band 0, measured
    65: return 4.819936788e+09;  // range 4 band 1, measured
    66: return 4.638699565e+09;  // range 4 band 2, measured
    67: return 4.461157458e+09;  // range 4 band 3, measured
    68: return 4.288658170e+09;  // range 4 band 4, measured
    69: return 4.120724792e+09;  // range 4 band 5, measured
    70: return 3.956673063e+09;  // range 4 band 6, measured
    71: return 3.796959590e+09;  // range 4 band 7, measured
    72: return 3.641642085e+09;  // range 4 band 8, measured
    73: return 3.490374644e+09;  // range 4 band 9, measured
    74: return 3.343582935e+09;  // range 4 band 10, measured
    75: return 3.201111882e+09;  // range 4 band 11, measured
    76: return 3.062939299e+09;  // range 4 band 12, measured
    77: return 2.929125228e+09;  // range 4 band 13, measured
    78: return 2.799777049e+09;  // range 4 band 14, measured
    79: return 2.674825674e+09;  // range 4 band 15, measured
    80: return 5.780593435e+09;  // range 5 band 0, fit
    81: return 5.568312594e+09;  // range 5 band 1, fit
    82: return 5.358935261e+09;  // range 5 band 2, fit
    83: return 5.153826773e+09;  // range 5 band 3, fit
    84: return 4.954544085e+09;  // range 5 band 4, fit
    85: return 4.760536241e+09;  // range 5 band 5, fit
    86: return 4.571012737e+09;  // range 5 band 6, fit
    87: return 4.386501076e+09;  // range 5 band 7, fit
    88: return 4.205403732e+09;  // range 5 band 8, measured
    89: return 4.032313689e+09;  // range 5 band 9, fit
    90: return 3.862730112e+09;  // range 5 band 10, fit
    91: return 3.698138045e+09;  // range 5 band 11, fit
    92: return 3.538511857e+09;  // range 5 band 12, fit
    93: return 3.383920913e+09;  // range 5 band 13, fit
    94: return 3.234489266e+09;  // range 5 band 14, fit
    95: return 3.092368866e+09;  // range 5 band 15, fit
    96: return 6.565667521e+09;  // range 6 band 0, fit
    97: return 6.324556390e+09;  // range 6 band 1, fit
    98: return 6.086743097e+09;  // range 6 band 2, fit
    99: return 5.853778411e+09;  // range 6 band 3, fit
    100: return 5.627430738e+09;  // range 6 band 4, fit
    101: return 5.407074297e+09;  // range 6 band 5, fit
    102: return 5.191811222e+09;  // range 6 band 6, fit
    103: return 4.982240659e+09;  // range 6 band 7, fit
    104: return 4.776548119e+09;  // range 6 band 8, measured
    105: return 4.579950367e+09;  // range 6 band 9, fit
    106: return 4.387335301e+09;  // range 6 band 10, fit
    107: return 4.200389653e+09;  // range 6 band 11, fit
    108: return 4.019084309e+09;  // range 6 band 12, fit
    109: return 3.843498057e+09;  // range 6 band 13, fit
    110: return 3.673771795e+09;  // range 6 band 14, fit
    111: return 3.512349736e+09;  // range 6 band 15, fit
    112: return 7.409019581e+09;  // range 7 band 0, measured
    113: return 7.144125164e+09;  // range 7 band 1, fit
    114: return 6.875494793e+09;  // range 7 band 2, fit
    115: return 6.612341336e+09;  // range 7 band 3, fit
    116: return 6.356662358e+09;  // range 7 band 4, fit
    117: return 6.107750989e+09;  // range 7 band 5, fit
    118: return 5.864593010e+09;  // range 7 band 6, fit
    119: return 5.627865208e+09;  // range 7 band 7, fit
    120: return 5.395580477e+09;  // range 7 band 8, measured
    121: return 5.173444056e+09;  // range 7 band 9, fit
    122: return 4.955868932e+09;  // range 7 band 10, fit
    123: return 4.744697899e+09;  // range 7 band 11, fit
    124: return 4.539898069e+09;  // range 7 band 12, fit
    125: return 4.341558442e+09;  // range 7 band 13, fit
    126: return 4.149838172e+09;  // range 7 band 14, fit
    127: return 3.971447601e+09;  // range 7 band 15, measured
    default: return 0.0;
  endcase
endfunction

function automatic real lock_half_range(input integer range_code, input integer band);
  case (range_code * 16 + band)
    0: return 5.272153888e-02;  // range 0 band 0, by range
    1: return 5.272153888e-02;  // range 0 band 1, by range
    2: return 5.272153888e-02;  // range 0 band 2, by range
    3: return 5.272153888e-02;  // range 0 band 3, by range
    4: return 5.272153888e-02;  // range 0 band 4, by range
    5: return 5.272153888e-02;  // range 0 band 5, by range
    6: return 5.272153888e-02;  // range 0 band 6, by range
    7: return 5.272153888e-02;  // range 0 band 7, by range
    8: return 5.272153888e-02;  // range 0 band 8, by range
    9: return 5.272153888e-02;  // range 0 band 9, by range
    10: return 5.272153888e-02;  // range 0 band 10, by range
    11: return 5.272153888e-02;  // range 0 band 11, by range
    12: return 5.272153888e-02;  // range 0 band 12, by range
    13: return 5.272153888e-02;  // range 0 band 13, by range
    14: return 5.272153888e-02;  // range 0 band 14, by range
    15: return 5.272153888e-02;  // range 0 band 15, measured
    16: return 5.196090382e-02;  // range 1 band 0, by range
    17: return 5.196090382e-02;  // range 1 band 1, by range
    18: return 5.196090382e-02;  // range 1 band 2, by range
    19: return 5.196090382e-02;  // range 1 band 3, by range
    20: return 5.196090382e-02;  // range 1 band 4, by range
    21: return 5.196090382e-02;  // range 1 band 5, by range
    22: return 5.196090382e-02;  // range 1 band 6, by range
    23: return 5.196090382e-02;  // range 1 band 7, by range
    24: return 5.196090382e-02;  // range 1 band 8, by range
    25: return 5.196090382e-02;  // range 1 band 9, by range
    26: return 5.196090382e-02;  // range 1 band 10, by range
    27: return 5.196090382e-02;  // range 1 band 11, by range
    28: return 5.196090382e-02;  // range 1 band 12, by range
    29: return 5.196090382e-02;  // range 1 band 13, by range
    30: return 5.196090382e-02;  // range 1 band 14, by range
    31: return 5.196090382e-02;  // range 1 band 15, by range
    32: return 5.120026877e-02;  // range 2 band 0, by range
    33: return 5.120026877e-02;  // range 2 band 1, by range
    34: return 5.120026877e-02;  // range 2 band 2, by range
    35: return 5.120026877e-02;  // range 2 band 3, by range
    36: return 5.120026877e-02;  // range 2 band 4, by range
    37: return 5.120026877e-02;  // range 2 band 5, by range
    38: return 5.120026877e-02;  // range 2 band 6, by range
    39: return 5.120026877e-02;  // range 2 band 7, by range
    40: return 5.120026877e-02;  // range 2 band 8, by range
    41: return 5.120026877e-02;  // range 2 band 9, by range
    42: return 5.120026877e-02;  // range 2 band 10, by range
    43: return 5.120026877e-02;  // range 2 band 11, by range
    44: return 5.120026877e-02;  // range 2 band 12, by range
    45: return 5.120026877e-02;  // range 2 band 13, by range
    46: return 5.120026877e-02;  // range 2 band 14, by range
    47: return 5.120026877e-02;  // range 2 band 15, by range
    48: return 5.043963371e-02;  // range 3 band 0, by range
    49: return 5.043963371e-02;  // range 3 band 1, by range
    50: return 5.043963371e-02;  // range 3 band 2, by range
    51: return 5.043963371e-02;  // range 3 band 3, by range
    52: return 5.043963371e-02;  // range 3 band 4, by range
    53: return 5.043963371e-02;  // range 3 band 5, by range
    54: return 5.043963371e-02;  // range 3 band 6, by range
    55: return 5.043963371e-02;  // range 3 band 7, by range
    56: return 5.043963371e-02;  // range 3 band 8, by range
    57: return 5.043963371e-02;  // range 3 band 9, by range
    58: return 5.043963371e-02;  // range 3 band 10, by range
    59: return 5.043963371e-02;  // range 3 band 11, by range
    60: return 5.043963371e-02;  // range 3 band 12, by range
    61: return 5.043963371e-02;  // range 3 band 13, by range
    62: return 5.043963371e-02;  // range 3 band 14, by range
    63: return 5.043963371e-02;  // range 3 band 15, by range
    64: return 4.967899866e-02;  // range 4 band 0, by range
    65: return 4.967899866e-02;  // range 4 band 1, by range
    66: return 4.967899866e-02;  // range 4 band 2, by range
    67: return 4.967899866e-02;  // range 4 band 3, by range
    68: return 4.967899866e-02;  // range 4 band 4, by range
    69: return 4.967899866e-02;  // range 4 band 5, by range
    70: return 4.967899866e-02;  // range 4 band 6, measured
    71: return 4.967899866e-02;  // range 4 band 7, by range
    72: return 4.967899866e-02;  // range 4 band 8, by range
    73: return 4.967899866e-02;  // range 4 band 9, by range
    74: return 4.967899866e-02;  // range 4 band 10, by range
    75: return 4.967899866e-02;  // range 4 band 11, by range
    76: return 4.967899866e-02;  // range 4 band 12, by range
    77: return 4.967899866e-02;  // range 4 band 13, by range
    78: return 4.967899866e-02;  // range 4 band 14, by range
    79: return 4.967899866e-02;  // range 4 band 15, by range
    80: return 4.852666804e-02;  // range 5 band 0, by range
    81: return 4.852666804e-02;  // range 5 band 1, by range
    82: return 4.852666804e-02;  // range 5 band 2, by range
    83: return 4.852666804e-02;  // range 5 band 3, by range
    84: return 4.852666804e-02;  // range 5 band 4, by range
    85: return 4.852666804e-02;  // range 5 band 5, by range
    86: return 4.852666804e-02;  // range 5 band 6, by range
    87: return 4.852666804e-02;  // range 5 band 7, by range
    88: return 4.852666804e-02;  // range 5 band 8, by range
    89: return 4.852666804e-02;  // range 5 band 9, by range
    90: return 4.852666804e-02;  // range 5 band 10, by range
    91: return 4.852666804e-02;  // range 5 band 11, by range
    92: return 4.852666804e-02;  // range 5 band 12, by range
    93: return 4.852666804e-02;  // range 5 band 13, by range
    94: return 4.852666804e-02;  // range 5 band 14, by range
    95: return 4.852666804e-02;  // range 5 band 15, by range
    96: return 4.737433742e-02;  // range 6 band 0, by range
    97: return 4.737433742e-02;  // range 6 band 1, by range
    98: return 4.737433742e-02;  // range 6 band 2, by range
    99: return 4.737433742e-02;  // range 6 band 3, by range
    100: return 4.737433742e-02;  // range 6 band 4, by range
    101: return 4.737433742e-02;  // range 6 band 5, by range
    102: return 4.737433742e-02;  // range 6 band 6, by range
    103: return 4.737433742e-02;  // range 6 band 7, by range
    104: return 4.737433742e-02;  // range 6 band 8, by range
    105: return 4.737433742e-02;  // range 6 band 9, by range
    106: return 4.737433742e-02;  // range 6 band 10, by range
    107: return 4.737433742e-02;  // range 6 band 11, by range
    108: return 4.737433742e-02;  // range 6 band 12, by range
    109: return 4.737433742e-02;  // range 6 band 13, by range
    110: return 4.737433742e-02;  // range 6 band 14, by range
    111: return 4.737433742e-02;  // range 6 band 15, by range
    112: return 4.622200680e-02;  // range 7 band 0, measured
    113: return 4.622200680e-02;  // range 7 band 1, by range
    114: return 4.622200680e-02;  // range 7 band 2, by range
    115: return 4.622200680e-02;  // range 7 band 3, by range
    116: return 4.622200680e-02;  // range 7 band 4, by range
    117: return 4.622200680e-02;  // range 7 band 5, by range
    118: return 4.622200680e-02;  // range 7 band 6, by range
    119: return 4.622200680e-02;  // range 7 band 7, by range
    120: return 4.622200680e-02;  // range 7 band 8, by range
    121: return 4.622200680e-02;  // range 7 band 9, by range
    122: return 4.622200680e-02;  // range 7 band 10, by range
    123: return 4.622200680e-02;  // range 7 band 11, by range
    124: return 4.622200680e-02;  // range 7 band 12, by range
    125: return 4.622200680e-02;  // range 7 band 13, by range
    126: return 4.622200680e-02;  // range 7 band 14, by range
    127: return 4.622200680e-02;  // range 7 band 15, by range
    default: return 0.0;
  endcase
endfunction

function automatic real injection_shift(input integer range_code, input integer band);
  case (range_code * 16 + band)
    0: return -7.003869601e-03;  // range 0 band 0, by range
    1: return -7.003869601e-03;  // range 0 band 1, by range
    2: return -7.003869601e-03;  // range 0 band 2, by range
    3: return -7.003869601e-03;  // range 0 band 3, by range
    4: return -7.003869601e-03;  // range 0 band 4, by range
    5: return -7.003869601e-03;  // range 0 band 5, by range
    6: return -7.003869601e-03;  // range 0 band 6, by range
    7: return -7.003869601e-03;  // range 0 band 7, by range
    8: return -7.003869601e-03;  // range 0 band 8, by range
    9: return -7.003869601e-03;  // range 0 band 9, by range
    10: return -7.003869601e-03;  // range 0 band 10, by range
    11: return -7.003869601e-03;  // range 0 band 11, by range
    12: return -7.003869601e-03;  // range 0 band 12, by range
    13: return -7.003869601e-03;  // range 0 band 13, by range
    14: return -7.003869601e-03;  // range 0 band 14, by range
    15: return -7.003869601e-03;  // range 0 band 15, measured
    16: return -4.063317371e-03;  // range 1 band 0, by range
    17: return -4.063317371e-03;  // range 1 band 1, by range
    18: return -4.063317371e-03;  // range 1 band 2, by range
    19: return -4.063317371e-03;  // range 1 band 3, by range
    20: return -4.063317371e-03;  // range 1 band 4, by range
    21: return -4.063317371e-03;  // range 1 band 5, by range
    22: return -4.063317371e-03;  // range 1 band 6, by range
    23: return -4.063317371e-03;  // range 1 band 7, by range
    24: return -4.063317371e-03;  // range 1 band 8, by range
    25: return -4.063317371e-03;  // range 1 band 9, by range
    26: return -4.063317371e-03;  // range 1 band 10, by range
    27: return -4.063317371e-03;  // range 1 band 11, by range
    28: return -4.063317371e-03;  // range 1 band 12, by range
    29: return -4.063317371e-03;  // range 1 band 13, by range
    30: return -4.063317371e-03;  // range 1 band 14, by range
    31: return -4.063317371e-03;  // range 1 band 15, by range
    32: return -1.122765141e-03;  // range 2 band 0, by range
    33: return -1.122765141e-03;  // range 2 band 1, by range
    34: return -1.122765141e-03;  // range 2 band 2, by range
    35: return -1.122765141e-03;  // range 2 band 3, by range
    36: return -1.122765141e-03;  // range 2 band 4, by range
    37: return -1.122765141e-03;  // range 2 band 5, by range
    38: return -1.122765141e-03;  // range 2 band 6, by range
    39: return -1.122765141e-03;  // range 2 band 7, by range
    40: return -1.122765141e-03;  // range 2 band 8, by range
    41: return -1.122765141e-03;  // range 2 band 9, by range
    42: return -1.122765141e-03;  // range 2 band 10, by range
    43: return -1.122765141e-03;  // range 2 band 11, by range
    44: return -1.122765141e-03;  // range 2 band 12, by range
    45: return -1.122765141e-03;  // range 2 band 13, by range
    46: return -1.122765141e-03;  // range 2 band 14, by range
    47: return -1.122765141e-03;  // range 2 band 15, by range
    48: return 1.817787089e-03;  // range 3 band 0, by range
    49: return 1.817787089e-03;  // range 3 band 1, by range
    50: return 1.817787089e-03;  // range 3 band 2, by range
    51: return 1.817787089e-03;  // range 3 band 3, by range
    52: return 1.817787089e-03;  // range 3 band 4, by range
    53: return 1.817787089e-03;  // range 3 band 5, by range
    54: return 1.817787089e-03;  // range 3 band 6, by range
    55: return 1.817787089e-03;  // range 3 band 7, by range
    56: return 1.817787089e-03;  // range 3 band 8, by range
    57: return 1.817787089e-03;  // range 3 band 9, by range
    58: return 1.817787089e-03;  // range 3 band 10, by range
    59: return 1.817787089e-03;  // range 3 band 11, by range
    60: return 1.817787089e-03;  // range 3 band 12, by range
    61: return 1.817787089e-03;  // range 3 band 13, by range
    62: return 1.817787089e-03;  // range 3 band 14, by range
    63: return 1.817787089e-03;  // range 3 band 15, by range
    64: return 4.758339319e-03;  // range 4 band 0, by range
    65: return 4.758339319e-03;  // range 4 band 1, by range
    66: return 4.758339319e-03;  // range 4 band 2, by range
    67: return 4.758339319e-03;  // range 4 band 3, by range
    68: return 4.758339319e-03;  // range 4 band 4, by range
    69: return 4.758339319e-03;  // range 4 band 5, by range
    70: return 4.758339319e-03;  // range 4 band 6, measured
    71: return 4.758339319e-03;  // range 4 band 7, by range
    72: return 4.758339319e-03;  // range 4 band 8, by range
    73: return 4.758339319e-03;  // range 4 band 9, by range
    74: return 4.758339319e-03;  // range 4 band 10, by range
    75: return 4.758339319e-03;  // range 4 band 11, by range
    76: return 4.758339319e-03;  // range 4 band 12, by range
    77: return 4.758339319e-03;  // range 4 band 13, by range
    78: return 4.758339319e-03;  // range 4 band 14, by range
    79: return 4.758339319e-03;  // range 4 band 15, by range
    80: return 6.952217717e-03;  // range 5 band 0, by range
    81: return 6.952217717e-03;  // range 5 band 1, by range
    82: return 6.952217717e-03;  // range 5 band 2, by range
    83: return 6.952217717e-03;  // range 5 band 3, by range
    84: return 6.952217717e-03;  // range 5 band 4, by range
    85: return 6.952217717e-03;  // range 5 band 5, by range
    86: return 6.952217717e-03;  // range 5 band 6, by range
    87: return 6.952217717e-03;  // range 5 band 7, by range
    88: return 6.952217717e-03;  // range 5 band 8, by range
    89: return 6.952217717e-03;  // range 5 band 9, by range
    90: return 6.952217717e-03;  // range 5 band 10, by range
    91: return 6.952217717e-03;  // range 5 band 11, by range
    92: return 6.952217717e-03;  // range 5 band 12, by range
    93: return 6.952217717e-03;  // range 5 band 13, by range
    94: return 6.952217717e-03;  // range 5 band 14, by range
    95: return 6.952217717e-03;  // range 5 band 15, by range
    96: return 9.146096115e-03;  // range 6 band 0, by range
    97: return 9.146096115e-03;  // range 6 band 1, by range
    98: return 9.146096115e-03;  // range 6 band 2, by range
    99: return 9.146096115e-03;  // range 6 band 3, by range
    100: return 9.146096115e-03;  // range 6 band 4, by range
    101: return 9.146096115e-03;  // range 6 band 5, by range
    102: return 9.146096115e-03;  // range 6 band 6, by range
    103: return 9.146096115e-03;  // range 6 band 7, by range
    104: return 9.146096115e-03;  // range 6 band 8, by range
    105: return 9.146096115e-03;  // range 6 band 9, by range
    106: return 9.146096115e-03;  // range 6 band 10, by range
    107: return 9.146096115e-03;  // range 6 band 11, by range
    108: return 9.146096115e-03;  // range 6 band 12, by range
    109: return 9.146096115e-03;  // range 6 band 13, by range
    110: return 9.146096115e-03;  // range 6 band 14, by range
    111: return 9.146096115e-03;  // range 6 band 15, by range
    112: return 1.133997451e-02;  // range 7 band 0, measured
    113: return 1.133997451e-02;  // range 7 band 1, by range
    114: return 1.133997451e-02;  // range 7 band 2, by range
    115: return 1.133997451e-02;  // range 7 band 3, by range
    116: return 1.133997451e-02;  // range 7 band 4, by range
    117: return 1.133997451e-02;  // range 7 band 5, by range
    118: return 1.133997451e-02;  // range 7 band 6, by range
    119: return 1.133997451e-02;  // range 7 band 7, by range
    120: return 1.133997451e-02;  // range 7 band 8, by range
    121: return 1.133997451e-02;  // range 7 band 9, by range
    122: return 1.133997451e-02;  // range 7 band 10, by range
    123: return 1.133997451e-02;  // range 7 band 11, by range
    124: return 1.133997451e-02;  // range 7 band 12, by range
    125: return 1.133997451e-02;  // range 7 band 13, by range
    126: return 1.133997451e-02;  // range 7 band 14, by range
    127: return 1.133997451e-02;  // range 7 band 15, by range
    default: return 0.0;
  endcase
endfunction


// Model parameters at tt for the logic bench, copied by benches/model.py --write-case
// from a model bench run at commit b84713e (schematic block and ring runs),
// whose include follows unchanged.
// Model parameters at tt, written by benches/model.py from the run in build/model-tt
// Every value comes from that run's block and ring simulations (schematic).

localparam real VDD = 7.000000000e-01;
localparam real VREF_V = 3.500000000e-01;
localparam real BIAS_START_S = 4.973632131e-08;

// qdelay cells and pump, at the state of their block runs
localparam integer STATE_RANGE = 4;
localparam integer STATE_BAND = 5;
// I-to-Q pulse-centre spacing per volt of vq at the pump's reset level
localparam real SKEW_GAIN_S_PER_V = 6.759605465e-11;
// net current into vq per unit of up less dn, signed as the top netlist wires the pump
localparam real PUMP_CURRENT_A = -3.343293750e-06;
localparam real PUMP_OFFSET_A = 3.560750000e-08;
localparam real PUMP_CQ_F = 1.414410366e-14;
localparam real PUMP_RESET_V = 3.495850000e-01;

// buffers, detectors, DAC and comparator
localparam real BUFFER_DELAY_S = 6.632130387e-11;
localparam real DUTY_R1C1_S = 5.073574147e-09;
localparam real DUTY_R2C1_S = 5.073574147e-09;
localparam real DUTY_R2C2_S = 5.073574147e-09;
localparam real MON_R1C1_S = 8.117718634e-09;
localparam real MON_R2C1_S = 4.058859317e-09;
localparam real MON_R2C2_S = 8.117718634e-09;
localparam real RDAC_MID_V = 3.499960000e-01;
localparam real RDAC_STEP_V = 6.835921569e-04;
localparam real COMPARATOR_OFFSET_V = 6.250000000e-05;

localparam integer QDELAY_POINTS = 5;

function automatic real qdelay_level_v(input integer k);
  case (k)
    0: return 1.500000000e-01;
    1: return 2.500000000e-01;
    2: return 3.500000000e-01;
    3: return 4.500000000e-01;
    4: return 5.500000000e-01;
    default: return 0.0;
  endcase
endfunction

function automatic real qdelay_delay_s(input integer stage, input integer k);
  case (stage * 5 + k)
    0: return 1.282929594e-10;  // cell A
    1: return 1.251592460e-10;  // cell A
    2: return 1.209571103e-10;  // cell A
    3: return 1.184995269e-10;  // cell A
    4: return 1.174743089e-10;  // cell A
    5: return 1.172501073e-10;  // cell B
    6: return 1.183382615e-10;  // cell B
    7: return 1.208957313e-10;  // cell B
    8: return 1.251076539e-10;  // cell B
    9: return 1.281162766e-10;  // cell B
    default: return 0.0;
  endcase
endfunction

function automatic real qdelay_duty(input integer phase, input integer k);
  case (phase * 5 + k)
    0: return 4.775087534e-01;  // I
    1: return 4.825350943e-01;  // I
    2: return 4.853168164e-01;  // I
    3: return 4.851012906e-01;  // I
    4: return 4.846857552e-01;  // I
    5: return 4.843215873e-01;  // Q
    6: return 4.847031937e-01;  // Q
    7: return 4.849020277e-01;  // Q
    8: return 4.821050190e-01;  // Q
    9: return 4.773509627e-01;  // Q
    10: return 4.756302307e-01;  // Ib
    11: return 4.803990803e-01;  // Ib
    12: return 4.831980684e-01;  // Ib
    13: return 4.829943202e-01;  // Ib
    14: return 4.826414589e-01;  // Ib
    15: return 4.828495046e-01;  // Qb
    16: return 4.832925507e-01;  // Qb
    17: return 4.834320935e-01;  // Qb
    18: return 4.806232066e-01;  // Qb
    19: return 4.760080988e-01;  // Qb
    default: return 0.0;
  endcase
endfunction

function automatic real fall_offset_s(input integer phase);
  case (phase)
    0: return -2.439911624e-13;  // I
    1: return -2.608862495e-13;  // Q
    2: return -2.608337603e-13;  // Ib
    3: return -2.580692010e-13;  // Qb
    default: return 0.0;
  endcase
endfunction

function automatic real trim_rise_step_s(input integer phase);
  case (phase)
    0: return 4.685347162e-13;  // I
    1: return 4.693136636e-13;  // Q
    2: return 4.695355758e-13;  // Ib
    3: return 4.694485376e-13;  // Qb
    default: return 0.0;
  endcase
endfunction

function automatic real trim_fall_step_s(input integer phase);
  case (phase)
    0: return 4.679419449e-13;  // I
    1: return 4.691880622e-13;  // Q
    2: return 4.696386704e-13;  // Ib
    3: return 4.694683504e-13;  // Qb
    default: return 0.0;
  endcase
endfunction

function automatic real free_running_hz(input integer range_code, input integer band);
  case (range_code * 16 + band)
    0: return 2.699778207e+09;  // range 0 band 0, fit
    1: return 2.600256939e+09;  // range 0 band 1, fit
    2: return 2.501441380e+09;  // range 0 band 2, fit
    3: return 2.405099444e+09;  // range 0 band 3, fit
    4: return 2.311594584e+09;  // range 0 band 4, fit
    5: return 2.220142028e+09;  // range 0 band 5, fit
    6: return 2.130750704e+09;  // range 0 band 6, fit
    7: return 2.044031142e+09;  // range 0 band 7, fit
    8: return 1.962586802e+09;  // range 0 band 8, measured
    9: return 1.877223397e+09;  // range 0 band 9, fit
    10: return 1.797429080e+09;  // range 0 band 10, fit
    11: return 1.720058163e+09;  // range 0 band 11, fit
    12: return 1.645174845e+09;  // range 0 band 12, fit
    13: return 1.572680884e+09;  // range 0 band 13, fit
    14: return 1.502665361e+09;  // range 0 band 14, fit
    15: return 1.433563505e+09;  // range 0 band 15, measured
    16: return 3.153199364e+09;  // range 1 band 0, fit
    17: return 3.036963742e+09;  // range 1 band 1, fit
    18: return 2.921552351e+09;  // range 1 band 2, fit
    19: return 2.809030023e+09;  // range 1 band 3, fit
    20: return 2.699821250e+09;  // range 1 band 4, fit
    21: return 2.593009460e+09;  // range 1 band 5, fit
    22: return 2.488605081e+09;  // range 1 band 6, fit
    23: return 2.387321181e+09;  // range 1 band 7, fit
    24: return 2.290882655e+09;  // range 1 band 8, measured
    25: return 2.192498483e+09;  // range 1 band 9, fit
    26: return 2.099302905e+09;  // range 1 band 10, fit
    27: return 2.008937732e+09;  // range 1 band 11, fit
    28: return 1.921477943e+09;  // range 1 band 12, fit
    29: return 1.836808798e+09;  // range 1 band 13, fit
    30: return 1.755034340e+09;  // range 1 band 14, fit
    31: return 1.675288675e+09;  // range 1 band 15, fit
    32: return 3.685439219e+09;  // range 2 band 0, fit
    33: return 3.549583768e+09;  // range 2 band 1, fit
    34: return 3.414691674e+09;  // range 2 band 2, fit
    35: return 3.283176297e+09;  // range 2 band 3, fit
    36: return 3.155533783e+09;  // range 2 band 4, fit
    37: return 3.030692847e+09;  // range 2 band 5, fit
    38: return 2.908665678e+09;  // range 2 band 6, fit
    39: return 2.790285704e+09;  // range 2 band 7, fit
    40: return 2.677568972e+09;  // range 2 band 8, measured
    41: return 2.562578183e+09;  // range 2 band 9, fit
    42: return 2.453651788e+09;  // range 2 band 10, fit
    43: return 2.348033553e+09;  // range 2 band 11, fit
    44: return 2.245811111e+09;  // range 2 band 12, fit
    45: return 2.146850358e+09;  // range 2 band 13, fit
    46: return 2.051272894e+09;  // range 2 band 14, fit
    47: return 1.958066672e+09;  // range 2 band 15, fit
    48: return 4.187502051e+09;  // range 3 band 0, fit
    49: return 4.033139180e+09;  // range 3 band 1, fit
    50: return 3.879870902e+09;  // range 3 band 2, fit
    51: return 3.730439348e+09;  // range 3 band 3, fit
    52: return 3.585408252e+09;  // range 3 band 4, fit
    53: return 3.443560390e+09;  // range 3 band 5, fit
    54: return 3.304909610e+09;  // range 3 band 6, fit
    55: return 3.170402878e+09;  // range 3 band 7, fit
    56: return 3.042330886e+09;  // range 3 band 8, measured
    57: return 2.911675043e+09;  // range 3 band 9, fit
    58: return 2.787909740e+09;  // range 3 band 10, fit
    59: return 2.667903263e+09;  // range 3 band 11, fit
    60: return 2.551755185e+09;  // range 3 band 12, fit
    61: return 2.439313130e+09;  // range 3 band 13, fit
    62: return 2.330715267e+09;  // range 3 band 14, fit
    63: return 2.224811676e+09;  // range 3 band 15, fit
    64: return 4.854270011e+09;  // range 4 band 0, measured
    65: return 4.673176533e+09;  // range 4 band 1, measured
    66: return 4.495585409e+09;  // range 4 band 2, measured
    67: return 4.322439876e+09;  // range 4 band 3, measured
    68: return 4.154393130e+09;  // range 4 band 4, measured
    69: return 3.990034780e+09;  // range 4 band 5, measured
    70: return 3.829380873e+09;  // range 4 band 6, measured
    71: return 3.673528651e+09;  // range 4 band 7, measured
    72: return 3.521487344e+09;  // range 4 band 8, measured
    73: return 3.373742108e+09;  // range 4 band 9, measured
    74: return 3.230335922e+09;  // range 4 band 10, measured
    75: return 3.091285067e+09;  // range 4 band 11, measured
    76: return 2.956704917e+09;  // range 4 band 12, measured
    77: return 2.826418917e+09;  // range 4 band 13, measured
    78: return 2.700587161e+09;  // range 4 band 14, measured
    79: return 2.579357893e+09;  // range 4 band 15, measured
    80: return 5.631055642e+09;  // range 5 band 0, fit
    81: return 5.423479406e+09;  // range 5 band 1, fit
    82: return 5.217375101e+09;  // range 5 band 2, fit
    83: return 5.016430149e+09;  // range 5 band 3, fit
    84: return 4.821402622e+09;  // range 5 band 4, fit
    85: return 4.630655681e+09;  // range 5 band 5, fit
    86: return 4.444207951e+09;  // range 5 band 6, fit
    87: return 4.263332841e+09;  // range 5 band 7, fit
    88: return 4.091110713e+09;  // range 5 band 8, measured
    89: return 3.915414006e+09;  // range 5 band 9, fit
    90: return 3.748983208e+09;  // range 5 band 10, fit
    91: return 3.587607012e+09;  // range 5 band 11, fit
    92: return 3.431419318e+09;  // range 5 band 12, fit
    93: return 3.280215221e+09;  // range 5 band 13, fit
    94: return 3.134180519e+09;  // range 5 band 14, fit
    95: return 2.991768884e+09;  // range 5 band 15, fit
    96: return 6.431735782e+09;  // range 6 band 0, fit
    97: return 6.194644269e+09;  // range 6 band 1, fit
    98: return 5.959233980e+09;  // range 6 band 2, fit
    99: return 5.729716654e+09;  // range 6 band 3, fit
    100: return 5.506958150e+09;  // range 6 band 4, fit
    101: return 5.289088891e+09;  // range 6 band 5, fit
    102: return 5.076130146e+09;  // range 6 band 6, fit
    103: return 4.869536394e+09;  // range 6 band 7, fit
    104: return 4.672825991e+09;  // range 6 band 8, measured
    105: return 4.472146959e+09;  // range 6 band 9, fit
    106: return 4.282051356e+09;  // range 6 band 10, fit
    107: return 4.097729069e+09;  // range 6 band 11, fit
    108: return 3.919333037e+09;  // range 6 band 12, fit
    109: return 3.746629220e+09;  // range 6 band 13, fit
    110: return 3.579829836e+09;  // range 6 band 14, fit
    111: return 3.417168682e+09;  // range 6 band 15, fit
    112: return 7.302020841e+09;  // range 7 band 0, measured
    113: return 7.036086403e+09;  // range 7 band 1, fit
    114: return 6.768699438e+09;  // range 7 band 2, fit
    115: return 6.508005899e+09;  // range 7 band 3, fit
    116: return 6.254989259e+09;  // range 7 band 4, fit
    117: return 6.007525988e+09;  // range 7 band 5, fit
    118: return 5.765640246e+09;  // range 7 band 6, fit
    119: return 5.530984077e+09;  // range 7 band 7, fit
    120: return 5.309997544e+09;  // range 7 band 8, measured
    121: return 5.079615720e+09;  // range 7 band 9, fit
    122: return 4.863698707e+09;  // range 7 band 10, fit
    123: return 4.654339222e+09;  // range 7 band 11, fit
    124: return 4.451710977e+09;  // range 7 band 12, fit
    125: return 4.255548143e+09;  // range 7 band 13, fit
    126: return 4.066091762e+09;  // range 7 band 14, fit
    127: return 3.881335724e+09;  // range 7 band 15, fit
    default: return 0.0;
  endcase
endfunction

function automatic real lock_half_range(input integer range_code, input integer band);
  case (range_code * 16 + band)
    0: return 5.129188469e-02;  // range 0 band 0, by range
    1: return 5.129188469e-02;  // range 0 band 1, by range
    2: return 5.129188469e-02;  // range 0 band 2, by range
    3: return 5.129188469e-02;  // range 0 band 3, by range
    4: return 5.129188469e-02;  // range 0 band 4, by range
    5: return 5.129188469e-02;  // range 0 band 5, by range
    6: return 5.129188469e-02;  // range 0 band 6, by range
    7: return 5.129188469e-02;  // range 0 band 7, by range
    8: return 5.129188469e-02;  // range 0 band 8, by range
    9: return 5.129188469e-02;  // range 0 band 9, by range
    10: return 5.129188469e-02;  // range 0 band 10, by range
    11: return 5.129188469e-02;  // range 0 band 11, by range
    12: return 5.129188469e-02;  // range 0 band 12, by range
    13: return 5.129188469e-02;  // range 0 band 13, by range
    14: return 5.129188469e-02;  // range 0 band 14, by range
    15: return 5.129188469e-02;  // range 0 band 15, by range
    16: return 5.129188469e-02;  // range 1 band 0, by range
    17: return 5.129188469e-02;  // range 1 band 1, by range
    18: return 5.129188469e-02;  // range 1 band 2, by range
    19: return 5.129188469e-02;  // range 1 band 3, by range
    20: return 5.129188469e-02;  // range 1 band 4, by range
    21: return 5.129188469e-02;  // range 1 band 5, by range
    22: return 5.129188469e-02;  // range 1 band 6, by range
    23: return 5.129188469e-02;  // range 1 band 7, by range
    24: return 5.129188469e-02;  // range 1 band 8, by range
    25: return 5.129188469e-02;  // range 1 band 9, by range
    26: return 5.129188469e-02;  // range 1 band 10, by range
    27: return 5.129188469e-02;  // range 1 band 11, by range
    28: return 5.129188469e-02;  // range 1 band 12, by range
    29: return 5.129188469e-02;  // range 1 band 13, by range
    30: return 5.129188469e-02;  // range 1 band 14, by range
    31: return 5.129188469e-02;  // range 1 band 15, by range
    32: return 5.129188469e-02;  // range 2 band 0, by range
    33: return 5.129188469e-02;  // range 2 band 1, by range
    34: return 5.129188469e-02;  // range 2 band 2, by range
    35: return 5.129188469e-02;  // range 2 band 3, by range
    36: return 5.129188469e-02;  // range 2 band 4, by range
    37: return 5.129188469e-02;  // range 2 band 5, by range
    38: return 5.129188469e-02;  // range 2 band 6, by range
    39: return 5.129188469e-02;  // range 2 band 7, by range
    40: return 5.129188469e-02;  // range 2 band 8, by range
    41: return 5.129188469e-02;  // range 2 band 9, by range
    42: return 5.129188469e-02;  // range 2 band 10, by range
    43: return 5.129188469e-02;  // range 2 band 11, by range
    44: return 5.129188469e-02;  // range 2 band 12, by range
    45: return 5.129188469e-02;  // range 2 band 13, by range
    46: return 5.129188469e-02;  // range 2 band 14, by range
    47: return 5.129188469e-02;  // range 2 band 15, by range
    48: return 5.129188469e-02;  // range 3 band 0, by range
    49: return 5.129188469e-02;  // range 3 band 1, by range
    50: return 5.129188469e-02;  // range 3 band 2, by range
    51: return 5.129188469e-02;  // range 3 band 3, by range
    52: return 5.129188469e-02;  // range 3 band 4, by range
    53: return 5.129188469e-02;  // range 3 band 5, by range
    54: return 5.129188469e-02;  // range 3 band 6, by range
    55: return 5.129188469e-02;  // range 3 band 7, by range
    56: return 5.129188469e-02;  // range 3 band 8, by range
    57: return 5.129188469e-02;  // range 3 band 9, by range
    58: return 5.129188469e-02;  // range 3 band 10, by range
    59: return 5.129188469e-02;  // range 3 band 11, by range
    60: return 5.129188469e-02;  // range 3 band 12, by range
    61: return 5.129188469e-02;  // range 3 band 13, by range
    62: return 5.129188469e-02;  // range 3 band 14, by range
    63: return 5.129188469e-02;  // range 3 band 15, by range
    64: return 5.129188469e-02;  // range 4 band 0, by range
    65: return 5.129188469e-02;  // range 4 band 1, by range
    66: return 5.129188469e-02;  // range 4 band 2, by range
    67: return 5.129188469e-02;  // range 4 band 3, by range
    68: return 5.129188469e-02;  // range 4 band 4, by range
    69: return 5.129188469e-02;  // range 4 band 5, measured
    70: return 5.129188469e-02;  // range 4 band 6, by range
    71: return 5.129188469e-02;  // range 4 band 7, by range
    72: return 5.129188469e-02;  // range 4 band 8, by range
    73: return 5.129188469e-02;  // range 4 band 9, by range
    74: return 5.129188469e-02;  // range 4 band 10, by range
    75: return 5.129188469e-02;  // range 4 band 11, by range
    76: return 5.129188469e-02;  // range 4 band 12, by range
    77: return 5.129188469e-02;  // range 4 band 13, by range
    78: return 5.129188469e-02;  // range 4 band 14, by range
    79: return 5.129188469e-02;  // range 4 band 15, by range
    80: return 5.129188469e-02;  // range 5 band 0, by range
    81: return 5.129188469e-02;  // range 5 band 1, by range
    82: return 5.129188469e-02;  // range 5 band 2, by range
    83: return 5.129188469e-02;  // range 5 band 3, by range
    84: return 5.129188469e-02;  // range 5 band 4, by range
    85: return 5.129188469e-02;  // range 5 band 5, by range
    86: return 5.129188469e-02;  // range 5 band 6, by range
    87: return 5.129188469e-02;  // range 5 band 7, by range
    88: return 5.129188469e-02;  // range 5 band 8, by range
    89: return 5.129188469e-02;  // range 5 band 9, by range
    90: return 5.129188469e-02;  // range 5 band 10, by range
    91: return 5.129188469e-02;  // range 5 band 11, by range
    92: return 5.129188469e-02;  // range 5 band 12, by range
    93: return 5.129188469e-02;  // range 5 band 13, by range
    94: return 5.129188469e-02;  // range 5 band 14, by range
    95: return 5.129188469e-02;  // range 5 band 15, by range
    96: return 5.129188469e-02;  // range 6 band 0, by range
    97: return 5.129188469e-02;  // range 6 band 1, by range
    98: return 5.129188469e-02;  // range 6 band 2, by range
    99: return 5.129188469e-02;  // range 6 band 3, by range
    100: return 5.129188469e-02;  // range 6 band 4, by range
    101: return 5.129188469e-02;  // range 6 band 5, by range
    102: return 5.129188469e-02;  // range 6 band 6, by range
    103: return 5.129188469e-02;  // range 6 band 7, by range
    104: return 5.129188469e-02;  // range 6 band 8, by range
    105: return 5.129188469e-02;  // range 6 band 9, by range
    106: return 5.129188469e-02;  // range 6 band 10, by range
    107: return 5.129188469e-02;  // range 6 band 11, by range
    108: return 5.129188469e-02;  // range 6 band 12, by range
    109: return 5.129188469e-02;  // range 6 band 13, by range
    110: return 5.129188469e-02;  // range 6 band 14, by range
    111: return 5.129188469e-02;  // range 6 band 15, by range
    112: return 5.129188469e-02;  // range 7 band 0, by range
    113: return 5.129188469e-02;  // range 7 band 1, by range
    114: return 5.129188469e-02;  // range 7 band 2, by range
    115: return 5.129188469e-02;  // range 7 band 3, by range
    116: return 5.129188469e-02;  // range 7 band 4, by range
    117: return 5.129188469e-02;  // range 7 band 5, by range
    118: return 5.129188469e-02;  // range 7 band 6, by range
    119: return 5.129188469e-02;  // range 7 band 7, by range
    120: return 5.129188469e-02;  // range 7 band 8, by range
    121: return 5.129188469e-02;  // range 7 band 9, by range
    122: return 5.129188469e-02;  // range 7 band 10, by range
    123: return 5.129188469e-02;  // range 7 band 11, by range
    124: return 5.129188469e-02;  // range 7 band 12, by range
    125: return 5.129188469e-02;  // range 7 band 13, by range
    126: return 5.129188469e-02;  // range 7 band 14, by range
    127: return 5.129188469e-02;  // range 7 band 15, by range
    default: return 0.0;
  endcase
endfunction

function automatic real injection_shift(input integer range_code, input integer band);
  case (range_code * 16 + band)
    0: return 9.587923929e-04;  // range 0 band 0, by range
    1: return 9.587923929e-04;  // range 0 band 1, by range
    2: return 9.587923929e-04;  // range 0 band 2, by range
    3: return 9.587923929e-04;  // range 0 band 3, by range
    4: return 9.587923929e-04;  // range 0 band 4, by range
    5: return 9.587923929e-04;  // range 0 band 5, by range
    6: return 9.587923929e-04;  // range 0 band 6, by range
    7: return 9.587923929e-04;  // range 0 band 7, by range
    8: return 9.587923929e-04;  // range 0 band 8, by range
    9: return 9.587923929e-04;  // range 0 band 9, by range
    10: return 9.587923929e-04;  // range 0 band 10, by range
    11: return 9.587923929e-04;  // range 0 band 11, by range
    12: return 9.587923929e-04;  // range 0 band 12, by range
    13: return 9.587923929e-04;  // range 0 band 13, by range
    14: return 9.587923929e-04;  // range 0 band 14, by range
    15: return 9.587923929e-04;  // range 0 band 15, by range
    16: return 9.587923929e-04;  // range 1 band 0, by range
    17: return 9.587923929e-04;  // range 1 band 1, by range
    18: return 9.587923929e-04;  // range 1 band 2, by range
    19: return 9.587923929e-04;  // range 1 band 3, by range
    20: return 9.587923929e-04;  // range 1 band 4, by range
    21: return 9.587923929e-04;  // range 1 band 5, by range
    22: return 9.587923929e-04;  // range 1 band 6, by range
    23: return 9.587923929e-04;  // range 1 band 7, by range
    24: return 9.587923929e-04;  // range 1 band 8, by range
    25: return 9.587923929e-04;  // range 1 band 9, by range
    26: return 9.587923929e-04;  // range 1 band 10, by range
    27: return 9.587923929e-04;  // range 1 band 11, by range
    28: return 9.587923929e-04;  // range 1 band 12, by range
    29: return 9.587923929e-04;  // range 1 band 13, by range
    30: return 9.587923929e-04;  // range 1 band 14, by range
    31: return 9.587923929e-04;  // range 1 band 15, by range
    32: return 9.587923929e-04;  // range 2 band 0, by range
    33: return 9.587923929e-04;  // range 2 band 1, by range
    34: return 9.587923929e-04;  // range 2 band 2, by range
    35: return 9.587923929e-04;  // range 2 band 3, by range
    36: return 9.587923929e-04;  // range 2 band 4, by range
    37: return 9.587923929e-04;  // range 2 band 5, by range
    38: return 9.587923929e-04;  // range 2 band 6, by range
    39: return 9.587923929e-04;  // range 2 band 7, by range
    40: return 9.587923929e-04;  // range 2 band 8, by range
    41: return 9.587923929e-04;  // range 2 band 9, by range
    42: return 9.587923929e-04;  // range 2 band 10, by range
    43: return 9.587923929e-04;  // range 2 band 11, by range
    44: return 9.587923929e-04;  // range 2 band 12, by range
    45: return 9.587923929e-04;  // range 2 band 13, by range
    46: return 9.587923929e-04;  // range 2 band 14, by range
    47: return 9.587923929e-04;  // range 2 band 15, by range
    48: return 9.587923929e-04;  // range 3 band 0, by range
    49: return 9.587923929e-04;  // range 3 band 1, by range
    50: return 9.587923929e-04;  // range 3 band 2, by range
    51: return 9.587923929e-04;  // range 3 band 3, by range
    52: return 9.587923929e-04;  // range 3 band 4, by range
    53: return 9.587923929e-04;  // range 3 band 5, by range
    54: return 9.587923929e-04;  // range 3 band 6, by range
    55: return 9.587923929e-04;  // range 3 band 7, by range
    56: return 9.587923929e-04;  // range 3 band 8, by range
    57: return 9.587923929e-04;  // range 3 band 9, by range
    58: return 9.587923929e-04;  // range 3 band 10, by range
    59: return 9.587923929e-04;  // range 3 band 11, by range
    60: return 9.587923929e-04;  // range 3 band 12, by range
    61: return 9.587923929e-04;  // range 3 band 13, by range
    62: return 9.587923929e-04;  // range 3 band 14, by range
    63: return 9.587923929e-04;  // range 3 band 15, by range
    64: return 9.587923929e-04;  // range 4 band 0, by range
    65: return 9.587923929e-04;  // range 4 band 1, by range
    66: return 9.587923929e-04;  // range 4 band 2, by range
    67: return 9.587923929e-04;  // range 4 band 3, by range
    68: return 9.587923929e-04;  // range 4 band 4, by range
    69: return 9.587923929e-04;  // range 4 band 5, measured
    70: return 9.587923929e-04;  // range 4 band 6, by range
    71: return 9.587923929e-04;  // range 4 band 7, by range
    72: return 9.587923929e-04;  // range 4 band 8, by range
    73: return 9.587923929e-04;  // range 4 band 9, by range
    74: return 9.587923929e-04;  // range 4 band 10, by range
    75: return 9.587923929e-04;  // range 4 band 11, by range
    76: return 9.587923929e-04;  // range 4 band 12, by range
    77: return 9.587923929e-04;  // range 4 band 13, by range
    78: return 9.587923929e-04;  // range 4 band 14, by range
    79: return 9.587923929e-04;  // range 4 band 15, by range
    80: return 9.587923929e-04;  // range 5 band 0, by range
    81: return 9.587923929e-04;  // range 5 band 1, by range
    82: return 9.587923929e-04;  // range 5 band 2, by range
    83: return 9.587923929e-04;  // range 5 band 3, by range
    84: return 9.587923929e-04;  // range 5 band 4, by range
    85: return 9.587923929e-04;  // range 5 band 5, by range
    86: return 9.587923929e-04;  // range 5 band 6, by range
    87: return 9.587923929e-04;  // range 5 band 7, by range
    88: return 9.587923929e-04;  // range 5 band 8, by range
    89: return 9.587923929e-04;  // range 5 band 9, by range
    90: return 9.587923929e-04;  // range 5 band 10, by range
    91: return 9.587923929e-04;  // range 5 band 11, by range
    92: return 9.587923929e-04;  // range 5 band 12, by range
    93: return 9.587923929e-04;  // range 5 band 13, by range
    94: return 9.587923929e-04;  // range 5 band 14, by range
    95: return 9.587923929e-04;  // range 5 band 15, by range
    96: return 9.587923929e-04;  // range 6 band 0, by range
    97: return 9.587923929e-04;  // range 6 band 1, by range
    98: return 9.587923929e-04;  // range 6 band 2, by range
    99: return 9.587923929e-04;  // range 6 band 3, by range
    100: return 9.587923929e-04;  // range 6 band 4, by range
    101: return 9.587923929e-04;  // range 6 band 5, by range
    102: return 9.587923929e-04;  // range 6 band 6, by range
    103: return 9.587923929e-04;  // range 6 band 7, by range
    104: return 9.587923929e-04;  // range 6 band 8, by range
    105: return 9.587923929e-04;  // range 6 band 9, by range
    106: return 9.587923929e-04;  // range 6 band 10, by range
    107: return 9.587923929e-04;  // range 6 band 11, by range
    108: return 9.587923929e-04;  // range 6 band 12, by range
    109: return 9.587923929e-04;  // range 6 band 13, by range
    110: return 9.587923929e-04;  // range 6 band 14, by range
    111: return 9.587923929e-04;  // range 6 band 15, by range
    112: return 9.587923929e-04;  // range 7 band 0, by range
    113: return 9.587923929e-04;  // range 7 band 1, by range
    114: return 9.587923929e-04;  // range 7 band 2, by range
    115: return 9.587923929e-04;  // range 7 band 3, by range
    116: return 9.587923929e-04;  // range 7 band 4, by range
    117: return 9.587923929e-04;  // range 7 band 5, by range
    118: return 9.587923929e-04;  // range 7 band 6, by range
    119: return 9.587923929e-04;  // range 7 band 7, by range
    120: return 9.587923929e-04;  // range 7 band 8, by range
    121: return 9.587923929e-04;  // range 7 band 9, by range
    122: return 9.587923929e-04;  // range 7 band 10, by range
    123: return 9.587923929e-04;  // range 7 band 11, by range
    124: return 9.587923929e-04;  // range 7 band 12, by range
    125: return 9.587923929e-04;  // range 7 band 13, by range
    126: return 9.587923929e-04;  // range 7 band 14, by range
    127: return 9.587923929e-04;  // range 7 band 15, by range
    default: return 0.0;
  endcase
endfunction


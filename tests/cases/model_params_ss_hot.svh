// Model parameters at ss_hot for the logic bench, copied by benches/model.py --write-case
// from a model bench run at commit b84713e (schematic block and ring runs),
// whose include follows unchanged.
// Model parameters at ss_hot, written by benches/model.py from the run in build/model-ss_hot
// Every value comes from that run's block and ring simulations (schematic).

localparam real VDD = 6.650000000e-01;
localparam real VREF_V = 3.325000000e-01;
localparam real BIAS_START_S = 7.076027613e-08;

// qdelay cells and pump, at the state of their block runs
localparam integer STATE_RANGE = 6;
localparam integer STATE_BAND = 6;
// I-to-Q pulse-centre spacing per volt of vq at the pump's reset level
localparam real SKEW_GAIN_S_PER_V = 3.383784154e-11;
// net current into vq per unit of up less dn, signed as the top netlist wires the pump
localparam real PUMP_CURRENT_A = -4.192262500e-06;
localparam real PUMP_OFFSET_A = 1.214100000e-08;
localparam real PUMP_CQ_F = 1.979340780e-14;
localparam real PUMP_RESET_V = 3.320150000e-01;

// buffers, detectors, DAC and comparator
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

localparam integer QDELAY_POINTS = 5;

function automatic real qdelay_level_v(input integer k);
  case (k)
    0: return 1.325000000e-01;
    1: return 2.325000000e-01;
    2: return 3.325000000e-01;
    3: return 4.325000000e-01;
    4: return 5.325000000e-01;
    default: return 0.0;
  endcase
endfunction

function automatic real qdelay_delay_s(input integer stage, input integer k);
  case (stage * 5 + k)
    0: return 1.501851625e-10;  // cell A
    1: return 1.485427101e-10;  // cell A
    2: return 1.464087328e-10;  // cell A
    3: return 1.451648448e-10;  // cell A
    4: return 1.446880619e-10;  // cell A
    5: return 1.444517312e-10;  // cell B
    6: return 1.450470163e-10;  // cell B
    7: return 1.462968231e-10;  // cell B
    8: return 1.481977510e-10;  // cell B
    9: return 1.496113171e-10;  // cell B
    default: return 0.0;
  endcase
endfunction

function automatic real qdelay_duty(input integer phase, input integer k);
  case (phase * 5 + k)
    0: return 4.683206176e-01;  // I
    1: return 4.718420240e-01;  // I
    2: return 4.755558035e-01;  // I
    3: return 4.778946136e-01;  // I
    4: return 4.784838223e-01;  // I
    5: return 4.778505774e-01;  // Q
    6: return 4.771253946e-01;  // Q
    7: return 4.748310415e-01;  // Q
    8: return 4.715609554e-01;  // Q
    9: return 4.684043824e-01;  // Q
    10: return 4.643682875e-01;  // Ib
    11: return 4.679865084e-01;  // Ib
    12: return 4.719682533e-01;  // Ib
    13: return 4.739384390e-01;  // Ib
    14: return 4.747581772e-01;  // Ib
    15: return 4.750568933e-01;  // Qb
    16: return 4.741254886e-01;  // Qb
    17: return 4.721471531e-01;  // Qb
    18: return 4.686501327e-01;  // Qb
    19: return 4.656052807e-01;  // Qb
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
    0: return 2.475199719e+09;  // range 0 band 0, fit
    1: return 2.364517804e+09;  // range 0 band 1, fit
    2: return 2.257674756e+09;  // range 0 band 2, fit
    3: return 2.154883296e+09;  // range 0 band 3, fit
    4: return 2.056210181e+09;  // range 0 band 4, fit
    5: return 1.961450611e+09;  // range 0 band 5, fit
    6: return 1.870457640e+09;  // range 0 band 6, fit
    7: return 1.783038161e+09;  // range 0 band 7, fit
    8: return 1.704028304e+09;  // range 0 band 8, measured
    9: return 1.618897334e+09;  // range 0 band 9, fit
    10: return 1.541857716e+09;  // range 0 band 10, fit
    11: return 1.468184441e+09;  // range 0 band 11, fit
    12: return 1.397691687e+09;  // range 0 band 12, fit
    13: return 1.330235633e+09;  // range 0 band 13, fit
    14: return 1.265935746e+09;  // range 0 band 14, fit
    15: return 1.201241071e+09;  // range 0 band 15, measured
    16: return 2.848426800e+09;  // range 1 band 0, fit
    17: return 2.721055529e+09;  // range 1 band 1, fit
    18: return 2.598101976e+09;  // range 1 band 2, fit
    19: return 2.479810936e+09;  // range 1 band 3, fit
    20: return 2.366259232e+09;  // range 1 band 4, fit
    21: return 2.257211184e+09;  // range 1 band 5, fit
    22: return 2.152497687e+09;  // range 1 band 6, fit
    23: return 2.051896517e+09;  // range 1 band 7, fit
    24: return 1.958304898e+09;  // range 1 band 8, measured
    25: return 1.863005444e+09;  // range 1 band 9, fit
    26: return 1.774349281e+09;  // range 1 band 10, fit
    27: return 1.689567058e+09;  // range 1 band 11, fit
    28: return 1.608444938e+09;  // range 1 band 12, fit
    29: return 1.530817411e+09;  // range 1 band 13, fit
    30: return 1.456821960e+09;  // range 1 band 14, fit
    31: return 1.384255632e+09;  // range 1 band 15, fit
    32: return 3.277717613e+09;  // range 2 band 0, fit
    33: return 3.131150021e+09;  // range 2 band 1, fit
    34: return 2.989665947e+09;  // range 2 band 2, fit
    35: return 2.853547081e+09;  // range 2 band 3, fit
    36: return 2.722881825e+09;  // range 2 band 4, fit
    37: return 2.597398976e+09;  // range 2 band 5, fit
    38: return 2.476903946e+09;  // range 2 band 6, fit
    39: return 2.361141018e+09;  // range 2 band 7, fit
    40: return 2.253444061e+09;  // range 2 band 8, measured
    41: return 2.143781879e+09;  // range 2 band 9, fit
    42: return 2.041764208e+09;  // range 2 band 10, fit
    43: return 1.944204326e+09;  // range 2 band 11, fit
    44: return 1.850856165e+09;  // range 2 band 12, fit
    45: return 1.761529273e+09;  // range 2 band 13, fit
    46: return 1.676381854e+09;  // range 2 band 14, fit
    47: return 1.592878941e+09;  // range 2 band 15, fit
    48: return 3.676398776e+09;  // range 3 band 0, fit
    49: return 3.512003615e+09;  // range 3 band 1, fit
    50: return 3.353310299e+09;  // range 3 band 2, fit
    51: return 3.200634782e+09;  // range 3 band 3, fit
    52: return 3.054076217e+09;  // range 3 band 4, fit
    53: return 2.913330416e+09;  // range 3 band 5, fit
    54: return 2.778179121e+09;  // range 3 band 6, fit
    55: return 2.648335511e+09;  // range 3 band 7, fit
    56: return 2.527538966e+09;  // range 3 band 8, measured
    57: return 2.404538160e+09;  // range 3 band 9, fit
    58: return 2.290111694e+09;  // range 3 band 10, fit
    59: return 2.180685235e+09;  // range 3 band 11, fit
    60: return 2.075982785e+09;  // range 3 band 12, fit
    61: return 1.975790727e+09;  // range 3 band 13, fit
    62: return 1.880286505e+09;  // range 3 band 14, fit
    63: return 1.786626818e+09;  // range 3 band 15, fit
    64: return 4.191373190e+09;  // range 4 band 0, fit
    65: return 4.003950249e+09;  // range 4 band 1, fit
    66: return 3.823027844e+09;  // range 4 band 2, fit
    67: return 3.648966185e+09;  // range 4 band 3, fit
    68: return 3.481878315e+09;  // range 4 band 4, fit
    69: return 3.321417437e+09;  // range 4 band 5, fit
    70: return 3.167334719e+09;  // range 4 band 6, fit
    71: return 3.019303165e+09;  // range 4 band 7, fit
    72: return 2.881585950e+09;  // range 4 band 8, measured
    73: return 2.741355710e+09;  // range 4 band 9, fit
    74: return 2.610900868e+09;  // range 4 band 10, fit
    75: return 2.486146413e+09;  // range 4 band 11, fit
    76: return 2.366777686e+09;  // range 4 band 12, fit
    77: return 2.252551147e+09;  // range 4 band 13, fit
    78: return 2.143669098e+09;  // range 4 band 14, fit
    79: return 2.036889958e+09;  // range 4 band 15, fit
    80: return 4.789943551e+09;  // range 5 band 0, fit
    81: return 4.575754722e+09;  // range 5 band 1, fit
    82: return 4.368994774e+09;  // range 5 band 2, fit
    83: return 4.170075355e+09;  // range 5 band 3, fit
    84: return 3.979125652e+09;  // range 5 band 4, fit
    85: return 3.795749342e+09;  // range 5 band 5, fit
    86: return 3.619662058e+09;  // range 5 band 6, fit
    87: return 3.450490105e+09;  // range 5 band 7, fit
    88: return 3.293105484e+09;  // range 5 band 8, measured
    89: return 3.132848951e+09;  // range 5 band 9, fit
    90: return 2.983763842e+09;  // range 5 band 10, fit
    91: return 2.841193192e+09;  // range 5 band 11, fit
    92: return 2.704777408e+09;  // range 5 band 12, fit
    93: return 2.574238167e+09;  // range 5 band 13, fit
    94: return 2.449806663e+09;  // range 5 band 14, fit
    95: return 2.327778385e+09;  // range 5 band 15, fit
    96: return 5.391893880e+09;  // range 6 band 0, measured
    97: return 5.150339354e+09;  // range 6 band 1, measured
    98: return 4.917616237e+09;  // range 6 band 2, measured
    99: return 4.693718197e+09;  // range 6 band 3, measured
    100: return 4.478790644e+09;  // range 6 band 4, measured
    101: return 4.272387486e+09;  // range 6 band 5, measured
    102: return 4.074188648e+09;  // range 6 band 6, measured
    103: return 3.883773510e+09;  // range 6 band 7, measured
    104: return 3.701260128e+09;  // range 6 band 8, measured
    105: return 3.526245662e+09;  // range 6 band 9, measured
    106: return 3.358439705e+09;  // range 6 band 10, measured
    107: return 3.197966237e+09;  // range 6 band 11, measured
    108: return 3.044420510e+09;  // range 6 band 12, measured
    109: return 2.897489254e+09;  // range 6 band 13, measured
    110: return 2.757432692e+09;  // range 6 band 14, measured
    111: return 2.623650915e+09;  // range 6 band 15, measured
    112: return 6.010202195e+09;  // range 7 band 0, measured
    113: return 5.741948012e+09;  // range 7 band 1, fit
    114: return 5.482492480e+09;  // range 7 band 2, fit
    115: return 5.232875742e+09;  // range 7 band 3, fit
    116: return 4.993259912e+09;  // range 7 band 4, fit
    117: return 4.763147657e+09;  // range 7 band 5, fit
    118: return 4.542182135e+09;  // range 7 band 6, fit
    119: return 4.329894411e+09;  // range 7 band 7, fit
    120: return 4.132758173e+09;  // range 7 band 8, measured
    121: return 3.931298090e+09;  // range 7 band 9, fit
    122: return 3.744216616e+09;  // range 7 band 10, fit
    123: return 3.565309898e+09;  // range 7 band 11, fit
    124: return 3.394126696e+09;  // range 7 band 12, fit
    125: return 3.230317756e+09;  // range 7 band 13, fit
    126: return 3.074173191e+09;  // range 7 band 14, fit
    127: return 2.921044348e+09;  // range 7 band 15, fit
    default: return 0.0;
  endcase
endfunction

function automatic real lock_half_range(input integer range_code, input integer band);
  case (range_code * 16 + band)
    0: return 5.078383807e-02;  // range 0 band 0, by range
    1: return 5.078383807e-02;  // range 0 band 1, by range
    2: return 5.078383807e-02;  // range 0 band 2, by range
    3: return 5.078383807e-02;  // range 0 band 3, by range
    4: return 5.078383807e-02;  // range 0 band 4, by range
    5: return 5.078383807e-02;  // range 0 band 5, by range
    6: return 5.078383807e-02;  // range 0 band 6, by range
    7: return 5.078383807e-02;  // range 0 band 7, by range
    8: return 5.078383807e-02;  // range 0 band 8, by range
    9: return 5.078383807e-02;  // range 0 band 9, by range
    10: return 5.078383807e-02;  // range 0 band 10, by range
    11: return 5.078383807e-02;  // range 0 band 11, by range
    12: return 5.078383807e-02;  // range 0 band 12, by range
    13: return 5.078383807e-02;  // range 0 band 13, by range
    14: return 5.078383807e-02;  // range 0 band 14, by range
    15: return 5.078383807e-02;  // range 0 band 15, by range
    16: return 5.078383807e-02;  // range 1 band 0, by range
    17: return 5.078383807e-02;  // range 1 band 1, by range
    18: return 5.078383807e-02;  // range 1 band 2, by range
    19: return 5.078383807e-02;  // range 1 band 3, by range
    20: return 5.078383807e-02;  // range 1 band 4, by range
    21: return 5.078383807e-02;  // range 1 band 5, by range
    22: return 5.078383807e-02;  // range 1 band 6, by range
    23: return 5.078383807e-02;  // range 1 band 7, by range
    24: return 5.078383807e-02;  // range 1 band 8, by range
    25: return 5.078383807e-02;  // range 1 band 9, by range
    26: return 5.078383807e-02;  // range 1 band 10, by range
    27: return 5.078383807e-02;  // range 1 band 11, by range
    28: return 5.078383807e-02;  // range 1 band 12, by range
    29: return 5.078383807e-02;  // range 1 band 13, by range
    30: return 5.078383807e-02;  // range 1 band 14, by range
    31: return 5.078383807e-02;  // range 1 band 15, by range
    32: return 5.078383807e-02;  // range 2 band 0, by range
    33: return 5.078383807e-02;  // range 2 band 1, by range
    34: return 5.078383807e-02;  // range 2 band 2, by range
    35: return 5.078383807e-02;  // range 2 band 3, by range
    36: return 5.078383807e-02;  // range 2 band 4, by range
    37: return 5.078383807e-02;  // range 2 band 5, by range
    38: return 5.078383807e-02;  // range 2 band 6, by range
    39: return 5.078383807e-02;  // range 2 band 7, by range
    40: return 5.078383807e-02;  // range 2 band 8, by range
    41: return 5.078383807e-02;  // range 2 band 9, by range
    42: return 5.078383807e-02;  // range 2 band 10, by range
    43: return 5.078383807e-02;  // range 2 band 11, by range
    44: return 5.078383807e-02;  // range 2 band 12, by range
    45: return 5.078383807e-02;  // range 2 band 13, by range
    46: return 5.078383807e-02;  // range 2 band 14, by range
    47: return 5.078383807e-02;  // range 2 band 15, by range
    48: return 5.078383807e-02;  // range 3 band 0, by range
    49: return 5.078383807e-02;  // range 3 band 1, by range
    50: return 5.078383807e-02;  // range 3 band 2, by range
    51: return 5.078383807e-02;  // range 3 band 3, by range
    52: return 5.078383807e-02;  // range 3 band 4, by range
    53: return 5.078383807e-02;  // range 3 band 5, by range
    54: return 5.078383807e-02;  // range 3 band 6, by range
    55: return 5.078383807e-02;  // range 3 band 7, by range
    56: return 5.078383807e-02;  // range 3 band 8, by range
    57: return 5.078383807e-02;  // range 3 band 9, by range
    58: return 5.078383807e-02;  // range 3 band 10, by range
    59: return 5.078383807e-02;  // range 3 band 11, by range
    60: return 5.078383807e-02;  // range 3 band 12, by range
    61: return 5.078383807e-02;  // range 3 band 13, by range
    62: return 5.078383807e-02;  // range 3 band 14, by range
    63: return 5.078383807e-02;  // range 3 band 15, by range
    64: return 5.078383807e-02;  // range 4 band 0, by range
    65: return 5.078383807e-02;  // range 4 band 1, by range
    66: return 5.078383807e-02;  // range 4 band 2, by range
    67: return 5.078383807e-02;  // range 4 band 3, by range
    68: return 5.078383807e-02;  // range 4 band 4, by range
    69: return 5.078383807e-02;  // range 4 band 5, by range
    70: return 5.078383807e-02;  // range 4 band 6, by range
    71: return 5.078383807e-02;  // range 4 band 7, by range
    72: return 5.078383807e-02;  // range 4 band 8, by range
    73: return 5.078383807e-02;  // range 4 band 9, by range
    74: return 5.078383807e-02;  // range 4 band 10, by range
    75: return 5.078383807e-02;  // range 4 band 11, by range
    76: return 5.078383807e-02;  // range 4 band 12, by range
    77: return 5.078383807e-02;  // range 4 band 13, by range
    78: return 5.078383807e-02;  // range 4 band 14, by range
    79: return 5.078383807e-02;  // range 4 band 15, by range
    80: return 5.078383807e-02;  // range 5 band 0, by range
    81: return 5.078383807e-02;  // range 5 band 1, by range
    82: return 5.078383807e-02;  // range 5 band 2, by range
    83: return 5.078383807e-02;  // range 5 band 3, by range
    84: return 5.078383807e-02;  // range 5 band 4, by range
    85: return 5.078383807e-02;  // range 5 band 5, by range
    86: return 5.078383807e-02;  // range 5 band 6, by range
    87: return 5.078383807e-02;  // range 5 band 7, by range
    88: return 5.078383807e-02;  // range 5 band 8, by range
    89: return 5.078383807e-02;  // range 5 band 9, by range
    90: return 5.078383807e-02;  // range 5 band 10, by range
    91: return 5.078383807e-02;  // range 5 band 11, by range
    92: return 5.078383807e-02;  // range 5 band 12, by range
    93: return 5.078383807e-02;  // range 5 band 13, by range
    94: return 5.078383807e-02;  // range 5 band 14, by range
    95: return 5.078383807e-02;  // range 5 band 15, by range
    96: return 5.078383807e-02;  // range 6 band 0, by range
    97: return 5.078383807e-02;  // range 6 band 1, by range
    98: return 5.078383807e-02;  // range 6 band 2, by range
    99: return 5.078383807e-02;  // range 6 band 3, by range
    100: return 5.078383807e-02;  // range 6 band 4, by range
    101: return 5.078383807e-02;  // range 6 band 5, by range
    102: return 5.078383807e-02;  // range 6 band 6, measured
    103: return 5.078383807e-02;  // range 6 band 7, by range
    104: return 5.078383807e-02;  // range 6 band 8, by range
    105: return 5.078383807e-02;  // range 6 band 9, by range
    106: return 5.078383807e-02;  // range 6 band 10, by range
    107: return 5.078383807e-02;  // range 6 band 11, by range
    108: return 5.078383807e-02;  // range 6 band 12, by range
    109: return 5.078383807e-02;  // range 6 band 13, by range
    110: return 5.078383807e-02;  // range 6 band 14, by range
    111: return 5.078383807e-02;  // range 6 band 15, by range
    112: return 5.078383807e-02;  // range 7 band 0, by range
    113: return 5.078383807e-02;  // range 7 band 1, by range
    114: return 5.078383807e-02;  // range 7 band 2, by range
    115: return 5.078383807e-02;  // range 7 band 3, by range
    116: return 5.078383807e-02;  // range 7 band 4, by range
    117: return 5.078383807e-02;  // range 7 band 5, by range
    118: return 5.078383807e-02;  // range 7 band 6, by range
    119: return 5.078383807e-02;  // range 7 band 7, by range
    120: return 5.078383807e-02;  // range 7 band 8, by range
    121: return 5.078383807e-02;  // range 7 band 9, by range
    122: return 5.078383807e-02;  // range 7 band 10, by range
    123: return 5.078383807e-02;  // range 7 band 11, by range
    124: return 5.078383807e-02;  // range 7 band 12, by range
    125: return 5.078383807e-02;  // range 7 band 13, by range
    126: return 5.078383807e-02;  // range 7 band 14, by range
    127: return 5.078383807e-02;  // range 7 band 15, by range
    default: return 0.0;
  endcase
endfunction

function automatic real injection_shift(input integer range_code, input integer band);
  case (range_code * 16 + band)
    0: return -5.046441231e-03;  // range 0 band 0, by range
    1: return -5.046441231e-03;  // range 0 band 1, by range
    2: return -5.046441231e-03;  // range 0 band 2, by range
    3: return -5.046441231e-03;  // range 0 band 3, by range
    4: return -5.046441231e-03;  // range 0 band 4, by range
    5: return -5.046441231e-03;  // range 0 band 5, by range
    6: return -5.046441231e-03;  // range 0 band 6, by range
    7: return -5.046441231e-03;  // range 0 band 7, by range
    8: return -5.046441231e-03;  // range 0 band 8, by range
    9: return -5.046441231e-03;  // range 0 band 9, by range
    10: return -5.046441231e-03;  // range 0 band 10, by range
    11: return -5.046441231e-03;  // range 0 band 11, by range
    12: return -5.046441231e-03;  // range 0 band 12, by range
    13: return -5.046441231e-03;  // range 0 band 13, by range
    14: return -5.046441231e-03;  // range 0 band 14, by range
    15: return -5.046441231e-03;  // range 0 band 15, by range
    16: return -5.046441231e-03;  // range 1 band 0, by range
    17: return -5.046441231e-03;  // range 1 band 1, by range
    18: return -5.046441231e-03;  // range 1 band 2, by range
    19: return -5.046441231e-03;  // range 1 band 3, by range
    20: return -5.046441231e-03;  // range 1 band 4, by range
    21: return -5.046441231e-03;  // range 1 band 5, by range
    22: return -5.046441231e-03;  // range 1 band 6, by range
    23: return -5.046441231e-03;  // range 1 band 7, by range
    24: return -5.046441231e-03;  // range 1 band 8, by range
    25: return -5.046441231e-03;  // range 1 band 9, by range
    26: return -5.046441231e-03;  // range 1 band 10, by range
    27: return -5.046441231e-03;  // range 1 band 11, by range
    28: return -5.046441231e-03;  // range 1 band 12, by range
    29: return -5.046441231e-03;  // range 1 band 13, by range
    30: return -5.046441231e-03;  // range 1 band 14, by range
    31: return -5.046441231e-03;  // range 1 band 15, by range
    32: return -5.046441231e-03;  // range 2 band 0, by range
    33: return -5.046441231e-03;  // range 2 band 1, by range
    34: return -5.046441231e-03;  // range 2 band 2, by range
    35: return -5.046441231e-03;  // range 2 band 3, by range
    36: return -5.046441231e-03;  // range 2 band 4, by range
    37: return -5.046441231e-03;  // range 2 band 5, by range
    38: return -5.046441231e-03;  // range 2 band 6, by range
    39: return -5.046441231e-03;  // range 2 band 7, by range
    40: return -5.046441231e-03;  // range 2 band 8, by range
    41: return -5.046441231e-03;  // range 2 band 9, by range
    42: return -5.046441231e-03;  // range 2 band 10, by range
    43: return -5.046441231e-03;  // range 2 band 11, by range
    44: return -5.046441231e-03;  // range 2 band 12, by range
    45: return -5.046441231e-03;  // range 2 band 13, by range
    46: return -5.046441231e-03;  // range 2 band 14, by range
    47: return -5.046441231e-03;  // range 2 band 15, by range
    48: return -5.046441231e-03;  // range 3 band 0, by range
    49: return -5.046441231e-03;  // range 3 band 1, by range
    50: return -5.046441231e-03;  // range 3 band 2, by range
    51: return -5.046441231e-03;  // range 3 band 3, by range
    52: return -5.046441231e-03;  // range 3 band 4, by range
    53: return -5.046441231e-03;  // range 3 band 5, by range
    54: return -5.046441231e-03;  // range 3 band 6, by range
    55: return -5.046441231e-03;  // range 3 band 7, by range
    56: return -5.046441231e-03;  // range 3 band 8, by range
    57: return -5.046441231e-03;  // range 3 band 9, by range
    58: return -5.046441231e-03;  // range 3 band 10, by range
    59: return -5.046441231e-03;  // range 3 band 11, by range
    60: return -5.046441231e-03;  // range 3 band 12, by range
    61: return -5.046441231e-03;  // range 3 band 13, by range
    62: return -5.046441231e-03;  // range 3 band 14, by range
    63: return -5.046441231e-03;  // range 3 band 15, by range
    64: return -5.046441231e-03;  // range 4 band 0, by range
    65: return -5.046441231e-03;  // range 4 band 1, by range
    66: return -5.046441231e-03;  // range 4 band 2, by range
    67: return -5.046441231e-03;  // range 4 band 3, by range
    68: return -5.046441231e-03;  // range 4 band 4, by range
    69: return -5.046441231e-03;  // range 4 band 5, by range
    70: return -5.046441231e-03;  // range 4 band 6, by range
    71: return -5.046441231e-03;  // range 4 band 7, by range
    72: return -5.046441231e-03;  // range 4 band 8, by range
    73: return -5.046441231e-03;  // range 4 band 9, by range
    74: return -5.046441231e-03;  // range 4 band 10, by range
    75: return -5.046441231e-03;  // range 4 band 11, by range
    76: return -5.046441231e-03;  // range 4 band 12, by range
    77: return -5.046441231e-03;  // range 4 band 13, by range
    78: return -5.046441231e-03;  // range 4 band 14, by range
    79: return -5.046441231e-03;  // range 4 band 15, by range
    80: return -5.046441231e-03;  // range 5 band 0, by range
    81: return -5.046441231e-03;  // range 5 band 1, by range
    82: return -5.046441231e-03;  // range 5 band 2, by range
    83: return -5.046441231e-03;  // range 5 band 3, by range
    84: return -5.046441231e-03;  // range 5 band 4, by range
    85: return -5.046441231e-03;  // range 5 band 5, by range
    86: return -5.046441231e-03;  // range 5 band 6, by range
    87: return -5.046441231e-03;  // range 5 band 7, by range
    88: return -5.046441231e-03;  // range 5 band 8, by range
    89: return -5.046441231e-03;  // range 5 band 9, by range
    90: return -5.046441231e-03;  // range 5 band 10, by range
    91: return -5.046441231e-03;  // range 5 band 11, by range
    92: return -5.046441231e-03;  // range 5 band 12, by range
    93: return -5.046441231e-03;  // range 5 band 13, by range
    94: return -5.046441231e-03;  // range 5 band 14, by range
    95: return -5.046441231e-03;  // range 5 band 15, by range
    96: return -5.046441231e-03;  // range 6 band 0, by range
    97: return -5.046441231e-03;  // range 6 band 1, by range
    98: return -5.046441231e-03;  // range 6 band 2, by range
    99: return -5.046441231e-03;  // range 6 band 3, by range
    100: return -5.046441231e-03;  // range 6 band 4, by range
    101: return -5.046441231e-03;  // range 6 band 5, by range
    102: return -5.046441231e-03;  // range 6 band 6, measured
    103: return -5.046441231e-03;  // range 6 band 7, by range
    104: return -5.046441231e-03;  // range 6 band 8, by range
    105: return -5.046441231e-03;  // range 6 band 9, by range
    106: return -5.046441231e-03;  // range 6 band 10, by range
    107: return -5.046441231e-03;  // range 6 band 11, by range
    108: return -5.046441231e-03;  // range 6 band 12, by range
    109: return -5.046441231e-03;  // range 6 band 13, by range
    110: return -5.046441231e-03;  // range 6 band 14, by range
    111: return -5.046441231e-03;  // range 6 band 15, by range
    112: return -5.046441231e-03;  // range 7 band 0, by range
    113: return -5.046441231e-03;  // range 7 band 1, by range
    114: return -5.046441231e-03;  // range 7 band 2, by range
    115: return -5.046441231e-03;  // range 7 band 3, by range
    116: return -5.046441231e-03;  // range 7 band 4, by range
    117: return -5.046441231e-03;  // range 7 band 5, by range
    118: return -5.046441231e-03;  // range 7 band 6, by range
    119: return -5.046441231e-03;  // range 7 band 7, by range
    120: return -5.046441231e-03;  // range 7 band 8, by range
    121: return -5.046441231e-03;  // range 7 band 9, by range
    122: return -5.046441231e-03;  // range 7 band 10, by range
    123: return -5.046441231e-03;  // range 7 band 11, by range
    124: return -5.046441231e-03;  // range 7 band 12, by range
    125: return -5.046441231e-03;  // range 7 band 13, by range
    126: return -5.046441231e-03;  // range 7 band 14, by range
    127: return -5.046441231e-03;  // range 7 band 15, by range
    default: return 0.0;
  endcase
endfunction


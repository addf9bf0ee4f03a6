// Model parameters at ff_cold for the logic bench, copied by benches/model.py --write-case
// from a model bench run at commit b84713e (schematic block and ring runs),
// whose include follows unchanged.
// Model parameters at ff_cold, written by benches/model.py from the run in build/model-ff_cold
// Every value comes from that run's block and ring simulations (schematic).

localparam real VDD = 7.350000000e-01;
localparam real VREF_V = 3.675000000e-01;
localparam real BIAS_START_S = 3.204582582e-08;

// qdelay cells and pump, at the state of their block runs
localparam integer STATE_RANGE = 2;
localparam integer STATE_BAND = 5;
// I-to-Q pulse-centre spacing per volt of vq at the pump's reset level
localparam real SKEW_GAIN_S_PER_V = 9.206910184e-11;
// net current into vq per unit of up less dn, signed as the top netlist wires the pump
localparam real PUMP_CURRENT_A = -2.950881250e-06;
localparam real PUMP_OFFSET_A = 3.433950000e-08;
localparam real PUMP_CQ_F = 9.808693392e-15;
localparam real PUMP_RESET_V = 3.671530000e-01;

// buffers, detectors, DAC and comparator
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

localparam integer QDELAY_POINTS = 5;

function automatic real qdelay_level_v(input integer k);
  case (k)
    0: return 1.675000000e-01;
    1: return 2.675000000e-01;
    2: return 3.675000000e-01;
    3: return 4.675000000e-01;
    4: return 5.675000000e-01;
    default: return 0.0;
  endcase
endfunction

function automatic real qdelay_delay_s(input integer stage, input integer k);
  case (stage * 5 + k)
    0: return 1.126794070e-10;  // cell A
    1: return 1.094092540e-10;  // cell A
    2: return 1.036453439e-10;  // cell A
    3: return 1.003962602e-10;  // cell A
    4: return 9.921476935e-11;  // cell A
    5: return 9.901217959e-11;  // cell B
    6: return 1.002478983e-10;  // cell B
    7: return 1.036908984e-10;  // cell B
    8: return 1.097258933e-10;  // cell B
    9: return 1.128041378e-10;  // cell B
    default: return 0.0;
  endcase
endfunction

function automatic real qdelay_duty(input integer phase, input integer k);
  case (phase * 5 + k)
    0: return 4.905979940e-01;  // I
    1: return 4.967170269e-01;  // I
    2: return 4.986721488e-01;  // I
    3: return 4.967460910e-01;  // I
    4: return 4.966344016e-01;  // I
    5: return 4.970233990e-01;  // Q
    6: return 4.972112363e-01;  // Q
    7: return 4.991467913e-01;  // Q
    8: return 4.969413313e-01;  // Q
    9: return 4.911226037e-01;  // Q
    10: return 4.893426115e-01;  // Ib
    11: return 4.953078946e-01;  // Ib
    12: return 4.973170459e-01;  // Ib
    13: return 4.954728566e-01;  // Ib
    14: return 4.953211015e-01;  // Ib
    15: return 4.962340540e-01;  // Qb
    16: return 4.963378663e-01;  // Qb
    17: return 4.983327825e-01;  // Qb
    18: return 4.961079290e-01;  // Qb
    19: return 4.903964554e-01;  // Qb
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
    0: return 3.341329914e+09;  // range 0 band 0, fit
    1: return 3.246237080e+09;  // range 0 band 1, fit
    2: return 3.150800525e+09;  // range 0 band 2, fit
    3: return 3.056190609e+09;  // range 0 band 3, fit
    4: return 2.962003844e+09;  // range 0 band 4, fit
    5: return 2.868400831e+09;  // range 0 band 5, fit
    6: return 2.775113506e+09;  // range 0 band 6, fit
    7: return 2.682982594e+09;  // range 0 band 7, fit
    8: return 2.593737243e+09;  // range 0 band 8, measured
    9: return 2.500700423e+09;  // range 0 band 9, fit
    10: return 2.411071015e+09;  // range 0 band 10, fit
    11: return 2.322374921e+09;  // range 0 band 11, fit
    12: return 2.234937453e+09;  // range 0 band 12, fit
    13: return 2.148823821e+09;  // range 0 band 13, fit
    14: return 2.064207617e+09;  // range 0 band 14, fit
    15: return 1.980180425e+09;  // range 0 band 15, measured
    16: return 3.920611468e+09;  // range 1 band 0, fit
    17: return 3.809032526e+09;  // range 1 band 1, fit
    18: return 3.697050274e+09;  // range 1 band 2, fit
    19: return 3.586037972e+09;  // range 1 band 3, fit
    20: return 3.475522184e+09;  // range 1 band 4, fit
    21: return 3.365691352e+09;  // range 1 band 5, fit
    22: return 3.256230937e+09;  // range 1 band 6, fit
    23: return 3.148127422e+09;  // range 1 band 7, fit
    24: return 3.042642534e+09;  // range 1 band 8, measured
    25: return 2.934243253e+09;  // range 1 band 9, fit
    26: return 2.829074924e+09;  // range 1 band 10, fit
    27: return 2.725001716e+09;  // range 1 band 11, fit
    28: return 2.622405340e+09;  // range 1 band 12, fit
    29: return 2.521362312e+09;  // range 1 band 13, fit
    30: return 2.422076318e+09;  // range 1 band 14, fit
    31: return 2.324067317e+09;  // range 1 band 15, fit
    32: return 4.610465351e+09;  // range 2 band 0, measured
    33: return 4.477532789e+09;  // range 2 band 1, measured
    34: return 4.345897209e+09;  // range 2 band 2, measured
    35: return 4.215401810e+09;  // range 2 band 3, measured
    36: return 4.085490063e+09;  // range 2 band 4, measured
    37: return 3.956383486e+09;  // range 2 band 5, measured
    38: return 3.827712336e+09;  // range 2 band 6, measured
    39: return 3.700636227e+09;  // range 2 band 7, measured
    40: return 3.574363114e+09;  // range 2 band 8, measured
    41: return 3.449214541e+09;  // range 2 band 9, measured
    42: return 3.325588755e+09;  // range 2 band 10, measured
    43: return 3.203250287e+09;  // range 2 band 11, measured
    44: return 3.082647841e+09;  // range 2 band 12, measured
    45: return 2.963871363e+09;  // range 2 band 13, measured
    46: return 2.847160285e+09;  // range 2 band 14, measured
    47: return 2.732639175e+09;  // range 2 band 15, measured
    48: return 5.254335169e+09;  // range 3 band 0, fit
    49: return 5.104799016e+09;  // range 3 band 1, fit
    50: return 4.954722352e+09;  // range 3 band 2, fit
    51: return 4.805945600e+09;  // range 3 band 3, fit
    52: return 4.657834266e+09;  // range 3 band 4, fit
    53: return 4.510640899e+09;  // range 3 band 5, fit
    54: return 4.363943958e+09;  // range 3 band 6, fit
    55: return 4.219065512e+09;  // range 3 band 7, fit
    56: return 4.077696503e+09;  // range 3 band 8, measured
    57: return 3.932421676e+09;  // range 3 band 9, fit
    58: return 3.791476914e+09;  // range 3 band 10, fit
    59: return 3.651999814e+09;  // range 3 band 11, fit
    60: return 3.514501938e+09;  // range 3 band 12, fit
    61: return 3.379085833e+09;  // range 3 band 13, fit
    62: return 3.246024474e+09;  // range 3 band 14, fit
    63: return 3.114674519e+09;  // range 3 band 15, fit
    64: return 6.111231654e+09;  // range 4 band 0, fit
    65: return 5.937308590e+09;  // range 4 band 1, fit
    66: return 5.762756867e+09;  // range 4 band 2, fit
    67: return 5.589717050e+09;  // range 4 band 3, fit
    68: return 5.417451170e+09;  // range 4 band 4, fit
    69: return 5.246252962e+09;  // range 4 band 5, fit
    70: return 5.075632140e+09;  // range 4 band 6, fit
    71: return 4.907126378e+09;  // range 4 band 7, fit
    72: return 4.742702386e+09;  // range 4 band 8, measured
    73: return 4.573735601e+09;  // range 4 band 9, fit
    74: return 4.409805044e+09;  // range 4 band 10, fit
    75: return 4.247581501e+09;  // range 4 band 11, fit
    76: return 4.087659961e+09;  // range 4 band 12, fit
    77: return 3.930159695e+09;  // range 4 band 13, fit
    78: return 3.775398196e+09;  // range 4 band 14, fit
    79: return 3.622627202e+09;  // range 4 band 15, fit
    80: return 7.138590767e+09;  // range 5 band 0, fit
    81: return 6.935429497e+09;  // range 5 band 1, fit
    82: return 6.731533885e+09;  // range 5 band 2, fit
    83: return 6.529404346e+09;  // range 5 band 3, fit
    84: return 6.328178850e+09;  // range 5 band 4, fit
    85: return 6.128200512e+09;  // range 5 band 5, fit
    86: return 5.928896625e+09;  // range 5 band 6, fit
    87: return 5.732063360e+09;  // range 5 band 7, fit
    88: return 5.539998053e+09;  // range 5 band 8, measured
    89: return 5.342626262e+09;  // range 5 band 9, fit
    90: return 5.151137340e+09;  // range 5 band 10, fit
    91: return 4.961642399e+09;  // range 5 band 11, fit
    92: return 4.774836450e+09;  // range 5 band 12, fit
    93: return 4.590858815e+09;  // range 5 band 13, fit
    94: return 4.410080361e+09;  // range 5 band 14, fit
    95: return 4.231627036e+09;  // range 5 band 15, fit
    96: return 8.198240894e+09;  // range 6 band 0, fit
    97: return 7.964922430e+09;  // range 6 band 1, fit
    98: return 7.730760619e+09;  // range 6 band 2, fit
    99: return 7.498627036e+09;  // range 6 band 3, fit
    100: return 7.267531691e+09;  // range 6 band 4, fit
    101: return 7.037868633e+09;  // range 6 band 5, fit
    102: return 6.808980140e+09;  // range 6 band 6, fit
    103: return 6.582929009e+09;  // range 6 band 7, fit
    104: return 6.362353589e+09;  // range 6 band 8, measured
    105: return 6.135683993e+09;  // range 6 band 9, fit
    106: return 5.915770517e+09;  // range 6 band 10, fit
    107: return 5.698147007e+09;  // range 6 band 11, fit
    108: return 5.483611643e+09;  // range 6 band 12, fit
    109: return 5.272324427e+09;  // range 6 band 13, fit
    110: return 5.064711277e+09;  // range 6 band 14, fit
    111: return 4.859768398e+09;  // range 6 band 15, fit
    112: return 9.366598786e+09;  // range 7 band 0, measured
    113: return 9.103526401e+09;  // range 7 band 1, fit
    114: return 8.835890621e+09;  // range 7 band 2, fit
    115: return 8.570573008e+09;  // range 7 band 3, fit
    116: return 8.306442053e+09;  // range 7 band 4, fit
    117: return 8.043948133e+09;  // range 7 band 5, fit
    118: return 7.782339504e+09;  // range 7 band 6, fit
    119: return 7.523973844e+09;  // range 7 band 7, fit
    120: return 7.274661166e+09;  // range 7 band 8, measured
    121: return 7.012794125e+09;  // range 7 band 9, fit
    122: return 6.761443512e+09;  // range 7 band 10, fit
    123: return 6.512710221e+09;  // range 7 band 11, fit
    124: return 6.267506533e+09;  // range 7 band 12, fit
    125: return 6.026015324e+09;  // range 7 band 13, fit
    126: return 5.788723397e+09;  // range 7 band 14, fit
    127: return 5.554483462e+09;  // range 7 band 15, fit
    default: return 0.0;
  endcase
endfunction

function automatic real lock_half_range(input integer range_code, input integer band);
  case (range_code * 16 + band)
    0: return 4.932905482e-02;  // range 0 band 0, by range
    1: return 4.932905482e-02;  // range 0 band 1, by range
    2: return 4.932905482e-02;  // range 0 band 2, by range
    3: return 4.932905482e-02;  // range 0 band 3, by range
    4: return 4.932905482e-02;  // range 0 band 4, by range
    5: return 4.932905482e-02;  // range 0 band 5, by range
    6: return 4.932905482e-02;  // range 0 band 6, by range
    7: return 4.932905482e-02;  // range 0 band 7, by range
    8: return 4.932905482e-02;  // range 0 band 8, by range
    9: return 4.932905482e-02;  // range 0 band 9, by range
    10: return 4.932905482e-02;  // range 0 band 10, by range
    11: return 4.932905482e-02;  // range 0 band 11, by range
    12: return 4.932905482e-02;  // range 0 band 12, by range
    13: return 4.932905482e-02;  // range 0 band 13, by range
    14: return 4.932905482e-02;  // range 0 band 14, by range
    15: return 4.932905482e-02;  // range 0 band 15, by range
    16: return 4.932905482e-02;  // range 1 band 0, by range
    17: return 4.932905482e-02;  // range 1 band 1, by range
    18: return 4.932905482e-02;  // range 1 band 2, by range
    19: return 4.932905482e-02;  // range 1 band 3, by range
    20: return 4.932905482e-02;  // range 1 band 4, by range
    21: return 4.932905482e-02;  // range 1 band 5, by range
    22: return 4.932905482e-02;  // range 1 band 6, by range
    23: return 4.932905482e-02;  // range 1 band 7, by range
    24: return 4.932905482e-02;  // range 1 band 8, by range
    25: return 4.932905482e-02;  // range 1 band 9, by range
    26: return 4.932905482e-02;  // range 1 band 10, by range
    27: return 4.932905482e-02;  // range 1 band 11, by range
    28: return 4.932905482e-02;  // range 1 band 12, by range
    29: return 4.932905482e-02;  // range 1 band 13, by range
    30: return 4.932905482e-02;  // range 1 band 14, by range
    31: return 4.932905482e-02;  // range 1 band 15, by range
    32: return 4.932905482e-02;  // range 2 band 0, by range
    33: return 4.932905482e-02;  // range 2 band 1, by range
    34: return 4.932905482e-02;  // range 2 band 2, by range
    35: return 4.932905482e-02;  // range 2 band 3, by range
    36: return 4.932905482e-02;  // range 2 band 4, by range
    37: return 4.932905482e-02;  // range 2 band 5, measured
    38: return 4.932905482e-02;  // range 2 band 6, by range
    39: return 4.932905482e-02;  // range 2 band 7, by range
    40: return 4.932905482e-02;  // range 2 band 8, by range
    41: return 4.932905482e-02;  // range 2 band 9, by range
    42: return 4.932905482e-02;  // range 2 band 10, by range
    43: return 4.932905482e-02;  // range 2 band 11, by range
    44: return 4.932905482e-02;  // range 2 band 12, by range
    45: return 4.932905482e-02;  // range 2 band 13, by range
    46: return 4.932905482e-02;  // range 2 band 14, by range
    47: return 4.932905482e-02;  // range 2 band 15, by range
    48: return 4.932905482e-02;  // range 3 band 0, by range
    49: return 4.932905482e-02;  // range 3 band 1, by range
    50: return 4.932905482e-02;  // range 3 band 2, by range
    51: return 4.932905482e-02;  // range 3 band 3, by range
    52: return 4.932905482e-02;  // range 3 band 4, by range
    53: return 4.932905482e-02;  // range 3 band 5, by range
    54: return 4.932905482e-02;  // range 3 band 6, by range
    55: return 4.932905482e-02;  // range 3 band 7, by range
    56: return 4.932905482e-02;  // range 3 band 8, by range
    57: return 4.932905482e-02;  // range 3 band 9, by range
    58: return 4.932905482e-02;  // range 3 band 10, by range
    59: return 4.932905482e-02;  // range 3 band 11, by range
    60: return 4.932905482e-02;  // range 3 band 12, by range
    61: return 4.932905482e-02;  // range 3 band 13, by range
    62: return 4.932905482e-02;  // range 3 band 14, by range
    63: return 4.932905482e-02;  // range 3 band 15, by range
    64: return 4.932905482e-02;  // range 4 band 0, by range
    65: return 4.932905482e-02;  // range 4 band 1, by range
    66: return 4.932905482e-02;  // range 4 band 2, by range
    67: return 4.932905482e-02;  // range 4 band 3, by range
    68: return 4.932905482e-02;  // range 4 band 4, by range
    69: return 4.932905482e-02;  // range 4 band 5, by range
    70: return 4.932905482e-02;  // range 4 band 6, by range
    71: return 4.932905482e-02;  // range 4 band 7, by range
    72: return 4.932905482e-02;  // range 4 band 8, by range
    73: return 4.932905482e-02;  // range 4 band 9, by range
    74: return 4.932905482e-02;  // range 4 band 10, by range
    75: return 4.932905482e-02;  // range 4 band 11, by range
    76: return 4.932905482e-02;  // range 4 band 12, by range
    77: return 4.932905482e-02;  // range 4 band 13, by range
    78: return 4.932905482e-02;  // range 4 band 14, by range
    79: return 4.932905482e-02;  // range 4 band 15, by range
    80: return 4.932905482e-02;  // range 5 band 0, by range
    81: return 4.932905482e-02;  // range 5 band 1, by range
    82: return 4.932905482e-02;  // range 5 band 2, by range
    83: return 4.932905482e-02;  // range 5 band 3, by range
    84: return 4.932905482e-02;  // range 5 band 4, by range
    85: return 4.932905482e-02;  // range 5 band 5, by range
    86: return 4.932905482e-02;  // range 5 band 6, by range
    87: return 4.932905482e-02;  // range 5 band 7, by range
    88: return 4.932905482e-02;  // range 5 band 8, by range
    89: return 4.932905482e-02;  // range 5 band 9, by range
    90: return 4.932905482e-02;  // range 5 band 10, by range
    91: return 4.932905482e-02;  // range 5 band 11, by range
    92: return 4.932905482e-02;  // range 5 band 12, by range
    93: return 4.932905482e-02;  // range 5 band 13, by range
    94: return 4.932905482e-02;  // range 5 band 14, by range
    95: return 4.932905482e-02;  // range 5 band 15, by range
    96: return 4.932905482e-02;  // range 6 band 0, by range
    97: return 4.932905482e-02;  // range 6 band 1, by range
    98: return 4.932905482e-02;  // range 6 band 2, by range
    99: return 4.932905482e-02;  // range 6 band 3, by range
    100: return 4.932905482e-02;  // range 6 band 4, by range
    101: return 4.932905482e-02;  // range 6 band 5, by range
    102: return 4.932905482e-02;  // range 6 band 6, by range
    103: return 4.932905482e-02;  // range 6 band 7, by range
    104: return 4.932905482e-02;  // range 6 band 8, by range
    105: return 4.932905482e-02;  // range 6 band 9, by range
    106: return 4.932905482e-02;  // range 6 band 10, by range
    107: return 4.932905482e-02;  // range 6 band 11, by range
    108: return 4.932905482e-02;  // range 6 band 12, by range
    109: return 4.932905482e-02;  // range 6 band 13, by range
    110: return 4.932905482e-02;  // range 6 band 14, by range
    111: return 4.932905482e-02;  // range 6 band 15, by range
    112: return 4.932905482e-02;  // range 7 band 0, by range
    113: return 4.932905482e-02;  // range 7 band 1, by range
    114: return 4.932905482e-02;  // range 7 band 2, by range
    115: return 4.932905482e-02;  // range 7 band 3, by range
    116: return 4.932905482e-02;  // range 7 band 4, by range
    117: return 4.932905482e-02;  // range 7 band 5, by range
    118: return 4.932905482e-02;  // range 7 band 6, by range
    119: return 4.932905482e-02;  // range 7 band 7, by range
    120: return 4.932905482e-02;  // range 7 band 8, by range
    121: return 4.932905482e-02;  // range 7 band 9, by range
    122: return 4.932905482e-02;  // range 7 band 10, by range
    123: return 4.932905482e-02;  // range 7 band 11, by range
    124: return 4.932905482e-02;  // range 7 band 12, by range
    125: return 4.932905482e-02;  // range 7 band 13, by range
    126: return 4.932905482e-02;  // range 7 band 14, by range
    127: return 4.932905482e-02;  // range 7 band 15, by range
    default: return 0.0;
  endcase
endfunction

function automatic real injection_shift(input integer range_code, input integer band);
  case (range_code * 16 + band)
    0: return 1.728675010e-03;  // range 0 band 0, by range
    1: return 1.728675010e-03;  // range 0 band 1, by range
    2: return 1.728675010e-03;  // range 0 band 2, by range
    3: return 1.728675010e-03;  // range 0 band 3, by range
    4: return 1.728675010e-03;  // range 0 band 4, by range
    5: return 1.728675010e-03;  // range 0 band 5, by range
    6: return 1.728675010e-03;  // range 0 band 6, by range
    7: return 1.728675010e-03;  // range 0 band 7, by range
    8: return 1.728675010e-03;  // range 0 band 8, by range
    9: return 1.728675010e-03;  // range 0 band 9, by range
    10: return 1.728675010e-03;  // range 0 band 10, by range
    11: return 1.728675010e-03;  // range 0 band 11, by range
    12: return 1.728675010e-03;  // range 0 band 12, by range
    13: return 1.728675010e-03;  // range 0 band 13, by range
    14: return 1.728675010e-03;  // range 0 band 14, by range
    15: return 1.728675010e-03;  // range 0 band 15, by range
    16: return 1.728675010e-03;  // range 1 band 0, by range
    17: return 1.728675010e-03;  // range 1 band 1, by range
    18: return 1.728675010e-03;  // range 1 band 2, by range
    19: return 1.728675010e-03;  // range 1 band 3, by range
    20: return 1.728675010e-03;  // range 1 band 4, by range
    21: return 1.728675010e-03;  // range 1 band 5, by range
    22: return 1.728675010e-03;  // range 1 band 6, by range
    23: return 1.728675010e-03;  // range 1 band 7, by range
    24: return 1.728675010e-03;  // range 1 band 8, by range
    25: return 1.728675010e-03;  // range 1 band 9, by range
    26: return 1.728675010e-03;  // range 1 band 10, by range
    27: return 1.728675010e-03;  // range 1 band 11, by range
    28: return 1.728675010e-03;  // range 1 band 12, by range
    29: return 1.728675010e-03;  // range 1 band 13, by range
    30: return 1.728675010e-03;  // range 1 band 14, by range
    31: return 1.728675010e-03;  // range 1 band 15, by range
    32: return 1.728675010e-03;  // range 2 band 0, by range
    33: return 1.728675010e-03;  // range 2 band 1, by range
    34: return 1.728675010e-03;  // range 2 band 2, by range
    35: return 1.728675010e-03;  // range 2 band 3, by range
    36: return 1.728675010e-03;  // range 2 band 4, by range
    37: return 1.728675010e-03;  // range 2 band 5, measured
    38: return 1.728675010e-03;  // range 2 band 6, by range
    39: return 1.728675010e-03;  // range 2 band 7, by range
    40: return 1.728675010e-03;  // range 2 band 8, by range
    41: return 1.728675010e-03;  // range 2 band 9, by range
    42: return 1.728675010e-03;  // range 2 band 10, by range
    43: return 1.728675010e-03;  // range 2 band 11, by range
    44: return 1.728675010e-03;  // range 2 band 12, by range
    45: return 1.728675010e-03;  // range 2 band 13, by range
    46: return 1.728675010e-03;  // range 2 band 14, by range
    47: return 1.728675010e-03;  // range 2 band 15, by range
    48: return 1.728675010e-03;  // range 3 band 0, by range
    49: return 1.728675010e-03;  // range 3 band 1, by range
    50: return 1.728675010e-03;  // range 3 band 2, by range
    51: return 1.728675010e-03;  // range 3 band 3, by range
    52: return 1.728675010e-03;  // range 3 band 4, by range
    53: return 1.728675010e-03;  // range 3 band 5, by range
    54: return 1.728675010e-03;  // range 3 band 6, by range
    55: return 1.728675010e-03;  // range 3 band 7, by range
    56: return 1.728675010e-03;  // range 3 band 8, by range
    57: return 1.728675010e-03;  // range 3 band 9, by range
    58: return 1.728675010e-03;  // range 3 band 10, by range
    59: return 1.728675010e-03;  // range 3 band 11, by range
    60: return 1.728675010e-03;  // range 3 band 12, by range
    61: return 1.728675010e-03;  // range 3 band 13, by range
    62: return 1.728675010e-03;  // range 3 band 14, by range
    63: return 1.728675010e-03;  // range 3 band 15, by range
    64: return 1.728675010e-03;  // range 4 band 0, by range
    65: return 1.728675010e-03;  // range 4 band 1, by range
    66: return 1.728675010e-03;  // range 4 band 2, by range
    67: return 1.728675010e-03;  // range 4 band 3, by range
    68: return 1.728675010e-03;  // range 4 band 4, by range
    69: return 1.728675010e-03;  // range 4 band 5, by range
    70: return 1.728675010e-03;  // range 4 band 6, by range
    71: return 1.728675010e-03;  // range 4 band 7, by range
    72: return 1.728675010e-03;  // range 4 band 8, by range
    73: return 1.728675010e-03;  // range 4 band 9, by range
    74: return 1.728675010e-03;  // range 4 band 10, by range
    75: return 1.728675010e-03;  // range 4 band 11, by range
    76: return 1.728675010e-03;  // range 4 band 12, by range
    77: return 1.728675010e-03;  // range 4 band 13, by range
    78: return 1.728675010e-03;  // range 4 band 14, by range
    79: return 1.728675010e-03;  // range 4 band 15, by range
    80: return 1.728675010e-03;  // range 5 band 0, by range
    81: return 1.728675010e-03;  // range 5 band 1, by range
    82: return 1.728675010e-03;  // range 5 band 2, by range
    83: return 1.728675010e-03;  // range 5 band 3, by range
    84: return 1.728675010e-03;  // range 5 band 4, by range
    85: return 1.728675010e-03;  // range 5 band 5, by range
    86: return 1.728675010e-03;  // range 5 band 6, by range
    87: return 1.728675010e-03;  // range 5 band 7, by range
    88: return 1.728675010e-03;  // range 5 band 8, by range
    89: return 1.728675010e-03;  // range 5 band 9, by range
    90: return 1.728675010e-03;  // range 5 band 10, by range
    91: return 1.728675010e-03;  // range 5 band 11, by range
    92: return 1.728675010e-03;  // range 5 band 12, by range
    93: return 1.728675010e-03;  // range 5 band 13, by range
    94: return 1.728675010e-03;  // range 5 band 14, by range
    95: return 1.728675010e-03;  // range 5 band 15, by range
    96: return 1.728675010e-03;  // range 6 band 0, by range
    97: return 1.728675010e-03;  // range 6 band 1, by range
    98: return 1.728675010e-03;  // range 6 band 2, by range
    99: return 1.728675010e-03;  // range 6 band 3, by range
    100: return 1.728675010e-03;  // range 6 band 4, by range
    101: return 1.728675010e-03;  // range 6 band 5, by range
    102: return 1.728675010e-03;  // range 6 band 6, by range
    103: return 1.728675010e-03;  // range 6 band 7, by range
    104: return 1.728675010e-03;  // range 6 band 8, by range
    105: return 1.728675010e-03;  // range 6 band 9, by range
    106: return 1.728675010e-03;  // range 6 band 10, by range
    107: return 1.728675010e-03;  // range 6 band 11, by range
    108: return 1.728675010e-03;  // range 6 band 12, by range
    109: return 1.728675010e-03;  // range 6 band 13, by range
    110: return 1.728675010e-03;  // range 6 band 14, by range
    111: return 1.728675010e-03;  // range 6 band 15, by range
    112: return 1.728675010e-03;  // range 7 band 0, by range
    113: return 1.728675010e-03;  // range 7 band 1, by range
    114: return 1.728675010e-03;  // range 7 band 2, by range
    115: return 1.728675010e-03;  // range 7 band 3, by range
    116: return 1.728675010e-03;  // range 7 band 4, by range
    117: return 1.728675010e-03;  // range 7 band 5, by range
    118: return 1.728675010e-03;  // range 7 band 6, by range
    119: return 1.728675010e-03;  // range 7 band 7, by range
    120: return 1.728675010e-03;  // range 7 band 8, by range
    121: return 1.728675010e-03;  // range 7 band 9, by range
    122: return 1.728675010e-03;  // range 7 band 10, by range
    123: return 1.728675010e-03;  // range 7 band 11, by range
    124: return 1.728675010e-03;  // range 7 band 12, by range
    125: return 1.728675010e-03;  // range 7 band 13, by range
    126: return 1.728675010e-03;  // range 7 band 14, by range
    127: return 1.728675010e-03;  // range 7 band 15, by range
    default: return 0.0;
  endcase
endfunction


// Model parameters at tt for the logic bench, copied by benches/model.py --write-case
// from build/model-tt/model/model_params.svh, which follows unchanged.
// Model parameters at tt, written by benches/model.py from the run in build/model-tt
// Every value comes from that run's block and ring simulations (schematic).

localparam real VDD = 7.000000000e-01;
localparam real VREF_V = 3.500000000e-01;
localparam real BIAS_START_S = 7.589000000e-09;

// ring
localparam real SKEW_GAIN_S_PER_V = 4.750929759e-11;
localparam real SKEW_STEP_V = 3.000000000e-02;
localparam real SKEW_SPAN_V = 2.000000000e-01;
localparam real SKEW_REACH_UP_S = 6.504253328e-12;
localparam real SKEW_REACH_DOWN_S = -5.178722850e-12;
localparam real SKEW_FREQUENCY_SHIFT_UP = 1.319553464e-03;
localparam real SKEW_FREQUENCY_SHIFT_DOWN = 1.616884057e-02;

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

function automatic real ring_duty(input integer phase);
  case (phase)
    0: return 5.133359799e-01;  // I
    1: return 5.132473437e-01;  // Q
    2: return 5.134315957e-01;  // Ib
    3: return 5.131398235e-01;  // Qb
    default: return 0.0;
  endcase
endfunction

function automatic real skew_duty_per_v(input integer phase);
  case (phase)
    0: return 2.762863112e-01;  // I
    1: return -3.464677003e-01;  // Q
    2: return 2.767691895e-01;  // Ib
    3: return -3.438503218e-01;  // Qb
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
    0: return 2.802961231e+09;  // range 0 band 0, measured
    1: return 2.699552047e+09;  // range 0 band 1, fit
    2: return 2.598122291e+09;  // range 0 band 2, fit
    3: return 2.498666797e+09;  // range 0 band 3, fit
    4: return 2.402143931e+09;  // range 0 band 4, fit
    5: return 2.308087867e+09;  // range 0 band 5, fit
    6: return 2.216213367e+09;  // range 0 band 6, fit
    7: return 2.126791583e+09;  // range 0 band 7, fit
    8: return 2.038439366e+09;  // range 0 band 8, measured
    9: return 1.955076556e+09;  // range 0 band 9, fit
    10: return 1.872947506e+09;  // range 0 band 10, fit
    11: return 1.793052946e+09;  // range 0 band 11, fit
    12: return 1.715671416e+09;  // range 0 band 12, fit
    13: return 1.640652797e+09;  // range 0 band 13, fit
    14: return 1.568241883e+09;  // range 0 band 14, fit
    15: return 1.499485780e+09;  // range 0 band 15, measured
    16: return 3.258263474e+09;  // range 1 band 0, fit
    17: return 3.139001097e+09;  // range 1 band 1, fit
    18: return 3.021060006e+09;  // range 1 band 2, fit
    19: return 2.905414558e+09;  // range 1 band 3, fit
    20: return 2.793179129e+09;  // range 1 band 4, fit
    21: return 2.683812063e+09;  // range 1 band 5, fit
    22: return 2.576981688e+09;  // range 1 band 6, fit
    23: return 2.473003297e+09;  // range 1 band 7, fit
    24: return 2.371019263e+09;  // range 1 band 8, measured
    25: return 2.273335483e+09;  // range 1 band 9, fit
    26: return 2.177836980e+09;  // range 1 band 10, fit
    27: return 2.084936711e+09;  // range 1 band 11, fit
    28: return 1.994958557e+09;  // range 1 band 12, fit
    29: return 1.907727964e+09;  // range 1 band 13, fit
    30: return 1.823529573e+09;  // range 1 band 14, fit
    31: return 1.743553370e+09;  // range 1 band 15, fit
    32: return 3.793627934e+09;  // range 2 band 0, fit
    33: return 3.654769586e+09;  // range 2 band 1, fit
    34: return 3.517449623e+09;  // range 2 band 2, fit
    35: return 3.382802501e+09;  // range 2 band 3, fit
    36: return 3.252125695e+09;  // range 2 band 4, fit
    37: return 3.124788555e+09;  // range 2 band 5, fit
    38: return 3.000404908e+09;  // range 2 band 6, fit
    39: return 2.879341853e+09;  // range 2 band 7, fit
    40: return 2.760600848e+09;  // range 2 band 8, measured
    41: return 2.646866669e+09;  // range 2 band 9, fit
    42: return 2.535676832e+09;  // range 2 band 10, fit
    43: return 2.427512142e+09;  // range 2 band 11, fit
    44: return 2.322749701e+09;  // range 2 band 12, fit
    45: return 2.221186270e+09;  // range 2 band 13, fit
    46: return 2.123153262e+09;  // range 2 band 14, fit
    47: return 2.030036190e+09;  // range 2 band 15, fit
    48: return 4.295969458e+09;  // range 3 band 0, fit
    49: return 4.138723879e+09;  // range 3 band 1, fit
    50: return 3.983220393e+09;  // range 3 band 2, fit
    51: return 3.830743678e+09;  // range 3 band 3, fit
    52: return 3.682763018e+09;  // range 3 band 4, fit
    53: return 3.538564252e+09;  // range 3 band 5, fit
    54: return 3.397710073e+09;  // range 3 band 6, fit
    55: return 3.260616190e+09;  // range 3 band 7, fit
    56: return 3.126151835e+09;  // range 3 band 8, measured
    57: return 2.997357297e+09;  // range 3 band 9, fit
    58: return 2.871444014e+09;  // range 3 band 10, fit
    59: return 2.748956462e+09;  // range 3 band 11, fit
    60: return 2.630321673e+09;  // range 3 band 12, fit
    61: return 2.515309499e+09;  // range 3 band 13, fit
    62: return 2.404295236e+09;  // range 3 band 14, fit
    63: return 2.298847863e+09;  // range 3 band 15, fit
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
    80: return 5.726811525e+09;  // range 5 band 0, fit
    81: return 5.517192764e+09;  // range 5 band 1, fit
    82: return 5.309896329e+09;  // range 5 band 2, fit
    83: return 5.106634779e+09;  // range 5 band 3, fit
    84: return 4.909366769e+09;  // range 5 band 4, fit
    85: return 4.717140273e+09;  // range 5 band 5, fit
    86: return 4.529372333e+09;  // range 5 band 6, fit
    87: return 4.346617116e+09;  // range 5 band 7, fit
    88: return 4.167367234e+09;  // range 5 band 8, measured
    89: return 3.995675594e+09;  // range 5 band 9, fit
    90: return 3.827824857e+09;  // range 5 band 10, fit
    91: return 3.664540845e+09;  // range 5 band 11, fit
    92: return 3.506392822e+09;  // range 5 band 12, fit
    93: return 3.353073984e+09;  // range 5 band 13, fit
    94: return 3.205084627e+09;  // range 5 band 14, fit
    95: return 3.064516302e+09;  // range 5 band 15, fit
    96: return 6.512206101e+09;  // range 6 band 0, fit
    97: return 6.273839504e+09;  // range 6 band 1, fit
    98: return 6.038113726e+09;  // range 6 band 2, fit
    99: return 5.806976190e+09;  // range 6 band 3, fit
    100: return 5.582654168e+09;  // range 6 band 4, fit
    101: return 5.364065071e+09;  // range 6 band 5, fit
    102: return 5.150545991e+09;  // range 6 band 6, fit
    103: return 4.942727097e+09;  // range 6 band 7, fit
    104: return 4.738894271e+09;  // range 6 band 8, measured
    105: return 4.543656250e+09;  // range 6 band 9, fit
    106: return 4.352785888e+09;  // range 6 band 10, fit
    107: return 4.167108546e+09;  // range 6 band 11, fit
    108: return 3.987271561e+09;  // range 6 band 12, fit
    109: return 3.812926052e+09;  // range 6 band 13, fit
    110: return 3.644640927e+09;  // range 6 band 14, fit
    111: return 3.484794579e+09;  // range 6 band 15, fit
    112: return 7.359415661e+09;  // range 7 band 0, measured
    113: return 7.095303556e+09;  // range 7 band 1, fit
    114: return 6.828713065e+09;  // range 7 band 2, fit
    115: return 6.567311576e+09;  // range 7 band 3, fit
    116: return 6.313617991e+09;  // range 7 band 4, fit
    117: return 6.066407970e+09;  // range 7 band 5, fit
    118: return 5.824931808e+09;  // range 7 band 6, fit
    119: return 5.589902183e+09;  // range 7 band 7, fit
    120: return 5.359074799e+09;  // range 7 band 8, measured
    121: return 5.138579067e+09;  // range 7 band 9, fit
    122: return 4.922717128e+09;  // range 7 band 10, fit
    123: return 4.712728157e+09;  // range 7 band 11, fit
    124: return 4.509344249e+09;  // range 7 band 12, fit
    125: return 4.312170842e+09;  // range 7 band 13, fit
    126: return 4.121851334e+09;  // range 7 band 14, fit
    127: return 3.944227122e+09;  // range 7 band 15, measured
    default: return 0.0;
  endcase
endfunction

function automatic real lock_half_range(input integer range_code, input integer band);
  case (range_code * 16 + band)
    0: return 5.402590863e-02;  // range 0 band 0, by range
    1: return 5.402590863e-02;  // range 0 band 1, by range
    2: return 5.402590863e-02;  // range 0 band 2, by range
    3: return 5.402590863e-02;  // range 0 band 3, by range
    4: return 5.402590863e-02;  // range 0 band 4, by range
    5: return 5.402590863e-02;  // range 0 band 5, by range
    6: return 5.402590863e-02;  // range 0 band 6, by range
    7: return 5.402590863e-02;  // range 0 band 7, by range
    8: return 5.402590863e-02;  // range 0 band 8, by range
    9: return 5.402590863e-02;  // range 0 band 9, by range
    10: return 5.402590863e-02;  // range 0 band 10, by range
    11: return 5.402590863e-02;  // range 0 band 11, by range
    12: return 5.402590863e-02;  // range 0 band 12, by range
    13: return 5.402590863e-02;  // range 0 band 13, by range
    14: return 5.402590863e-02;  // range 0 band 14, by range
    15: return 5.402590863e-02;  // range 0 band 15, measured
    16: return 5.295698938e-02;  // range 1 band 0, by range
    17: return 5.295698938e-02;  // range 1 band 1, by range
    18: return 5.295698938e-02;  // range 1 band 2, by range
    19: return 5.295698938e-02;  // range 1 band 3, by range
    20: return 5.295698938e-02;  // range 1 band 4, by range
    21: return 5.295698938e-02;  // range 1 band 5, by range
    22: return 5.295698938e-02;  // range 1 band 6, by range
    23: return 5.295698938e-02;  // range 1 band 7, by range
    24: return 5.295698938e-02;  // range 1 band 8, by range
    25: return 5.295698938e-02;  // range 1 band 9, by range
    26: return 5.295698938e-02;  // range 1 band 10, by range
    27: return 5.295698938e-02;  // range 1 band 11, by range
    28: return 5.295698938e-02;  // range 1 band 12, by range
    29: return 5.295698938e-02;  // range 1 band 13, by range
    30: return 5.295698938e-02;  // range 1 band 14, by range
    31: return 5.295698938e-02;  // range 1 band 15, by range
    32: return 5.188807013e-02;  // range 2 band 0, by range
    33: return 5.188807013e-02;  // range 2 band 1, by range
    34: return 5.188807013e-02;  // range 2 band 2, by range
    35: return 5.188807013e-02;  // range 2 band 3, by range
    36: return 5.188807013e-02;  // range 2 band 4, by range
    37: return 5.188807013e-02;  // range 2 band 5, by range
    38: return 5.188807013e-02;  // range 2 band 6, by range
    39: return 5.188807013e-02;  // range 2 band 7, by range
    40: return 5.188807013e-02;  // range 2 band 8, by range
    41: return 5.188807013e-02;  // range 2 band 9, by range
    42: return 5.188807013e-02;  // range 2 band 10, by range
    43: return 5.188807013e-02;  // range 2 band 11, by range
    44: return 5.188807013e-02;  // range 2 band 12, by range
    45: return 5.188807013e-02;  // range 2 band 13, by range
    46: return 5.188807013e-02;  // range 2 band 14, by range
    47: return 5.188807013e-02;  // range 2 band 15, by range
    48: return 5.081915088e-02;  // range 3 band 0, by range
    49: return 5.081915088e-02;  // range 3 band 1, by range
    50: return 5.081915088e-02;  // range 3 band 2, by range
    51: return 5.081915088e-02;  // range 3 band 3, by range
    52: return 5.081915088e-02;  // range 3 band 4, by range
    53: return 5.081915088e-02;  // range 3 band 5, by range
    54: return 5.081915088e-02;  // range 3 band 6, by range
    55: return 5.081915088e-02;  // range 3 band 7, by range
    56: return 5.081915088e-02;  // range 3 band 8, by range
    57: return 5.081915088e-02;  // range 3 band 9, by range
    58: return 5.081915088e-02;  // range 3 band 10, by range
    59: return 5.081915088e-02;  // range 3 band 11, by range
    60: return 5.081915088e-02;  // range 3 band 12, by range
    61: return 5.081915088e-02;  // range 3 band 13, by range
    62: return 5.081915088e-02;  // range 3 band 14, by range
    63: return 5.081915088e-02;  // range 3 band 15, by range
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
    80: return 4.866181094e-02;  // range 5 band 0, by range
    81: return 4.866181094e-02;  // range 5 band 1, by range
    82: return 4.866181094e-02;  // range 5 band 2, by range
    83: return 4.866181094e-02;  // range 5 band 3, by range
    84: return 4.866181094e-02;  // range 5 band 4, by range
    85: return 4.866181094e-02;  // range 5 band 5, by range
    86: return 4.866181094e-02;  // range 5 band 6, by range
    87: return 4.866181094e-02;  // range 5 band 7, by range
    88: return 4.866181094e-02;  // range 5 band 8, by range
    89: return 4.866181094e-02;  // range 5 band 9, by range
    90: return 4.866181094e-02;  // range 5 band 10, by range
    91: return 4.866181094e-02;  // range 5 band 11, by range
    92: return 4.866181094e-02;  // range 5 band 12, by range
    93: return 4.866181094e-02;  // range 5 band 13, by range
    94: return 4.866181094e-02;  // range 5 band 14, by range
    95: return 4.866181094e-02;  // range 5 band 15, by range
    96: return 4.757339025e-02;  // range 6 band 0, by range
    97: return 4.757339025e-02;  // range 6 band 1, by range
    98: return 4.757339025e-02;  // range 6 band 2, by range
    99: return 4.757339025e-02;  // range 6 band 3, by range
    100: return 4.757339025e-02;  // range 6 band 4, by range
    101: return 4.757339025e-02;  // range 6 band 5, by range
    102: return 4.757339025e-02;  // range 6 band 6, by range
    103: return 4.757339025e-02;  // range 6 band 7, by range
    104: return 4.757339025e-02;  // range 6 band 8, by range
    105: return 4.757339025e-02;  // range 6 band 9, by range
    106: return 4.757339025e-02;  // range 6 band 10, by range
    107: return 4.757339025e-02;  // range 6 band 11, by range
    108: return 4.757339025e-02;  // range 6 band 12, by range
    109: return 4.757339025e-02;  // range 6 band 13, by range
    110: return 4.757339025e-02;  // range 6 band 14, by range
    111: return 4.757339025e-02;  // range 6 band 15, by range
    112: return 4.648496955e-02;  // range 7 band 0, measured
    113: return 4.648496955e-02;  // range 7 band 1, by range
    114: return 4.648496955e-02;  // range 7 band 2, by range
    115: return 4.648496955e-02;  // range 7 band 3, by range
    116: return 4.648496955e-02;  // range 7 band 4, by range
    117: return 4.648496955e-02;  // range 7 band 5, by range
    118: return 4.648496955e-02;  // range 7 band 6, by range
    119: return 4.648496955e-02;  // range 7 band 7, by range
    120: return 4.648496955e-02;  // range 7 band 8, by range
    121: return 4.648496955e-02;  // range 7 band 9, by range
    122: return 4.648496955e-02;  // range 7 band 10, by range
    123: return 4.648496955e-02;  // range 7 band 11, by range
    124: return 4.648496955e-02;  // range 7 band 12, by range
    125: return 4.648496955e-02;  // range 7 band 13, by range
    126: return 4.648496955e-02;  // range 7 band 14, by range
    127: return 4.648496955e-02;  // range 7 band 15, by range
    default: return 0.0;
  endcase
endfunction

function automatic real injection_shift(input integer range_code, input integer band);
  case (range_code * 16 + band)
    0: return -7.189967941e-03;  // range 0 band 0, by range
    1: return -7.189967941e-03;  // range 0 band 1, by range
    2: return -7.189967941e-03;  // range 0 band 2, by range
    3: return -7.189967941e-03;  // range 0 band 3, by range
    4: return -7.189967941e-03;  // range 0 band 4, by range
    5: return -7.189967941e-03;  // range 0 band 5, by range
    6: return -7.189967941e-03;  // range 0 band 6, by range
    7: return -7.189967941e-03;  // range 0 band 7, by range
    8: return -7.189967941e-03;  // range 0 band 8, by range
    9: return -7.189967941e-03;  // range 0 band 9, by range
    10: return -7.189967941e-03;  // range 0 band 10, by range
    11: return -7.189967941e-03;  // range 0 band 11, by range
    12: return -7.189967941e-03;  // range 0 band 12, by range
    13: return -7.189967941e-03;  // range 0 band 13, by range
    14: return -7.189967941e-03;  // range 0 band 14, by range
    15: return -7.189967941e-03;  // range 0 band 15, measured
    16: return -3.482651179e-03;  // range 1 band 0, by range
    17: return -3.482651179e-03;  // range 1 band 1, by range
    18: return -3.482651179e-03;  // range 1 band 2, by range
    19: return -3.482651179e-03;  // range 1 band 3, by range
    20: return -3.482651179e-03;  // range 1 band 4, by range
    21: return -3.482651179e-03;  // range 1 band 5, by range
    22: return -3.482651179e-03;  // range 1 band 6, by range
    23: return -3.482651179e-03;  // range 1 band 7, by range
    24: return -3.482651179e-03;  // range 1 band 8, by range
    25: return -3.482651179e-03;  // range 1 band 9, by range
    26: return -3.482651179e-03;  // range 1 band 10, by range
    27: return -3.482651179e-03;  // range 1 band 11, by range
    28: return -3.482651179e-03;  // range 1 band 12, by range
    29: return -3.482651179e-03;  // range 1 band 13, by range
    30: return -3.482651179e-03;  // range 1 band 14, by range
    31: return -3.482651179e-03;  // range 1 band 15, by range
    32: return 2.246655838e-04;  // range 2 band 0, by range
    33: return 2.246655838e-04;  // range 2 band 1, by range
    34: return 2.246655838e-04;  // range 2 band 2, by range
    35: return 2.246655838e-04;  // range 2 band 3, by range
    36: return 2.246655838e-04;  // range 2 band 4, by range
    37: return 2.246655838e-04;  // range 2 band 5, by range
    38: return 2.246655838e-04;  // range 2 band 6, by range
    39: return 2.246655838e-04;  // range 2 band 7, by range
    40: return 2.246655838e-04;  // range 2 band 8, by range
    41: return 2.246655838e-04;  // range 2 band 9, by range
    42: return 2.246655838e-04;  // range 2 band 10, by range
    43: return 2.246655838e-04;  // range 2 band 11, by range
    44: return 2.246655838e-04;  // range 2 band 12, by range
    45: return 2.246655838e-04;  // range 2 band 13, by range
    46: return 2.246655838e-04;  // range 2 band 14, by range
    47: return 2.246655838e-04;  // range 2 band 15, by range
    48: return 3.931982346e-03;  // range 3 band 0, by range
    49: return 3.931982346e-03;  // range 3 band 1, by range
    50: return 3.931982346e-03;  // range 3 band 2, by range
    51: return 3.931982346e-03;  // range 3 band 3, by range
    52: return 3.931982346e-03;  // range 3 band 4, by range
    53: return 3.931982346e-03;  // range 3 band 5, by range
    54: return 3.931982346e-03;  // range 3 band 6, by range
    55: return 3.931982346e-03;  // range 3 band 7, by range
    56: return 3.931982346e-03;  // range 3 band 8, by range
    57: return 3.931982346e-03;  // range 3 band 9, by range
    58: return 3.931982346e-03;  // range 3 band 10, by range
    59: return 3.931982346e-03;  // range 3 band 11, by range
    60: return 3.931982346e-03;  // range 3 band 12, by range
    61: return 3.931982346e-03;  // range 3 band 13, by range
    62: return 3.931982346e-03;  // range 3 band 14, by range
    63: return 3.931982346e-03;  // range 3 band 15, by range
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
    80: return 8.917980452e-03;  // range 5 band 0, by range
    81: return 8.917980452e-03;  // range 5 band 1, by range
    82: return 8.917980452e-03;  // range 5 band 2, by range
    83: return 8.917980452e-03;  // range 5 band 3, by range
    84: return 8.917980452e-03;  // range 5 band 4, by range
    85: return 8.917980452e-03;  // range 5 band 5, by range
    86: return 8.917980452e-03;  // range 5 band 6, by range
    87: return 8.917980452e-03;  // range 5 band 7, by range
    88: return 8.917980452e-03;  // range 5 band 8, by range
    89: return 8.917980452e-03;  // range 5 band 9, by range
    90: return 8.917980452e-03;  // range 5 band 10, by range
    91: return 8.917980452e-03;  // range 5 band 11, by range
    92: return 8.917980452e-03;  // range 5 band 12, by range
    93: return 8.917980452e-03;  // range 5 band 13, by range
    94: return 8.917980452e-03;  // range 5 band 14, by range
    95: return 8.917980452e-03;  // range 5 band 15, by range
    96: return 1.019666180e-02;  // range 6 band 0, by range
    97: return 1.019666180e-02;  // range 6 band 1, by range
    98: return 1.019666180e-02;  // range 6 band 2, by range
    99: return 1.019666180e-02;  // range 6 band 3, by range
    100: return 1.019666180e-02;  // range 6 band 4, by range
    101: return 1.019666180e-02;  // range 6 band 5, by range
    102: return 1.019666180e-02;  // range 6 band 6, by range
    103: return 1.019666180e-02;  // range 6 band 7, by range
    104: return 1.019666180e-02;  // range 6 band 8, by range
    105: return 1.019666180e-02;  // range 6 band 9, by range
    106: return 1.019666180e-02;  // range 6 band 10, by range
    107: return 1.019666180e-02;  // range 6 band 11, by range
    108: return 1.019666180e-02;  // range 6 band 12, by range
    109: return 1.019666180e-02;  // range 6 band 13, by range
    110: return 1.019666180e-02;  // range 6 band 14, by range
    111: return 1.019666180e-02;  // range 6 band 15, by range
    112: return 1.147534314e-02;  // range 7 band 0, measured
    113: return 1.147534314e-02;  // range 7 band 1, by range
    114: return 1.147534314e-02;  // range 7 band 2, by range
    115: return 1.147534314e-02;  // range 7 band 3, by range
    116: return 1.147534314e-02;  // range 7 band 4, by range
    117: return 1.147534314e-02;  // range 7 band 5, by range
    118: return 1.147534314e-02;  // range 7 band 6, by range
    119: return 1.147534314e-02;  // range 7 band 7, by range
    120: return 1.147534314e-02;  // range 7 band 8, by range
    121: return 1.147534314e-02;  // range 7 band 9, by range
    122: return 1.147534314e-02;  // range 7 band 10, by range
    123: return 1.147534314e-02;  // range 7 band 11, by range
    124: return 1.147534314e-02;  // range 7 band 12, by range
    125: return 1.147534314e-02;  // range 7 band 13, by range
    126: return 1.147534314e-02;  // range 7 band 14, by range
    127: return 1.147534314e-02;  // range 7 band 15, by range
    default: return 0.0;
  endcase
endfunction


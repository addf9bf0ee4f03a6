// Model parameters at tt for the logic bench, copied by benches/model.py --write-case
// from build/model-tt/model/model_params.svh, which follows unchanged.
// Model parameters at tt, written by benches/model.py from the run in build/model-tt
// Every value comes from that run's block and ring simulations (schematic).

localparam real VDD = 7.000000000e-01;
localparam real VREF_V = 3.500000000e-01;
localparam real BIAS_START_S = 4.973935834e-08;

// ring
localparam real SKEW_GAIN_S_PER_V = 5.480275575e-11;
localparam real SKEW_STEP_V = 3.000000000e-02;
localparam real SKEW_SPAN_V = 2.000000000e-01;
localparam real SKEW_REACH_UP_S = 6.949662190e-12;
localparam real SKEW_REACH_DOWN_S = -5.285414260e-12;
localparam real SKEW_FREQUENCY_SHIFT_UP = 6.028935722e-04;
localparam real SKEW_FREQUENCY_SHIFT_DOWN = 1.654883430e-02;
localparam real SKEW_RESPONSE_S = 7.000000000e-10;
localparam integer SKEW_RANGE = 4;  // state of the skew's locked runs
localparam integer SKEW_BAND = 5;

// pump, buffers, detectors, DAC and comparator
localparam real PUMP_CURRENT_A = 1.858393750e-06;
localparam real PUMP_OFFSET_A = -1.901550000e-08;
localparam real PUMP_CQ_F = 2.886198532e-15;
localparam real BUFFER_DELAY_S = 6.633544359e-11;
localparam real DUTY_R1C1_S = 5.073578030e-09;
localparam real DUTY_R2C1_S = 5.073578030e-09;
localparam real DUTY_R2C2_S = 5.073578030e-09;
localparam real MON_R1C1_S = 8.117724847e-09;
localparam real MON_R2C1_S = 4.058862424e-09;
localparam real MON_R2C2_S = 8.117724847e-09;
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
    0: return -5.285414260e-12;
    1: return -1.605627189e-12;
    2: return 0.000000000e+00;
    3: return 1.644082672e-12;
    4: return 6.949662190e-12;
    default: return 0.0;
  endcase
endfunction

function automatic real skew_duty(input integer phase, input integer k);
  case (phase * 5 + k)
    0: return -4.377634459e-02;  // I
    1: return -1.238225928e-02;  // I
    2: return 0.000000000e+00;  // I
    3: return 8.210089519e-03;  // I
    4: return 1.847648282e-02;  // I
    5: return 1.571221203e-02;  // Q
    6: return 7.996800416e-03;  // Q
    7: return 0.000000000e+00;  // Q
    8: return -1.271440061e-02;  // Q
    9: return -5.411500830e-02;  // Q
    10: return -4.370102783e-02;  // Ib
    11: return -1.236459608e-02;  // Ib
    12: return 0.000000000e+00;  // Ib
    13: return 8.081224869e-03;  // Ib
    14: return 1.837817887e-02;  // Ib
    15: return 1.558963416e-02;  // Qb
    16: return 7.994703874e-03;  // Qb
    17: return 0.000000000e+00;  // Qb
    18: return -1.261885974e-02;  // Qb
    19: return -5.384605763e-02;  // Qb
    default: return 0.0;
  endcase
endfunction

function automatic real ring_duty(input integer phase);
  case (phase)
    0: return 5.158585355e-01;  // I
    1: return 5.159066558e-01;  // Q
    2: return 5.160008026e-01;  // Ib
    3: return 5.157653237e-01;  // Qb
    default: return 0.0;
  endcase
endfunction

function automatic real fall_offset_s(input integer phase);
  case (phase)
    0: return -2.435531835e-13;  // I
    1: return -2.605202190e-13;  // Q
    2: return -2.604200214e-13;  // Ib
    3: return -2.575701371e-13;  // Qb
    default: return 0.0;
  endcase
endfunction

function automatic real trim_rise_step_s(input integer phase);
  case (phase)
    0: return 4.679587353e-13;  // I
    1: return 4.687424499e-13;  // Q
    2: return 4.689646746e-13;  // Ib
    3: return 4.688717298e-13;  // Qb
    default: return 0.0;
  endcase
endfunction

function automatic real trim_fall_step_s(input integer phase);
  case (phase)
    0: return 4.673705282e-13;  // I
    1: return 4.686090192e-13;  // Q
    2: return 4.690763490e-13;  // Ib
    3: return 4.688016253e-13;  // Qb
    default: return 0.0;
  endcase
endfunction

function automatic real free_running_hz(input integer range_code, input integer band);
  case (range_code * 16 + band)
    0: return 2.788255627e+09;  // range 0 band 0, fit
    1: return 2.685472462e+09;  // range 0 band 1, fit
    2: return 2.583536246e+09;  // range 0 band 2, fit
    3: return 2.483902104e+09;  // range 0 band 3, fit
    4: return 2.387350899e+09;  // range 0 band 4, fit
    5: return 2.293302879e+09;  // range 0 band 5, fit
    6: return 2.201584038e+09;  // range 0 band 6, fit
    7: return 2.112495671e+09;  // range 0 band 7, fit
    8: return 2.026365627e+09;  // range 0 band 8, measured
    9: return 1.941638672e+09;  // range 0 band 9, fit
    10: return 1.859984135e+09;  // range 0 band 10, fit
    11: return 1.780740873e+09;  // range 0 band 11, fit
    12: return 1.704020866e+09;  // range 0 band 12, fit
    13: return 1.629738830e+09;  // range 0 band 13, fit
    14: return 1.557968751e+09;  // range 0 band 14, fit
    15: return 1.489262602e+09;  // range 0 band 15, measured
    16: return 3.241166825e+09;  // range 1 band 0, fit
    17: return 3.121688044e+09;  // range 1 band 1, fit
    18: return 3.003193786e+09;  // range 1 band 2, fit
    19: return 2.887375541e+09;  // range 1 band 3, fit
    20: return 2.775141010e+09;  // range 1 band 4, fit
    21: return 2.665816269e+09;  // range 1 band 5, fit
    22: return 2.559199049e+09;  // range 1 band 6, fit
    23: return 2.455639584e+09;  // range 1 band 7, fit
    24: return 2.355978164e+09;  // range 1 band 8, measured
    25: return 2.257029374e+09;  // range 1 band 9, fit
    26: return 2.162111255e+09;  // range 1 band 10, fit
    27: return 2.069996088e+09;  // range 1 band 11, fit
    28: return 1.980814043e+09;  // range 1 band 12, fit
    29: return 1.894465981e+09;  // range 1 band 13, fit
    30: return 1.811037906e+09;  // range 1 band 14, fit
    31: return 1.730834042e+09;  // range 1 band 15, fit
    32: return 3.772490953e+09;  // range 2 band 0, fit
    33: return 3.633426027e+09;  // range 2 band 1, fit
    34: return 3.495507019e+09;  // range 2 band 2, fit
    35: return 3.360702701e+09;  // range 2 band 3, fit
    36: return 3.230069576e+09;  // range 2 band 4, fit
    37: return 3.102823242e+09;  // range 2 band 5, fit
    38: return 2.978728272e+09;  // range 2 band 6, fit
    39: return 2.858192315e+09;  // range 2 band 7, fit
    40: return 2.742193409e+09;  // range 2 band 8, measured
    41: return 2.627023955e+09;  // range 2 band 9, fit
    42: return 2.516545919e+09;  // range 2 band 10, fit
    43: return 2.409330324e+09;  // range 2 band 11, fit
    44: return 2.305528675e+09;  // range 2 band 12, fit
    45: return 2.205025584e+09;  // range 2 band 13, fit
    46: return 2.107921154e+09;  // range 2 band 14, fit
    47: return 2.014569479e+09;  // range 2 band 15, fit
    48: return 4.270819315e+09;  // range 3 band 0, fit
    49: return 4.113384566e+09;  // range 3 band 1, fit
    50: return 3.957247103e+09;  // range 3 band 2, fit
    51: return 3.804635767e+09;  // range 3 band 3, fit
    52: return 3.656746618e+09;  // range 3 band 4, fit
    53: return 3.512691641e+09;  // range 3 band 5, fit
    54: return 3.372204307e+09;  // range 3 band 6, fit
    55: return 3.235746116e+09;  // range 3 band 7, fit
    56: return 3.104424299e+09;  // range 3 band 8, measured
    57: return 2.974041499e+09;  // range 3 band 9, fit
    58: return 2.848969833e+09;  // range 3 band 10, fit
    59: return 2.727591560e+09;  // range 3 band 11, fit
    60: return 2.610078200e+09;  // range 3 band 12, fit
    61: return 2.496299123e+09;  // range 3 band 13, fit
    62: return 2.386367653e+09;  // range 3 band 14, fit
    63: return 2.280684659e+09;  // range 3 band 15, fit
    64: return 4.926987863e+09;  // range 4 band 0, measured
    65: return 4.742503217e+09;  // range 4 band 1, measured
    66: return 4.562485423e+09;  // range 4 band 2, measured
    67: return 4.386533055e+09;  // range 4 band 3, measured
    68: return 4.216025106e+09;  // range 4 band 4, measured
    69: return 4.049937744e+09;  // range 4 band 5, measured
    70: return 3.887963676e+09;  // range 4 band 6, measured
    71: return 3.730634984e+09;  // range 4 band 7, measured
    72: return 3.577767157e+09;  // range 4 band 8, measured
    73: return 3.428904143e+09;  // range 4 band 9, measured
    74: return 3.284703480e+09;  // range 4 band 10, measured
    75: return 3.144761094e+09;  // range 4 band 11, measured
    76: return 3.009274738e+09;  // range 4 band 12, measured
    77: return 2.878093801e+09;  // range 4 band 13, measured
    78: return 2.751348941e+09;  // range 4 band 14, measured
    79: return 2.628989843e+09;  // range 4 band 15, measured
    80: return 5.690355340e+09;  // range 5 band 0, fit
    81: return 5.480592387e+09;  // range 5 band 1, fit
    82: return 5.272557915e+09;  // range 5 band 2, fit
    83: return 5.069221583e+09;  // range 5 band 3, fit
    84: return 4.872177001e+09;  // range 5 band 4, fit
    85: return 4.680240993e+09;  // range 5 band 5, fit
    86: return 4.493058444e+09;  // range 5 band 6, fit
    87: return 4.311244243e+09;  // range 5 band 7, fit
    88: return 4.136273647e+09;  // range 5 band 8, measured
    89: return 3.962554179e+09;  // range 5 band 9, fit
    90: return 3.795911160e+09;  // range 5 band 10, fit
    91: return 3.634189145e+09;  // range 5 band 11, fit
    92: return 3.477616665e+09;  // range 5 band 12, fit
    93: return 3.326019668e+09;  // range 5 band 13, fit
    94: return 3.179549148e+09;  // range 5 band 14, fit
    95: return 3.038739214e+09;  // range 5 band 15, fit
    96: return 6.469550512e+09;  // range 6 band 0, fit
    97: return 6.231064172e+09;  // range 6 band 1, fit
    98: return 5.994542998e+09;  // range 6 band 2, fit
    99: return 5.763363293e+09;  // range 6 band 3, fit
    100: return 5.539336883e+09;  // range 6 band 4, fit
    101: return 5.321118579e+09;  // range 6 band 5, fit
    102: return 5.108304635e+09;  // range 6 band 6, fit
    103: return 4.901594142e+09;  // range 6 band 7, fit
    104: return 4.702664366e+09;  // range 6 band 8, measured
    105: return 4.505157040e+09;  // range 6 band 9, fit
    106: return 4.315695159e+09;  // range 6 band 10, fit
    107: return 4.131828127e+09;  // range 6 band 11, fit
    108: return 3.953815769e+09;  // range 6 band 12, fit
    109: return 3.781460202e+09;  // range 6 band 13, fit
    110: return 3.614933091e+09;  // range 6 band 14, fit
    111: return 3.454841686e+09;  // range 6 band 15, fit
    112: return 7.306555692e+09;  // range 7 band 0, measured
    113: return 7.041461175e+09;  // range 7 band 1, fit
    114: return 6.774178634e+09;  // range 7 band 2, fit
    115: return 6.512932260e+09;  // range 7 band 3, fit
    116: return 6.259769522e+09;  // range 7 band 4, fit
    117: return 6.013170278e+09;  // range 7 band 5, fit
    118: return 5.772678272e+09;  // range 7 band 6, fit
    119: return 5.539083517e+09;  // range 7 band 7, fit
    120: return 5.317488056e+09;  // range 7 band 8, measured
    121: return 5.091086772e+09;  // range 7 band 9, fit
    122: return 4.876983941e+09;  // range 7 band 10, fit
    123: return 4.669203612e+09;  // range 7 band 11, fit
    124: return 4.468039401e+09;  // range 7 band 12, fit
    125: return 4.273267689e+09;  // range 7 band 13, fit
    126: return 4.085082468e+09;  // range 7 band 14, fit
    127: return 3.904169966e+09;  // range 7 band 15, fit
    default: return 0.0;
  endcase
endfunction

function automatic real lock_half_range(input integer range_code, input integer band);
  case (range_code * 16 + band)
    0: return 4.996138465e-02;  // range 0 band 0, by range
    1: return 4.996138465e-02;  // range 0 band 1, by range
    2: return 4.996138465e-02;  // range 0 band 2, by range
    3: return 4.996138465e-02;  // range 0 band 3, by range
    4: return 4.996138465e-02;  // range 0 band 4, by range
    5: return 4.996138465e-02;  // range 0 band 5, by range
    6: return 4.996138465e-02;  // range 0 band 6, by range
    7: return 4.996138465e-02;  // range 0 band 7, by range
    8: return 4.996138465e-02;  // range 0 band 8, by range
    9: return 4.996138465e-02;  // range 0 band 9, by range
    10: return 4.996138465e-02;  // range 0 band 10, by range
    11: return 4.996138465e-02;  // range 0 band 11, by range
    12: return 4.996138465e-02;  // range 0 band 12, by range
    13: return 4.996138465e-02;  // range 0 band 13, by range
    14: return 4.996138465e-02;  // range 0 band 14, by range
    15: return 4.996138465e-02;  // range 0 band 15, by range
    16: return 4.996138465e-02;  // range 1 band 0, by range
    17: return 4.996138465e-02;  // range 1 band 1, by range
    18: return 4.996138465e-02;  // range 1 band 2, by range
    19: return 4.996138465e-02;  // range 1 band 3, by range
    20: return 4.996138465e-02;  // range 1 band 4, by range
    21: return 4.996138465e-02;  // range 1 band 5, by range
    22: return 4.996138465e-02;  // range 1 band 6, by range
    23: return 4.996138465e-02;  // range 1 band 7, by range
    24: return 4.996138465e-02;  // range 1 band 8, by range
    25: return 4.996138465e-02;  // range 1 band 9, by range
    26: return 4.996138465e-02;  // range 1 band 10, by range
    27: return 4.996138465e-02;  // range 1 band 11, by range
    28: return 4.996138465e-02;  // range 1 band 12, by range
    29: return 4.996138465e-02;  // range 1 band 13, by range
    30: return 4.996138465e-02;  // range 1 band 14, by range
    31: return 4.996138465e-02;  // range 1 band 15, by range
    32: return 4.996138465e-02;  // range 2 band 0, by range
    33: return 4.996138465e-02;  // range 2 band 1, by range
    34: return 4.996138465e-02;  // range 2 band 2, by range
    35: return 4.996138465e-02;  // range 2 band 3, by range
    36: return 4.996138465e-02;  // range 2 band 4, by range
    37: return 4.996138465e-02;  // range 2 band 5, by range
    38: return 4.996138465e-02;  // range 2 band 6, by range
    39: return 4.996138465e-02;  // range 2 band 7, by range
    40: return 4.996138465e-02;  // range 2 band 8, by range
    41: return 4.996138465e-02;  // range 2 band 9, by range
    42: return 4.996138465e-02;  // range 2 band 10, by range
    43: return 4.996138465e-02;  // range 2 band 11, by range
    44: return 4.996138465e-02;  // range 2 band 12, by range
    45: return 4.996138465e-02;  // range 2 band 13, by range
    46: return 4.996138465e-02;  // range 2 band 14, by range
    47: return 4.996138465e-02;  // range 2 band 15, by range
    48: return 4.996138465e-02;  // range 3 band 0, by range
    49: return 4.996138465e-02;  // range 3 band 1, by range
    50: return 4.996138465e-02;  // range 3 band 2, by range
    51: return 4.996138465e-02;  // range 3 band 3, by range
    52: return 4.996138465e-02;  // range 3 band 4, by range
    53: return 4.996138465e-02;  // range 3 band 5, by range
    54: return 4.996138465e-02;  // range 3 band 6, by range
    55: return 4.996138465e-02;  // range 3 band 7, by range
    56: return 4.996138465e-02;  // range 3 band 8, by range
    57: return 4.996138465e-02;  // range 3 band 9, by range
    58: return 4.996138465e-02;  // range 3 band 10, by range
    59: return 4.996138465e-02;  // range 3 band 11, by range
    60: return 4.996138465e-02;  // range 3 band 12, by range
    61: return 4.996138465e-02;  // range 3 band 13, by range
    62: return 4.996138465e-02;  // range 3 band 14, by range
    63: return 4.996138465e-02;  // range 3 band 15, by range
    64: return 4.996138465e-02;  // range 4 band 0, by range
    65: return 4.996138465e-02;  // range 4 band 1, by range
    66: return 4.996138465e-02;  // range 4 band 2, by range
    67: return 4.996138465e-02;  // range 4 band 3, by range
    68: return 4.996138465e-02;  // range 4 band 4, by range
    69: return 4.996138465e-02;  // range 4 band 5, measured
    70: return 4.996138465e-02;  // range 4 band 6, by range
    71: return 4.996138465e-02;  // range 4 band 7, by range
    72: return 4.996138465e-02;  // range 4 band 8, by range
    73: return 4.996138465e-02;  // range 4 band 9, by range
    74: return 4.996138465e-02;  // range 4 band 10, by range
    75: return 4.996138465e-02;  // range 4 band 11, by range
    76: return 4.996138465e-02;  // range 4 band 12, by range
    77: return 4.996138465e-02;  // range 4 band 13, by range
    78: return 4.996138465e-02;  // range 4 band 14, by range
    79: return 4.996138465e-02;  // range 4 band 15, by range
    80: return 4.996138465e-02;  // range 5 band 0, by range
    81: return 4.996138465e-02;  // range 5 band 1, by range
    82: return 4.996138465e-02;  // range 5 band 2, by range
    83: return 4.996138465e-02;  // range 5 band 3, by range
    84: return 4.996138465e-02;  // range 5 band 4, by range
    85: return 4.996138465e-02;  // range 5 band 5, by range
    86: return 4.996138465e-02;  // range 5 band 6, by range
    87: return 4.996138465e-02;  // range 5 band 7, by range
    88: return 4.996138465e-02;  // range 5 band 8, by range
    89: return 4.996138465e-02;  // range 5 band 9, by range
    90: return 4.996138465e-02;  // range 5 band 10, by range
    91: return 4.996138465e-02;  // range 5 band 11, by range
    92: return 4.996138465e-02;  // range 5 band 12, by range
    93: return 4.996138465e-02;  // range 5 band 13, by range
    94: return 4.996138465e-02;  // range 5 band 14, by range
    95: return 4.996138465e-02;  // range 5 band 15, by range
    96: return 4.996138465e-02;  // range 6 band 0, by range
    97: return 4.996138465e-02;  // range 6 band 1, by range
    98: return 4.996138465e-02;  // range 6 band 2, by range
    99: return 4.996138465e-02;  // range 6 band 3, by range
    100: return 4.996138465e-02;  // range 6 band 4, by range
    101: return 4.996138465e-02;  // range 6 band 5, by range
    102: return 4.996138465e-02;  // range 6 band 6, by range
    103: return 4.996138465e-02;  // range 6 band 7, by range
    104: return 4.996138465e-02;  // range 6 band 8, by range
    105: return 4.996138465e-02;  // range 6 band 9, by range
    106: return 4.996138465e-02;  // range 6 band 10, by range
    107: return 4.996138465e-02;  // range 6 band 11, by range
    108: return 4.996138465e-02;  // range 6 band 12, by range
    109: return 4.996138465e-02;  // range 6 band 13, by range
    110: return 4.996138465e-02;  // range 6 band 14, by range
    111: return 4.996138465e-02;  // range 6 band 15, by range
    112: return 4.996138465e-02;  // range 7 band 0, by range
    113: return 4.996138465e-02;  // range 7 band 1, by range
    114: return 4.996138465e-02;  // range 7 band 2, by range
    115: return 4.996138465e-02;  // range 7 band 3, by range
    116: return 4.996138465e-02;  // range 7 band 4, by range
    117: return 4.996138465e-02;  // range 7 band 5, by range
    118: return 4.996138465e-02;  // range 7 band 6, by range
    119: return 4.996138465e-02;  // range 7 band 7, by range
    120: return 4.996138465e-02;  // range 7 band 8, by range
    121: return 4.996138465e-02;  // range 7 band 9, by range
    122: return 4.996138465e-02;  // range 7 band 10, by range
    123: return 4.996138465e-02;  // range 7 band 11, by range
    124: return 4.996138465e-02;  // range 7 band 12, by range
    125: return 4.996138465e-02;  // range 7 band 13, by range
    126: return 4.996138465e-02;  // range 7 band 14, by range
    127: return 4.996138465e-02;  // range 7 band 15, by range
    default: return 0.0;
  endcase
endfunction

function automatic real injection_shift(input integer range_code, input integer band);
  case (range_code * 16 + band)
    0: return 5.648399345e-03;  // range 0 band 0, by range
    1: return 5.648399345e-03;  // range 0 band 1, by range
    2: return 5.648399345e-03;  // range 0 band 2, by range
    3: return 5.648399345e-03;  // range 0 band 3, by range
    4: return 5.648399345e-03;  // range 0 band 4, by range
    5: return 5.648399345e-03;  // range 0 band 5, by range
    6: return 5.648399345e-03;  // range 0 band 6, by range
    7: return 5.648399345e-03;  // range 0 band 7, by range
    8: return 5.648399345e-03;  // range 0 band 8, by range
    9: return 5.648399345e-03;  // range 0 band 9, by range
    10: return 5.648399345e-03;  // range 0 band 10, by range
    11: return 5.648399345e-03;  // range 0 band 11, by range
    12: return 5.648399345e-03;  // range 0 band 12, by range
    13: return 5.648399345e-03;  // range 0 band 13, by range
    14: return 5.648399345e-03;  // range 0 band 14, by range
    15: return 5.648399345e-03;  // range 0 band 15, by range
    16: return 5.648399345e-03;  // range 1 band 0, by range
    17: return 5.648399345e-03;  // range 1 band 1, by range
    18: return 5.648399345e-03;  // range 1 band 2, by range
    19: return 5.648399345e-03;  // range 1 band 3, by range
    20: return 5.648399345e-03;  // range 1 band 4, by range
    21: return 5.648399345e-03;  // range 1 band 5, by range
    22: return 5.648399345e-03;  // range 1 band 6, by range
    23: return 5.648399345e-03;  // range 1 band 7, by range
    24: return 5.648399345e-03;  // range 1 band 8, by range
    25: return 5.648399345e-03;  // range 1 band 9, by range
    26: return 5.648399345e-03;  // range 1 band 10, by range
    27: return 5.648399345e-03;  // range 1 band 11, by range
    28: return 5.648399345e-03;  // range 1 band 12, by range
    29: return 5.648399345e-03;  // range 1 band 13, by range
    30: return 5.648399345e-03;  // range 1 band 14, by range
    31: return 5.648399345e-03;  // range 1 band 15, by range
    32: return 5.648399345e-03;  // range 2 band 0, by range
    33: return 5.648399345e-03;  // range 2 band 1, by range
    34: return 5.648399345e-03;  // range 2 band 2, by range
    35: return 5.648399345e-03;  // range 2 band 3, by range
    36: return 5.648399345e-03;  // range 2 band 4, by range
    37: return 5.648399345e-03;  // range 2 band 5, by range
    38: return 5.648399345e-03;  // range 2 band 6, by range
    39: return 5.648399345e-03;  // range 2 band 7, by range
    40: return 5.648399345e-03;  // range 2 band 8, by range
    41: return 5.648399345e-03;  // range 2 band 9, by range
    42: return 5.648399345e-03;  // range 2 band 10, by range
    43: return 5.648399345e-03;  // range 2 band 11, by range
    44: return 5.648399345e-03;  // range 2 band 12, by range
    45: return 5.648399345e-03;  // range 2 band 13, by range
    46: return 5.648399345e-03;  // range 2 band 14, by range
    47: return 5.648399345e-03;  // range 2 band 15, by range
    48: return 5.648399345e-03;  // range 3 band 0, by range
    49: return 5.648399345e-03;  // range 3 band 1, by range
    50: return 5.648399345e-03;  // range 3 band 2, by range
    51: return 5.648399345e-03;  // range 3 band 3, by range
    52: return 5.648399345e-03;  // range 3 band 4, by range
    53: return 5.648399345e-03;  // range 3 band 5, by range
    54: return 5.648399345e-03;  // range 3 band 6, by range
    55: return 5.648399345e-03;  // range 3 band 7, by range
    56: return 5.648399345e-03;  // range 3 band 8, by range
    57: return 5.648399345e-03;  // range 3 band 9, by range
    58: return 5.648399345e-03;  // range 3 band 10, by range
    59: return 5.648399345e-03;  // range 3 band 11, by range
    60: return 5.648399345e-03;  // range 3 band 12, by range
    61: return 5.648399345e-03;  // range 3 band 13, by range
    62: return 5.648399345e-03;  // range 3 band 14, by range
    63: return 5.648399345e-03;  // range 3 band 15, by range
    64: return 5.648399345e-03;  // range 4 band 0, by range
    65: return 5.648399345e-03;  // range 4 band 1, by range
    66: return 5.648399345e-03;  // range 4 band 2, by range
    67: return 5.648399345e-03;  // range 4 band 3, by range
    68: return 5.648399345e-03;  // range 4 band 4, by range
    69: return 5.648399345e-03;  // range 4 band 5, measured
    70: return 5.648399345e-03;  // range 4 band 6, by range
    71: return 5.648399345e-03;  // range 4 band 7, by range
    72: return 5.648399345e-03;  // range 4 band 8, by range
    73: return 5.648399345e-03;  // range 4 band 9, by range
    74: return 5.648399345e-03;  // range 4 band 10, by range
    75: return 5.648399345e-03;  // range 4 band 11, by range
    76: return 5.648399345e-03;  // range 4 band 12, by range
    77: return 5.648399345e-03;  // range 4 band 13, by range
    78: return 5.648399345e-03;  // range 4 band 14, by range
    79: return 5.648399345e-03;  // range 4 band 15, by range
    80: return 5.648399345e-03;  // range 5 band 0, by range
    81: return 5.648399345e-03;  // range 5 band 1, by range
    82: return 5.648399345e-03;  // range 5 band 2, by range
    83: return 5.648399345e-03;  // range 5 band 3, by range
    84: return 5.648399345e-03;  // range 5 band 4, by range
    85: return 5.648399345e-03;  // range 5 band 5, by range
    86: return 5.648399345e-03;  // range 5 band 6, by range
    87: return 5.648399345e-03;  // range 5 band 7, by range
    88: return 5.648399345e-03;  // range 5 band 8, by range
    89: return 5.648399345e-03;  // range 5 band 9, by range
    90: return 5.648399345e-03;  // range 5 band 10, by range
    91: return 5.648399345e-03;  // range 5 band 11, by range
    92: return 5.648399345e-03;  // range 5 band 12, by range
    93: return 5.648399345e-03;  // range 5 band 13, by range
    94: return 5.648399345e-03;  // range 5 band 14, by range
    95: return 5.648399345e-03;  // range 5 band 15, by range
    96: return 5.648399345e-03;  // range 6 band 0, by range
    97: return 5.648399345e-03;  // range 6 band 1, by range
    98: return 5.648399345e-03;  // range 6 band 2, by range
    99: return 5.648399345e-03;  // range 6 band 3, by range
    100: return 5.648399345e-03;  // range 6 band 4, by range
    101: return 5.648399345e-03;  // range 6 band 5, by range
    102: return 5.648399345e-03;  // range 6 band 6, by range
    103: return 5.648399345e-03;  // range 6 band 7, by range
    104: return 5.648399345e-03;  // range 6 band 8, by range
    105: return 5.648399345e-03;  // range 6 band 9, by range
    106: return 5.648399345e-03;  // range 6 band 10, by range
    107: return 5.648399345e-03;  // range 6 band 11, by range
    108: return 5.648399345e-03;  // range 6 band 12, by range
    109: return 5.648399345e-03;  // range 6 band 13, by range
    110: return 5.648399345e-03;  // range 6 band 14, by range
    111: return 5.648399345e-03;  // range 6 band 15, by range
    112: return 5.648399345e-03;  // range 7 band 0, by range
    113: return 5.648399345e-03;  // range 7 band 1, by range
    114: return 5.648399345e-03;  // range 7 band 2, by range
    115: return 5.648399345e-03;  // range 7 band 3, by range
    116: return 5.648399345e-03;  // range 7 band 4, by range
    117: return 5.648399345e-03;  // range 7 band 5, by range
    118: return 5.648399345e-03;  // range 7 band 6, by range
    119: return 5.648399345e-03;  // range 7 band 7, by range
    120: return 5.648399345e-03;  // range 7 band 8, by range
    121: return 5.648399345e-03;  // range 7 band 9, by range
    122: return 5.648399345e-03;  // range 7 band 10, by range
    123: return 5.648399345e-03;  // range 7 band 11, by range
    124: return 5.648399345e-03;  // range 7 band 12, by range
    125: return 5.648399345e-03;  // range 7 band 13, by range
    126: return 5.648399345e-03;  // range 7 band 14, by range
    127: return 5.648399345e-03;  // range 7 band 15, by range
    default: return 0.0;
  endcase
endfunction


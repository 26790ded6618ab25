// Calibration constants of the logic, written by `python3 -m model.calibration --constants`.
// Reference plant: model bench block figures at tt, CI sign-off run of b799d57 (schematic).

localparam int MID_CODE = 64;
localparam int RING_STEP = 16;
localparam int WINDOW = 1024;
localparam int SETTLE = 16;
localparam int SEARCH_WINDOW = 256;
localparam int FORCE_CYCLES = 3;
localparam int ICP_CAL = 25;
localparam int DELAY_STEP = 17;
localparam int K1_CAL = 14;
localparam int CODES_PER_COUNT_Q = 276;
localparam int SHIFT = 32;
localparam int K1_NUM = 110822;
localparam int K2_NUM = 81597;
localparam int BOOST_NUM = 2376;
localparam int ICP_NUM = 1903;
localparam int GEAR_REF = 0;
localparam int ICP_REF = 20;
localparam int BOOST_REF = 24;
localparam int K1_REF = 18;
localparam int K2_REF = 13;

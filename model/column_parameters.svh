// Pitskim column model parameters, nominal design values

    // virtual ground and pixel path
    parameter real VG_OFFSET  = 0.0,
    parameter real RON_PIXEL  = 400.0,
    parameter real R_TEST     = 100.0e3,
    parameter real V_BLIND    = 1.0,
    parameter real R_BLIND    = 100.0e3,

    // skimming DAC: fixed source and the sink of each bit, in A
    parameter real I_FIX      = 1.5e-6,
    parameter real I_ZERO     = 0.0,
    parameter real I_BIT0     = 11.71875e-9,
    parameter real I_BIT1     = 23.4375e-9,
    parameter real I_BIT2     = 46.875e-9,
    parameter real I_BIT3     = 93.75e-9,
    parameter real I_BIT4     = 187.5e-9,
    parameter real I_BIT5     = 375.0e-9,
    parameter real I_BIT6     = 750.0e-9,
    parameter real I_BIT7     = 1.5e-6,

    // integrator, hold and comparator
    parameter real CINT       = 16.0e-12,
    parameter real RESET_STEP = 0.0,
    parameter real PEDESTAL   = 0.0,
    parameter real PEDESTAL_SLOPE = 0.0,
    parameter real CMP_OFFSET = 0.0,
    parameter real OUT_LOW    = 0.05,
    parameter real OUT_HIGH   = 1.70

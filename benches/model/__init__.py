"""The model bench: khafil_model fitted at one corner from runs of its blocks, against the transistors."""
CODES = (0, 2, 3, 7, 15)
THD_HZ = 400e3
FULL_SCALE = 0.4          # peak differential output, V (0.8 Vppd)

# calibration sweep
RC_RANGE = (0.78, 1.25)
RC_POINTS = 471
NOMINAL_RC = 76.79e-9     # network unit times the trim array at code 7, tt
COMPARATOR_OFFSET = 2.0e-3  # V, 3 sigma, the aim until khafil_cal's own figure is measured
REPLICA_MISMATCH = 0.003  # replica's R*C against the filter's
CLOCK_ERROR = 100e-6      # reference clock

"""The model bench: khafil_model fitted at one corner from runs of its blocks, against the transistors."""
CODES = (0, 2, 3, 7, 15)
THD_HZ = 400e3
FULL_SCALE = 0.4          # peak differential output, V (0.8 Vppd)

# calibration sweep
RC_RANGE = (0.78, 1.25)
RC_POINTS = 471
NOMINAL_RC = 76.79e-9     # network unit times the trim array at code 7, tt
# Comparator offset, node above tap at the sampling instant (cal_block at commit 55f07f0): 0.571
# (ff, 105 C, 1.32 V) to 1.641 mV (ss_cold) without mismatch, 3 sigma of 0.555 mV over 30 samples
# at tt. The band covers every corner's own offset with 3 sigma either side.
COMPARATOR_OFFSET_BAND = (0.571e-3 - 0.555e-3, 1.641e-3 + 0.555e-3)
REPLICA_MISMATCH = 0.003  # replica's R*C against the filter's
CLOCK_ERROR = 100e-6      # reference clock
